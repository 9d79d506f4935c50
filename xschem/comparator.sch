v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 160 0 1 {name=p2 lab=VSS}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=iptat_cmp}
C {iopin.sym} 1340 -300 0 0 {name=p4 lab=vout}
C {ipin.sym} -300 -160 0 0 {name=p5 lab=hold}
C {ipin.sym} -300 -120 0 0 {name=pr1 lab=t}
C {ipin.sym} -300 -80 0 0 {name=pr2 lab=tb}
N -300 -400 860 -400 {}
N 860 -400 1020 -400 {}
N 1020 -400 1180 -400 {}
N 1180 -400 1500 -400 {}
N -300 160 100 160 {}
N 100 160 280 160 {}
N 280 160 520 160 {}
N 520 160 700 160 {}
N 700 160 1500 160 {}
T {swap: half a (MND1, MND2) and half b (MNO1, MNO2) trade diode and output
on every fPTAT cycle (toggle on clkgen_ptat). MSWA and MSWB conduct while t is low,
MSWC and MSWD while t is high.} 100 -370 0 0 0.2 0.2 {}
N -300 -260 -60 -260 {}
N -60 -260 20 -260 {}
N 20 -260 720 -260 {}
N 720 -260 720 -200 {}
N 20 -260 20 -230 {}
N -60 -260 -60 -200 {}
N -60 -200 -20 -200 {}
N -60 -200 -60 220 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 0 -200 0 0 {name=MNDC L=0.5 W=8 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {W/L 64x unit, units get 0.13 V VDS} 110 -215 0 0 0.2 0.2 {}
N 20 -170 20 -110 {}
N 20 -110 100 -110 {}
N 100 -110 520 -110 {}
N 100 -110 100 -70 {}
N 520 -110 520 -70 {}
C {lab_wire.sym} 20 -110 0 0 {name=l1 sig_type=std_logic lab=dm}
N 280 -140 700 -140 {}
N 700 -140 760 -140 {}
N 280 -140 280 -70 {}
N 700 -140 700 -70 {}
N 760 -170 760 -140 {}
C {lab_wire.sym} 760 -140 0 0 {name=l2 sig_type=std_logic lab=om}
C {sky130_fd_pr/nfet3_01v8.sym} 80 -40 0 0 {name=MSWA L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 -40 0 0 {name=l3 sig_type=std_logic lab=tb}
C {sky130_fd_pr/nfet3_01v8.sym} 260 -40 0 0 {name=MSWC L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -40 0 0 {name=l4 sig_type=std_logic lab=t}
C {sky130_fd_pr/nfet3_01v8.sym} 500 -40 0 0 {name=MSWD L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -40 0 0 {name=l5 sig_type=std_logic lab=t}
C {sky130_fd_pr/nfet3_01v8.sym} 680 -40 0 0 {name=MSWB L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -40 0 0 {name=l6 sig_type=std_logic lab=tb}
T {minimum size; dm and om sit within mV,
so on and off charge cancel} 300 -5 0 0 0.2 0.2 {}
N 100 -10 100 40 {}
N 100 40 100 70 {}
N 280 -10 280 40 {}
N 280 40 280 70 {}
N 100 40 190 40 {}
N 190 40 280 40 {}
C {lab_wire.sym} 190 40 0 0 {name=l9 sig_type=std_logic lab=da}
N 520 -10 520 40 {}
N 520 40 520 70 {}
N 700 -10 700 40 {}
N 700 40 700 70 {}
N 520 40 610 40 {}
N 610 40 700 40 {}
C {lab_wire.sym} 610 40 0 0 {name=l10 sig_type=std_logic lab=db}
C {sky130_fd_pr/nfet3_01v8.sym} 120 100 0 1 {name=MND1 L=8 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror unit, IU/2 each} 20 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 260 100 0 0 {name=MND2 L=8 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {second unit} 220 170 0 0 0.2 0.2 {}
N 140 100 190 100 {}
N 190 100 240 100 {}
N 190 100 190 220 {}
C {sky130_fd_pr/nfet3_01v8.sym} 540 100 0 1 {name=MNO1 L=8 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror unit, IU/2} 440 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 680 100 0 0 {name=MNO2 L=8 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {second unit} 640 170 0 0 0.2 0.2 {}
N 560 100 610 100 {}
N 610 100 660 100 {}
N 610 100 610 220 {}
N 100 130 100 160 {}
N 280 130 280 160 {}
N 520 130 520 160 {}
N 700 130 700 160 {}
N -60 220 190 220 {}
N 190 220 610 220 {}
N 610 220 1400 220 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 740 -200 0 0 {name=MNOC L=0.5 W=8 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {as the diode side} 850 -215 0 0 0.2 0.2 {}
N 760 -230 760 -300 {}
N 760 -300 860 -300 {}
N 860 -300 1020 -300 {}
N 1020 -300 1180 -300 {}
N 1180 -300 1280 -300 {}
N 1280 -300 1340 -300 {}
N 860 -400 860 -380 {}
N 860 -320 860 -300 {}
N 1020 -400 1020 -380 {}
N 1020 -320 1020 -300 {}
N 1180 -400 1180 -380 {}
N 1180 -320 1180 -300 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -350 2 0 {name=CV1 model=cap_mim_m3_1 W=30 L=27 MF=1 spiceprefix=X}
T {CV, 3 units, about 5 pF: loop time constant
near 20 us at Kvco of 4.4 MHz/V} 780 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -350 2 0 {name=CV2 model=cap_mim_m3_1 W=30 L=27 MF=1 spiceprefix=X}
T {CV unit} 1060 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 -350 2 0 {name=CV3 model=cap_mim_m3_1 W=30 L=27 MF=1 spiceprefix=X}
T {CV unit} 1200 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1260 -240 0 0 {name=MNPS L=0.5 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 -240 0 0 {name=l7 sig_type=std_logic lab=hold}
T {low VT passes 1.3 V,
VGS -0.6 V when off} 1290 -190 0 0 0.2 0.2 {}
N 1280 -300 1280 -270 {}
N 1280 -210 1500 -210 {}
N 1500 -400 1500 -370 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1520 -340 0 1 {name=MPR L=2 W=76.8 nf=64 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {64 fingers of the VCO starve device,
2x its lock current each} 1600 -370 0 0 0.2 0.2 {}
N 1500 -310 1500 -290 {}
N 1500 -290 1560 -290 {}
N 1560 -290 1560 -340 {}
N 1560 -340 1540 -340 {}
N 1500 -290 1500 -210 {}
N 1500 -210 1500 -170 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1480 -140 0 0 {name=MNRE L=0.5 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -140 0 0 {name=l8 sig_type=std_logic lab=hold}
T {off after hold} 1600 -150 0 0 0.2 0.2 {}
N 1500 -110 1500 -70 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1480 -40 0 0 {name=MNRS L=2 W=56 nf=8 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {about 1 uA, presets CV within 15 us} 1600 -50 0 0 0.2 0.2 {}
N 1400 220 1400 -40 {}
N 1400 -40 1460 -40 {}
N 1500 -10 1500 160 {}
