v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -520 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 300 0 1 {name=p2 lab=VSS}
C {ipin.sym} -500 -460 0 0 {name=p3 lab=phi1f}
C {ipin.sym} -500 -430 0 0 {name=p4 lab=phi2f}
C {ipin.sym} 2740 -50 0 0 {name=p5 lab=vref}
C {ipin.sym} 2640 -420 0 0 {name=p6 lab=vbp}
C {ipin.sym} 2480 -330 0 0 {name=p7 lab=vbpc}
C {ipin.sym} -500 -400 0 0 {name=p8 lab=hold}
C {iopin.sym} -300 90 0 1 {name=p9 lab=gate_f}
C {iopin.sym} -300 130 0 1 {name=p10 lab=x}
C {iopin.sym} 2400 215 0 0 {name=p11 lab=cs2}
C {opin.sym} 1640 -80 0 0 {name=p12 lab=iout_cmp}
C {ipin.sym} -500 -370 0 0 {name=p13 lab=sel1}
C {ipin.sym} -500 -340 0 0 {name=p14 lab=sel2}
C {ipin.sym} -500 -310 0 0 {name=p15 lab=sel3}
C {ipin.sym} -500 -280 0 0 {name=p16 lab=sel4}
C {ipin.sym} -500 -250 0 0 {name=p17 lab=sel5}
C {ipin.sym} -500 -220 0 0 {name=p18 lab=selb1}
C {ipin.sym} -500 -190 0 0 {name=p19 lab=selb2}
C {ipin.sym} -500 -160 0 0 {name=p20 lab=selb3}
C {ipin.sym} -500 -130 0 0 {name=p21 lab=selb4}
C {ipin.sym} -500 -100 0 0 {name=p22 lab=selb5}
N -400 -520 -200 -520 {}
N -200 -520 20 -520 {}
N 20 -520 340 -520 {}
N 340 -520 660 -520 {}
N 660 -520 980 -520 {}
N 980 -520 1300 -520 {}
N 1300 -520 2560 -520 {}
N 2560 -520 2700 -520 {}
N 2700 -520 2820 -520 {}
N 2820 -520 3120 -520 {}
N 3120 -520 3520 -520 {}
N 3520 -520 3920 -520 {}
N -400 300 20 300 {}
N 20 300 260 300 {}
N 260 300 500 300 {}
N 500 300 740 300 {}
N 740 300 980 300 {}
N 980 300 1220 300 {}
N 1220 300 1460 300 {}
N 1460 300 1700 300 {}
N 1700 300 1940 300 {}
N 1940 300 2280 300 {}
N 2280 300 3120 300 {}
N 3120 300 3520 300 {}
N 3520 300 3920 300 {}
T {rotation: each PU unit is the IOUT/4 copy for one fPTAT period in five} 0 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -470 2 0 {name=CBP3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {mirror gate bypass, 0.2 pF} -330 -570 0 0 0.2 0.2 {}
N -200 -520 -200 -500 {}
N -200 -440 -200 -400 {}
N -200 -400 -120 -400 {}
N -120 -480 -120 -400 {}
N -120 -400 -120 -60 {}
N -120 -480 -40 -480 {}
N -40 -480 280 -480 {}
N 280 -480 600 -480 {}
N 600 -480 920 -480 {}
N 920 -480 1240 -480 {}
N 20 -520 20 -450 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 0 -420 0 0 {name=MM1 L=8 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {PU unit, IOUT/4} 100 -435 0 0 0.2 0.2 {}
N -20 -420 -40 -420 {}
N -40 -420 -40 -480 {}
N 340 -520 340 -450 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 320 -420 0 0 {name=MM2 L=8 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {PU unit, IOUT/4} 420 -435 0 0 0.2 0.2 {}
N 300 -420 280 -420 {}
N 280 -420 280 -480 {}
N 660 -520 660 -450 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 640 -420 0 0 {name=MM3 L=8 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {PU unit, IOUT/4} 740 -435 0 0 0.2 0.2 {}
N 620 -420 600 -420 {}
N 600 -420 600 -480 {}
N 980 -520 980 -450 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 960 -420 0 0 {name=MM4 L=8 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {PU unit, IOUT/4} 1060 -435 0 0 0.2 0.2 {}
N 940 -420 920 -420 {}
N 920 -420 920 -480 {}
N 1300 -520 1300 -450 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1280 -420 0 0 {name=MO L=8 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {PU unit, IOUT/4 copy} 1380 -435 0 0 0.2 0.2 {}
N 1260 -420 1240 -420 {}
N 1240 -420 1240 -480 {}
N 20 -390 20 -350 {}
N 20 -350 20 -330 {}
N 20 -350 180 -350 {}
N 180 -350 180 -330 {}
C {lab_wire.sym} 180 -350 0 1 {name=l29 sig_type=std_logic lab=v1}
N 340 -390 340 -350 {}
N 340 -350 340 -330 {}
N 340 -350 500 -350 {}
N 500 -350 500 -330 {}
C {lab_wire.sym} 500 -350 0 1 {name=l30 sig_type=std_logic lab=v2}
N 660 -390 660 -350 {}
N 660 -350 660 -330 {}
N 660 -350 820 -350 {}
N 820 -350 820 -330 {}
C {lab_wire.sym} 820 -350 0 1 {name=l31 sig_type=std_logic lab=v3}
N 980 -390 980 -350 {}
N 980 -350 980 -330 {}
N 980 -350 1140 -350 {}
N 1140 -350 1140 -330 {}
C {lab_wire.sym} 1140 -350 0 1 {name=l32 sig_type=std_logic lab=v4}
N 1300 -390 1300 -350 {}
N 1300 -350 1300 -330 {}
N 1300 -350 1460 -350 {}
N 1460 -350 1460 -330 {}
C {lab_wire.sym} 1460 -350 0 1 {name=l33 sig_type=std_logic lab=v5}
T {to the diode (pm), on while sel is low} 1600 -350 0 0 0.2 0.2 {}
T {minimum size, 0.3 mV at IU; pm and om sit within mV} 1600 -330 0 0 0.2 0.2 {}
T {to the copy (om), on while selb is low} 1600 -300 0 0 0.2 0.2 {}
T {minimum size, 0.3 mV at IU; pm and om sit within mV} 1600 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -300 0 0 {name=MSD1 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 sig_type=std_logic lab=sel1}
C {sky130_fd_pr/pfet3_01v8.sym} 160 -300 0 0 {name=MSO1 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -300 0 0 {name=l2 sig_type=std_logic lab=selb1}
C {sky130_fd_pr/pfet3_01v8.sym} 320 -300 0 0 {name=MSD2 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -300 0 0 {name=l3 sig_type=std_logic lab=sel2}
C {sky130_fd_pr/pfet3_01v8.sym} 480 -300 0 0 {name=MSO2 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -300 0 0 {name=l4 sig_type=std_logic lab=selb2}
C {sky130_fd_pr/pfet3_01v8.sym} 640 -300 0 0 {name=MSD3 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -300 0 0 {name=l5 sig_type=std_logic lab=sel3}
C {sky130_fd_pr/pfet3_01v8.sym} 800 -300 0 0 {name=MSO3 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l6 sig_type=std_logic lab=selb3}
C {sky130_fd_pr/pfet3_01v8.sym} 960 -300 0 0 {name=MSD4 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -300 0 0 {name=l7 sig_type=std_logic lab=sel4}
C {sky130_fd_pr/pfet3_01v8.sym} 1120 -300 0 0 {name=MSO4 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -300 0 0 {name=l8 sig_type=std_logic lab=selb4}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 -300 0 0 {name=MSD5 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -300 0 0 {name=l9 sig_type=std_logic lab=sel5}
C {sky130_fd_pr/pfet3_01v8.sym} 1440 -300 0 0 {name=MSO5 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -300 0 0 {name=l10 sig_type=std_logic lab=selb5}
N 180 -270 180 -230 {}
N 500 -270 500 -230 {}
N 820 -270 820 -230 {}
N 1140 -270 1140 -230 {}
N 1460 -270 1460 -230 {}
N 180 -230 500 -230 {}
N 500 -230 820 -230 {}
N 820 -230 1140 -230 {}
N 1140 -230 1460 -230 {}
N 1460 -230 1540 -230 {}
C {lab_wire.sym} 1540 -230 0 1 {name=l11 sig_type=std_logic lab=om}
N 20 -270 20 -200 {}
N 340 -270 340 -200 {}
N 660 -270 660 -200 {}
N 980 -270 980 -200 {}
N 1300 -270 1300 -200 {}
N 20 -200 340 -200 {}
N 340 -200 660 -200 {}
N 660 -200 980 -200 {}
N 980 -200 1300 -200 {}
C {lab_wire.sym} 20 -200 0 0 {name=l12 sig_type=std_logic lab=pm}
N 20 -200 20 -170 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 0 -140 0 0 {name=MMC1 L=1 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -140 0 0 {name=l13 sig_type=std_logic lab=vbpc}
T {PC unit, diode at drain} 100 -155 0 0 0.2 0.2 {}
N 340 -200 340 -170 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 320 -140 0 0 {name=MMC2 L=1 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 -140 0 0 {name=l14 sig_type=std_logic lab=vbpc}
T {PC unit, diode at drain} 420 -155 0 0 0.2 0.2 {}
N 660 -200 660 -170 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 640 -140 0 0 {name=MMC3 L=1 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -140 0 0 {name=l15 sig_type=std_logic lab=vbpc}
T {PC unit, diode at drain} 740 -155 0 0 0.2 0.2 {}
N 980 -200 980 -170 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 960 -140 0 0 {name=MMC4 L=1 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -140 0 0 {name=l16 sig_type=std_logic lab=vbpc}
T {PC unit, diode at drain} 1060 -155 0 0 0.2 0.2 {}
N 1540 -230 1540 -170 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1520 -140 0 0 {name=MOC L=1 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 -140 0 0 {name=l17 sig_type=std_logic lab=vbpc}
T {PC unit, copy cascode} 1620 -155 0 0 0.2 0.2 {}
N 1540 -110 1540 -80 {}
N 1540 -80 1640 -80 {}
N 20 -110 20 -60 {}
N 340 -110 340 -60 {}
N 660 -110 660 -60 {}
N 980 -110 980 -60 {}
N -120 -60 20 -60 {}
N 20 -60 260 -60 {}
N 260 -60 340 -60 {}
N 340 -60 500 -60 {}
N 500 -60 660 -60 {}
N 660 -60 740 -60 {}
N 740 -60 980 -60 {}
N 980 -60 1220 -60 {}
N 1220 -60 1460 -60 {}
N 1460 -60 1700 -60 {}
C {lab_wire.sym} -120 -60 0 0 {name=l18 sig_type=std_logic lab=pg}
N 20 -60 20 -10 {}
N 260 -60 260 -10 {}
N 500 -60 500 -10 {}
N 740 -60 740 -10 {}
N 980 -60 980 -10 {}
N 1220 -60 1220 -10 {}
N 1460 -60 1460 -10 {}
N 1700 -60 1700 -10 {}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 0 20 0 0 {name=MF1 L=0.8 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
T {Mf unit, native. L 0.8 puts the gate
at 0.37 to 0.6 V, inside the OTA range} -330 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 240 20 0 0 {name=MF2 L=0.8 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
T {Mf unit, as MF1} 340 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 480 20 0 0 {name=MF3 L=0.8 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
T {Mf unit, as MF1} 580 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 720 20 0 0 {name=MF4 L=0.8 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
T {Mf unit, as MF1} 820 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 960 20 0 0 {name=MF5 L=0.8 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
T {Mf unit, as MF1} 1060 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 1200 20 0 0 {name=MF6 L=0.8 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
T {Mf unit, as MF1} 1300 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 1440 20 0 0 {name=MF7 L=0.8 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
T {Mf unit, as MF1} 1540 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 1680 20 0 0 {name=MF8 L=0.8 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
T {Mf unit, as MF1} 1780 5 0 0 0.2 0.2 {}
N -20 20 -40 20 {}
N -40 20 -40 90 {}
N 220 20 200 20 {}
N 200 20 200 90 {}
N 460 20 440 20 {}
N 440 20 440 90 {}
N 700 20 680 20 {}
N 680 20 680 90 {}
N 940 20 920 20 {}
N 920 20 920 90 {}
N 1180 20 1160 20 {}
N 1160 20 1160 90 {}
N 1420 20 1400 20 {}
N 1400 20 1400 90 {}
N 1660 20 1640 20 {}
N 1640 20 1640 90 {}
N -300 90 -40 90 {}
N -40 90 200 90 {}
N 200 90 440 90 {}
N 440 90 680 90 {}
N 680 90 920 90 {}
N 920 90 1160 90 {}
N 1160 90 1400 90 {}
N 1400 90 1640 90 {}
N 20 50 20 130 {}
N 260 50 260 130 {}
N 500 50 500 130 {}
N 740 50 740 130 {}
N 980 50 980 130 {}
N 1220 50 1220 130 {}
N 1460 50 1460 130 {}
N 1700 50 1700 130 {}
N -300 130 20 130 {}
N 20 130 260 130 {}
N 260 130 500 130 {}
N 500 130 740 130 {}
N 740 130 980 130 {}
N 980 130 1220 130 {}
N 1220 130 1460 130 {}
N 1460 130 1700 130 {}
N 1700 130 1940 130 {}
N 1940 130 2280 130 {}
N 20 130 20 170 {}
N 260 130 260 170 {}
N 500 130 500 170 {}
N 740 130 740 170 {}
N 980 130 980 170 {}
N 1220 130 1220 170 {}
N 1460 130 1460 170 {}
N 1700 130 1700 170 {}
N 1940 130 1940 170 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 200 0 0 {name=CB1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {CB2 unit, 1.82 pF.
With CB9, 14.8 pF} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 200 0 0 {name=CB2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {CB2 unit} 290 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 200 0 0 {name=CB3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {CB2 unit} 530 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 200 0 0 {name=CB4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {CB2 unit} 770 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 200 0 0 {name=CB5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {CB2 unit} 1010 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 200 0 0 {name=CB6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {CB2 unit} 1250 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 200 0 0 {name=CB7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {CB2 unit} 1490 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 200 0 0 {name=CB8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {CB2 unit} 1730 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 200 0 0 {name=CB9 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {trim unit, keeps CB2 above
20 x CS2 at the high MIM corner} 1950 240 0 0 0.2 0.2 {}
N 20 230 20 300 {}
N 260 230 260 300 {}
N 500 230 500 300 {}
N 740 230 740 300 {}
N 980 230 980 300 {}
N 1220 230 1220 300 {}
N 1460 230 1460 300 {}
N 1700 230 1700 300 {}
N 1940 230 1940 300 {}
N 2280 130 2280 140 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2260 170 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 170 0 0 {name=l19 sig_type=std_logic lab=phi1f}
T {minimum size, least charge injection} 2370 155 0 0 0.2 0.2 {}
N 2280 200 2280 215 {}
N 2280 215 2280 230 {}
N 2280 215 2400 215 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2260 260 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 260 0 0 {name=l20 sig_type=std_logic lab=phi2f}
T {minimum size, as MS1} 2370 245 0 0 0.2 0.2 {}
N 2280 290 2280 300 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 -370 2 0 {name=CBP2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {vbpc bypass, 0.2 pF} 2460 -570 0 0 0.2 0.2 {}
N 2560 -520 2560 -400 {}
N 2560 -340 2560 -330 {}
N 2480 -330 2560 -330 {}
N 2560 -330 2780 -330 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -470 2 0 {name=CBP1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {vbp bypass, 0.2 pF} 2660 -570 0 0 0.2 0.2 {}
N 2700 -520 2700 -500 {}
N 2700 -440 2700 -420 {}
N 2640 -420 2700 -420 {}
N 2700 -420 2780 -420 {}
N 2820 -520 2820 -450 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2800 -420 0 0 {name=MRB L=8 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {half PU, IU/2} 2920 -435 0 0 0.2 0.2 {}
N 2820 -390 2820 -360 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2800 -330 0 0 {name=MRBC L=1 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {half PC} 2920 -345 0 0 0.2 0.2 {}
N 2820 -300 2820 -260 {}
N 2820 -260 2820 -230 {}
N 2820 -260 3040 -260 {}
N 3040 -260 3440 -260 {}
N 3040 -260 3040 -200 {}
N 3040 -200 3080 -200 {}
N 3440 -260 3440 -200 {}
N 3440 -200 3480 -200 {}
C {lab_wire.sym} 3040 -260 0 1 {name=l27 sig_type=std_logic lab=dr}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 2840 -200 0 1 {name=MR L=0.8 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
T {replica, one Mf unit at IU/2,
the lock density} 2580 -215 0 0 0.2 0.2 {}
N 2820 -170 2820 -140 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 -110 0 0 {name=MRS L=0.5 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 -110 0 0 {name=l21 sig_type=std_logic lab=hold}
T {replica off after hold} 2920 -125 0 0 0.2 0.2 {}
N 2820 -80 2820 -50 {}
N 2740 -50 2820 -50 {}
N 3120 -520 3120 -230 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3100 -200 0 0 {name=MSF1 L=4 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {level shift closing the replica loop.
Narrow and long so that dr sits
0.45 to 0.57 V above rg} 3140 -330 0 0 0.2 0.2 {}
N 3120 -170 3120 -140 {}
N 3120 -140 3120 -90 {}
N 2900 -140 3120 -140 {}
N 2900 -200 2900 -140 {}
N 2860 -200 2900 -200 {}
C {lab_wire.sym} 2900 -140 0 1 {name=l28 sig_type=std_logic lab=rg}
C {sky130_fd_pr/nfet3_01v8.sym} 3140 -60 0 1 {name=MK1 L=8 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sink IU/2} 2980 -75 0 0 0.2 0.2 {}
N 3120 -30 3120 300 {}
N 3520 -520 3520 -230 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3500 -200 0 0 {name=MSF2 L=4 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {copy of MSF1 that drives Cc,
so Cc stays out of the replica loop} 3540 -330 0 0 0.2 0.2 {}
N 3520 -170 3520 -130 {}
N 3520 -130 3520 -90 {}
N 3520 -130 3700 -130 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3500 -60 0 0 {name=MK2 L=8 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sink IU/2} 3600 -75 0 0 0.2 0.2 {}
N 3520 -30 3520 300 {}
N 3160 -60 3400 -60 {}
N 3400 -60 3480 -60 {}
N 3400 -60 3400 20 {}
N 3400 20 3860 20 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3680 -160 0 0 {name=MPS L=0.5 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 -160 0 0 {name=l22 sig_type=std_logic lab=hold}
T {preset switch, L 0.5 for under
1 pA off at ff_hot} 3560 -115 0 0 0.2 0.2 {}
N 3700 -190 3700 -220 {}
N 3700 -220 3760 -220 {}
C {lab_pin.sym} 3760 -220 0 1 {name=l23 sig_type=std_logic lab=gate_f}
N 3920 -520 3920 -450 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3900 -420 0 0 {name=MBB L=8 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3880 -420 0 0 {name=l24 sig_type=std_logic lab=vbp}
T {half PU, IU/2} 4020 -435 0 0 0.2 0.2 {}
N 3920 -390 3920 -360 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3900 -330 0 0 {name=MBBC L=1 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3880 -330 0 0 {name=l25 sig_type=std_logic lab=vbpc}
T {half PC} 4020 -345 0 0 0.2 0.2 {}
N 3920 -300 3920 -190 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3900 -160 0 0 {name=MBS L=0.5 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 -160 0 0 {name=l26 sig_type=std_logic lab=hold}
T {sink bias off after hold} 4020 -175 0 0 0.2 0.2 {}
N 3920 -130 3920 -110 {}
N 3920 -110 3920 -90 {}
N 3920 -110 3860 -110 {}
N 3860 -110 3860 -60 {}
N 3860 -60 3880 -60 {}
N 3860 -60 3860 20 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3900 -60 0 0 {name=MBN L=8 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NU geometry, sink bias diode} 4020 -75 0 0 0.2 0.2 {}
N 3920 -30 3920 300 {}
