v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen_ptat: clkgen for fPTAT, with a non-overlap gap of more than 20 ns, over two time steps
of the 10 ns decks, for the sequencer of ftoi (rotator5)} -140 -330 0 0 0.3 0.3 {}
C {iopin.sym} -140 -220 0 1 {name=p1 lab=VDD}
C {iopin.sym} -140 220 0 1 {name=p2 lab=VSS}
C {ipin.sym} -140 0 0 0 {name=p3 lab=clk}
C {opin.sym} 1640 0 0 0 {name=p4 lab=phi1}
C {opin.sym} 2240 0 0 0 {name=p5 lab=phi2}
N -140 -220 20 -220 {}
N 20 -220 420 -220 {}
N 420 -220 980 -220 {}
N 980 -220 1260 -220 {}
N 1260 -220 1540 -220 {}
N 1540 -220 1860 -220 {}
N 1860 -220 2140 -220 {}
N -140 220 20 220 {}
N 20 220 420 220 {}
N 420 220 760 220 {}
N 760 220 980 220 {}
N 980 220 1260 220 {}
N 1260 220 1540 220 {}
N 1540 220 1860 220 {}
N 1860 220 2140 220 {}
N 20 -220 20 -90 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -60 0 0 {name=MPIN L=1 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L 1 limits crowbar on 5 ns edges} 110 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 60 0 0 {name=MNIN L=1 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L 1 limits crowbar on 5 ns edges} 110 45 0 0 0.2 0.2 {}
N 20 90 20 220 {}
N -140 0 -40 0 {}
N -40 -60 -40 0 {}
N -40 0 -40 60 {}
N -40 -60 -20 -60 {}
N -40 60 -20 60 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 20 0 80 0 {}
C {lab_wire.sym} 80 0 0 1 {name=l1 sig_type=std_logic lab=ckb}
N 420 -220 420 -190 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 -160 0 0 {name=MPD1 L=7.5 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {total L 15 and CD: dly rises to VT
in more than 20 ns at ff_hot} 520 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 -100 0 0 {name=MPD2 L=7.5 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {segment of MPD1} 520 -115 0 0 0.2 0.2 {}
N 420 -70 420 -30 {}
N 420 -30 420 -10 {}
N 420 -30 520 -30 {}
C {lab_wire.sym} 520 -30 0 1 {name=l2 sig_type=std_logic lab=dly}
C {sky130_fd_pr/nfet3_01v8.sym} 400 20 0 0 {name=MND3 L=8 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {segment of MND1} 520 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 400 80 0 0 {name=MND2 L=8 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {segment of MND1} 520 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 400 140 0 0 {name=MND1 L=8 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {total L 24 and CD: dly falls by VT
in more than 20 ns at ff_hot} 520 125 0 0 0.2 0.2 {}
N 420 170 420 220 {}
N 360 -160 360 -100 {}
N 360 -100 360 20 {}
N 360 20 360 80 {}
N 360 80 360 140 {}
N 360 -160 380 -160 {}
N 360 -100 380 -100 {}
N 360 20 380 20 {}
N 360 80 380 80 {}
N 360 140 380 140 {}
C {lab_pin.sym} 360 -160 0 0 {name=l3 sig_type=std_logic lab=clk}
N 520 -30 760 -30 {}
N 760 -30 900 -30 {}
N 760 30 760 220 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 0 0 0 {name=CD model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
T {CD: 4 um square MIM, about 35 fF,
sets the gap with the weak devices;
at 280 kHz it costs about 20 nW} 780 140 0 0 0.2 0.2 {}
N 980 -220 980 -190 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 -160 0 0 {name=MP1A L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -160 0 0 {name=l4 sig_type=std_logic lab=ckb}
T {minimum} 1070 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 -100 0 0 {name=MP1B L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum} 1070 -115 0 0 0.2 0.2 {}
N 900 -30 900 -100 {}
N 900 -100 940 -100 {}
N 980 -70 980 0 {}
N 980 0 980 30 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 60 0 0 {name=MN1A L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 60 0 0 {name=l5 sig_type=std_logic lab=ckb}
T {minimum} 1070 45 0 0 0.2 0.2 {}
N 980 90 980 220 {}
N 980 0 1200 0 {}
N 1260 -220 1260 -90 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1240 -60 0 0 {name=MP1C L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum} 1350 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1240 60 0 0 {name=MN1C L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 1350 45 0 0 0.2 0.2 {}
N 1260 90 1260 220 {}
N 1200 -60 1200 0 {}
N 1200 0 1200 60 {}
N 1200 -60 1220 -60 {}
N 1200 60 1220 60 {}
N 1260 -30 1260 0 {}
N 1260 0 1260 30 {}
N 1260 0 1480 0 {}
N 1540 -220 1540 -90 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1520 -60 0 0 {name=MP1D L=0.15 W=0.84 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {25 fF in 1 to 3 ns} 1630 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1520 60 0 0 {name=MN1D L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {25 fF in 1 to 3 ns} 1630 45 0 0 0.2 0.2 {}
N 1540 90 1540 220 {}
N 1480 -60 1480 0 {}
N 1480 0 1480 60 {}
N 1480 -60 1500 -60 {}
N 1480 60 1500 60 {}
N 1540 -30 1540 0 {}
N 1540 0 1540 30 {}
N 1540 0 1640 0 {}
N 1860 -220 1860 -90 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1840 -60 0 0 {name=MP2A L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -60 0 0 {name=l6 sig_type=std_logic lab=ckb}
T {minimum} 1950 -75 0 0 0.2 0.2 {}
N 1860 -30 1860 0 {}
N 1860 0 1860 30 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1840 60 0 0 {name=MN2A L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 60 0 0 {name=l7 sig_type=std_logic lab=ckb}
T {minimum} 1950 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1840 120 0 0 {name=MN2B L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 120 0 0 {name=l8 sig_type=std_logic lab=dly}
T {minimum} 1950 105 0 0 0.2 0.2 {}
N 1860 150 1860 220 {}
N 1860 0 2080 0 {}
N 2140 -220 2140 -90 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2120 -60 0 0 {name=MP2D L=0.15 W=0.84 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {25 fF in 1 to 3 ns} 2230 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2120 60 0 0 {name=MN2D L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {25 fF in 1 to 3 ns} 2230 45 0 0 0.2 0.2 {}
N 2140 90 2140 220 {}
N 2080 -60 2080 0 {}
N 2080 0 2080 60 {}
N 2080 -60 2100 -60 {}
N 2080 60 2100 60 {}
N 2140 -30 2140 0 {}
N 2140 0 2140 30 {}
N 2140 0 2240 0 {}
