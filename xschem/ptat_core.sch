v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 40 0 0 {name=p2 lab=gate}
C {iopin.sym} -400 80 0 0 {name=p3 lab=d1}
C {iopin.sym} -400 120 0 0 {name=p4 lab=d2}
C {iopin.sym} -400 160 0 0 {name=p5 lab=s2}
C {iopin.sym} -400 200 0 0 {name=p6 lab=cs1}
C {iopin.sym} -400 240 0 0 {name=p7 lab=cs2}
T {ptat_core} -420 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l8 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {W/L 20 for IC near 0.01, 320 um2 for VT match, four 20 um fingers for a square unit} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2a L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l12 sig_type=std_logic lab=d2}
C {lab_pin.sym} 380 0 0 0 {name=l13 sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 30 0 0 {name=l14 sig_type=std_logic lab=s2}
C {lab_pin.sym} 420 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {M2 unit, K = 8} 450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=M2b L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l16 sig_type=std_logic lab=d2}
C {lab_pin.sym} 640 0 0 0 {name=l17 sig_type=std_logic lab=gate}
C {lab_pin.sym} 680 30 0 0 {name=l18 sig_type=std_logic lab=s2}
C {lab_pin.sym} 680 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {M2 unit, K = 8} 710 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=M2c L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -30 0 0 {name=l20 sig_type=std_logic lab=d2}
C {lab_pin.sym} 900 0 0 0 {name=l21 sig_type=std_logic lab=gate}
C {lab_pin.sym} 940 30 0 0 {name=l22 sig_type=std_logic lab=s2}
C {lab_pin.sym} 940 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {M2 unit, K = 8} 970 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 0 0 0 {name=M2d L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l24 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1160 0 0 0 {name=l25 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1200 30 0 0 {name=l26 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1200 0 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {M2 unit, K = 8} 1230 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 180 0 0 {name=M2e L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 150 0 0 {name=l28 sig_type=std_logic lab=d2}
C {lab_pin.sym} 380 180 0 0 {name=l29 sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 210 0 0 {name=l30 sig_type=std_logic lab=s2}
C {lab_pin.sym} 420 180 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {M2 unit, K = 8} 450 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 180 0 0 {name=M2f L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 150 0 0 {name=l32 sig_type=std_logic lab=d2}
C {lab_pin.sym} 640 180 0 0 {name=l33 sig_type=std_logic lab=gate}
C {lab_pin.sym} 680 210 0 0 {name=l34 sig_type=std_logic lab=s2}
C {lab_pin.sym} 680 180 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {M2 unit, K = 8} 710 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 180 0 0 {name=M2g L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 150 0 0 {name=l36 sig_type=std_logic lab=d2}
C {lab_pin.sym} 900 180 0 0 {name=l37 sig_type=std_logic lab=gate}
C {lab_pin.sym} 940 210 0 0 {name=l38 sig_type=std_logic lab=s2}
C {lab_pin.sym} 940 180 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {M2 unit, K = 8} 970 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 180 0 0 {name=M2h L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 150 0 0 {name=l40 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1160 180 0 0 {name=l41 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1200 210 0 0 {name=l42 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1200 180 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {M2 unit, K = 8} 1230 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MD1 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 430 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {edge dummy} 50 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 400 0 0 {name=MD2 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 370 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 400 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 430 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 400 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {edge dummy} 270 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 400 0 0 {name=MD3 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 370 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 430 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 400 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {edge dummy} 490 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 400 0 0 {name=MD4 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 370 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 400 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 430 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 400 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {edge dummy} 710 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 400 0 0 {name=MD5 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 400 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 430 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 400 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {edge dummy} 930 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=MD6 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 400 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 430 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 400 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {edge dummy} 1150 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 400 0 0 {name=MD7 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 370 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 400 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 430 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 400 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {edge dummy} 1370 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 400 0 0 {name=MD8 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 370 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 430 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 400 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {edge dummy} 1590 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 580 0 0 {name=MD9 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 580 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 610 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 580 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {edge dummy} 50 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 580 0 0 {name=MD10 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 550 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 580 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 610 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 580 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {edge dummy} 270 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 580 0 0 {name=MD11 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 550 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 580 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 610 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 580 0 0 {name=l87 sig_type=std_logic lab=VSS}
T {edge dummy} 490 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 580 0 0 {name=MD12 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 550 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 580 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 610 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 580 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {edge dummy} 710 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 580 0 0 {name=MD13 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 550 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 580 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 610 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 580 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {edge dummy} 930 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 580 0 0 {name=MD14 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 550 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 580 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 610 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 580 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {edge dummy} 1150 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 580 0 0 {name=MD15 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 550 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 580 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 610 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 580 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {edge dummy} 1370 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 580 0 0 {name=MD16 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 550 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 580 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 610 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 580 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {edge dummy} 1590 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 860 0 0 {name=CS1a model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 830 0 0 {name=l108 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 0 890 0 0 {name=l109 sig_type=std_logic lab=VSS}
T {CS1 unit, 7x7 about 100 fF} 50 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 860 0 0 {name=CS1b model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l110 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 220 890 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {CS1 unit, 7x7 about 100 fF} 270 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 860 0 0 {name=CS1c model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 830 0 0 {name=l112 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 440 890 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {CS1 unit, 7x7 about 100 fF} 490 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 860 0 0 {name=CS1d model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 830 0 0 {name=l114 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 660 890 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {CS1 unit, 7x7 about 100 fF} 710 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 860 0 0 {name=CS1e model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 830 0 0 {name=l116 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 880 890 0 0 {name=l117 sig_type=std_logic lab=VSS}
T {CS1 unit, 7x7 about 100 fF} 930 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 860 0 0 {name=CS1f model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 830 0 0 {name=l118 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 1100 890 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {CS1 unit, 7x7 about 100 fF} 1150 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 860 0 0 {name=CS1g model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 830 0 0 {name=l120 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 1320 890 0 0 {name=l121 sig_type=std_logic lab=VSS}
T {CS1 unit, 7x7 about 100 fF} 1370 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 860 0 0 {name=CS1h model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 830 0 0 {name=l122 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 1540 890 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {CS1 unit, 7x7 about 100 fF} 1590 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CS1i model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l124 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 0 1030 0 0 {name=l125 sig_type=std_logic lab=VSS}
T {CS1 unit, 7x7 about 100 fF} 50 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 1000 0 0 {name=CS1j model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l126 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 220 1030 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {CS1 unit, 7x7 about 100 fF} 270 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1000 0 0 {name=CS1k model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 970 0 0 {name=l128 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 440 1030 0 0 {name=l129 sig_type=std_logic lab=VSS}
T {CS1 unit, 7x7 about 100 fF} 490 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1000 0 0 {name=CS1l model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 970 0 0 {name=l130 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 660 1030 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {CS1 unit, 7x7 about 100 fF} 710 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 1000 0 0 {name=CS1m model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 970 0 0 {name=l132 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 880 1030 0 0 {name=l133 sig_type=std_logic lab=VSS}
T {CS1 unit, 7x7 about 100 fF} 930 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1000 0 0 {name=CS1n model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 970 0 0 {name=l134 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 1100 1030 0 0 {name=l135 sig_type=std_logic lab=VSS}
T {CS1 unit, 7x7 about 100 fF} 1150 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1140 0 0 {name=CS2a model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1110 0 0 {name=l136 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 0 1170 0 0 {name=l137 sig_type=std_logic lab=VSS}
T {CS2 unit, same as CS1} 50 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 1140 0 0 {name=CS2b model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 1110 0 0 {name=l138 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 220 1170 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {CS2 unit, same as CS1} 270 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1140 0 0 {name=CS2c model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 1110 0 0 {name=l140 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 440 1170 0 0 {name=l141 sig_type=std_logic lab=VSS}
T {CS2 unit, same as CS1} 490 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1140 0 0 {name=CS2d model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 1110 0 0 {name=l142 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 660 1170 0 0 {name=l143 sig_type=std_logic lab=VSS}
T {CS2 unit, same as CS1} 710 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 1140 0 0 {name=CS2e model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 1110 0 0 {name=l144 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 880 1170 0 0 {name=l145 sig_type=std_logic lab=VSS}
T {CS2 unit, same as CS1} 930 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1140 0 0 {name=CS2f model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 1110 0 0 {name=l146 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 1100 1170 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {CS2 unit, same as CS1} 1150 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1280 0 0 {name=CD1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1250 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 1310 0 0 {name=l149 sig_type=std_logic lab=VSS}
T {ring dummy} 50 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 1280 0 0 {name=CD2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 1250 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1310 0 0 {name=l151 sig_type=std_logic lab=VSS}
T {ring dummy} 270 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1280 0 0 {name=CD3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 1250 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1310 0 0 {name=l153 sig_type=std_logic lab=VSS}
T {ring dummy} 490 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1280 0 0 {name=CD4 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 1250 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 1310 0 0 {name=l155 sig_type=std_logic lab=VSS}
T {ring dummy} 710 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 1280 0 0 {name=CD5 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 1250 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 1310 0 0 {name=l157 sig_type=std_logic lab=VSS}
T {ring dummy} 930 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1280 0 0 {name=CD6 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 1250 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 1310 0 0 {name=l159 sig_type=std_logic lab=VSS}
T {ring dummy} 1150 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 1280 0 0 {name=CD7 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 1250 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1310 0 0 {name=l161 sig_type=std_logic lab=VSS}
T {ring dummy} 1370 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 1280 0 0 {name=CD8 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 1250 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1310 0 0 {name=l163 sig_type=std_logic lab=VSS}
T {ring dummy} 1590 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1420 0 0 {name=CD9 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1390 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 1450 0 0 {name=l165 sig_type=std_logic lab=VSS}
T {ring dummy} 50 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 1420 0 0 {name=CD10 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 1390 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1450 0 0 {name=l167 sig_type=std_logic lab=VSS}
T {ring dummy} 270 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1420 0 0 {name=CD11 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 1390 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1450 0 0 {name=l169 sig_type=std_logic lab=VSS}
T {ring dummy} 490 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1420 0 0 {name=CD12 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 1390 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 1450 0 0 {name=l171 sig_type=std_logic lab=VSS}
T {ring dummy} 710 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 1420 0 0 {name=CD13 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 1390 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 1450 0 0 {name=l173 sig_type=std_logic lab=VSS}
T {ring dummy} 930 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1420 0 0 {name=CD14 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 1390 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 1450 0 0 {name=l175 sig_type=std_logic lab=VSS}
T {ring dummy} 1150 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 1420 0 0 {name=CD15 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 1390 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1450 0 0 {name=l177 sig_type=std_logic lab=VSS}
T {ring dummy} 1370 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 1420 0 0 {name=CD16 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 1390 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1450 0 0 {name=l179 sig_type=std_logic lab=VSS}
T {ring dummy} 1590 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1560 0 0 {name=CD17 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1530 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 1590 0 0 {name=l181 sig_type=std_logic lab=VSS}
T {ring dummy} 50 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 1560 0 0 {name=CD18 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 1530 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1590 0 0 {name=l183 sig_type=std_logic lab=VSS}
T {ring dummy} 270 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1560 0 0 {name=CD19 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 1530 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1590 0 0 {name=l185 sig_type=std_logic lab=VSS}
T {ring dummy} 490 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1560 0 0 {name=CD20 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 1530 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 1590 0 0 {name=l187 sig_type=std_logic lab=VSS}
T {ring dummy} 710 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 1560 0 0 {name=CD21 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 1530 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 1590 0 0 {name=l189 sig_type=std_logic lab=VSS}
T {ring dummy} 930 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1560 0 0 {name=CD22 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 1530 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 1590 0 0 {name=l191 sig_type=std_logic lab=VSS}
T {ring dummy} 1150 1540 0 0 0.2 0.2 {}
