v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 -960 0 0 {name=p2 lab=VSS}
C {ipin.sym} -800 -920 0 0 {name=p3 lab=phi1f}
C {ipin.sym} -800 -880 0 0 {name=p4 lab=phi2f}
C {ipin.sym} -800 -840 0 0 {name=p5 lab=vref}
C {ipin.sym} -800 -800 0 0 {name=p6 lab=vbp}
C {ipin.sym} -800 -760 0 0 {name=p7 lab=vbpc}
C {ipin.sym} -800 -720 0 0 {name=p8 lab=hold}
C {iopin.sym} -800 -680 0 0 {name=p9 lab=gate_f}
C {iopin.sym} -800 -640 0 0 {name=p10 lab=x}
C {iopin.sym} -800 -600 0 0 {name=p11 lab=cs2}
C {opin.sym} -800 -560 0 0 {name=p12 lab=iout_cmp}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 400 0 0 {name=MF1 L=0.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l1 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=gate_f}
C {lab_pin.sym} 20 430 0 0 {name=l3 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 400 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {Mf unit, native. L 0.8 puts the gate at 0.37 to 0.6 V, inside the OTA range} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 400 0 0 {name=MF2 L=0.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l5 sig_type=std_logic lab=pg}
C {lab_pin.sym} 380 400 0 0 {name=l6 sig_type=std_logic lab=gate_f}
C {lab_pin.sym} 420 430 0 0 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 400 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {Mf unit, as MF1} 440 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 400 0 0 {name=MF3 L=0.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l9 sig_type=std_logic lab=pg}
C {lab_pin.sym} 780 400 0 0 {name=l10 sig_type=std_logic lab=gate_f}
C {lab_pin.sym} 820 430 0 0 {name=l11 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 400 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {Mf unit, as MF1} 840 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 400 0 0 {name=MF4 L=0.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l13 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1180 400 0 0 {name=l14 sig_type=std_logic lab=gate_f}
C {lab_pin.sym} 1220 430 0 0 {name=l15 sig_type=std_logic lab=x}
C {lab_pin.sym} 1220 400 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {Mf unit, as MF1} 1240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 400 0 0 {name=MF5 L=0.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l17 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1580 400 0 0 {name=l18 sig_type=std_logic lab=gate_f}
C {lab_pin.sym} 1620 430 0 0 {name=l19 sig_type=std_logic lab=x}
C {lab_pin.sym} 1620 400 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {Mf unit, as MF1} 1640 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 400 0 0 {name=MF6 L=0.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l21 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1980 400 0 0 {name=l22 sig_type=std_logic lab=gate_f}
C {lab_pin.sym} 2020 430 0 0 {name=l23 sig_type=std_logic lab=x}
C {lab_pin.sym} 2020 400 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {Mf unit, as MF1} 2040 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2400 400 0 0 {name=MF7 L=0.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l25 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2380 400 0 0 {name=l26 sig_type=std_logic lab=gate_f}
C {lab_pin.sym} 2420 430 0 0 {name=l27 sig_type=std_logic lab=x}
C {lab_pin.sym} 2420 400 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {Mf unit, as MF1} 2440 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2800 400 0 0 {name=MF8 L=0.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l29 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2780 400 0 0 {name=l30 sig_type=std_logic lab=gate_f}
C {lab_pin.sym} 2820 430 0 0 {name=l31 sig_type=std_logic lab=x}
C {lab_pin.sym} 2820 400 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {Mf unit, as MF1} 2840 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MM1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l34 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -170 0 0 {name=l35 sig_type=std_logic lab=v1}
C {lab_pin.sym} 20 -200 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {PU unit, IOUT/4} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MMC1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l37 sig_type=std_logic lab=pm}
C {lab_pin.sym} -20 0 0 0 {name=l38 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 30 0 0 {name=l39 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 0 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {PC unit, diode at drain} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MM2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l42 sig_type=std_logic lab=pg}
C {lab_pin.sym} 420 -170 0 0 {name=l43 sig_type=std_logic lab=v2}
C {lab_pin.sym} 420 -200 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {PU unit, IOUT/4} 440 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MMC2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l45 sig_type=std_logic lab=pm}
C {lab_pin.sym} 380 0 0 0 {name=l46 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 420 30 0 0 {name=l47 sig_type=std_logic lab=pg}
C {lab_pin.sym} 420 0 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {PC unit, diode at drain} 440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=MM3 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l50 sig_type=std_logic lab=pg}
C {lab_pin.sym} 820 -170 0 0 {name=l51 sig_type=std_logic lab=v3}
C {lab_pin.sym} 820 -200 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {PU unit, IOUT/4} 840 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MMC3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l53 sig_type=std_logic lab=pm}
C {lab_pin.sym} 780 0 0 0 {name=l54 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 820 30 0 0 {name=l55 sig_type=std_logic lab=pg}
C {lab_pin.sym} 820 0 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {PC unit, diode at drain} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=MM4 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l58 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1220 -170 0 0 {name=l59 sig_type=std_logic lab=v4}
C {lab_pin.sym} 1220 -200 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {PU unit, IOUT/4} 1240 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MMC4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l61 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1180 0 0 0 {name=l62 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1220 30 0 0 {name=l63 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1220 0 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {PC unit, diode at drain} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -200 0 0 {name=MO L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -200 0 0 {name=l66 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1820 -170 0 0 {name=l67 sig_type=std_logic lab=v5}
C {lab_pin.sym} 1820 -200 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {PU unit, IOUT/4 copy} 1840 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MOC L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l69 sig_type=std_logic lab=om}
C {lab_pin.sym} 1780 0 0 0 {name=l70 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1820 30 0 0 {name=l71 sig_type=std_logic lab=iout_cmp}
C {lab_pin.sym} 1820 0 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {PC unit, copy cascode} 1840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l73 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 800 0 0 {name=l74 sig_type=std_logic lab=phi1f}
C {lab_pin.sym} 20 830 0 0 {name=l75 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 20 800 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {minimum size, least charge injection} 40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l77 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 380 800 0 0 {name=l78 sig_type=std_logic lab=phi2f}
C {lab_pin.sym} 420 830 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {minimum size, as MS1} 440 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1100 0 0 {name=CB1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l81 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 1130 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {CB2 unit, 1.82 pF. With CB9, 14.8 pF} 20 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1100 0 0 {name=CB2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1070 0 0 {name=l83 sig_type=std_logic lab=x}
C {lab_pin.sym} 400 1130 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {CB2 unit} 420 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1100 0 0 {name=CB3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l85 sig_type=std_logic lab=x}
C {lab_pin.sym} 800 1130 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {CB2 unit} 820 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1100 0 0 {name=CB4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 0 {name=l87 sig_type=std_logic lab=x}
C {lab_pin.sym} 1200 1130 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {CB2 unit} 1220 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1100 0 0 {name=CB5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1070 0 0 {name=l89 sig_type=std_logic lab=x}
C {lab_pin.sym} 1600 1130 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {CB2 unit} 1620 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1100 0 0 {name=CB6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1070 0 0 {name=l91 sig_type=std_logic lab=x}
C {lab_pin.sym} 2000 1130 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {CB2 unit} 2020 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1100 0 0 {name=CB7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 1070 0 0 {name=l93 sig_type=std_logic lab=x}
C {lab_pin.sym} 2400 1130 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {CB2 unit} 2420 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1100 0 0 {name=CB8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 1070 0 0 {name=l95 sig_type=std_logic lab=x}
C {lab_pin.sym} 2800 1130 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {CB2 unit} 2820 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1100 0 0 {name=CB9 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 1070 0 0 {name=l97 sig_type=std_logic lab=x}
C {lab_pin.sym} 3200 1130 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {trim unit, keeps CB2 above 20 x CS2 at the high MIM corner} 3220 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 -200 0 0 {name=MRB L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 -230 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4380 -200 0 0 {name=l100 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4420 -170 0 0 {name=l101 sig_type=std_logic lab=rm}
C {lab_pin.sym} 4420 -200 0 0 {name=l102 sig_type=std_logic lab=VDD}
T {half PU, IU/2} 4440 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 0 0 0 {name=MRBC L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 0 {name=l103 sig_type=std_logic lab=rm}
C {lab_pin.sym} 4380 0 0 0 {name=l104 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 4420 30 0 0 {name=l105 sig_type=std_logic lab=dr}
C {lab_pin.sym} 4420 0 0 0 {name=l106 sig_type=std_logic lab=VDD}
T {half PC} 4440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 4400 400 0 0 {name=MR L=0.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 4420 370 0 0 {name=l107 sig_type=std_logic lab=dr}
C {lab_pin.sym} 4380 400 0 0 {name=l108 sig_type=std_logic lab=rg}
C {lab_pin.sym} 4420 430 0 0 {name=l109 sig_type=std_logic lab=rs}
C {lab_pin.sym} 4420 400 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {replica, one Mf unit at IU/2, the lock density} 4440 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 700 0 0 {name=MRS L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 670 0 0 {name=l111 sig_type=std_logic lab=rs}
C {lab_pin.sym} 4380 700 0 0 {name=l112 sig_type=std_logic lab=hold}
C {lab_pin.sym} 4420 730 0 0 {name=l113 sig_type=std_logic lab=vref}
C {lab_pin.sym} 4420 700 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {replica off after hold} 4440 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 200 0 0 {name=MSF1 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 170 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4780 200 0 0 {name=l116 sig_type=std_logic lab=dr}
C {lab_pin.sym} 4820 230 0 0 {name=l117 sig_type=std_logic lab=rg}
C {lab_pin.sym} 4820 200 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {level shift closing the replica loop. Narrow and long so that dr sits 0.45 to 0.57 V above rg} 4840 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5200 200 0 0 {name=MSF2 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5220 170 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5180 200 0 0 {name=l120 sig_type=std_logic lab=dr}
C {lab_pin.sym} 5220 230 0 0 {name=l121 sig_type=std_logic lab=rp}
C {lab_pin.sym} 5220 200 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {copy of MSF1 that drives Cc, so Cc stays out of the replica loop} 5240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 600 0 0 {name=MK1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 570 0 0 {name=l123 sig_type=std_logic lab=rg}
C {lab_pin.sym} 4780 600 0 0 {name=l124 sig_type=std_logic lab=nb}
C {lab_pin.sym} 4820 630 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 600 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {sink IU/2} 4840 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 600 0 0 {name=MK2 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 570 0 0 {name=l127 sig_type=std_logic lab=rp}
C {lab_pin.sym} 5180 600 0 0 {name=l128 sig_type=std_logic lab=nb}
C {lab_pin.sym} 5220 630 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5220 600 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {sink IU/2} 5240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5600 -200 0 0 {name=MBB L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5620 -230 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5580 -200 0 0 {name=l132 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 5620 -170 0 0 {name=l133 sig_type=std_logic lab=bm}
C {lab_pin.sym} 5620 -200 0 0 {name=l134 sig_type=std_logic lab=VDD}
T {half PU, IU/2} 5640 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5600 0 0 0 {name=MBBC L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5620 -30 0 0 {name=l135 sig_type=std_logic lab=bm}
C {lab_pin.sym} 5580 0 0 0 {name=l136 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 5620 30 0 0 {name=l137 sig_type=std_logic lab=nbd}
C {lab_pin.sym} 5620 0 0 0 {name=l138 sig_type=std_logic lab=VDD}
T {half PC} 5640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 300 0 0 {name=MBS L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 270 0 0 {name=l139 sig_type=std_logic lab=nbd}
C {lab_pin.sym} 5580 300 0 0 {name=l140 sig_type=std_logic lab=hold}
C {lab_pin.sym} 5620 330 0 0 {name=l141 sig_type=std_logic lab=nb}
C {lab_pin.sym} 5620 300 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {sink bias off after hold} 5640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 600 0 0 {name=MBN L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 570 0 0 {name=l143 sig_type=std_logic lab=nb}
C {lab_pin.sym} 5580 600 0 0 {name=l144 sig_type=std_logic lab=nb}
C {lab_pin.sym} 5620 630 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5620 600 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {NU geometry, sink bias diode} 5640 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 900 0 0 {name=MPS L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 870 0 0 {name=l147 sig_type=std_logic lab=gate_f}
C {lab_pin.sym} 5180 900 0 0 {name=l148 sig_type=std_logic lab=hold}
C {lab_pin.sym} 5220 930 0 0 {name=l149 sig_type=std_logic lab=rp}
C {lab_pin.sym} 5220 900 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {preset switch, L 0.5 for under 1 pA off at ff_hot} 5240 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6200 200 0 0 {name=CBP1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 6200 170 0 0 {name=l151 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 6200 230 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {vbp bypass, 0.2 pF} 6220 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6500 200 0 0 {name=CBP2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 6500 170 0 0 {name=l153 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 6500 230 0 0 {name=l154 sig_type=std_logic lab=VDD}
T {vbpc bypass, 0.2 pF} 6520 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6800 200 0 0 {name=CBP3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 6800 170 0 0 {name=l155 sig_type=std_logic lab=pg}
C {lab_pin.sym} 6800 230 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {mirror gate bypass, 0.2 pF} 6820 180 0 0 0.2 0.2 {}
T {rotation: each PU unit is the IOUT/4 copy for one fPTAT period in five} 3600 -400 0 0 0.3 0.3 {}
T {to the diode (pm), on while sel is low} 3560 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -200 0 0 {name=MSD1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -200 0 0 {name=lr1 sig_type=std_logic lab=VDD}
T {minimum size, 0.3 mV at IU; pm and om sit within mV} 3640 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 -230 0 0 {name=lr2 sig_type=std_logic lab=v1}
C {lab_pin.sym} 3620 -170 0 0 {name=lr3 sig_type=std_logic lab=pm}
C {lab_pin.sym} 3580 -200 2 0 {name=lr4 sig_type=std_logic lab=sel1}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -200 0 0 {name=MSD2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -200 0 0 {name=lr5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3920 -230 0 0 {name=lr6 sig_type=std_logic lab=v2}
C {lab_pin.sym} 3920 -170 0 0 {name=lr7 sig_type=std_logic lab=pm}
C {lab_pin.sym} 3880 -200 2 0 {name=lr8 sig_type=std_logic lab=sel2}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -200 0 0 {name=MSD3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -200 0 0 {name=lr9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4220 -230 0 0 {name=lr10 sig_type=std_logic lab=v3}
C {lab_pin.sym} 4220 -170 0 0 {name=lr11 sig_type=std_logic lab=pm}
C {lab_pin.sym} 4180 -200 2 0 {name=lr12 sig_type=std_logic lab=sel3}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -200 0 0 {name=MSD4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 -200 0 0 {name=lr13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4520 -230 0 0 {name=lr14 sig_type=std_logic lab=v4}
C {lab_pin.sym} 4520 -170 0 0 {name=lr15 sig_type=std_logic lab=pm}
C {lab_pin.sym} 4480 -200 2 0 {name=lr16 sig_type=std_logic lab=sel4}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -200 0 0 {name=MSD5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -200 0 0 {name=lr17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4820 -230 0 0 {name=lr18 sig_type=std_logic lab=v5}
C {lab_pin.sym} 4820 -170 0 0 {name=lr19 sig_type=std_logic lab=pm}
C {lab_pin.sym} 4780 -200 2 0 {name=lr20 sig_type=std_logic lab=sel5}
T {to the copy (om), on while selb is low} 3560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 20 0 0 {name=MSO1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 20 0 0 {name=lr21 sig_type=std_logic lab=VDD}
T {minimum size, 0.3 mV at IU; pm and om sit within mV} 3640 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 -10 0 0 {name=lr22 sig_type=std_logic lab=v1}
C {lab_pin.sym} 3620 50 0 0 {name=lr23 sig_type=std_logic lab=om}
C {lab_pin.sym} 3580 20 2 0 {name=lr24 sig_type=std_logic lab=selb1}
C {sky130_fd_pr/pfet_01v8.sym} 3900 20 0 0 {name=MSO2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 20 0 0 {name=lr25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3920 -10 0 0 {name=lr26 sig_type=std_logic lab=v2}
C {lab_pin.sym} 3920 50 0 0 {name=lr27 sig_type=std_logic lab=om}
C {lab_pin.sym} 3880 20 2 0 {name=lr28 sig_type=std_logic lab=selb2}
C {sky130_fd_pr/pfet_01v8.sym} 4200 20 0 0 {name=MSO3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 20 0 0 {name=lr29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4220 -10 0 0 {name=lr30 sig_type=std_logic lab=v3}
C {lab_pin.sym} 4220 50 0 0 {name=lr31 sig_type=std_logic lab=om}
C {lab_pin.sym} 4180 20 2 0 {name=lr32 sig_type=std_logic lab=selb3}
C {sky130_fd_pr/pfet_01v8.sym} 4500 20 0 0 {name=MSO4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 20 0 0 {name=lr33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4520 -10 0 0 {name=lr34 sig_type=std_logic lab=v4}
C {lab_pin.sym} 4520 50 0 0 {name=lr35 sig_type=std_logic lab=om}
C {lab_pin.sym} 4480 20 2 0 {name=lr36 sig_type=std_logic lab=selb4}
C {sky130_fd_pr/pfet_01v8.sym} 4800 20 0 0 {name=MSO5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 20 0 0 {name=lr37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4820 -10 0 0 {name=lr38 sig_type=std_logic lab=v5}
C {lab_pin.sym} 4820 50 0 0 {name=lr39 sig_type=std_logic lab=om}
C {lab_pin.sym} 4780 20 2 0 {name=lr40 sig_type=std_logic lab=selb5}
C {ipin.sym} -800 -520 0 0 {name=pr1 lab=sel1}
C {ipin.sym} -800 -480 0 0 {name=pr2 lab=sel2}
C {ipin.sym} -800 -440 0 0 {name=pr3 lab=sel3}
C {ipin.sym} -800 -400 0 0 {name=pr4 lab=sel4}
C {ipin.sym} -800 -360 0 0 {name=pr5 lab=sel5}
C {ipin.sym} -800 -320 0 0 {name=pr6 lab=selb1}
C {ipin.sym} -800 -280 0 0 {name=pr7 lab=selb2}
C {ipin.sym} -800 -240 0 0 {name=pr8 lab=selb3}
C {ipin.sym} -800 -200 0 0 {name=pr9 lab=selb4}
C {ipin.sym} -800 -160 0 0 {name=pr10 lab=selb5}
