v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -440 0 0 {name=p5 lab=out}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=vbp}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=vbpc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MT L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -370 0 0 {name=l3 sig_type=std_logic lab=tm}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {PU unit, tail IU} 40 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MTC L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 sig_type=std_logic lab=tm}
C {lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 -170 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -200 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {PC unit, tail cascode} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 0 0 0 {name=MP1 L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} -320 0 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} -280 30 0 0 {name=l11 sig_type=std_logic lab=nd}
C {lab_pin.sym} -280 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {pair, weak inversion. W/L 2 holds the tail at 1.09 V at ss_cold, L 8 for 41 dB loop gain} -260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MP2 L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 30 0 0 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {pair, as MP1} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=MN1 L=16 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 270 0 0 {name=l17 sig_type=std_logic lab=nd}
C {lab_pin.sym} -320 300 0 0 {name=l18 sig_type=std_logic lab=nd}
C {lab_pin.sym} -280 330 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 300 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {mirror diode, long L for gain} -260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MN2 L=16 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 300 0 0 {name=l22 sig_type=std_logic lab=nd}
C {lab_pin.sym} 320 330 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {mirror out, as MN1} 340 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CC1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 900 30 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {Cc, half of 1.96 pF: crossover 12 to 17 kHz} 920 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=CC2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l27 sig_type=std_logic lab=out}
C {lab_pin.sym} 900 330 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {Cc, half, as CC1} 920 280 0 0 0.2 0.2 {}
