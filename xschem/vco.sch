v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=vout}
C {ipin.sym} -300 120 0 0 {name=p4 lab=vbn}
C {opin.sym} -300 160 0 0 {name=p5 lab=fptat}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ps1}
C {lab_pin.sym} -20 0 2 0 {name=l2 sig_type=std_logic lab=r6}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {minimum, small load on the ring} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPS1 L=2 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=r0}
C {lab_pin.sym} 280 0 2 0 {name=l6 sig_type=std_logic lab=vout}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {starve, W/L 0.6 puts vout mid-rail at lock} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNL1a L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=r0}
C {lab_pin.sym} 580 0 2 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {limiter, 1.5 to 2 IU each, 3 cap fmax} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNL1b L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=r0}
C {lab_pin.sym} 880 0 2 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {as MNL1a} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNL1c L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=r0}
C {lab_pin.sym} 1180 0 2 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {as MNL1a} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 1480 0 2 0 {name=l22 sig_type=std_logic lab=r6}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {minimum} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MPI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=ps2}
C {lab_pin.sym} -20 240 2 0 {name=l26 sig_type=std_logic lab=r0}
C {lab_pin.sym} 20 210 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 240 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {as stage 1} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 240 0 0 {name=MPS2 L=2 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l29 sig_type=std_logic lab=r1}
C {lab_pin.sym} 280 240 2 0 {name=l30 sig_type=std_logic lab=vout}
C {lab_pin.sym} 320 210 0 0 {name=l31 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 320 240 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {as stage 1} 340 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=MNL2a L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 210 0 0 {name=l33 sig_type=std_logic lab=r1}
C {lab_pin.sym} 580 240 2 0 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 270 0 0 {name=l35 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 620 240 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {as stage 1} 640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 240 0 0 {name=MNL2b L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 210 0 0 {name=l37 sig_type=std_logic lab=r1}
C {lab_pin.sym} 880 240 2 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 270 0 0 {name=l39 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 920 240 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {as MNL2a} 940 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=MNL2c L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 210 0 0 {name=l41 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1180 240 2 0 {name=l42 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 270 0 0 {name=l43 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 1220 240 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {as MNL2a} 1240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 240 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 210 0 0 {name=l45 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 1480 240 2 0 {name=l46 sig_type=std_logic lab=r0}
C {lab_pin.sym} 1520 270 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 240 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {as stage 1} 1540 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPI3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l49 sig_type=std_logic lab=ps3}
C {lab_pin.sym} -20 480 2 0 {name=l50 sig_type=std_logic lab=r1}
C {lab_pin.sym} 20 450 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 480 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {as stage 1} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 480 0 0 {name=MPS3 L=2 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 510 0 0 {name=l53 sig_type=std_logic lab=r2}
C {lab_pin.sym} 280 480 2 0 {name=l54 sig_type=std_logic lab=vout}
C {lab_pin.sym} 320 450 0 0 {name=l55 sig_type=std_logic lab=ps3}
C {lab_pin.sym} 320 480 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {as stage 1} 340 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=MNL3a L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 450 0 0 {name=l57 sig_type=std_logic lab=r2}
C {lab_pin.sym} 580 480 2 0 {name=l58 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 510 0 0 {name=l59 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 620 480 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {as stage 1} 640 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=MNL3b L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 450 0 0 {name=l61 sig_type=std_logic lab=r2}
C {lab_pin.sym} 880 480 2 0 {name=l62 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 510 0 0 {name=l63 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 920 480 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {as MNL3a} 940 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MNL3c L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l65 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1180 480 2 0 {name=l66 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 510 0 0 {name=l67 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 1220 480 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {as MNL3a} 1240 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 480 0 0 {name=MNI3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 450 0 0 {name=l69 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 1480 480 2 0 {name=l70 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1520 510 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 480 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {as stage 1} 1540 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MPI4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l73 sig_type=std_logic lab=ps4}
C {lab_pin.sym} -20 720 2 0 {name=l74 sig_type=std_logic lab=r2}
C {lab_pin.sym} 20 690 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 720 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {as stage 1} 40 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 720 0 0 {name=MPS4 L=2 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l77 sig_type=std_logic lab=r3}
C {lab_pin.sym} 280 720 2 0 {name=l78 sig_type=std_logic lab=vout}
C {lab_pin.sym} 320 690 0 0 {name=l79 sig_type=std_logic lab=ps4}
C {lab_pin.sym} 320 720 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {as stage 1} 340 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 720 0 0 {name=MNL4a L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 690 0 0 {name=l81 sig_type=std_logic lab=r3}
C {lab_pin.sym} 580 720 2 0 {name=l82 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 750 0 0 {name=l83 sig_type=std_logic lab=ns4}
C {lab_pin.sym} 620 720 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {as stage 1} 640 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 720 0 0 {name=MNL4b L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 690 0 0 {name=l85 sig_type=std_logic lab=r3}
C {lab_pin.sym} 880 720 2 0 {name=l86 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 750 0 0 {name=l87 sig_type=std_logic lab=ns4}
C {lab_pin.sym} 920 720 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {as MNL4a} 940 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=MNL4c L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l89 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1180 720 2 0 {name=l90 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 750 0 0 {name=l91 sig_type=std_logic lab=ns4}
C {lab_pin.sym} 1220 720 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {as MNL4a} 1240 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 720 0 0 {name=MNI4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 690 0 0 {name=l93 sig_type=std_logic lab=ns4}
C {lab_pin.sym} 1480 720 2 0 {name=l94 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1520 750 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 720 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {as stage 1} 1540 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPI5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l97 sig_type=std_logic lab=ps5}
C {lab_pin.sym} -20 960 2 0 {name=l98 sig_type=std_logic lab=r3}
C {lab_pin.sym} 20 930 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 960 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {as stage 1} 40 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 960 0 0 {name=MPS5 L=2 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 990 0 0 {name=l101 sig_type=std_logic lab=r4}
C {lab_pin.sym} 280 960 2 0 {name=l102 sig_type=std_logic lab=vout}
C {lab_pin.sym} 320 930 0 0 {name=l103 sig_type=std_logic lab=ps5}
C {lab_pin.sym} 320 960 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {as stage 1} 340 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 960 0 0 {name=MNL5a L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l105 sig_type=std_logic lab=r4}
C {lab_pin.sym} 580 960 2 0 {name=l106 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 990 0 0 {name=l107 sig_type=std_logic lab=ns5}
C {lab_pin.sym} 620 960 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {as stage 1} 640 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 960 0 0 {name=MNL5b L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 930 0 0 {name=l109 sig_type=std_logic lab=r4}
C {lab_pin.sym} 880 960 2 0 {name=l110 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 990 0 0 {name=l111 sig_type=std_logic lab=ns5}
C {lab_pin.sym} 920 960 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {as MNL5a} 940 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=MNL5c L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l113 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1180 960 2 0 {name=l114 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 990 0 0 {name=l115 sig_type=std_logic lab=ns5}
C {lab_pin.sym} 1220 960 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {as MNL5a} 1240 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 960 0 0 {name=MNI5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 930 0 0 {name=l117 sig_type=std_logic lab=ns5}
C {lab_pin.sym} 1480 960 2 0 {name=l118 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1520 990 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 960 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {as stage 1} 1540 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPI6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l121 sig_type=std_logic lab=ps6}
C {lab_pin.sym} -20 1200 2 0 {name=l122 sig_type=std_logic lab=r4}
C {lab_pin.sym} 20 1170 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {as stage 1} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MPS6 L=2 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1230 0 0 {name=l125 sig_type=std_logic lab=r5}
C {lab_pin.sym} 280 1200 2 0 {name=l126 sig_type=std_logic lab=vout}
C {lab_pin.sym} 320 1170 0 0 {name=l127 sig_type=std_logic lab=ps6}
C {lab_pin.sym} 320 1200 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {as stage 1} 340 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MNL6a L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l129 sig_type=std_logic lab=r5}
C {lab_pin.sym} 580 1200 2 0 {name=l130 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 1230 0 0 {name=l131 sig_type=std_logic lab=ns6}
C {lab_pin.sym} 620 1200 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {as stage 1} 640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MNL6b L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l133 sig_type=std_logic lab=r5}
C {lab_pin.sym} 880 1200 2 0 {name=l134 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 1230 0 0 {name=l135 sig_type=std_logic lab=ns6}
C {lab_pin.sym} 920 1200 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {as MNL6a} 940 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNL6c L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l137 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1180 1200 2 0 {name=l138 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 1230 0 0 {name=l139 sig_type=std_logic lab=ns6}
C {lab_pin.sym} 1220 1200 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {as MNL6a} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MNI6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l141 sig_type=std_logic lab=ns6}
C {lab_pin.sym} 1480 1200 2 0 {name=l142 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1520 1230 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1200 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {as stage 1} 1540 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MPI7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l145 sig_type=std_logic lab=ps7}
C {lab_pin.sym} -20 1440 2 0 {name=l146 sig_type=std_logic lab=r5}
C {lab_pin.sym} 20 1410 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1440 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {as stage 1} 40 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1440 0 0 {name=MPS7 L=2 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l149 sig_type=std_logic lab=r6}
C {lab_pin.sym} 280 1440 2 0 {name=l150 sig_type=std_logic lab=vout}
C {lab_pin.sym} 320 1410 0 0 {name=l151 sig_type=std_logic lab=ps7}
C {lab_pin.sym} 320 1440 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {as stage 1} 340 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1440 0 0 {name=MNL7a L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1410 0 0 {name=l153 sig_type=std_logic lab=r6}
C {lab_pin.sym} 580 1440 2 0 {name=l154 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 1470 0 0 {name=l155 sig_type=std_logic lab=ns7}
C {lab_pin.sym} 620 1440 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {as stage 1} 640 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1440 0 0 {name=MNL7b L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1410 0 0 {name=l157 sig_type=std_logic lab=r6}
C {lab_pin.sym} 880 1440 2 0 {name=l158 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 1470 0 0 {name=l159 sig_type=std_logic lab=ns7}
C {lab_pin.sym} 920 1440 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {as MNL7a} 940 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1440 0 0 {name=MNL7c L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 0 {name=l161 sig_type=std_logic lab=r6}
C {lab_pin.sym} 1180 1440 2 0 {name=l162 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 1470 0 0 {name=l163 sig_type=std_logic lab=ns7}
C {lab_pin.sym} 1220 1440 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {as MNL7a} 1240 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1440 0 0 {name=MNI7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1410 0 0 {name=l165 sig_type=std_logic lab=ns7}
C {lab_pin.sym} 1480 1440 2 0 {name=l166 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1520 1470 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1440 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {as stage 1} 1540 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=MPT L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1710 0 0 {name=l169 sig_type=std_logic lab=st}
C {lab_pin.sym} -20 1680 2 0 {name=l170 sig_type=std_logic lab=vout}
C {lab_pin.sym} 20 1650 0 0 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1680 0 0 {name=l172 sig_type=std_logic lab=VDD}
T {top starve, few nA} 40 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1680 0 0 {name=MPX L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1710 0 0 {name=l173 sig_type=std_logic lab=y}
C {lab_pin.sym} 280 1680 2 0 {name=l174 sig_type=std_logic lab=r6}
C {lab_pin.sym} 320 1650 0 0 {name=l175 sig_type=std_logic lab=st}
C {lab_pin.sym} 320 1680 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {minimum} 340 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1680 0 0 {name=MNX L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1650 0 0 {name=l177 sig_type=std_logic lab=y}
C {lab_pin.sym} 580 1680 2 0 {name=l178 sig_type=std_logic lab=r6}
C {lab_pin.sym} 620 1710 0 0 {name=l179 sig_type=std_logic lab=sb}
C {lab_pin.sym} 620 1680 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {minimum} 640 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1680 0 0 {name=MNT L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1650 0 0 {name=l181 sig_type=std_logic lab=sb}
C {lab_pin.sym} 880 1680 2 0 {name=l182 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 1710 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1680 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {bottom starve, about IU} 940 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1680 0 0 {name=MPB L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1710 0 0 {name=l185 sig_type=std_logic lab=ph}
C {lab_pin.sym} 1180 1680 2 0 {name=l186 sig_type=std_logic lab=r6}
C {lab_pin.sym} 1220 1650 0 0 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1680 0 0 {name=l188 sig_type=std_logic lab=VDD}
T {L 0.5 lowers the rising trip} 1240 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1680 0 0 {name=MPA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1710 0 0 {name=l189 sig_type=std_logic lab=y}
C {lab_pin.sym} 1480 1680 2 0 {name=l190 sig_type=std_logic lab=zp}
C {lab_pin.sym} 1520 1650 0 0 {name=l191 sig_type=std_logic lab=ph}
C {lab_pin.sym} 1520 1680 0 0 {name=l192 sig_type=std_logic lab=VDD}
T {minimum} 1540 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MNA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l193 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 1920 2 0 {name=l194 sig_type=std_logic lab=zn}
C {lab_pin.sym} 20 1950 0 0 {name=l195 sig_type=std_logic lab=nh}
C {lab_pin.sym} 20 1920 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {minimum} 40 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1920 0 0 {name=MNB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1890 0 0 {name=l197 sig_type=std_logic lab=nh}
C {lab_pin.sym} 280 1920 2 0 {name=l198 sig_type=std_logic lab=r6}
C {lab_pin.sym} 320 1950 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1920 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {falling trip} 340 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1920 0 0 {name=MPGN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1950 0 0 {name=l201 sig_type=std_logic lab=zn}
C {lab_pin.sym} 580 1920 2 0 {name=l202 sig_type=std_logic lab=y}
C {lab_pin.sym} 620 1890 0 0 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1920 0 0 {name=l204 sig_type=std_logic lab=VDD}
T {minimum} 640 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1920 0 0 {name=MNGN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1890 0 0 {name=l205 sig_type=std_logic lab=zn}
C {lab_pin.sym} 880 1920 2 0 {name=l206 sig_type=std_logic lab=y}
C {lab_pin.sym} 920 1950 0 0 {name=l207 sig_type=std_logic lab=gn}
C {lab_pin.sym} 920 1920 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {minimum} 940 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1920 0 0 {name=MNGL L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1890 0 0 {name=l209 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1180 1920 2 0 {name=l210 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 1950 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1920 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {about IU, zn trips near VDD} 1240 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1920 0 0 {name=MNGP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1890 0 0 {name=l213 sig_type=std_logic lab=zp}
C {lab_pin.sym} 1480 1920 2 0 {name=l214 sig_type=std_logic lab=y}
C {lab_pin.sym} 1520 1950 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1920 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {minimum} 1540 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2160 0 0 {name=MPGP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2190 0 0 {name=l217 sig_type=std_logic lab=zp}
C {lab_pin.sym} -20 2160 2 0 {name=l218 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 2130 0 0 {name=l219 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 2160 0 0 {name=l220 sig_type=std_logic lab=VDD}
T {minimum} 40 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2160 0 0 {name=MPGL L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2190 0 0 {name=l221 sig_type=std_logic lab=gp}
C {lab_pin.sym} 280 2160 2 0 {name=l222 sig_type=std_logic lab=vout}
C {lab_pin.sym} 320 2130 0 0 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 2160 0 0 {name=l224 sig_type=std_logic lab=VDD}
T {few nA, zp trips near VSS} 340 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2160 0 0 {name=MPO1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2190 0 0 {name=l225 sig_type=std_logic lab=yb}
C {lab_pin.sym} 580 2160 2 0 {name=l226 sig_type=std_logic lab=y}
C {lab_pin.sym} 620 2130 0 0 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 2160 0 0 {name=l228 sig_type=std_logic lab=VDD}
T {predriver} 640 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2160 0 0 {name=MNO1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2130 0 0 {name=l229 sig_type=std_logic lab=yb}
C {lab_pin.sym} 880 2160 2 0 {name=l230 sig_type=std_logic lab=y}
C {lab_pin.sym} 920 2190 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 2160 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {predriver} 940 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2160 0 0 {name=MPO2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2190 0 0 {name=l233 sig_type=std_logic lab=fptat}
C {lab_pin.sym} 1180 2160 2 0 {name=l234 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1220 2130 0 0 {name=l235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2160 0 0 {name=l236 sig_type=std_logic lab=VDD}
T {0.2 pF in 2 ns} 1240 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2160 0 0 {name=MNO2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2130 0 0 {name=l237 sig_type=std_logic lab=fptat}
C {lab_pin.sym} 1480 2160 2 0 {name=l238 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1520 2190 0 0 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 2160 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {0.2 pF in 2 ns} 1540 2200 0 0 0.2 0.2 {}
