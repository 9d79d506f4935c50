v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {toggle: a flop that takes its own qb; start clears q} -1420 -200 0 0 0.4 0.4 {}
T {Devices without a note are W 0.42, L 0.15. Every gate switches at most once a clock cycle into a few gate loads,
so minimum devices are fast enough by two orders and keep the clock load and the switching power small (DR-15).} -1420 -150 0 0 0.25 0.25 {}
T {clock and start inverters} -1360 -80 0 0 0.3 0.3 {}
T {master latch (open while ph1 is high)} 0 -80 0 0 0.3 0.3 {}
T {slave latch (open while ph2 is high)} 760 -80 0 0 0.3 0.3 {}
T {master keeper} 380 960 0 0 0.25 0.25 {}
T {slave keeper} 920 960 0 0 0.25 0.25 {}
T {qb driver} 1280 960 0 0 0.25 0.25 {}
C {iopin.sym} 1160 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 1160 420 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1420 210 0 0 {name=p3 lab=ph1}
C {ipin.sym} -1020 210 0 0 {name=p4 lab=ph2}
C {ipin.sym} -620 210 0 0 {name=p5 lab=start}
C {opin.sym} 1500 210 0 0 {name=p6 lab=q}
C {opin.sym} 1500 740 0 0 {name=p7 lab=qb}
N -1380 0 1160 0 {lab=VDD}
N -1380 420 1160 420 {lab=VSS}
N 520 560 1400 560 {lab=VDD}
N 520 920 1400 920 {lab=VSS}
C {lab_pin.sym} 520 560 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 920 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -1300 50 0 0 {name=MPck1 L=0.15 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1300 370 0 0 {name=MNck1 L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one inverter for
every master gate} -1265 88 0 0 0.2 0.2 {}
N -1420 210 -1340 210 {lab=ph1}
N -1340 50 -1340 370 {lab=ph1}
N -1340 50 -1320 50 {lab=ph1}
N -1340 370 -1320 370 {lab=ph1}
N -1280 0 -1280 20 {lab=VDD}
N -1280 80 -1280 340 {lab=ph1b}
N -1280 400 -1280 420 {lab=VSS}
N -1280 210 -1220 210 {lab=ph1b}
C {lab_pin.sym} -1220 210 0 1 {name=l3 sig_type=std_logic lab=ph1b}
C {sky130_fd_pr/pfet3_01v8.sym} -900 50 0 0 {name=MPck2 L=0.15 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -900 370 0 0 {name=MNck2 L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one inverter for
every slave gate} -865 88 0 0 0.2 0.2 {}
N -1020 210 -940 210 {lab=ph2}
N -940 50 -940 370 {lab=ph2}
N -940 50 -920 50 {lab=ph2}
N -940 370 -920 370 {lab=ph2}
N -880 0 -880 20 {lab=VDD}
N -880 80 -880 340 {lab=ph2b}
N -880 400 -880 420 {lab=VSS}
N -880 210 -820 210 {lab=ph2b}
C {lab_pin.sym} -820 210 0 1 {name=l4 sig_type=std_logic lab=ph2b}
C {sky130_fd_pr/pfet3_01v8.sym} -500 50 0 0 {name=MPst L=0.15 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -500 370 0 0 {name=MNst L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -620 210 -540 210 {lab=start}
N -540 50 -540 370 {lab=start}
N -540 50 -520 50 {lab=start}
N -540 370 -520 370 {lab=start}
N -480 0 -480 20 {lab=VDD}
N -480 80 -480 340 {lab=startb}
N -480 400 -480 420 {lab=VSS}
N -480 210 -420 210 {lab=startb}
C {lab_pin.sym} -420 210 0 1 {name=l5 sig_type=std_logic lab=startb}
C {sky130_fd_pr/pfet3_01v8.sym} 100 50 0 0 {name=MPf1ia L=0.15 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 50 0 0 {name=MPf1is L=0.15 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 100 130 0 0 {name=MPf1ik L=0.15 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 210 0 0 {name=MNf1ik L=0.15 W=0.84 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W x2: the stack
drives as one device} 220 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 100 290 0 0 {name=MNf1ia L=0.15 W=0.84 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 370 0 0 {name=MNf1is L=0.15 W=0.84 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 0 50 0 290 {lab=qb}
N 0 50 80 50 {lab=qb}
N 0 290 80 290 {lab=qb}
C {lab_pin.sym} 280 50 0 0 {name=l6 sig_type=std_logic lab=startb}
C {lab_pin.sym} 80 130 0 0 {name=l7 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 80 210 0 0 {name=l8 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 80 370 0 0 {name=l9 sig_type=std_logic lab=startb}
N 120 0 120 20 {lab=VDD}
N 320 0 320 20 {lab=VDD}
N 120 80 120 100 {lab=#net1}
N 320 80 320 100 {lab=#net1}
N 120 100 320 100 {lab=#net1}
N 120 160 120 180 {lab=#net2}
N 120 240 120 260 {lab=#net3}
N 120 320 120 340 {lab=#net4}
N 120 400 120 420 {lab=VSS}
N 120 170 520 170 {lab=#net2}
C {sky130_fd_pr/pfet3_01v8.sym} 560 50 0 0 {name=MPf1m L=0.15 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 560 370 0 0 {name=MNf1m L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 520 50 520 370 {lab=#net2}
N 520 50 540 50 {lab=#net2}
N 520 370 540 370 {lab=#net2}
N 580 0 580 20 {lab=VDD}
N 580 80 580 340 {lab=#net5}
N 580 400 580 420 {lab=VSS}
N 580 210 760 210 {lab=#net5}
C {sky130_fd_pr/pfet3_01v8.sym} 590 610 0 1 {name=MPf1kaa L=0.15 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 590 690 0 1 {name=MPf1kak L=0.15 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 590 790 0 1 {name=MNf1kak L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 590 870 0 1 {name=MNf1kaa L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 610 690 0 1 {name=l10 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 610 790 0 1 {name=l11 sig_type=std_logic lab=ph1b}
N 570 560 570 580 {lab=VDD}
N 570 640 570 660 {lab=#net6}
N 570 720 570 760 {lab=#net2}
N 570 820 570 840 {lab=#net7}
N 570 900 570 920 {lab=VSS}
N 610 610 690 610 {lab=#net5}
N 610 870 690 870 {lab=#net5}
N 690 210 690 870 {lab=#net5}
N 570 740 460 740 {lab=#net2}
N 460 740 460 170 {lab=#net2}
C {sky130_fd_pr/pfet3_01v8.sym} 860 50 0 0 {name=MPf1sa L=0.15 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 860 130 0 0 {name=MPf1sk L=0.15 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 860 290 0 0 {name=MNf1sk L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 860 370 0 0 {name=MNf1sa L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 130 0 0 {name=l12 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 840 290 0 0 {name=l13 sig_type=std_logic lab=ph2}
N 760 50 760 370 {lab=#net5}
N 760 50 840 50 {lab=#net5}
N 760 370 840 370 {lab=#net5}
N 880 0 880 20 {lab=VDD}
N 880 80 880 100 {lab=#net8}
N 880 160 880 260 {lab=#net9}
N 880 320 880 340 {lab=#net10}
N 880 400 880 420 {lab=VSS}
N 880 210 1050 210 {lab=#net9}
C {sky130_fd_pr/pfet3_01v8.sym} 1090 50 0 0 {name=MPf1q L=0.15 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1090 370 0 0 {name=MNf1q L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1050 50 1050 370 {lab=#net9}
N 1050 50 1070 50 {lab=#net9}
N 1050 370 1070 370 {lab=#net9}
N 1110 0 1110 20 {lab=VDD}
N 1110 80 1110 340 {lab=q}
N 1110 400 1110 420 {lab=VSS}
N 1110 210 1500 210 {lab=q}
C {sky130_fd_pr/pfet3_01v8.sym} 1120 610 0 1 {name=MPf1kba L=0.15 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1120 690 0 1 {name=MPf1kbk L=0.15 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1120 790 0 1 {name=MNf1kbk L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1120 870 0 1 {name=MNf1kba L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 690 0 1 {name=l14 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1140 790 0 1 {name=l15 sig_type=std_logic lab=ph2b}
N 1100 560 1100 580 {lab=VDD}
N 1100 640 1100 660 {lab=#net11}
N 1100 720 1100 760 {lab=#net9}
N 1100 820 1100 840 {lab=#net12}
N 1100 900 1100 920 {lab=VSS}
N 1140 610 1220 610 {lab=q}
N 1140 870 1220 870 {lab=q}
N 1220 210 1220 870 {lab=q}
N 1100 740 990 740 {lab=#net9}
N 990 740 990 210 {lab=#net9}
C {sky130_fd_pr/pfet3_01v8.sym} 1330 610 0 0 {name=MPf1o L=0.15 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1330 870 0 0 {name=MNf1o L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output driver: qb line} 1365 652 0 0 0.2 0.2 {}
N 1220 740 1290 740 {lab=q}
N 1290 610 1290 870 {lab=q}
N 1290 610 1310 610 {lab=q}
N 1290 870 1310 870 {lab=q}
N 1350 560 1350 580 {lab=VDD}
N 1350 640 1350 840 {lab=qb}
N 1350 900 1350 920 {lab=VSS}
N 1350 740 1500 740 {lab=qb}
N 1450 740 1450 980 {lab=qb}
N 1450 980 -60 980 {lab=qb}
N -60 980 -60 210 {lab=qb}
N -60 210 0 210 {lab=qb}
