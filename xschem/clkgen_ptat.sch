v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=clk}
C {opin.sym} -300 120 0 0 {name=p4 lab=phi1}
C {opin.sym} -300 160 0 0 {name=p5 lab=phi2}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPIN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 0 2 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {L 1 limits crowbar on 5 ns edges} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNIN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 280 0 2 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {L 1 limits crowbar on 5 ns edges} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPD1 L=7.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 580 0 2 0 {name=l10 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {total L 15 and CD: dly rises to VT in more than 20 ns at ff_hot} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPD2 L=7.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=dly}
C {lab_pin.sym} 880 0 2 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {segment of MPD1} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MND1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 1180 0 2 0 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {total L 24 and CD: dly falls by VT in more than 20 ns at ff_hot} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MND2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 1480 0 2 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {segment of MND1} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MND3 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l25 sig_type=std_logic lab=dly}
C {lab_pin.sym} -20 240 2 0 {name=l26 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 270 0 0 {name=l27 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 20 240 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {segment of MND1} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 240 0 0 {name=MP1A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l29 sig_type=std_logic lab=x1m}
C {lab_pin.sym} 280 240 2 0 {name=l30 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 320 210 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 240 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {minimum} 340 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 240 0 0 {name=MP1B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l33 sig_type=std_logic lab=x1}
C {lab_pin.sym} 580 240 2 0 {name=l34 sig_type=std_logic lab=dly}
C {lab_pin.sym} 620 210 0 0 {name=l35 sig_type=std_logic lab=x1m}
C {lab_pin.sym} 620 240 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {minimum} 640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 240 0 0 {name=MN1A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 210 0 0 {name=l37 sig_type=std_logic lab=x1}
C {lab_pin.sym} 880 240 2 0 {name=l38 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 920 270 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 240 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {minimum} 940 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=MP1C L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l41 sig_type=std_logic lab=x1b}
C {lab_pin.sym} 1180 240 2 0 {name=l42 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1220 210 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 240 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {minimum} 1240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 240 0 0 {name=MN1C L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 210 0 0 {name=l45 sig_type=std_logic lab=x1b}
C {lab_pin.sym} 1480 240 2 0 {name=l46 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1520 270 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 240 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {minimum} 1540 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MP1D L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l49 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -20 480 2 0 {name=l50 sig_type=std_logic lab=x1b}
C {lab_pin.sym} 20 450 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 480 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {25 fF in 1 to 3 ns} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 480 0 0 {name=MN1D L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 450 0 0 {name=l53 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 280 480 2 0 {name=l54 sig_type=std_logic lab=x1b}
C {lab_pin.sym} 320 510 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 480 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {25 fF in 1 to 3 ns} 340 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 480 0 0 {name=MP2A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 510 0 0 {name=l57 sig_type=std_logic lab=y2b}
C {lab_pin.sym} 580 480 2 0 {name=l58 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 620 450 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 480 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {minimum} 640 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=MN2A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 450 0 0 {name=l61 sig_type=std_logic lab=y2b}
C {lab_pin.sym} 880 480 2 0 {name=l62 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 920 510 0 0 {name=l63 sig_type=std_logic lab=y2m}
C {lab_pin.sym} 920 480 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {minimum} 940 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MN2B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l65 sig_type=std_logic lab=y2m}
C {lab_pin.sym} 1180 480 2 0 {name=l66 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1220 510 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 480 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {minimum} 1240 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 480 0 0 {name=MP2D L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 510 0 0 {name=l69 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1480 480 2 0 {name=l70 sig_type=std_logic lab=y2b}
C {lab_pin.sym} 1520 450 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 480 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {25 fF in 1 to 3 ns} 1540 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MN2D L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l73 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -20 720 2 0 {name=l74 sig_type=std_logic lab=y2b}
C {lab_pin.sym} 20 750 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 720 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {25 fF in 1 to 3 ns} 40 760 0 0 0.2 0.2 {}
T {clkgen_ptat: clkgen for fPTAT, with a non-overlap gap of more than 20 ns, over two time steps of the 10 ns decks, for the sequencer of ftoi (rotator5)} -300 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 240 0 0 {name=CD model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 210 0 0 {name=l901 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1800 270 0 0 {name=l902 sig_type=std_logic lab=VSS}
T {CD: 4 um square MIM, about 35 fF, sets the gap with the weak devices; at 280 kHz it costs about 20 nW} 1840 220 0 0 0.2 0.2 {}
