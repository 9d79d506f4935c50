v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
T {toggle} -400 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPci0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
T {input load one gate} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNci0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 100 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 130 0 0 {name=l4 sig_type=std_logic lab=VSS}
N 20 30 20 50 {lab=clkb}
N 20 50 20 70 {lab=clkb}
N 20 50 60 50 {lab=clkb}
N -20 0 -20 50 {lab=clk}
N -20 50 -20 100 {lab=clk}
N -20 50 -50 50 {lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 220 0 0 0 {name=MPnaa L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 sig_type=std_logic lab=VDD}
T {a = clk low, after b has fallen} 260 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 -30 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 220 90 0 0 {name=MPnab L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 90 0 0 {name=l7 sig_type=std_logic lab=VDD}
N 240 30 240 60 {lab=na_n}
C {sky130_fd_pr/nfet_01v8.sym} 220 210 0 0 {name=MNnaa L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 210 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 210 0 0 {name=MNnab L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 210 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 240 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 240 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 240 120 240 150 {lab=a}
N 240 150 240 180 {lab=a}
N 240 150 340 150 {lab=a}
N 340 150 340 180 {lab=a}
N 340 150 380 150 {lab=a}
N 200 0 170 0 {lab=clk}
N 170 0 170 150 {lab=clk}
N 170 150 170 210 {lab=clk}
N 170 210 200 210 {lab=clk}
N 200 90 190 90 {lab=b2}
N 190 90 190 140 {lab=b2}
N 190 140 190 190 {lab=b2}
N 190 190 290 190 {lab=b2}
N 290 190 290 210 {lab=b2}
N 290 210 300 210 {lab=b2}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPnba L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {b = clk high, after a has fallen} 560 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 90 0 0 {name=MPnbb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 90 0 0 {name=l14 sig_type=std_logic lab=VDD}
N 540 30 540 60 {lab=nb_n}
C {sky130_fd_pr/nfet_01v8.sym} 520 210 0 0 {name=MNnba L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 210 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 210 0 0 {name=MNnbb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 210 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 240 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 240 0 0 {name=l18 sig_type=std_logic lab=VSS}
N 540 120 540 150 {lab=b}
N 540 150 540 180 {lab=b}
N 540 150 640 150 {lab=b}
N 640 150 640 180 {lab=b}
N 640 150 680 150 {lab=b}
N 500 0 470 0 {lab=clkb}
N 470 0 470 150 {lab=clkb}
N 470 150 470 210 {lab=clkb}
N 470 210 500 210 {lab=clkb}
N 500 90 490 90 {lab=a2}
N 490 90 490 140 {lab=a2}
N 490 140 490 190 {lab=a2}
N 490 190 590 190 {lab=a2}
N 590 190 590 210 {lab=a2}
N 590 210 600 210 {lab=a2}
C {sky130_fd_pr/pfet_01v8.sym} 820 0 0 0 {name=MPia L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 0 0 0 {name=l19 sig_type=std_logic lab=VDD}
T {phase drivers, 18 gates each} 860 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 -30 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 820 100 0 0 {name=MNia L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 100 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 130 0 0 {name=l22 sig_type=std_logic lab=VSS}
N 840 30 840 50 {lab=ab}
N 840 50 840 70 {lab=ab}
N 840 50 880 50 {lab=ab}
N 800 0 800 50 {lab=a}
N 800 50 800 100 {lab=a}
N 800 50 770 50 {lab=a}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=MPia2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 0 0 0 {name=l23 sig_type=std_logic lab=VDD}
T {L 1: gap of about 2 ns} 1020 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -30 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 100 0 0 {name=MNia2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 100 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 130 0 0 {name=l26 sig_type=std_logic lab=VSS}
N 1000 30 1000 50 {lab=a2}
N 1000 50 1000 70 {lab=a2}
N 1000 50 1040 50 {lab=a2}
N 960 0 960 50 {lab=ab}
N 960 50 960 100 {lab=ab}
N 960 50 930 50 {lab=ab}
C {sky130_fd_pr/pfet_01v8.sym} 1140 0 0 0 {name=MPib L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 0 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 -30 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1140 100 0 0 {name=MNib L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 100 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 130 0 0 {name=l30 sig_type=std_logic lab=VSS}
N 1160 30 1160 50 {lab=bb}
N 1160 50 1160 70 {lab=bb}
N 1160 50 1200 50 {lab=bb}
N 1120 0 1120 50 {lab=b}
N 1120 50 1120 100 {lab=b}
N 1120 50 1090 50 {lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPib2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 0 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -30 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MNib2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 100 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 130 0 0 {name=l34 sig_type=std_logic lab=VSS}
N 1320 30 1320 50 {lab=b2}
N 1320 50 1320 70 {lab=b2}
N 1320 50 1360 50 {lab=b2}
N 1280 0 1280 50 {lab=bb}
N 1280 50 1280 100 {lab=bb}
N 1280 50 1250 50 {lab=bb}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MPri1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -30 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 100 0 0 {name=MNri1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 100 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 130 0 0 {name=l38 sig_type=std_logic lab=VSS}
N 1580 30 1580 50 {lab=sb}
N 1580 50 1580 70 {lab=sb}
N 1580 50 1620 50 {lab=sb}
N 1540 0 1540 50 {lab=start}
N 1540 50 1540 100 {lab=start}
N 1540 50 1510 50 {lab=start}
C {sky130_fd_pr/pfet_01v8.sym} 1720 0 0 0 {name=MPri2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 0 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 -30 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1720 100 0 0 {name=MNri2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 100 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 130 0 0 {name=l42 sig_type=std_logic lab=VSS}
N 1740 30 1740 50 {lab=r}
N 1740 50 1740 70 {lab=r}
N 1740 50 1780 50 {lab=r}
N 1700 0 1700 50 {lab=sb}
N 1700 50 1700 100 {lab=sb}
N 1700 50 1670 50 {lab=sb}
N -50 50 -50 300 {lab=clk}
N 170 150 170 300 {lab=clk}
N -50 300 170 300 {lab=clk}
N 60 50 60 320 {lab=clkb}
N 470 150 470 320 {lab=clkb}
N 60 320 470 320 {lab=clkb}
N 380 150 380 340 {lab=a}
N 770 50 770 340 {lab=a}
N 380 340 770 340 {lab=a}
N 680 150 680 360 {lab=b}
N 1090 50 1090 360 {lab=b}
N 680 360 1090 360 {lab=b}
N 880 50 880 380 {lab=ab}
N 930 50 930 380 {lab=ab}
N 880 380 930 380 {lab=ab}
N 1200 50 1200 400 {lab=bb}
N 1250 50 1250 400 {lab=bb}
N 1200 400 1250 400 {lab=bb}
N 1040 50 1040 420 {lab=a2}
N 490 140 490 420 {lab=a2}
N 490 420 1040 420 {lab=a2}
N 1360 50 1360 440 {lab=b2}
N 190 140 190 440 {lab=b2}
N 190 440 1360 440 {lab=b2}
N 1620 50 1620 460 {lab=sb}
N 1670 50 1670 460 {lab=sb}
N 1620 460 1670 460 {lab=sb}
C {lab_pin.sym} 380 150 0 0 {name=l43 sig_type=std_logic lab=a}
C {lab_pin.sym} 680 150 0 0 {name=l44 sig_type=std_logic lab=b}
C {lab_pin.sym} 880 50 0 0 {name=l45 sig_type=std_logic lab=ab}
C {lab_pin.sym} 1200 50 0 0 {name=l46 sig_type=std_logic lab=bb}
C {lab_pin.sym} 1780 50 0 0 {name=l47 sig_type=std_logic lab=r}
C {lab_pin.sym} 1620 50 0 0 {name=l48 sig_type=std_logic lab=sb}
C {ipin.sym} -90 50 0 0 {name=p3 lab=clk}
N -90 50 -50 50 {lab=clk}
C {ipin.sym} 1470 50 0 0 {name=p4 lab=start}
N 1470 50 1510 50 {lab=start}
C {sky130_fd_pr/pfet_01v8.sym} 0 680 0 0 {name=MPf1c1a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 680 0 0 {name=l49 sig_type=std_logic lab=VDD}
T {cleared while start is high} 40 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 650 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 770 0 0 {name=MPf1c1b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 770 2 0 {name=l52 sig_type=std_logic lab=ab}
C {sky130_fd_pr/nfet_01v8.sym} 0 890 0 0 {name=MNf1c1b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 890 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 890 2 0 {name=l54 sig_type=std_logic lab=a}
C {sky130_fd_pr/nfet_01v8.sym} 0 980 0 0 {name=MNf1c1a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 980 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1010 0 0 {name=l56 sig_type=std_logic lab=VSS}
N 20 710 20 740 {lab=f1c1_p}
N 20 800 20 830 {lab=f1_x}
N 20 830 20 860 {lab=f1_x}
N 20 830 60 830 {lab=f1_x}
N 20 920 20 950 {lab=f1c1_n}
N -20 680 -50 680 {lab=d}
N -50 680 -50 830 {lab=d}
N -50 830 -50 980 {lab=d}
N -50 980 -20 980 {lab=d}
C {sky130_fd_pr/pfet_01v8.sym} 200 680 0 0 {name=MPf1g1a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 680 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 650 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 770 0 0 {name=MPf1g1b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l59 sig_type=std_logic lab=VDD}
N 220 710 220 740 {lab=f1g1_n}
C {sky130_fd_pr/nfet_01v8.sym} 200 890 0 0 {name=MNf1g1a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 890 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 890 0 0 {name=MNf1g1b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 890 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 920 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 920 0 0 {name=l63 sig_type=std_logic lab=VSS}
N 220 800 220 830 {lab=f1_y}
N 220 830 220 860 {lab=f1_y}
N 220 830 320 830 {lab=f1_y}
N 320 830 320 860 {lab=f1_y}
N 320 830 360 830 {lab=f1_y}
N 180 680 150 680 {lab=f1_x}
N 150 680 150 830 {lab=f1_x}
N 150 830 150 890 {lab=f1_x}
N 150 890 180 890 {lab=f1_x}
N 180 770 170 770 {lab=r}
N 170 770 170 820 {lab=r}
N 170 820 170 870 {lab=r}
N 170 870 270 870 {lab=r}
N 270 870 270 890 {lab=r}
N 270 890 280 890 {lab=r}
C {sky130_fd_pr/pfet_01v8.sym} 470 680 0 0 {name=MPf1c2a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 490 680 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 490 650 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 470 770 0 0 {name=MPf1c2b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 490 770 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 450 770 2 0 {name=l67 sig_type=std_logic lab=a}
C {sky130_fd_pr/nfet_01v8.sym} 470 890 0 0 {name=MNf1c2b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 490 890 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 450 890 2 0 {name=l69 sig_type=std_logic lab=ab}
C {sky130_fd_pr/nfet_01v8.sym} 470 980 0 0 {name=MNf1c2a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 490 980 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 490 1010 0 0 {name=l71 sig_type=std_logic lab=VSS}
N 490 710 490 740 {lab=f1c2_p}
N 490 800 490 830 {lab=f1_x}
N 490 830 490 860 {lab=f1_x}
N 490 830 530 830 {lab=f1_x}
N 490 920 490 950 {lab=f1c2_n}
N 450 680 420 680 {lab=f1_y}
N 420 680 420 830 {lab=f1_y}
N 420 830 420 980 {lab=f1_y}
N 420 980 450 980 {lab=f1_y}
C {sky130_fd_pr/pfet_01v8.sym} 640 680 0 0 {name=MPf1c3a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 680 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 650 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 770 0 0 {name=MPf1c3b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 770 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 770 2 0 {name=l75 sig_type=std_logic lab=bb}
C {sky130_fd_pr/nfet_01v8.sym} 640 890 0 0 {name=MNf1c3b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 890 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 890 2 0 {name=l77 sig_type=std_logic lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 640 980 0 0 {name=MNf1c3a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 980 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 1010 0 0 {name=l79 sig_type=std_logic lab=VSS}
N 660 710 660 740 {lab=f1c3_p}
N 660 800 660 830 {lab=f1_z}
N 660 830 660 860 {lab=f1_z}
N 660 830 700 830 {lab=f1_z}
N 660 920 660 950 {lab=f1c3_n}
N 620 680 590 680 {lab=f1_x}
N 590 680 590 830 {lab=f1_x}
N 590 830 590 980 {lab=f1_x}
N 590 980 620 980 {lab=f1_x}
C {sky130_fd_pr/pfet_01v8.sym} 810 680 0 0 {name=MPf1g2a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 680 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 910 680 0 0 {name=MPf1g2b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 930 680 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 830 650 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 930 650 0 0 {name=l83 sig_type=std_logic lab=VDD}
N 830 710 830 740 {lab=tb}
N 830 740 930 740 {lab=tb}
N 930 740 930 710 {lab=tb}
N 930 740 970 740 {lab=tb}
N 830 740 830 770 {lab=tb}
C {sky130_fd_pr/nfet_01v8.sym} 810 800 0 0 {name=MNf1g2a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 800 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 810 890 0 0 {name=MNf1g2b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 890 0 0 {name=l85 sig_type=std_logic lab=VSS}
N 830 830 830 860 {lab=f1g2_n}
C {lab_pin.sym} 830 920 0 0 {name=l86 sig_type=std_logic lab=VSS}
N 790 680 760 680 {lab=f1_z}
N 760 680 760 740 {lab=f1_z}
N 760 740 760 800 {lab=f1_z}
N 760 800 790 800 {lab=f1_z}
N 890 680 880 680 {lab=sb}
N 880 680 880 630 {lab=sb}
N 880 630 780 630 {lab=sb}
N 780 630 780 850 {lab=sb}
N 780 850 780 890 {lab=sb}
N 780 890 790 890 {lab=sb}
C {sky130_fd_pr/pfet_01v8.sym} 1080 680 0 0 {name=MPf1c4a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 680 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 650 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 770 0 0 {name=MPf1c4b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 770 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 770 2 0 {name=l90 sig_type=std_logic lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 1080 890 0 0 {name=MNf1c4b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 890 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 890 2 0 {name=l92 sig_type=std_logic lab=bb}
C {sky130_fd_pr/nfet_01v8.sym} 1080 980 0 0 {name=MNf1c4a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 980 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 1010 0 0 {name=l94 sig_type=std_logic lab=VSS}
N 1100 710 1100 740 {lab=f1c4_p}
N 1100 800 1100 830 {lab=f1_z}
N 1100 830 1100 860 {lab=f1_z}
N 1100 830 1140 830 {lab=f1_z}
N 1100 920 1100 950 {lab=f1c4_n}
N 1060 680 1030 680 {lab=tb}
N 1030 680 1030 830 {lab=tb}
N 1030 830 1030 980 {lab=tb}
N 1030 980 1060 980 {lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 1250 680 0 0 {name=MPf1o L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 680 0 0 {name=l95 sig_type=std_logic lab=VDD}
T {L 1: q moves after ck has settled (hold)} 1290 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1270 650 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1250 780 0 0 {name=MNf1o L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 780 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 810 0 0 {name=l98 sig_type=std_logic lab=VSS}
N 1270 710 1270 730 {lab=t}
N 1270 730 1270 750 {lab=t}
N 1270 730 1310 730 {lab=t}
N 1230 680 1230 730 {lab=tb}
N 1230 730 1230 780 {lab=tb}
N 1230 730 1200 730 {lab=tb}
C {lab_pin.sym} 170 820 2 0 {name=l99 sig_type=std_logic lab=r}
C {lab_pin.sym} 780 850 2 0 {name=l100 sig_type=std_logic lab=sb}
N 60 830 60 1070 {lab=f1_x}
N 150 830 150 1070 {lab=f1_x}
N 530 830 530 1070 {lab=f1_x}
N 590 830 590 1070 {lab=f1_x}
N 60 1070 150 1070 {lab=f1_x}
N 150 1070 530 1070 {lab=f1_x}
N 530 1070 590 1070 {lab=f1_x}
N 360 830 360 1090 {lab=f1_y}
N 420 830 420 1090 {lab=f1_y}
N 360 1090 420 1090 {lab=f1_y}
N 700 830 700 1110 {lab=f1_z}
N 760 740 760 1110 {lab=f1_z}
N 1140 830 1140 1110 {lab=f1_z}
N 700 1110 760 1110 {lab=f1_z}
N 760 1110 1140 1110 {lab=f1_z}
N 970 740 970 1130 {lab=tb}
N 1030 830 1030 1130 {lab=tb}
N 1200 730 1200 1130 {lab=tb}
N 970 1130 1030 1130 {lab=tb}
N 1030 1130 1200 1130 {lab=tb}
C {lab_pin.sym} -50 830 2 0 {name=l101 sig_type=std_logic lab=d}
C {lab_pin.sym} 1310 730 0 0 {name=l102 sig_type=std_logic lab=t}
C {lab_pin.sym} 970 740 0 0 {name=l103 sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 200 1310 0 0 {name=MPdl L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1310 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {L 1: d moves after ck has settled (hold)} 240 1290 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1280 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1410 0 0 {name=MNdl L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1410 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1440 0 0 {name=l107 sig_type=std_logic lab=VSS}
N 220 1340 220 1360 {lab=d}
N 220 1360 220 1380 {lab=d}
N 220 1360 260 1360 {lab=d}
N 180 1310 180 1360 {lab=t}
N 180 1360 180 1410 {lab=t}
N 180 1360 150 1360 {lab=t}
C {lab_pin.sym} 150 1360 2 0 {name=l108 sig_type=std_logic lab=t}
C {lab_pin.sym} 260 1360 0 0 {name=l109 sig_type=std_logic lab=d}
C {opin.sym} 2600 -300 0 0 {name=p5 lab=t}
C {opin.sym} 2600 -260 0 0 {name=p6 lab=tb}
