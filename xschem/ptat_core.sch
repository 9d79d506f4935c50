v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptat_core} -360 -240 0 0 0.4 0.4 {}
C {iopin.sym} -240 200 0 1 {name=p1 lab=VSS}
C {iopin.sym} 2300 120 0 0 {name=p2 lab=gate}
C {iopin.sym} -240 -100 0 1 {name=p3 lab=d1}
C {iopin.sym} 2300 -70 0 0 {name=p4 lab=d2}
C {iopin.sym} 2300 70 0 0 {name=p5 lab=s2}
C {iopin.sym} 2300 640 0 0 {name=p6 lab=cs1}
C {iopin.sym} 2300 960 0 0 {name=p7 lab=cs2}
C {sky130_fd_pr/nfet3_01v8.sym} 0 0 0 1 {name=M1 L=4 W=80 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W/L 20 for IC near 0.01, 320 um2 for VT match,
four 20 um fingers for a square unit} -370 -20 0 0 0.2 0.2 {}
N -20 -30 -20 -100 {}
N -240 -100 -20 -100 {}
N -20 30 -20 200 {}
N -240 200 -100 200 {}
N -100 200 -20 200 {}
N 20 0 40 0 {}
N 40 0 40 120 {}
C {sky130_fd_pr/nfet3_01v8.sym} 260 0 0 0 {name=M2a L=4 W=80 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M2 unit, K = 8} 360 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 520 0 0 0 {name=M2b L=4 W=80 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M2 unit, K = 8} 620 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 780 0 0 0 {name=M2c L=4 W=80 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M2 unit, K = 8} 880 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 0 0 0 {name=M2d L=4 W=80 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M2 unit, K = 8} 1140 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 0 0 0 {name=M2e L=4 W=80 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M2 unit, K = 8} 1400 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1560 0 0 0 {name=M2f L=4 W=80 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M2 unit, K = 8} 1660 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1820 0 0 0 {name=M2g L=4 W=80 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M2 unit, K = 8} 1920 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2080 0 0 0 {name=M2h L=4 W=80 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M2 unit, K = 8} 2180 -15 0 0 0.2 0.2 {}
N 280 -30 280 -70 {}
N 540 -30 540 -70 {}
N 800 -30 800 -70 {}
N 1060 -30 1060 -70 {}
N 1320 -30 1320 -70 {}
N 1580 -30 1580 -70 {}
N 1840 -30 1840 -70 {}
N 2100 -30 2100 -70 {}
N 280 -70 540 -70 {}
N 540 -70 800 -70 {}
N 800 -70 1060 -70 {}
N 1060 -70 1320 -70 {}
N 1320 -70 1580 -70 {}
N 1580 -70 1840 -70 {}
N 1840 -70 2100 -70 {}
N 2100 -70 2300 -70 {}
N 280 30 280 70 {}
N 540 30 540 70 {}
N 800 30 800 70 {}
N 1060 30 1060 70 {}
N 1320 30 1320 70 {}
N 1580 30 1580 70 {}
N 1840 30 1840 70 {}
N 2100 30 2100 70 {}
N 280 70 540 70 {}
N 540 70 800 70 {}
N 800 70 1060 70 {}
N 1060 70 1320 70 {}
N 1320 70 1580 70 {}
N 1580 70 1840 70 {}
N 1840 70 2100 70 {}
N 2100 70 2300 70 {}
N 240 0 220 0 {}
N 220 0 220 120 {}
N 500 0 480 0 {}
N 480 0 480 120 {}
N 760 0 740 0 {}
N 740 0 740 120 {}
N 1020 0 1000 0 {}
N 1000 0 1000 120 {}
N 1280 0 1260 0 {}
N 1260 0 1260 120 {}
N 1540 0 1520 0 {}
N 1520 0 1520 120 {}
N 1800 0 1780 0 {}
N 1780 0 1780 120 {}
N 2060 0 2040 0 {}
N 2040 0 2040 120 {}
N 40 120 220 120 {}
N 220 120 480 120 {}
N 480 120 740 120 {}
N 740 120 1000 120 {}
N 1000 120 1260 120 {}
N 1260 120 1520 120 {}
N 1520 120 1780 120 {}
N 1780 120 2040 120 {}
N 2040 120 2300 120 {}
N -100 200 -100 270 {}
N -100 270 -100 380 {}
N -100 380 -100 450 {}
N -100 450 -100 560 {}
N -100 560 -100 760 {}
N -100 760 -100 920 {}
N -100 920 -100 1080 {}
N -100 1080 -100 1120 {}
N -100 1120 -100 1240 {}
N -100 1240 -100 1360 {}
N -100 1360 -100 1480 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 320 0 0 {name=MD1 L=4 W=80 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {edge dummy} 100 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 260 320 0 0 {name=MD2 L=4 W=80 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {edge dummy} 360 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 520 320 0 0 {name=MD3 L=4 W=80 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {edge dummy} 620 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 780 320 0 0 {name=MD4 L=4 W=80 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {edge dummy} 880 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 320 0 0 {name=MD5 L=4 W=80 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {edge dummy} 1140 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 320 0 0 {name=MD6 L=4 W=80 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {edge dummy} 1400 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1560 320 0 0 {name=MD7 L=4 W=80 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {edge dummy} 1660 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1820 320 0 0 {name=MD8 L=4 W=80 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {edge dummy} 1920 305 0 0 0.2 0.2 {}
N 20 290 20 270 {}
N 280 290 280 270 {}
N 540 290 540 270 {}
N 800 290 800 270 {}
N 1060 290 1060 270 {}
N 1320 290 1320 270 {}
N 1580 290 1580 270 {}
N 1840 290 1840 270 {}
N -100 270 20 270 {}
N 20 270 280 270 {}
N 280 270 540 270 {}
N 540 270 800 270 {}
N 800 270 1060 270 {}
N 1060 270 1320 270 {}
N 1320 270 1580 270 {}
N 1580 270 1840 270 {}
N 20 350 20 380 {}
N 280 350 280 380 {}
N 540 350 540 380 {}
N 800 350 800 380 {}
N 1060 350 1060 380 {}
N 1320 350 1320 380 {}
N 1580 350 1580 380 {}
N 1840 350 1840 380 {}
N -20 320 -40 320 {}
N -40 320 -40 380 {}
N 240 320 220 320 {}
N 220 320 220 380 {}
N 500 320 480 320 {}
N 480 320 480 380 {}
N 760 320 740 320 {}
N 740 320 740 380 {}
N 1020 320 1000 320 {}
N 1000 320 1000 380 {}
N 1280 320 1260 320 {}
N 1260 320 1260 380 {}
N 1540 320 1520 320 {}
N 1520 320 1520 380 {}
N 1800 320 1780 320 {}
N 1780 320 1780 380 {}
N -100 380 -40 380 {}
N -40 380 20 380 {}
N 20 380 220 380 {}
N 220 380 280 380 {}
N 280 380 480 380 {}
N 480 380 540 380 {}
N 540 380 740 380 {}
N 740 380 800 380 {}
N 800 380 1000 380 {}
N 1000 380 1060 380 {}
N 1060 380 1260 380 {}
N 1260 380 1320 380 {}
N 1320 380 1520 380 {}
N 1520 380 1580 380 {}
N 1580 380 1780 380 {}
N 1780 380 1840 380 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 500 0 0 {name=MD9 L=4 W=80 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {edge dummy} 100 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 260 500 0 0 {name=MD10 L=4 W=80 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {edge dummy} 360 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 520 500 0 0 {name=MD11 L=4 W=80 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {edge dummy} 620 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 780 500 0 0 {name=MD12 L=4 W=80 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {edge dummy} 880 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 500 0 0 {name=MD13 L=4 W=80 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {edge dummy} 1140 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 500 0 0 {name=MD14 L=4 W=80 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {edge dummy} 1400 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1560 500 0 0 {name=MD15 L=4 W=80 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {edge dummy} 1660 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1820 500 0 0 {name=MD16 L=4 W=80 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {edge dummy} 1920 485 0 0 0.2 0.2 {}
N 20 470 20 450 {}
N 280 470 280 450 {}
N 540 470 540 450 {}
N 800 470 800 450 {}
N 1060 470 1060 450 {}
N 1320 470 1320 450 {}
N 1580 470 1580 450 {}
N 1840 470 1840 450 {}
N -100 450 20 450 {}
N 20 450 280 450 {}
N 280 450 540 450 {}
N 540 450 800 450 {}
N 800 450 1060 450 {}
N 1060 450 1320 450 {}
N 1320 450 1580 450 {}
N 1580 450 1840 450 {}
N 20 530 20 560 {}
N 280 530 280 560 {}
N 540 530 540 560 {}
N 800 530 800 560 {}
N 1060 530 1060 560 {}
N 1320 530 1320 560 {}
N 1580 530 1580 560 {}
N 1840 530 1840 560 {}
N -20 500 -40 500 {}
N -40 500 -40 560 {}
N 240 500 220 500 {}
N 220 500 220 560 {}
N 500 500 480 500 {}
N 480 500 480 560 {}
N 760 500 740 500 {}
N 740 500 740 560 {}
N 1020 500 1000 500 {}
N 1000 500 1000 560 {}
N 1280 500 1260 500 {}
N 1260 500 1260 560 {}
N 1540 500 1520 500 {}
N 1520 500 1520 560 {}
N 1800 500 1780 500 {}
N 1780 500 1780 560 {}
N -100 560 -40 560 {}
N -40 560 20 560 {}
N 20 560 220 560 {}
N 220 560 280 560 {}
N 280 560 480 560 {}
N 480 560 540 560 {}
N 540 560 740 560 {}
N 740 560 800 560 {}
N 800 560 1000 560 {}
N 1000 560 1060 560 {}
N 1060 560 1260 560 {}
N 1260 560 1320 560 {}
N 1320 560 1520 560 {}
N 1520 560 1580 560 {}
N 1580 560 1780 560 {}
N 1780 560 1840 560 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=CS1a model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {CS1 unit,
7x7 about 100 fF} 100 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 700 0 0 {name=CS1b model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {CS1 unit,
7x7 about 100 fF} 360 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 700 0 0 {name=CS1c model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {CS1 unit,
7x7 about 100 fF} 620 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 700 0 0 {name=CS1d model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {CS1 unit,
7x7 about 100 fF} 880 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 700 0 0 {name=CS1e model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {CS1 unit,
7x7 about 100 fF} 1140 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 700 0 0 {name=CS1f model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {CS1 unit,
7x7 about 100 fF} 1400 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 700 0 0 {name=CS1g model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {CS1 unit,
7x7 about 100 fF} 1660 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 700 0 0 {name=CS1h model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {CS1 unit,
7x7 about 100 fF} 1920 685 0 0 0.2 0.2 {}
N 0 640 0 670 {}
N 260 640 260 670 {}
N 520 640 520 670 {}
N 780 640 780 670 {}
N 1040 640 1040 670 {}
N 1300 640 1300 670 {}
N 1560 640 1560 670 {}
N 1820 640 1820 670 {}
N 0 640 260 640 {}
N 260 640 520 640 {}
N 520 640 780 640 {}
N 780 640 1040 640 {}
N 1040 640 1300 640 {}
N 1300 640 1560 640 {}
N 1560 640 1820 640 {}
N 1820 640 2200 640 {}
N 2200 640 2300 640 {}
N 2200 640 2200 800 {}
N 0 730 0 760 {}
N 260 730 260 760 {}
N 520 730 520 760 {}
N 780 730 780 760 {}
N 1040 730 1040 760 {}
N 1300 730 1300 760 {}
N 1560 730 1560 760 {}
N 1820 730 1820 760 {}
N -100 760 0 760 {}
N 0 760 260 760 {}
N 260 760 520 760 {}
N 520 760 780 760 {}
N 780 760 1040 760 {}
N 1040 760 1300 760 {}
N 1300 760 1560 760 {}
N 1560 760 1820 760 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 860 0 0 {name=CS1i model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {CS1 unit,
7x7 about 100 fF} 100 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 860 0 0 {name=CS1j model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {CS1 unit,
7x7 about 100 fF} 360 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 860 0 0 {name=CS1k model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {CS1 unit,
7x7 about 100 fF} 620 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 860 0 0 {name=CS1l model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {CS1 unit,
7x7 about 100 fF} 880 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 860 0 0 {name=CS1m model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {CS1 unit,
7x7 about 100 fF} 1140 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 860 0 0 {name=CS1n model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {CS1 unit,
7x7 about 100 fF} 1400 845 0 0 0.2 0.2 {}
N 0 800 0 830 {}
N 260 800 260 830 {}
N 520 800 520 830 {}
N 780 800 780 830 {}
N 1040 800 1040 830 {}
N 1300 800 1300 830 {}
N 0 800 260 800 {}
N 260 800 520 800 {}
N 520 800 780 800 {}
N 780 800 1040 800 {}
N 1040 800 1300 800 {}
N 1300 800 2200 800 {}
N 0 890 0 920 {}
N 260 890 260 920 {}
N 520 890 520 920 {}
N 780 890 780 920 {}
N 1040 890 1040 920 {}
N 1300 890 1300 920 {}
N -100 920 0 920 {}
N 0 920 260 920 {}
N 260 920 520 920 {}
N 520 920 780 920 {}
N 780 920 1040 920 {}
N 1040 920 1300 920 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1020 0 0 {name=CS2a model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {CS2 unit,
same as CS1} 100 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1020 0 0 {name=CS2b model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {CS2 unit,
same as CS1} 360 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1020 0 0 {name=CS2c model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {CS2 unit,
same as CS1} 620 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1020 0 0 {name=CS2d model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {CS2 unit,
same as CS1} 880 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1020 0 0 {name=CS2e model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {CS2 unit,
same as CS1} 1140 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1020 0 0 {name=CS2f model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {CS2 unit,
same as CS1} 1400 1005 0 0 0.2 0.2 {}
N 0 960 0 990 {}
N 260 960 260 990 {}
N 520 960 520 990 {}
N 780 960 780 990 {}
N 1040 960 1040 990 {}
N 1300 960 1300 990 {}
N 0 960 260 960 {}
N 260 960 520 960 {}
N 520 960 780 960 {}
N 780 960 1040 960 {}
N 1040 960 1300 960 {}
N 1300 960 2300 960 {}
N 0 1050 0 1080 {}
N 260 1050 260 1080 {}
N 520 1050 520 1080 {}
N 780 1050 780 1080 {}
N 1040 1050 1040 1080 {}
N 1300 1050 1300 1080 {}
N -100 1080 0 1080 {}
N 0 1080 260 1080 {}
N 260 1080 520 1080 {}
N 520 1080 780 1080 {}
N 780 1080 1040 1080 {}
N 1040 1080 1300 1080 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1180 0 0 {name=CD1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {ring dummy} 90 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1180 0 0 {name=CD2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {ring dummy} 350 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1180 0 0 {name=CD3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {ring dummy} 610 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1180 0 0 {name=CD4 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {ring dummy} 870 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1180 0 0 {name=CD5 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {ring dummy} 1130 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1180 0 0 {name=CD6 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {ring dummy} 1390 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1180 0 0 {name=CD7 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {ring dummy} 1650 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 1180 0 0 {name=CD8 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {ring dummy} 1910 1170 0 0 0.2 0.2 {}
N 0 1120 0 1150 {}
N 260 1120 260 1150 {}
N 520 1120 520 1150 {}
N 780 1120 780 1150 {}
N 1040 1120 1040 1150 {}
N 1300 1120 1300 1150 {}
N 1560 1120 1560 1150 {}
N 1820 1120 1820 1150 {}
N -100 1120 0 1120 {}
N 0 1120 260 1120 {}
N 260 1120 520 1120 {}
N 520 1120 780 1120 {}
N 780 1120 1040 1120 {}
N 1040 1120 1300 1120 {}
N 1300 1120 1560 1120 {}
N 1560 1120 1820 1120 {}
N 0 1210 0 1240 {}
N 260 1210 260 1240 {}
N 520 1210 520 1240 {}
N 780 1210 780 1240 {}
N 1040 1210 1040 1240 {}
N 1300 1210 1300 1240 {}
N 1560 1210 1560 1240 {}
N 1820 1210 1820 1240 {}
N -100 1240 0 1240 {}
N 0 1240 260 1240 {}
N 260 1240 520 1240 {}
N 520 1240 780 1240 {}
N 780 1240 1040 1240 {}
N 1040 1240 1300 1240 {}
N 1300 1240 1560 1240 {}
N 1560 1240 1820 1240 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=CD9 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {ring dummy} 90 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1300 0 0 {name=CD10 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {ring dummy} 350 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1300 0 0 {name=CD11 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {ring dummy} 610 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1300 0 0 {name=CD12 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {ring dummy} 870 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1300 0 0 {name=CD13 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {ring dummy} 1130 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1300 0 0 {name=CD14 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {ring dummy} 1390 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1300 0 0 {name=CD15 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {ring dummy} 1650 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 1300 0 0 {name=CD16 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {ring dummy} 1910 1290 0 0 0.2 0.2 {}
N 0 1240 0 1270 {}
N 260 1240 260 1270 {}
N 520 1240 520 1270 {}
N 780 1240 780 1270 {}
N 1040 1240 1040 1270 {}
N 1300 1240 1300 1270 {}
N 1560 1240 1560 1270 {}
N 1820 1240 1820 1270 {}
N 0 1330 0 1360 {}
N 260 1330 260 1360 {}
N 520 1330 520 1360 {}
N 780 1330 780 1360 {}
N 1040 1330 1040 1360 {}
N 1300 1330 1300 1360 {}
N 1560 1330 1560 1360 {}
N 1820 1330 1820 1360 {}
N -100 1360 0 1360 {}
N 0 1360 260 1360 {}
N 260 1360 520 1360 {}
N 520 1360 780 1360 {}
N 780 1360 1040 1360 {}
N 1040 1360 1300 1360 {}
N 1300 1360 1560 1360 {}
N 1560 1360 1820 1360 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1420 0 0 {name=CD17 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {ring dummy} 90 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1420 0 0 {name=CD18 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {ring dummy} 350 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1420 0 0 {name=CD19 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {ring dummy} 610 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1420 0 0 {name=CD20 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {ring dummy} 870 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1420 0 0 {name=CD21 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {ring dummy} 1130 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1420 0 0 {name=CD22 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {ring dummy} 1390 1410 0 0 0.2 0.2 {}
N 0 1360 0 1390 {}
N 260 1360 260 1390 {}
N 520 1360 520 1390 {}
N 780 1360 780 1390 {}
N 1040 1360 1040 1390 {}
N 1300 1360 1300 1390 {}
N 0 1450 0 1480 {}
N 260 1450 260 1480 {}
N 520 1450 520 1480 {}
N 780 1450 780 1480 {}
N 1040 1450 1040 1480 {}
N 1300 1450 1300 1480 {}
N -100 1480 0 1480 {}
N 0 1480 260 1480 {}
N 260 1480 520 1480 {}
N 520 1480 780 1480 {}
N 780 1480 1040 1480 {}
N 1040 1480 1300 1480 {}
