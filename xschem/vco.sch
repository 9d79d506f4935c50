v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 160 0 1 {name=p2 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=vout}
C {ipin.sym} -300 -160 0 0 {name=p4 lab=vbn}
C {opin.sym} 5560 0 0 0 {name=p5 lab=fptat}
T {seven current-starved stages; vout sets the top starve, vbn the limiters} 0 -400 0 0 0.3 0.3 {}
N -300 -300 20 -300 {}
N 20 -300 580 -300 {}
N 580 -300 1140 -300 {}
N 1140 -300 1700 -300 {}
N 1700 -300 2260 -300 {}
N 2260 -300 2820 -300 {}
N 2820 -300 3380 -300 {}
N 3380 -300 3940 -300 {}
N 3940 -300 4260 -300 {}
N 4260 -300 4580 -300 {}
N 4580 -300 4880 -300 {}
N 4880 -300 5180 -300 {}
N 5180 -300 5460 -300 {}
N -300 160 20 160 {}
N 20 160 580 160 {}
N 580 160 1140 160 {}
N 1140 160 1700 160 {}
N 1700 160 2260 160 {}
N 2260 160 2820 160 {}
N 2820 160 3380 160 {}
N 3380 160 3940 160 {}
N 3940 160 4260 160 {}
N 4260 160 4580 160 {}
N 4580 160 4880 160 {}
N 4880 160 5180 160 {}
N 5180 160 5460 160 {}
C {lab_pin.sym} -100 -100 0 0 {name=l1 sig_type=std_logic lab=r6}
N -20 -240 -100 -240 {}
N -100 -240 -100 -100 {}
N -100 -100 -100 80 {}
N -20 80 -100 80 {}
N 20 -300 20 -270 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -240 0 0 {name=MPI1 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, small load on the ring} 100 -255 0 0 0.2 0.2 {}
N 20 -210 20 -200 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -170 0 0 {name=MPS1 L=2 W=1.2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -170 0 0 {name=l2 sig_type=std_logic lab=vout}
T {starve, W/L 0.6 puts vout mid-rail at lock} 100 -185 0 0 0.2 0.2 {}
N 20 -140 20 -100 {}
N 20 -100 20 -70 {}
N 20 -100 180 -100 {}
N 180 -100 340 -100 {}
N 180 -100 180 -70 {}
N 340 -100 340 -70 {}
N 340 -100 400 -100 {}
N 400 -100 460 -100 {}
C {lab_wire.sym} 400 -100 0 0 {name=l3 sig_type=std_logic lab=r0}
C {sky130_fd_pr/nfet3_01v8.sym} 0 -40 0 0 {name=MNL1a L=1 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=l4 sig_type=std_logic lab=vbn}
T {limiter, 1.5 to 2 IU each, 3 cap fmax} 120 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 160 -40 0 0 {name=MNL1b L=1 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -40 0 0 {name=l5 sig_type=std_logic lab=vbn}
T {as MNL1a} 190 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 320 -40 0 0 {name=MNL1c L=1 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -40 0 0 {name=l6 sig_type=std_logic lab=vbn}
T {as MNL1a} 350 -135 0 0 0.2 0.2 {}
N 20 -10 20 20 {}
N 180 -10 180 20 {}
N 340 -10 340 20 {}
N 20 20 180 20 {}
N 180 20 340 20 {}
N 20 20 20 50 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 80 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 100 65 0 0 0.2 0.2 {}
N 20 110 20 160 {}
N 540 -240 460 -240 {}
N 460 -240 460 -100 {}
N 460 -100 460 80 {}
N 540 80 460 80 {}
N 580 -300 580 -270 {}
C {sky130_fd_pr/pfet3_01v8.sym} 560 -240 0 0 {name=MPI2 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as stage 1} 660 -255 0 0 0.2 0.2 {}
N 580 -210 580 -200 {}
C {sky130_fd_pr/pfet3_01v8.sym} 560 -170 0 0 {name=MPS2 L=2 W=1.2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -170 0 0 {name=l7 sig_type=std_logic lab=vout}
T {as stage 1} 660 -185 0 0 0.2 0.2 {}
N 580 -140 580 -100 {}
N 580 -100 580 -70 {}
N 580 -100 740 -100 {}
N 740 -100 900 -100 {}
N 740 -100 740 -70 {}
N 900 -100 900 -70 {}
N 900 -100 960 -100 {}
N 960 -100 1020 -100 {}
C {lab_wire.sym} 960 -100 0 0 {name=l8 sig_type=std_logic lab=r1}
C {sky130_fd_pr/nfet3_01v8.sym} 560 -40 0 0 {name=MNL2a L=1 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -40 0 0 {name=l9 sig_type=std_logic lab=vbn}
T {as stage 1} 680 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 720 -40 0 0 {name=MNL2b L=1 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -40 0 0 {name=l10 sig_type=std_logic lab=vbn}
T {as MNL2a} 750 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 880 -40 0 0 {name=MNL2c L=1 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -40 0 0 {name=l11 sig_type=std_logic lab=vbn}
T {as MNL2a} 910 -135 0 0 0.2 0.2 {}
N 580 -10 580 20 {}
N 740 -10 740 20 {}
N 900 -10 900 20 {}
N 580 20 740 20 {}
N 740 20 900 20 {}
N 580 20 580 50 {}
C {sky130_fd_pr/nfet3_01v8.sym} 560 80 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as stage 1} 660 65 0 0 0.2 0.2 {}
N 580 110 580 160 {}
N 1100 -240 1020 -240 {}
N 1020 -240 1020 -100 {}
N 1020 -100 1020 80 {}
N 1100 80 1020 80 {}
N 1140 -300 1140 -270 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1120 -240 0 0 {name=MPI3 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as stage 1} 1220 -255 0 0 0.2 0.2 {}
N 1140 -210 1140 -200 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1120 -170 0 0 {name=MPS3 L=2 W=1.2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -170 0 0 {name=l12 sig_type=std_logic lab=vout}
T {as stage 1} 1220 -185 0 0 0.2 0.2 {}
N 1140 -140 1140 -100 {}
N 1140 -100 1140 -70 {}
N 1140 -100 1300 -100 {}
N 1300 -100 1460 -100 {}
N 1300 -100 1300 -70 {}
N 1460 -100 1460 -70 {}
N 1460 -100 1520 -100 {}
N 1520 -100 1580 -100 {}
C {lab_wire.sym} 1520 -100 0 0 {name=l13 sig_type=std_logic lab=r2}
C {sky130_fd_pr/nfet3_01v8.sym} 1120 -40 0 0 {name=MNL3a L=1 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -40 0 0 {name=l14 sig_type=std_logic lab=vbn}
T {as stage 1} 1240 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 -40 0 0 {name=MNL3b L=1 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -40 0 0 {name=l15 sig_type=std_logic lab=vbn}
T {as MNL3a} 1310 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1440 -40 0 0 {name=MNL3c L=1 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -40 0 0 {name=l16 sig_type=std_logic lab=vbn}
T {as MNL3a} 1470 -135 0 0 0.2 0.2 {}
N 1140 -10 1140 20 {}
N 1300 -10 1300 20 {}
N 1460 -10 1460 20 {}
N 1140 20 1300 20 {}
N 1300 20 1460 20 {}
N 1140 20 1140 50 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1120 80 0 0 {name=MNI3 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as stage 1} 1220 65 0 0 0.2 0.2 {}
N 1140 110 1140 160 {}
N 1660 -240 1580 -240 {}
N 1580 -240 1580 -100 {}
N 1580 -100 1580 80 {}
N 1660 80 1580 80 {}
N 1700 -300 1700 -270 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1680 -240 0 0 {name=MPI4 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as stage 1} 1780 -255 0 0 0.2 0.2 {}
N 1700 -210 1700 -200 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1680 -170 0 0 {name=MPS4 L=2 W=1.2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -170 0 0 {name=l17 sig_type=std_logic lab=vout}
T {as stage 1} 1780 -185 0 0 0.2 0.2 {}
N 1700 -140 1700 -100 {}
N 1700 -100 1700 -70 {}
N 1700 -100 1860 -100 {}
N 1860 -100 2020 -100 {}
N 1860 -100 1860 -70 {}
N 2020 -100 2020 -70 {}
N 2020 -100 2080 -100 {}
N 2080 -100 2140 -100 {}
C {lab_wire.sym} 2080 -100 0 0 {name=l18 sig_type=std_logic lab=r3}
C {sky130_fd_pr/nfet3_01v8.sym} 1680 -40 0 0 {name=MNL4a L=1 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -40 0 0 {name=l19 sig_type=std_logic lab=vbn}
T {as stage 1} 1800 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1840 -40 0 0 {name=MNL4b L=1 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -40 0 0 {name=l20 sig_type=std_logic lab=vbn}
T {as MNL4a} 1870 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 -40 0 0 {name=MNL4c L=1 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -40 0 0 {name=l21 sig_type=std_logic lab=vbn}
T {as MNL4a} 2030 -135 0 0 0.2 0.2 {}
N 1700 -10 1700 20 {}
N 1860 -10 1860 20 {}
N 2020 -10 2020 20 {}
N 1700 20 1860 20 {}
N 1860 20 2020 20 {}
N 1700 20 1700 50 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1680 80 0 0 {name=MNI4 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as stage 1} 1780 65 0 0 0.2 0.2 {}
N 1700 110 1700 160 {}
N 2220 -240 2140 -240 {}
N 2140 -240 2140 -100 {}
N 2140 -100 2140 80 {}
N 2220 80 2140 80 {}
N 2260 -300 2260 -270 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2240 -240 0 0 {name=MPI5 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as stage 1} 2340 -255 0 0 0.2 0.2 {}
N 2260 -210 2260 -200 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2240 -170 0 0 {name=MPS5 L=2 W=1.2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -170 0 0 {name=l22 sig_type=std_logic lab=vout}
T {as stage 1} 2340 -185 0 0 0.2 0.2 {}
N 2260 -140 2260 -100 {}
N 2260 -100 2260 -70 {}
N 2260 -100 2420 -100 {}
N 2420 -100 2580 -100 {}
N 2420 -100 2420 -70 {}
N 2580 -100 2580 -70 {}
N 2580 -100 2640 -100 {}
N 2640 -100 2700 -100 {}
C {lab_wire.sym} 2640 -100 0 0 {name=l23 sig_type=std_logic lab=r4}
C {sky130_fd_pr/nfet3_01v8.sym} 2240 -40 0 0 {name=MNL5a L=1 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -40 0 0 {name=l24 sig_type=std_logic lab=vbn}
T {as stage 1} 2360 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 -40 0 0 {name=MNL5b L=1 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -40 0 0 {name=l25 sig_type=std_logic lab=vbn}
T {as MNL5a} 2430 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2560 -40 0 0 {name=MNL5c L=1 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 -40 0 0 {name=l26 sig_type=std_logic lab=vbn}
T {as MNL5a} 2590 -135 0 0 0.2 0.2 {}
N 2260 -10 2260 20 {}
N 2420 -10 2420 20 {}
N 2580 -10 2580 20 {}
N 2260 20 2420 20 {}
N 2420 20 2580 20 {}
N 2260 20 2260 50 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2240 80 0 0 {name=MNI5 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as stage 1} 2340 65 0 0 0.2 0.2 {}
N 2260 110 2260 160 {}
N 2780 -240 2700 -240 {}
N 2700 -240 2700 -100 {}
N 2700 -100 2700 80 {}
N 2780 80 2700 80 {}
N 2820 -300 2820 -270 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 -240 0 0 {name=MPI6 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as stage 1} 2900 -255 0 0 0.2 0.2 {}
N 2820 -210 2820 -200 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 -170 0 0 {name=MPS6 L=2 W=1.2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 -170 0 0 {name=l27 sig_type=std_logic lab=vout}
T {as stage 1} 2900 -185 0 0 0.2 0.2 {}
N 2820 -140 2820 -100 {}
N 2820 -100 2820 -70 {}
N 2820 -100 2980 -100 {}
N 2980 -100 3140 -100 {}
N 2980 -100 2980 -70 {}
N 3140 -100 3140 -70 {}
N 3140 -100 3200 -100 {}
N 3200 -100 3260 -100 {}
C {lab_wire.sym} 3200 -100 0 0 {name=l28 sig_type=std_logic lab=r5}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 -40 0 0 {name=MNL6a L=1 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 -40 0 0 {name=l29 sig_type=std_logic lab=vbn}
T {as stage 1} 2920 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2960 -40 0 0 {name=MNL6b L=1 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 -40 0 0 {name=l30 sig_type=std_logic lab=vbn}
T {as MNL6a} 2990 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3120 -40 0 0 {name=MNL6c L=1 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 -40 0 0 {name=l31 sig_type=std_logic lab=vbn}
T {as MNL6a} 3150 -135 0 0 0.2 0.2 {}
N 2820 -10 2820 20 {}
N 2980 -10 2980 20 {}
N 3140 -10 3140 20 {}
N 2820 20 2980 20 {}
N 2980 20 3140 20 {}
N 2820 20 2820 50 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 80 0 0 {name=MNI6 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as stage 1} 2900 65 0 0 0.2 0.2 {}
N 2820 110 2820 160 {}
N 3340 -240 3260 -240 {}
N 3260 -240 3260 -100 {}
N 3260 -100 3260 80 {}
N 3340 80 3260 80 {}
N 3380 -300 3380 -270 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3360 -240 0 0 {name=MPI7 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as stage 1} 3460 -255 0 0 0.2 0.2 {}
N 3380 -210 3380 -200 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3360 -170 0 0 {name=MPS7 L=2 W=1.2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3340 -170 0 0 {name=l32 sig_type=std_logic lab=vout}
T {as stage 1} 3460 -185 0 0 0.2 0.2 {}
N 3380 -140 3380 -100 {}
N 3380 -100 3380 -70 {}
N 3380 -100 3540 -100 {}
N 3540 -100 3700 -100 {}
N 3540 -100 3540 -70 {}
N 3700 -100 3700 -70 {}
N 3700 -100 3760 -100 {}
N 3760 -100 3860 -100 {}
C {lab_wire.sym} 3760 -100 0 0 {name=l33 sig_type=std_logic lab=r6}
C {sky130_fd_pr/nfet3_01v8.sym} 3360 -40 0 0 {name=MNL7a L=1 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3340 -40 0 0 {name=l34 sig_type=std_logic lab=vbn}
T {as stage 1} 3480 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3520 -40 0 0 {name=MNL7b L=1 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3500 -40 0 0 {name=l35 sig_type=std_logic lab=vbn}
T {as MNL7a} 3550 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3680 -40 0 0 {name=MNL7c L=1 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 -40 0 0 {name=l36 sig_type=std_logic lab=vbn}
T {as MNL7a} 3710 -135 0 0 0.2 0.2 {}
N 3380 -10 3380 20 {}
N 3540 -10 3540 20 {}
N 3700 -10 3700 20 {}
N 3380 20 3540 20 {}
N 3540 20 3700 20 {}
N 3380 20 3380 50 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3360 80 0 0 {name=MNI7 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as stage 1} 3460 65 0 0 0.2 0.2 {}
N 3380 110 3380 160 {}
T {output trigger: y is r6 inverted, with hysteresis from zp and zn} 3880 -400 0 0 0.3 0.3 {}
N 3900 -170 3860 -170 {}
N 3860 -170 3860 -100 {}
N 3860 -100 3860 -40 {}
N 3860 -40 3900 -40 {}
N 3940 -300 3940 -270 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3920 -240 0 0 {name=MPT L=4 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 -240 0 0 {name=l37 sig_type=std_logic lab=vout}
T {top starve, few nA} 4040 -255 0 0 0.2 0.2 {}
N 3940 -210 3940 -200 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3920 -170 0 0 {name=MPX L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum} 4040 -185 0 0 0.2 0.2 {}
N 3940 -140 3940 -100 {}
N 3940 -100 3940 -70 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3920 -40 0 0 {name=MNX L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 4040 -55 0 0 0.2 0.2 {}
N 3940 -10 3940 50 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3920 80 0 0 {name=MNT L=1 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 80 0 0 {name=l38 sig_type=std_logic lab=vbn}
T {bottom starve, about IU} 4040 65 0 0 0.2 0.2 {}
N 3940 110 3940 160 {}
N 3940 -100 4100 -100 {}
N 4100 -100 4260 -100 {}
N 4260 -100 4500 -100 {}
C {lab_wire.sym} 4100 -100 0 0 {name=l39 sig_type=std_logic lab=y}
N 4260 -300 4260 -270 {}
C {sky130_fd_pr/pfet3_01v8.sym} 4240 -240 0 0 {name=MPB L=0.5 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -240 0 0 {name=l40 sig_type=std_logic lab=r6}
T {L 0.5 lowers the rising trip} 4340 -255 0 0 0.2 0.2 {}
N 4260 -210 4260 -200 {}
C {sky130_fd_pr/pfet3_01v8.sym} 4240 -170 0 0 {name=MPA L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -170 0 0 {name=l41 sig_type=std_logic lab=zp}
T {minimum} 4340 -185 0 0 0.2 0.2 {}
N 4260 -140 4260 -100 {}
N 4260 -100 4260 -70 {}
C {sky130_fd_pr/nfet3_01v8.sym} 4240 -40 0 0 {name=MNA L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -40 0 0 {name=l42 sig_type=std_logic lab=zn}
T {minimum} 4340 -55 0 0 0.2 0.2 {}
N 4260 -10 4260 50 {}
C {sky130_fd_pr/nfet3_01v8.sym} 4240 80 0 0 {name=MNB L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 80 0 0 {name=l43 sig_type=std_logic lab=r6}
T {falling trip} 4340 65 0 0 0.2 0.2 {}
N 4260 110 4260 160 {}
N 4540 -170 4500 -170 {}
N 4500 -170 4500 -100 {}
N 4500 -100 4500 -40 {}
N 4500 -40 4540 -40 {}
N 4500 -170 4500 -280 {}
N 4500 -280 4770 -280 {}
N 4770 -280 4770 -170 {}
N 4580 -300 4580 -200 {}
C {sky130_fd_pr/pfet3_01v8.sym} 4560 -170 0 0 {name=MPGN L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum} 4660 -185 0 0 0.2 0.2 {}
N 4580 -140 4580 -100 {}
N 4580 -100 4580 -70 {}
C {lab_wire.sym} 4640 -100 0 1 {name=l44 sig_type=std_logic lab=zn}
N 4580 -100 4640 -100 {}
C {sky130_fd_pr/nfet3_01v8.sym} 4560 -40 0 0 {name=MNGN L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 4660 -55 0 0 0.2 0.2 {}
N 4580 -10 4580 50 {}
C {sky130_fd_pr/nfet3_01v8.sym} 4560 80 0 0 {name=MNGL L=1 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4540 80 0 0 {name=l45 sig_type=std_logic lab=vbn}
T {about IU, zn trips near VDD} 4660 65 0 0 0.2 0.2 {}
N 4580 110 4580 160 {}
N 4840 -170 4770 -170 {}
N 4770 -170 4770 -40 {}
N 4770 -40 4840 -40 {}
N 4880 -300 4880 -270 {}
C {sky130_fd_pr/pfet3_01v8.sym} 4860 -240 0 0 {name=MPGL L=4 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4840 -240 0 0 {name=l46 sig_type=std_logic lab=vout}
T {few nA, zp trips near VSS} 4960 -255 0 0 0.2 0.2 {}
N 4880 -210 4880 -200 {}
C {sky130_fd_pr/pfet3_01v8.sym} 4860 -170 0 0 {name=MPGP L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum} 4960 -185 0 0 0.2 0.2 {}
N 4880 -140 4880 -100 {}
N 4880 -100 4880 -70 {}
N 4880 -100 4940 -100 {}
C {lab_wire.sym} 4940 -100 0 1 {name=l47 sig_type=std_logic lab=zp}
C {sky130_fd_pr/nfet3_01v8.sym} 4860 -40 0 0 {name=MNGP L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 4960 -55 0 0 0.2 0.2 {}
N 4880 -10 4880 160 {}
N 4770 -280 5120 -280 {}
N 5120 -280 5120 -60 {}
N 5140 -60 5120 -60 {}
N 5120 -60 5120 60 {}
N 5120 60 5140 60 {}
N 5180 -300 5180 -90 {}
C {sky130_fd_pr/pfet3_01v8.sym} 5160 -60 0 0 {name=MPO1 L=0.15 W=0.84 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {predriver} 5260 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 5160 60 0 0 {name=MNO1 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {predriver} 5260 45 0 0 0.2 0.2 {}
N 5180 90 5180 160 {}
N 5180 -30 5180 0 {}
N 5180 0 5180 30 {}
N 5180 0 5400 0 {}
N 5400 -60 5400 0 {}
N 5400 0 5400 60 {}
N 5400 -60 5420 -60 {}
N 5400 60 5420 60 {}
N 5460 -300 5460 -90 {}
C {sky130_fd_pr/pfet3_01v8.sym} 5440 -60 0 0 {name=MPO2 L=0.15 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.2 pF in 2 ns} 5540 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 5440 60 0 0 {name=MNO2 L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.2 pF in 2 ns} 5540 45 0 0 0.2 0.2 {}
N 5460 90 5460 160 {}
N 5460 -30 5460 0 {}
N 5460 0 5460 30 {}
N 5460 0 5560 0 {}
