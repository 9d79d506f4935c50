v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=iptat_cmp}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vout}
C {ipin.sym} -300 160 0 0 {name=p5 lab=hold}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MND1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=da}
C {lab_pin.sym} -20 0 2 0 {name=l2 sig_type=std_logic lab=iptat_cmp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {mirror unit, IU/2 each} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MND2 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=da}
C {lab_pin.sym} 280 0 2 0 {name=l6 sig_type=std_logic lab=iptat_cmp}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {second unit} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MNDC L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=iptat_cmp}
C {lab_pin.sym} 580 0 2 0 {name=l10 sig_type=std_logic lab=iptat_cmp}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=dm}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {W/L 64x unit, units get 0.13 V VDS} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNO1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=db}
C {lab_pin.sym} 880 0 2 0 {name=l14 sig_type=std_logic lab=iptat_cmp}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {mirror unit, IU/2} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNO2 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=db}
C {lab_pin.sym} 1180 0 2 0 {name=l18 sig_type=std_logic lab=iptat_cmp}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {second unit} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=MNOC L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1480 0 2 0 {name=l22 sig_type=std_logic lab=iptat_cmp}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=om}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {as the diode side} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MPR L=2 W=76.8 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=rep}
C {lab_pin.sym} -20 240 2 0 {name=l26 sig_type=std_logic lab=rep}
C {lab_pin.sym} 20 210 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 240 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {64 fingers of the VCO starve device, 2x its lock current each} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 240 0 0 {name=MNRE L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 210 0 0 {name=l29 sig_type=std_logic lab=rep}
C {lab_pin.sym} 280 240 2 0 {name=l30 sig_type=std_logic lab=hold}
C {lab_pin.sym} 320 270 0 0 {name=l31 sig_type=std_logic lab=rs}
C {lab_pin.sym} 320 240 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {off after hold} 340 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=MNRS L=2 W=56 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 210 0 0 {name=l33 sig_type=std_logic lab=rs}
C {lab_pin.sym} 580 240 2 0 {name=l34 sig_type=std_logic lab=iptat_cmp}
C {lab_pin.sym} 620 270 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 240 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {about 1 uA, presets CV within 15 us} 640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 240 0 0 {name=MNPS L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 210 0 0 {name=l37 sig_type=std_logic lab=vout}
C {lab_pin.sym} 880 240 2 0 {name=l38 sig_type=std_logic lab=hold}
C {lab_pin.sym} 920 270 0 0 {name=l39 sig_type=std_logic lab=rep}
C {lab_pin.sym} 920 240 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {low VT passes 1.3 V, VGS -0.6 V when off} 940 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 240 0 0 {name=CV1 model=cap_mim_m3_1 W=30 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 210 0 0 {name=l41 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1200 270 0 0 {name=l42 sig_type=std_logic lab=VDD}
T {CV, 3 units, about 5 pF: loop time constant near 20 us at Kvco of 4.4 MHz/V} 1240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 240 0 0 {name=CV2 model=cap_mim_m3_1 W=30 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 210 0 0 {name=l43 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1500 270 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {CV unit} 1540 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=CV3 model=cap_mim_m3_1 W=30 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l45 sig_type=std_logic lab=vout}
C {lab_pin.sym} 0 510 0 0 {name=l46 sig_type=std_logic lab=VDD}
T {CV unit} 40 520 0 0 0.2 0.2 {}
T {swap: half a (MND1, MND2) and half b (MNO1, MNO2) trade diode and output on every fPTAT cycle (toggle on clkgen_ptat)} 0 640 0 0 0.3 0.3 {}
T {t low} -40 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MSWA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 800 0 0 {name=lr1 sig_type=std_logic lab=VSS}
T {minimum size; dm and om sit within mV, so on and off charge cancel} 40 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 830 0 0 {name=lr2 sig_type=std_logic lab=da}
C {lab_pin.sym} 20 770 0 0 {name=lr3 sig_type=std_logic lab=dm}
C {lab_pin.sym} -20 800 2 0 {name=lr4 sig_type=std_logic lab=tb}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MSWB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 800 0 0 {name=lr5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 830 0 0 {name=lr6 sig_type=std_logic lab=db}
C {lab_pin.sym} 320 770 0 0 {name=lr7 sig_type=std_logic lab=om}
C {lab_pin.sym} 280 800 2 0 {name=lr8 sig_type=std_logic lab=tb}
T {t high} -40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1020 0 0 {name=MSWC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1020 0 0 {name=lr9 sig_type=std_logic lab=VSS}
T {minimum size; dm and om sit within mV, so on and off charge cancel} 40 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1050 0 0 {name=lr10 sig_type=std_logic lab=da}
C {lab_pin.sym} 20 990 0 0 {name=lr11 sig_type=std_logic lab=om}
C {lab_pin.sym} -20 1020 2 0 {name=lr12 sig_type=std_logic lab=t}
C {sky130_fd_pr/nfet_01v8.sym} 300 1020 0 0 {name=MSWD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1020 0 0 {name=lr13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1050 0 0 {name=lr14 sig_type=std_logic lab=db}
C {lab_pin.sym} 320 990 0 0 {name=lr15 sig_type=std_logic lab=dm}
C {lab_pin.sym} 280 1020 2 0 {name=lr16 sig_type=std_logic lab=t}
C {ipin.sym} -300 200 0 0 {name=pr1 lab=t}
C {ipin.sym} -300 240 0 0 {name=pr2 lab=tb}
