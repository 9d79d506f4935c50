v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -2600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -2600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -2600 80 0 0 {name=p3 lab=phi1r}
C {ipin.sym} -2600 120 0 0 {name=p4 lab=phi2r}
C {iopin.sym} -2600 160 0 0 {name=p5 lab=gate}
C {iopin.sym} -2600 200 0 0 {name=p6 lab=d1}
C {iopin.sym} -2600 240 0 0 {name=p7 lab=d2}
C {iopin.sym} -2600 280 0 0 {name=p8 lab=s2}
C {iopin.sym} -2600 320 0 0 {name=p9 lab=cs1}
C {opin.sym} -2600 360 0 0 {name=p10 lab=vbp}
C {opin.sym} -2600 400 0 0 {name=p11 lab=vbpc}
C {opin.sym} -2600 440 0 0 {name=p12 lab=vbn}
C {opin.sym} -2600 480 0 0 {name=p13 lab=iptat_cmp}
C {opin.sym} -2600 520 0 0 {name=p14 lab=start}
C {opin.sym} -2600 560 0 0 {name=p15 lab=hold}
T {ptat_gen} -2620 -80 0 0 0.4 0.4 {}
T {core mirror} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1a L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 30 0 0 {name=l18 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 0 0 0 {name=l19 sig_type=std_logic lab=VDD}
T {PU unit, IPTAT/4} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MQ1a L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l20 sig_type=std_logic lab=p1}
C {lab_pin.sym} -20 160 0 0 {name=l21 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 190 0 0 {name=l22 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 160 0 0 {name=l23 sig_type=std_logic lab=VDD}
T {PC unit} 50 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MP2a L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 430 0 0 {name=l26 sig_type=std_logic lab=p2}
C {lab_pin.sym} 20 400 0 0 {name=l27 sig_type=std_logic lab=VDD}
T {PU unit, IPTAT/4} 50 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 560 0 0 {name=MQ2a L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l28 sig_type=std_logic lab=p2}
C {lab_pin.sym} -20 560 0 0 {name=l29 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 590 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 560 0 0 {name=l31 sig_type=std_logic lab=VDD}
T {PC unit} 50 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=MP1b L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 500 30 0 0 {name=l34 sig_type=std_logic lab=p1}
C {lab_pin.sym} 500 0 0 0 {name=l35 sig_type=std_logic lab=VDD}
T {PU unit, IPTAT/4} 530 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 160 0 0 {name=MQ1b L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 130 0 0 {name=l36 sig_type=std_logic lab=p1}
C {lab_pin.sym} 460 160 0 0 {name=l37 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 500 190 0 0 {name=l38 sig_type=std_logic lab=gate}
C {lab_pin.sym} 500 160 0 0 {name=l39 sig_type=std_logic lab=VDD}
T {PC unit} 530 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 400 0 0 {name=MP2b L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 400 0 0 {name=l41 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 500 430 0 0 {name=l42 sig_type=std_logic lab=p2}
C {lab_pin.sym} 500 400 0 0 {name=l43 sig_type=std_logic lab=VDD}
T {PU unit, IPTAT/4} 530 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 560 0 0 {name=MQ2b L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 530 0 0 {name=l44 sig_type=std_logic lab=p2}
C {lab_pin.sym} 460 560 0 0 {name=l45 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 500 590 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 500 560 0 0 {name=l47 sig_type=std_logic lab=VDD}
T {PC unit} 530 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=MP1c L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 0 0 0 {name=l49 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 980 30 0 0 {name=l50 sig_type=std_logic lab=p1}
C {lab_pin.sym} 980 0 0 0 {name=l51 sig_type=std_logic lab=VDD}
T {PU unit, IPTAT/4} 1010 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 160 0 0 {name=MQ1c L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 130 0 0 {name=l52 sig_type=std_logic lab=p1}
C {lab_pin.sym} 940 160 0 0 {name=l53 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 980 190 0 0 {name=l54 sig_type=std_logic lab=gate}
C {lab_pin.sym} 980 160 0 0 {name=l55 sig_type=std_logic lab=VDD}
T {PC unit} 1010 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 400 0 0 {name=MP2c L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 400 0 0 {name=l57 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 980 430 0 0 {name=l58 sig_type=std_logic lab=p2}
C {lab_pin.sym} 980 400 0 0 {name=l59 sig_type=std_logic lab=VDD}
T {PU unit, IPTAT/4} 1010 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 560 0 0 {name=MQ2c L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 530 0 0 {name=l60 sig_type=std_logic lab=p2}
C {lab_pin.sym} 940 560 0 0 {name=l61 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 980 590 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 980 560 0 0 {name=l63 sig_type=std_logic lab=VDD}
T {PC unit} 1010 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 0 0 0 {name=MP1d L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l65 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1460 30 0 0 {name=l66 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1460 0 0 0 {name=l67 sig_type=std_logic lab=VDD}
T {PU unit, IPTAT/4} 1490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 160 0 0 {name=MQ1d L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 130 0 0 {name=l68 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1420 160 0 0 {name=l69 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1460 190 0 0 {name=l70 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1460 160 0 0 {name=l71 sig_type=std_logic lab=VDD}
T {PC unit} 1490 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 400 0 0 {name=MP2d L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 370 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 400 0 0 {name=l73 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1460 430 0 0 {name=l74 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1460 400 0 0 {name=l75 sig_type=std_logic lab=VDD}
T {PU unit, IPTAT/4} 1490 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 560 0 0 {name=MQ2d L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 530 0 0 {name=l76 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1420 560 0 0 {name=l77 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1460 590 0 0 {name=l78 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1460 560 0 0 {name=l79 sig_type=std_logic lab=VDD}
T {PC unit} 1490 540 0 0 0.2 0.2 {}
T {core cascodes} 2000 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MN1 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l80 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1980 0 0 0 {name=l81 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 2020 30 0 0 {name=l82 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2020 0 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {M1 cascode, shared gate with MN2 so that VDS(M1) tracks VDS(M2)} 2050 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MN2 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l84 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1980 400 0 0 {name=l85 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 2020 430 0 0 {name=l86 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2020 400 0 0 {name=l87 sig_type=std_logic lab=VSS}
T {M2 cascode, same as MN1} 2050 380 0 0 0.2 0.2 {}
T {CS1 switches, CB1} 3000 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l88 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2980 0 0 0 {name=l89 sig_type=std_logic lab=phi1r}
C {lab_pin.sym} 3020 30 0 0 {name=l90 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 3020 0 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {minimum size, least charge injection} 3050 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 160 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 130 0 0 {name=l92 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 2980 160 0 0 {name=l93 sig_type=std_logic lab=phi2r}
C {lab_pin.sym} 3020 190 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 160 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {minimum size} 3050 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 400 0 0 {name=CB1a model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 370 0 0 {name=l96 sig_type=std_logic lab=s2}
C {lab_pin.sym} 3000 430 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {CB1 unit, five give 6.4 x CS1} 3050 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 400 0 0 {name=CB1b model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 370 0 0 {name=l98 sig_type=std_logic lab=s2}
C {lab_pin.sym} 3300 430 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {CB1 unit, five give 6.4 x CS1} 3350 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 400 0 0 {name=CB1c model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 370 0 0 {name=l100 sig_type=std_logic lab=s2}
C {lab_pin.sym} 3600 430 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {CB1 unit, five give 6.4 x CS1} 3650 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 400 0 0 {name=CB1d model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3900 370 0 0 {name=l102 sig_type=std_logic lab=s2}
C {lab_pin.sym} 3900 430 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {CB1 unit, five give 6.4 x CS1} 3950 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 400 0 0 {name=CB1e model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 370 0 0 {name=l104 sig_type=std_logic lab=s2}
C {lab_pin.sym} 4200 430 0 0 {name=l105 sig_type=std_logic lab=VSS}
T {CB1 unit, five give 6.4 x CS1} 4250 380 0 0 0.2 0.2 {}
T {bias lines} 0 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MB1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l107 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 930 0 0 {name=l108 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 900 0 0 {name=l109 sig_type=std_logic lab=VDD}
T {vbpc diode, VSG 0.27 V above a PC unit, leaves PU 0.21 V of VSD} 50 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1060 0 0 {name=MB2 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l110 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -20 1060 0 0 {name=l111 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 1090 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1060 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {1/8 of M1, IU/2} 50 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 900 0 0 {name=MB3 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 870 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 900 0 0 {name=l115 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 930 0 0 {name=l116 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 540 900 0 0 {name=l117 sig_type=std_logic lab=VDD}
T {half a PU width, about IU/2} 570 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1060 0 0 {name=MB4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1030 0 0 {name=l118 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 500 1060 0 0 {name=l119 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 540 1090 0 0 {name=l120 sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 1060 0 0 {name=l121 sig_type=std_logic lab=VSS}
T {MN1 at 1/8 width and 1/8 current} 570 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1220 0 0 {name=MB5 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1190 0 0 {name=l122 sig_type=std_logic lab=nb}
C {lab_pin.sym} 500 1220 0 0 {name=l123 sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 1250 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1220 0 0 {name=l125 sig_type=std_logic lab=VSS}
T {lvt at M1 density, VGS 0.1 V under VGS(M1) sets VDS(M1)} 570 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 900 0 0 {name=MB6 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 870 0 0 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 900 0 0 {name=l127 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 930 0 0 {name=l128 sig_type=std_logic lab=p6}
C {lab_pin.sym} 1060 900 0 0 {name=l129 sig_type=std_logic lab=VDD}
T {PU unit} 1090 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1060 0 0 {name=MB7 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1030 0 0 {name=l130 sig_type=std_logic lab=p6}
C {lab_pin.sym} 1020 1060 0 0 {name=l131 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1060 1090 0 0 {name=l132 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 1060 0 0 {name=l133 sig_type=std_logic lab=VDD}
T {PC unit} 1090 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1220 0 0 {name=MB8 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1190 0 0 {name=l134 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 1220 0 0 {name=l135 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 1250 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1220 0 0 {name=l137 sig_type=std_logic lab=VSS}
T {NU unit diode} 1090 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 900 0 0 {name=MB9 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 870 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 900 0 0 {name=l139 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 930 0 0 {name=l140 sig_type=std_logic lab=p9}
C {lab_pin.sym} 1580 900 0 0 {name=l141 sig_type=std_logic lab=VDD}
T {PU unit} 1610 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1060 0 0 {name=MB10 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1030 0 0 {name=l142 sig_type=std_logic lab=p9}
C {lab_pin.sym} 1540 1060 0 0 {name=l143 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1580 1090 0 0 {name=l144 sig_type=std_logic lab=iptat_cmp}
C {lab_pin.sym} 1580 1060 0 0 {name=l145 sig_type=std_logic lab=VDD}
T {PC unit} 1610 1040 0 0 0.2 0.2 {}
T {gate line bypass} 2200 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 900 0 0 {name=CYvbpa model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 870 0 0 {name=l146 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2200 930 0 0 {name=l147 sig_type=std_logic lab=VDD}
T {vbp bypass} 2250 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 900 0 0 {name=CYvbpb model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 870 0 0 {name=l148 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2500 930 0 0 {name=l149 sig_type=std_logic lab=VDD}
T {vbp bypass} 2550 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 900 0 0 {name=CYvbpc model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 870 0 0 {name=l150 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2800 930 0 0 {name=l151 sig_type=std_logic lab=VDD}
T {vbp bypass} 2850 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 900 0 0 {name=CYvbpca model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 870 0 0 {name=l152 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3100 930 0 0 {name=l153 sig_type=std_logic lab=VDD}
T {vbpc bypass} 3150 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 900 0 0 {name=CYvbpcb model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 3400 870 0 0 {name=l154 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3400 930 0 0 {name=l155 sig_type=std_logic lab=VDD}
T {vbpc bypass} 3450 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 900 0 0 {name=CYvbna model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 3700 870 0 0 {name=l156 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3700 930 0 0 {name=l157 sig_type=std_logic lab=VSS}
T {vbn bypass} 3750 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 900 0 0 {name=CYncasa model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 870 0 0 {name=l158 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 4000 930 0 0 {name=l159 sig_type=std_logic lab=VSS}
T {ncas bypass} 4050 880 0 0 0.2 0.2 {}
T {start-up} 0 1450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1920 1550 0 0 {name=MU1a L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1900 1520 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1940 1550 0 0 {name=l161 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1900 1580 0 0 {name=l162 sig_type=std_logic lab=pu0}
C {lab_pin.sym} -1900 1550 0 0 {name=l163 sig_type=std_logic lab=VDD}
T {PU unit, copy of the M2 branch} -1870 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1920 1710 0 0 {name=MU0a L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1900 1680 0 0 {name=l164 sig_type=std_logic lab=pu0}
C {lab_pin.sym} -1940 1710 0 0 {name=l165 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -1900 1740 0 0 {name=l166 sig_type=std_logic lab=on}
C {lab_pin.sym} -1900 1710 0 0 {name=l167 sig_type=std_logic lab=VDD}
T {PC unit, cuts the off-state leakage of the copy} -1870 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1440 1550 0 0 {name=MU1b L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1420 1520 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1460 1550 0 0 {name=l169 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1420 1580 0 0 {name=l170 sig_type=std_logic lab=pu1}
C {lab_pin.sym} -1420 1550 0 0 {name=l171 sig_type=std_logic lab=VDD}
T {PU unit, copy of the M2 branch} -1390 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1440 1710 0 0 {name=MU0b L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1420 1680 0 0 {name=l172 sig_type=std_logic lab=pu1}
C {lab_pin.sym} -1460 1710 0 0 {name=l173 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -1420 1740 0 0 {name=l174 sig_type=std_logic lab=on}
C {lab_pin.sym} -1420 1710 0 0 {name=l175 sig_type=std_logic lab=VDD}
T {PC unit, cuts the off-state leakage of the copy} -1390 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -960 1550 0 0 {name=MU1c L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -940 1520 0 0 {name=l176 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -980 1550 0 0 {name=l177 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -940 1580 0 0 {name=l178 sig_type=std_logic lab=pu2}
C {lab_pin.sym} -940 1550 0 0 {name=l179 sig_type=std_logic lab=VDD}
T {PU unit, copy of the M2 branch} -910 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -960 1710 0 0 {name=MU0c L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -940 1680 0 0 {name=l180 sig_type=std_logic lab=pu2}
C {lab_pin.sym} -980 1710 0 0 {name=l181 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -940 1740 0 0 {name=l182 sig_type=std_logic lab=on}
C {lab_pin.sym} -940 1710 0 0 {name=l183 sig_type=std_logic lab=VDD}
T {PC unit, cuts the off-state leakage of the copy} -910 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -480 1550 0 0 {name=MU1d L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -460 1520 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 1550 0 0 {name=l185 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -460 1580 0 0 {name=l186 sig_type=std_logic lab=pu3}
C {lab_pin.sym} -460 1550 0 0 {name=l187 sig_type=std_logic lab=VDD}
T {PU unit, copy of the M2 branch} -430 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -480 1710 0 0 {name=MU0d L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -460 1680 0 0 {name=l188 sig_type=std_logic lab=pu3}
C {lab_pin.sym} -500 1710 0 0 {name=l189 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -460 1740 0 0 {name=l190 sig_type=std_logic lab=on}
C {lab_pin.sym} -460 1710 0 0 {name=l191 sig_type=std_logic lab=VDD}
T {PC unit, cuts the off-state leakage of the copy} -430 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1870 0 0 {name=MU2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1840 0 0 {name=l192 sig_type=std_logic lab=on}
C {lab_pin.sym} -20 1870 0 0 {name=l193 sig_type=std_logic lab=start}
C {lab_pin.sym} 20 1900 0 0 {name=l194 sig_type=std_logic lab=on2}
C {lab_pin.sym} 20 1870 0 0 {name=l195 sig_type=std_logic lab=VSS}
T {opens the detector once start falls} 50 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1870 0 0 {name=MU3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1840 0 0 {name=l196 sig_type=std_logic lab=on2}
C {lab_pin.sym} 500 1870 0 0 {name=l197 sig_type=std_logic lab=phi1r}
C {lab_pin.sym} 540 1900 0 0 {name=l198 sig_type=std_logic lab=on3}
C {lab_pin.sym} 540 1870 0 0 {name=l199 sig_type=std_logic lab=VSS}
T {minimum size} 570 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2030 0 0 {name=MU12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2000 0 0 {name=l200 sig_type=std_logic lab=on3}
C {lab_pin.sym} 500 2030 0 0 {name=l201 sig_type=std_logic lab=phi2r}
C {lab_pin.sym} 540 2060 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 2030 0 0 {name=l203 sig_type=std_logic lab=VSS}
T {minimum size} 570 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2200 0 0 {name=CU2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 2170 0 0 {name=l204 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1000 2230 0 0 {name=l205 sig_type=std_logic lab=VSS}
T {50 fF at fREF, so on rises once the copy passes about VDD/2 x 50 nS} 1050 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 1800 0 0 {name=CU1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 1770 0 0 {name=l206 sig_type=std_logic lab=on}
C {lab_pin.sym} 480 1830 0 0 {name=l207 sig_type=std_logic lab=VSS}
T {holds on low during the supply ramp} 530 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1550 0 0 {name=MU4 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1520 0 0 {name=l208 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 1550 0 0 {name=l209 sig_type=std_logic lab=on}
C {lab_pin.sym} 1020 1580 0 0 {name=l210 sig_type=std_logic lab=start}
C {lab_pin.sym} 1020 1550 0 0 {name=l211 sig_type=std_logic lab=VDD}
T {inverter} 1050 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1710 0 0 {name=MU5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1680 0 0 {name=l212 sig_type=std_logic lab=start}
C {lab_pin.sym} 980 1710 0 0 {name=l213 sig_type=std_logic lab=on}
C {lab_pin.sym} 1020 1740 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1710 0 0 {name=l215 sig_type=std_logic lab=VSS}
T {inverter} 1050 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1870 0 0 {name=MU8 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1840 0 0 {name=l216 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 1870 0 0 {name=l217 sig_type=std_logic lab=start}
C {lab_pin.sym} 1020 1900 0 0 {name=l218 sig_type=std_logic lab=startb}
C {lab_pin.sym} 1020 1870 0 0 {name=l219 sig_type=std_logic lab=VDD}
T {inverter} 1050 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2030 0 0 {name=MU9 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2000 0 0 {name=l220 sig_type=std_logic lab=startb}
C {lab_pin.sym} 980 2030 0 0 {name=l221 sig_type=std_logic lab=start}
C {lab_pin.sym} 1020 2060 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 2030 0 0 {name=l223 sig_type=std_logic lab=VSS}
T {inverter} 1050 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1550 0 0 {name=MU6 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 1520 0 0 {name=l224 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 1550 0 0 {name=l225 sig_type=std_logic lab=startb}
C {lab_pin.sym} 1540 1580 0 0 {name=l226 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1540 1550 0 0 {name=l227 sig_type=std_logic lab=VDD}
T {injector into the core gate, 0.4 to 1 uA while start is high} 1570 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 1550 0 0 {name=MU7 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 1520 0 0 {name=l228 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1550 0 0 {name=l229 sig_type=std_logic lab=startb}
C {lab_pin.sym} 2060 1580 0 0 {name=l230 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 2060 1550 0 0 {name=l231 sig_type=std_logic lab=VDD}
T {injector into ncas, whose own source needs vbp} 2090 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 1550 0 0 {name=MU10 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 1520 0 0 {name=l232 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2540 1550 0 0 {name=l233 sig_type=std_logic lab=start}
C {lab_pin.sym} 2580 1580 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 1550 0 0 {name=l235 sig_type=std_logic lab=VSS}
T {presets vbpc low, the diode then settles it from below} 2610 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3080 1550 0 0 {name=MU11 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 1520 0 0 {name=l236 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3060 1550 0 0 {name=l237 sig_type=std_logic lab=startb}
C {lab_pin.sym} 3100 1580 0 0 {name=l238 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3100 1550 0 0 {name=l239 sig_type=std_logic lab=VDD}
T {presets vbn above its final value} 3130 1530 0 0 0.2 0.2 {}
T {hold timer} 2200 2250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 2350 0 0 {name=MT1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 2320 0 0 {name=l240 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 2350 0 0 {name=l241 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2220 2380 0 0 {name=l242 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2220 2350 0 0 {name=l243 sig_type=std_logic lab=VDD}
T {PU unit} 2250 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 2510 0 0 {name=MT2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 2480 0 0 {name=l244 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2180 2510 0 0 {name=l245 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2220 2540 0 0 {name=l246 sig_type=std_logic lab=tmr}
C {lab_pin.sym} 2220 2510 0 0 {name=l247 sig_type=std_logic lab=VDD}
T {PC unit} 2250 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2670 0 0 {name=MT3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2640 0 0 {name=l248 sig_type=std_logic lab=tmr}
C {lab_pin.sym} 2180 2670 0 0 {name=l249 sig_type=std_logic lab=start}
C {lab_pin.sym} 2220 2700 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 2670 0 0 {name=l251 sig_type=std_logic lab=VSS}
T {reset while start is high} 2250 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 2550 0 0 {name=CT model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2720 2520 0 0 {name=l252 sig_type=std_logic lab=tmr}
C {lab_pin.sym} 2720 2580 0 0 {name=l253 sig_type=std_logic lab=VSS}
T {0.52 pF, about 20 us at IU} 2770 2530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 2350 0 0 {name=MT4 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 2320 0 0 {name=l254 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3180 2350 0 0 {name=l255 sig_type=std_logic lab=tmr}
C {lab_pin.sym} 3220 2380 0 0 {name=l256 sig_type=std_logic lab=h1}
C {lab_pin.sym} 3220 2350 0 0 {name=l257 sig_type=std_logic lab=VDD}
T {long channel limits crowbar on the slow ramp} 3250 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 2510 0 0 {name=MT5 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 2480 0 0 {name=l258 sig_type=std_logic lab=h1}
C {lab_pin.sym} 3180 2510 0 0 {name=l259 sig_type=std_logic lab=tmr}
C {lab_pin.sym} 3220 2540 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 2510 0 0 {name=l261 sig_type=std_logic lab=VSS}
T {long channel} 3250 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3720 2350 0 0 {name=MT6 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3740 2320 0 0 {name=l262 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3700 2350 0 0 {name=l263 sig_type=std_logic lab=h1}
C {lab_pin.sym} 3740 2380 0 0 {name=l264 sig_type=std_logic lab=h2}
C {lab_pin.sym} 3740 2350 0 0 {name=l265 sig_type=std_logic lab=VDD}
T {inverter} 3770 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3720 2510 0 0 {name=MT7 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3740 2480 0 0 {name=l266 sig_type=std_logic lab=h2}
C {lab_pin.sym} 3700 2510 0 0 {name=l267 sig_type=std_logic lab=h1}
C {lab_pin.sym} 3740 2540 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3740 2510 0 0 {name=l269 sig_type=std_logic lab=VSS}
T {inverter} 3770 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4240 2350 0 0 {name=MT8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4260 2320 0 0 {name=l270 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4220 2350 0 0 {name=l271 sig_type=std_logic lab=h2}
C {lab_pin.sym} 4260 2380 0 0 {name=l272 sig_type=std_logic lab=hold}
C {lab_pin.sym} 4260 2350 0 0 {name=l273 sig_type=std_logic lab=VDD}
T {output driver} 4290 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4240 2510 0 0 {name=MT9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4260 2480 0 0 {name=l274 sig_type=std_logic lab=hold}
C {lab_pin.sym} 4220 2510 0 0 {name=l275 sig_type=std_logic lab=h2}
C {lab_pin.sym} 4260 2540 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4260 2510 0 0 {name=l277 sig_type=std_logic lab=VSS}
T {output driver} 4290 2490 0 0 0.2 0.2 {}
