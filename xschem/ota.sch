v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 -380 0 1 {name=p1 lab=VDD}
C {iopin.sym} -260 140 0 1 {name=p2 lab=VSS}
C {ipin.sym} -240 -100 0 0 {name=p3 lab=inp}
C {ipin.sym} 280 -100 0 1 {name=p4 lab=inn}
C {opin.sym} 700 -10 0 0 {name=p5 lab=out}
C {ipin.sym} -120 -320 0 0 {name=p6 lab=vbp}
C {ipin.sym} -120 -230 0 0 {name=p7 lab=vbpc}
N -160 -380 20 -380 {}
N 20 -380 20 -350 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 0 -320 0 0 {name=MT L=8 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -120 -320 -20 -320 {}
T {PU unit, tail IU} 110 -330 0 0 0.2 0.2 {}
N 20 -290 20 -260 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 0 -230 0 0 {name=MTC L=1 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -120 -230 -20 -230 {}
T {PC unit, tail cascode} 110 -240 0 0 0.2 0.2 {}
N 20 -200 20 -160 {}
N -120 -160 20 -160 {}
N 20 -160 160 -160 {}
N -120 -160 -120 -130 {}
N 160 -160 160 -130 {}
C {lab_wire.sym} -60 -160 0 0 {name=l1 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -140 -100 0 0 {name=MP1 L=8 W=16 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -240 -100 -160 -100 {}
T {pair, weak inversion. W/L 2 holds the tail
at 1.09 V at ss_cold, L 8 for 41 dB loop gain} -440 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 180 -100 0 1 {name=MP2 L=8 W=16 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 200 -100 280 -100 {}
T {pair, as MP1} 210 -150 0 0 0.2 0.2 {}
N -120 -70 -120 -10 {}
N -120 -10 -120 30 {}
N -120 -10 -40 -10 {}
N -40 -10 -40 60 {}
C {lab_wire.sym} -80 -10 0 0 {name=l2 sig_type=std_logic lab=nd}
C {sky130_fd_pr/nfet3_01v8.sym} -100 60 0 1 {name=MN1 L=16 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror diode, long L for gain} -400 50 0 0 0.2 0.2 {}
N -80 60 -40 60 {}
N -40 60 120 60 {}
C {sky130_fd_pr/nfet3_01v8.sym} 140 60 0 0 {name=MN2 L=16 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror out, as MN1} 180 95 0 0 0.2 0.2 {}
N 160 -70 160 -10 {}
N 160 -10 160 30 {}
N 160 -10 300 -10 {}
N 300 -10 560 -10 {}
N 560 -10 700 -10 {}
N 300 -10 300 20 {}
N 560 -10 560 20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 50 0 0 {name=CC1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {Cc, half of 1.96 pF:
crossover 12 to 17 kHz} 320 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 50 0 0 {name=CC2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {Cc, half, as CC1} 580 90 0 0 0.2 0.2 {}
N -260 140 -120 140 {}
N -120 90 -120 140 {}
N -120 140 160 140 {}
N 160 90 160 140 {}
N 160 140 300 140 {}
N 300 80 300 140 {}
N 300 140 560 140 {}
N 560 80 560 140 {}
