v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptat_gen} -1900 -340 0 0 0.4 0.4 {}
C {iopin.sym} -200 -100 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 1300 0 1 {name=p2 lab=VSS}
C {ipin.sym} -600 -100 0 0 {name=p3 lab=phi1r}
C {ipin.sym} -600 -70 0 0 {name=p4 lab=phi2r}
C {iopin.sym} -100 350 0 1 {name=p5 lab=gate}
C {iopin.sym} 820 480 0 0 {name=p6 lab=d1}
C {iopin.sym} 4760 480 0 0 {name=p7 lab=d2}
C {iopin.sym} 5620 0 0 1 {name=p8 lab=s2}
C {iopin.sym} 5820 105 0 0 {name=p9 lab=cs1}
C {opin.sym} 5200 350 0 0 {name=p10 lab=vbp}
C {opin.sym} 440 980 0 0 {name=p11 lab=vbpc}
C {opin.sym} 1380 1050 0 0 {name=p12 lab=vbn}
C {opin.sym} 5460 350 0 0 {name=p13 lab=iptat_cmp}
C {opin.sym} 500 1780 0 0 {name=p14 lab=start}
C {opin.sym} 1320 2610 0 0 {name=p15 lab=hold}
C {ipin.sym} -600 -40 0 0 {name=p16 lab=b1}
C {ipin.sym} -600 -10 0 0 {name=p17 lab=b2}
C {ipin.sym} -600 20 0 0 {name=p18 lab=b3}
C {ipin.sym} -600 50 0 0 {name=p19 lab=b4}
C {ipin.sym} -600 80 0 0 {name=p20 lab=b5}
C {ipin.sym} -600 110 0 0 {name=p21 lab=b6}
C {ipin.sym} -600 140 0 0 {name=p22 lab=b7}
C {ipin.sym} -600 170 0 0 {name=p23 lab=b8}
C {ipin.sym} -600 200 0 0 {name=p24 lab=b9}
C {ipin.sym} -600 230 0 0 {name=p25 lab=qb1}
C {ipin.sym} -600 260 0 0 {name=p26 lab=qb2}
C {ipin.sym} -600 290 0 0 {name=p27 lab=qb3}
C {ipin.sym} -600 320 0 0 {name=p28 lab=qb4}
C {ipin.sym} -600 350 0 0 {name=p29 lab=qb5}
C {ipin.sym} -600 380 0 0 {name=p30 lab=qb6}
C {ipin.sym} -600 410 0 0 {name=p31 lab=qb7}
C {ipin.sym} -600 440 0 0 {name=p32 lab=qb8}
C {ipin.sym} -600 470 0 0 {name=p33 lab=qb9}
C {ipin.sym} -600 500 0 0 {name=p34 lab=c1}
C {ipin.sym} -600 530 0 0 {name=p35 lab=c2}
C {ipin.sym} -600 560 0 0 {name=p36 lab=c3}
C {ipin.sym} -600 590 0 0 {name=p37 lab=c4}
C {ipin.sym} -600 620 0 0 {name=p38 lab=c5}
C {ipin.sym} -600 650 0 0 {name=p39 lab=c6}
C {ipin.sym} -600 680 0 0 {name=p40 lab=c7}
C {ipin.sym} -600 710 0 0 {name=p41 lab=c8}
C {ipin.sym} -600 740 0 0 {name=p42 lab=c9}
T {core mirror} -100 -170 0 0 0.3 0.3 {}
T {rotation: each PU unit joins the M1 cascodes, the M2 cascodes or the copy cascode for one fREF cycle (rotator9: unit j on M1 while q(j) is high, else the copy while q(j+1) is high, else M2)} 0 -300 0 0 0.3 0.3 {}
T {switches of unit j, low-active from rotator9: to p1 on qb(j), to p2 on b(j), to p9 on c(j); at each step one copy switch closes as another opens} 0 -250 0 0 0.2 0.2 {}
T {minimum size: p1, p2 and p9 sit within mV, so the charge
of a closing switch cancels that of an opening one} 4330 10 0 0 0.2 0.2 {}
N -200 -100 20 -100 {}
N 20 -100 500 -100 {}
N 500 -100 980 -100 {}
N 980 -100 1460 -100 {}
N 1460 -100 1940 -100 {}
N 1940 -100 2420 -100 {}
N 2420 -100 2900 -100 {}
N 2900 -100 3380 -100 {}
N 3380 -100 3860 -100 {}
N 20 -100 20 -70 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 0 -40 0 0 {name=MP1a L=8 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=l1 sig_type=std_logic lab=vbp}
T {PU unit, IPTAT/4} 100 -55 0 0 0.2 0.2 {}
N 20 -10 20 20 {}
N 20 20 180 20 {}
N 180 20 340 20 {}
N 20 20 20 50 {}
N 180 20 180 50 {}
N 340 20 340 50 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 80 0 0 {name=MSA1 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 80 0 0 {name=l2 sig_type=std_logic lab=qb1}
C {sky130_fd_pr/pfet3_01v8.sym} 160 80 0 0 {name=MSB1 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 80 0 0 {name=l3 sig_type=std_logic lab=b1}
C {sky130_fd_pr/pfet3_01v8.sym} 320 80 0 0 {name=MSC1 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 80 0 0 {name=l4 sig_type=std_logic lab=c1}
N 20 110 20 210 {}
N 180 110 180 180 {}
N 340 110 340 150 {}
N 500 -100 500 -70 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 480 -40 0 0 {name=MP1b L=8 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -40 0 0 {name=l5 sig_type=std_logic lab=vbp}
T {PU unit, IPTAT/4} 580 -55 0 0 0.2 0.2 {}
N 500 -10 500 20 {}
N 500 20 660 20 {}
N 660 20 820 20 {}
N 500 20 500 50 {}
N 660 20 660 50 {}
N 820 20 820 50 {}
C {sky130_fd_pr/pfet3_01v8.sym} 480 80 0 0 {name=MSA2 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 80 0 0 {name=l6 sig_type=std_logic lab=qb2}
C {sky130_fd_pr/pfet3_01v8.sym} 640 80 0 0 {name=MSB2 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 80 0 0 {name=l7 sig_type=std_logic lab=b2}
C {sky130_fd_pr/pfet3_01v8.sym} 800 80 0 0 {name=MSC2 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 80 0 0 {name=l8 sig_type=std_logic lab=c2}
N 500 110 500 210 {}
N 660 110 660 180 {}
N 820 110 820 150 {}
N 980 -100 980 -70 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 960 -40 0 0 {name=MP1c L=8 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -40 0 0 {name=l9 sig_type=std_logic lab=vbp}
T {PU unit, IPTAT/4} 1060 -55 0 0 0.2 0.2 {}
N 980 -10 980 20 {}
N 980 20 1140 20 {}
N 1140 20 1300 20 {}
N 980 20 980 50 {}
N 1140 20 1140 50 {}
N 1300 20 1300 50 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 80 0 0 {name=MSA3 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 80 0 0 {name=l10 sig_type=std_logic lab=qb3}
C {sky130_fd_pr/pfet3_01v8.sym} 1120 80 0 0 {name=MSB3 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 80 0 0 {name=l11 sig_type=std_logic lab=b3}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 80 0 0 {name=MSC3 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 80 0 0 {name=l12 sig_type=std_logic lab=c3}
N 980 110 980 210 {}
N 1140 110 1140 180 {}
N 1300 110 1300 150 {}
N 1460 -100 1460 -70 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1440 -40 0 0 {name=MP1d L=8 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -40 0 0 {name=l13 sig_type=std_logic lab=vbp}
T {PU unit, IPTAT/4} 1540 -55 0 0 0.2 0.2 {}
N 1460 -10 1460 20 {}
N 1460 20 1620 20 {}
N 1620 20 1780 20 {}
N 1460 20 1460 50 {}
N 1620 20 1620 50 {}
N 1780 20 1780 50 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1440 80 0 0 {name=MSA4 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 80 0 0 {name=l14 sig_type=std_logic lab=qb4}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 80 0 0 {name=MSB4 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 80 0 0 {name=l15 sig_type=std_logic lab=b4}
C {sky130_fd_pr/pfet3_01v8.sym} 1760 80 0 0 {name=MSC4 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 80 0 0 {name=l16 sig_type=std_logic lab=c4}
N 1460 110 1460 210 {}
N 1620 110 1620 180 {}
N 1780 110 1780 150 {}
N 1940 -100 1940 -70 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1920 -40 0 0 {name=MP2a L=8 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 -40 0 0 {name=l17 sig_type=std_logic lab=vbp}
T {PU unit, IPTAT/4} 2020 -55 0 0 0.2 0.2 {}
N 1940 -10 1940 20 {}
N 1940 20 2100 20 {}
N 2100 20 2260 20 {}
N 1940 20 1940 50 {}
N 2100 20 2100 50 {}
N 2260 20 2260 50 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1920 80 0 0 {name=MSA5 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 80 0 0 {name=l18 sig_type=std_logic lab=qb5}
C {sky130_fd_pr/pfet3_01v8.sym} 2080 80 0 0 {name=MSB5 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 80 0 0 {name=l19 sig_type=std_logic lab=b5}
C {sky130_fd_pr/pfet3_01v8.sym} 2240 80 0 0 {name=MSC5 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 80 0 0 {name=l20 sig_type=std_logic lab=c5}
N 1940 110 1940 210 {}
N 2100 110 2100 180 {}
N 2260 110 2260 150 {}
N 2420 -100 2420 -70 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2400 -40 0 0 {name=MP2b L=8 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 -40 0 0 {name=l21 sig_type=std_logic lab=vbp}
T {PU unit, IPTAT/4} 2500 -55 0 0 0.2 0.2 {}
N 2420 -10 2420 20 {}
N 2420 20 2580 20 {}
N 2580 20 2740 20 {}
N 2420 20 2420 50 {}
N 2580 20 2580 50 {}
N 2740 20 2740 50 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2400 80 0 0 {name=MSA6 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 80 0 0 {name=l22 sig_type=std_logic lab=qb6}
C {sky130_fd_pr/pfet3_01v8.sym} 2560 80 0 0 {name=MSB6 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 80 0 0 {name=l23 sig_type=std_logic lab=b6}
C {sky130_fd_pr/pfet3_01v8.sym} 2720 80 0 0 {name=MSC6 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2700 80 0 0 {name=l24 sig_type=std_logic lab=c6}
N 2420 110 2420 210 {}
N 2580 110 2580 180 {}
N 2740 110 2740 150 {}
N 2900 -100 2900 -70 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2880 -40 0 0 {name=MP2c L=8 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2860 -40 0 0 {name=l25 sig_type=std_logic lab=vbp}
T {PU unit, IPTAT/4} 2980 -55 0 0 0.2 0.2 {}
N 2900 -10 2900 20 {}
N 2900 20 3060 20 {}
N 3060 20 3220 20 {}
N 2900 20 2900 50 {}
N 3060 20 3060 50 {}
N 3220 20 3220 50 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2880 80 0 0 {name=MSA7 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2860 80 0 0 {name=l26 sig_type=std_logic lab=qb7}
C {sky130_fd_pr/pfet3_01v8.sym} 3040 80 0 0 {name=MSB7 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 80 0 0 {name=l27 sig_type=std_logic lab=b7}
C {sky130_fd_pr/pfet3_01v8.sym} 3200 80 0 0 {name=MSC7 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 80 0 0 {name=l28 sig_type=std_logic lab=c7}
N 2900 110 2900 210 {}
N 3060 110 3060 180 {}
N 3220 110 3220 150 {}
N 3380 -100 3380 -70 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3360 -40 0 0 {name=MP2d L=8 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3340 -40 0 0 {name=l29 sig_type=std_logic lab=vbp}
T {PU unit, IPTAT/4} 3460 -55 0 0 0.2 0.2 {}
N 3380 -10 3380 20 {}
N 3380 20 3540 20 {}
N 3540 20 3700 20 {}
N 3380 20 3380 50 {}
N 3540 20 3540 50 {}
N 3700 20 3700 50 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3360 80 0 0 {name=MSA8 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3340 80 0 0 {name=l30 sig_type=std_logic lab=qb8}
C {sky130_fd_pr/pfet3_01v8.sym} 3520 80 0 0 {name=MSB8 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3500 80 0 0 {name=l31 sig_type=std_logic lab=b8}
C {sky130_fd_pr/pfet3_01v8.sym} 3680 80 0 0 {name=MSC8 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 80 0 0 {name=l32 sig_type=std_logic lab=c8}
N 3380 110 3380 210 {}
N 3540 110 3540 180 {}
N 3700 110 3700 150 {}
N 3860 -100 3860 -70 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3840 -40 0 0 {name=MB9 L=8 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3820 -40 0 0 {name=l33 sig_type=std_logic lab=vbp}
T {PU unit} 3940 -55 0 0 0.2 0.2 {}
N 3860 -10 3860 20 {}
N 3860 20 4020 20 {}
N 4020 20 4180 20 {}
N 3860 20 3860 50 {}
N 4020 20 4020 50 {}
N 4180 20 4180 50 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3840 80 0 0 {name=MSA9 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 80 0 0 {name=l34 sig_type=std_logic lab=qb9}
C {sky130_fd_pr/pfet3_01v8.sym} 4000 80 0 0 {name=MSB9 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 80 0 0 {name=l35 sig_type=std_logic lab=b9}
C {sky130_fd_pr/pfet3_01v8.sym} 4160 80 0 0 {name=MSC9 L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4140 80 0 0 {name=l36 sig_type=std_logic lab=c9}
N 3860 110 3860 210 {}
N 4020 110 4020 180 {}
N 4180 110 4180 150 {}
N 340 150 820 150 {}
N 820 150 1300 150 {}
N 1300 150 1780 150 {}
N 1780 150 2260 150 {}
N 2260 150 2740 150 {}
N 2740 150 3220 150 {}
N 3220 150 3700 150 {}
N 3700 150 4180 150 {}
N 4180 150 5360 150 {}
C {lab_wire.sym} 5360 150 0 1 {name=l37 sig_type=std_logic lab=p9}
N 180 180 660 180 {}
N 660 180 1140 180 {}
N 1140 180 1620 180 {}
N 1620 180 2100 180 {}
N 2100 180 2580 180 {}
N 2580 180 3060 180 {}
N 3060 180 3540 180 {}
N 3540 180 4020 180 {}
N 4020 180 4340 180 {}
N 4340 180 4580 180 {}
N 4580 180 4820 180 {}
N 4820 180 5060 180 {}
C {lab_wire.sym} 5060 180 0 1 {name=l38 sig_type=std_logic lab=p2}
N 20 210 500 210 {}
N 500 210 980 210 {}
N 980 210 1460 210 {}
N 1460 210 1940 210 {}
N 1940 210 2420 210 {}
N 2420 210 2900 210 {}
N 2900 210 3380 210 {}
N 3380 210 3860 210 {}
C {lab_wire.sym} 3860 210 0 1 {name=l39 sig_type=std_logic lab=p1}
N 20 210 20 250 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 0 280 0 0 {name=MQ1a L=1 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 280 0 0 {name=l40 sig_type=std_logic lab=vbpc}
T {PC unit} 100 265 0 0 0.2 0.2 {}
N 500 210 500 250 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 480 280 0 0 {name=MQ1b L=1 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 280 0 0 {name=l41 sig_type=std_logic lab=vbpc}
T {PC unit} 580 265 0 0 0.2 0.2 {}
N 980 210 980 250 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 960 280 0 0 {name=MQ1c L=1 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 280 0 0 {name=l42 sig_type=std_logic lab=vbpc}
T {PC unit} 1060 265 0 0 0.2 0.2 {}
N 1460 210 1460 250 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1440 280 0 0 {name=MQ1d L=1 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 280 0 0 {name=l43 sig_type=std_logic lab=vbpc}
T {PC unit} 1540 265 0 0 0.2 0.2 {}
N 20 310 20 350 {}
N 500 310 500 350 {}
N 980 310 980 350 {}
N 1460 310 1460 350 {}
N -100 350 20 350 {}
N 20 350 500 350 {}
N 500 350 740 350 {}
N 740 350 980 350 {}
N 980 350 1460 350 {}
T {core cascodes} 420 380 0 0 0.3 0.3 {}
N 740 350 740 390 {}
C {sky130_fd_pr/nfet3_01v8.sym} 720 420 0 0 {name=MN1 L=2 W=16 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 420 0 0 {name=l44 sig_type=std_logic lab=ncas}
T {M1 cascode, shared gate with MN2
so that VDS(M1) tracks VDS(M2)} 830 395 0 0 0.2 0.2 {}
N 740 450 740 480 {}
N 740 480 820 480 {}
N 4340 180 4340 250 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4320 280 0 0 {name=MQ2a L=1 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4300 280 0 0 {name=l45 sig_type=std_logic lab=vbpc}
T {PC unit} 4420 265 0 0 0.2 0.2 {}
N 4580 180 4580 250 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4560 280 0 0 {name=MQ2b L=1 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4540 280 0 0 {name=l46 sig_type=std_logic lab=vbpc}
T {PC unit} 4660 265 0 0 0.2 0.2 {}
N 4820 180 4820 250 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4800 280 0 0 {name=MQ2c L=1 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4780 280 0 0 {name=l47 sig_type=std_logic lab=vbpc}
T {PC unit} 4900 265 0 0 0.2 0.2 {}
N 5060 180 5060 250 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 5040 280 0 0 {name=MQ2d L=1 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5020 280 0 0 {name=l48 sig_type=std_logic lab=vbpc}
T {PC unit} 5140 265 0 0 0.2 0.2 {}
N 4340 310 4340 350 {}
N 4580 310 4580 350 {}
N 4820 310 4820 350 {}
N 5060 310 5060 350 {}
N 4340 350 4580 350 {}
N 4580 350 4680 350 {}
N 4680 350 4820 350 {}
N 4820 350 5060 350 {}
N 5060 350 5200 350 {}
N 4680 350 4680 390 {}
C {sky130_fd_pr/nfet3_01v8.sym} 4660 420 0 0 {name=MN2 L=2 W=16 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4640 420 0 0 {name=l49 sig_type=std_logic lab=ncas}
T {M2 cascode, same as MN1} 4770 405 0 0 0.2 0.2 {}
N 4680 450 4680 480 {}
N 4680 480 4760 480 {}
N 5360 150 5360 250 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 5340 280 0 0 {name=MB10 L=1 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5320 280 0 0 {name=l50 sig_type=std_logic lab=vbpc}
T {PC unit} 5440 265 0 0 0.2 0.2 {}
N 5360 310 5360 350 {}
N 5360 350 5460 350 {}
T {CS1 switches, CB1} 5620 -80 0 0 0.3 0.3 {}
N 5620 0 5720 0 {}
N 5720 0 6140 0 {}
N 6140 0 6380 0 {}
N 6380 0 6620 0 {}
N 6620 0 6860 0 {}
N 6860 0 7100 0 {}
N 5720 0 5720 30 {}
C {sky130_fd_pr/nfet3_01v8.sym} 5700 60 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5680 60 0 0 {name=l51 sig_type=std_logic lab=phi1r}
T {minimum size, least charge injection} 5820 45 0 0 0.2 0.2 {}
N 5720 90 5720 105 {}
N 5720 105 5720 120 {}
N 5720 105 5820 105 {}
C {sky130_fd_pr/nfet3_01v8.sym} 5700 150 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5680 150 0 0 {name=l52 sig_type=std_logic lab=phi2r}
T {minimum size} 5820 135 0 0 0.2 0.2 {}
N 5720 180 5720 240 {}
N 6140 0 6140 30 {}
N 6380 0 6380 30 {}
N 6620 0 6620 30 {}
N 6860 0 6860 30 {}
N 7100 0 7100 30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6140 60 0 0 {name=CB1a model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {CB1 unit, five
give 6.4 x CS1} 6160 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6380 60 0 0 {name=CB1b model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {CB1 unit, five
give 6.4 x CS1} 6400 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6620 60 0 0 {name=CB1c model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {CB1 unit, five
give 6.4 x CS1} 6640 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6860 60 0 0 {name=CB1d model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {CB1 unit, five
give 6.4 x CS1} 6880 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7100 60 0 0 {name=CB1e model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {CB1 unit, five
give 6.4 x CS1} 7120 100 0 0 0.2 0.2 {}
N 6140 90 6140 240 {}
N 6380 90 6380 240 {}
N 6620 90 6620 240 {}
N 6860 90 6860 240 {}
N 7100 90 7100 240 {}
C {lab_pin.sym} 5640 240 0 0 {name=l53 sig_type=std_logic lab=VSS}
N 5640 240 5720 240 {}
N 5720 240 6140 240 {}
N 6140 240 6380 240 {}
N 6380 240 6620 240 {}
N 6620 240 6860 240 {}
N 6860 240 7100 240 {}
T {bias lines} -300 740 0 0 0.3 0.3 {}
C {lab_pin.sym} -300 800 0 0 {name=l54 sig_type=std_logic lab=VDD}
N -300 800 20 800 {}
N 20 800 200 800 {}
N 200 800 360 800 {}
N 360 800 620 800 {}
N 620 800 1140 800 {}
N 1140 800 1600 800 {}
N 1600 800 1760 800 {}
N 1760 800 1920 800 {}
N -300 1300 20 1300 {}
N 20 1300 620 1300 {}
N 620 1300 760 1300 {}
N 760 1300 1140 1300 {}
N 1140 1300 1260 1300 {}
N 20 800 20 850 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 0 880 0 0 {name=MB1 L=20 W=0.5 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {vbpc diode, VSG 0.27 V above a PC unit,
leaves PU 0.21 V of VSD} -460 860 0 0 0.2 0.2 {}
N 20 910 20 940 {}
N 20 940 -40 940 {}
N -40 940 -40 880 {}
N -40 880 -20 880 {}
N 20 940 20 980 {}
N 20 980 20 1030 {}
N 20 980 200 980 {}
N 200 980 360 980 {}
N 360 980 440 980 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 880 2 0 {name=CYvbpca model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {vbpc bypass} 210 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 880 2 0 {name=CYvbpcb model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {vbpc bypass} 370 990 0 0 0.2 0.2 {}
N 200 800 200 850 {}
N 200 910 200 980 {}
N 360 800 360 850 {}
N 360 910 360 980 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 1060 0 0 {name=MB2 L=4 W=10 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1060 0 0 {name=l55 sig_type=std_logic lab=gate}
T {1/8 of M1, IU/2} 100 1045 0 0 0.2 0.2 {}
N 20 1090 20 1300 {}
N 620 800 620 850 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 600 880 0 0 {name=MB3 L=8 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 880 0 0 {name=l56 sig_type=std_logic lab=vbp}
T {half a PU width, about IU/2} 710 865 0 0 0.2 0.2 {}
N 620 910 620 940 {}
N 620 940 620 970 {}
N 620 940 560 940 {}
N 560 940 560 1000 {}
N 560 1000 580 1000 {}
N 620 940 760 940 {}
N 760 940 760 970 {}
C {lab_wire.sym} 760 940 0 1 {name=l57 sig_type=std_logic lab=ncas}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 1000 0 0 {name=CYncasa model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {ncas bypass} 780 1040 0 0 0.2 0.2 {}
N 760 1030 760 1300 {}
C {sky130_fd_pr/nfet3_01v8.sym} 600 1000 0 0 {name=MB4 L=2 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MN1 at 1/8 width and 1/8 current} 860 985 0 0 0.2 0.2 {}
N 620 1030 620 1060 {}
N 620 1060 620 1090 {}
N 620 1060 560 1060 {}
N 560 1060 560 1120 {}
N 560 1120 580 1120 {}
C {lab_wire.sym} 560 1060 0 0 {name=l58 sig_type=std_logic lab=nb}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 600 1120 0 0 {name=MB5 L=4 W=10 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt at M1 density, VGS 0.1 V
under VGS(M1) sets VDS(M1)} 780 1105 0 0 0.2 0.2 {}
N 620 1150 620 1300 {}
N 1140 800 1140 850 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1120 880 0 0 {name=MB6 L=8 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 880 0 0 {name=l59 sig_type=std_logic lab=vbp}
T {PU unit} 1230 865 0 0 0.2 0.2 {}
N 1140 910 1140 925 {}
N 1140 925 1140 940 {}
C {lab_wire.sym} 1140 925 0 1 {name=l60 sig_type=std_logic lab=p6}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1120 970 0 0 {name=MB7 L=1 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 970 0 0 {name=l61 sig_type=std_logic lab=vbpc}
T {PC unit} 1230 955 0 0 0.2 0.2 {}
N 1140 1000 1140 1050 {}
N 1140 1050 1140 1090 {}
N 1140 1050 1080 1050 {}
N 1080 1050 1080 1120 {}
N 1080 1120 1100 1120 {}
N 1140 1050 1260 1050 {}
N 1260 1050 1380 1050 {}
N 1260 1050 1260 1080 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1110 0 0 {name=CYvbna model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {vbn bypass} 1280 1150 0 0 0.2 0.2 {}
N 1260 1140 1260 1300 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1120 1120 0 0 {name=MB8 L=8 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NU unit diode} 1150 1170 0 0 0.2 0.2 {}
N 1140 1150 1140 1300 {}
T {gate line bypass} 1560 740 0 0 0.3 0.3 {}
N 1600 800 1600 830 {}
N 1600 890 1600 920 {}
N 1760 800 1760 830 {}
N 1760 890 1760 920 {}
N 1920 800 1920 830 {}
N 1920 890 1920 920 {}
N 1600 920 1760 920 {}
N 1760 920 1920 920 {}
C {lab_wire.sym} 1600 920 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 860 2 0 {name=CYvbpa model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {vbp bypass} 1610 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 860 2 0 {name=CYvbpb model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {vbp bypass} 1770 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 860 2 0 {name=CYvbpc model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {vbp bypass} 1930 930 0 0 0.2 0.2 {}
T {start-up} -1900 1440 0 0 0.3 0.3 {}
C {lab_pin.sym} -1900 1500 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1900 2200 0 0 {name=l64 sig_type=std_logic lab=VSS}
N -1900 1500 -1680 1500 {}
N -1680 1500 -1340 1500 {}
N -1340 1500 -1000 1500 {}
N -1000 1500 -660 1500 {}
N -660 1500 420 1500 {}
N 420 1500 700 1500 {}
N 700 1500 1020 1500 {}
N 1020 1500 1380 1500 {}
N 1380 1500 2100 1500 {}
N -1900 2200 -280 2200 {}
N -280 2200 -100 2200 {}
N -100 2200 100 2200 {}
N 100 2200 420 2200 {}
N 420 2200 700 2200 {}
N 700 2200 1740 2200 {}
N -1680 1500 -1680 1530 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1700 1560 0 0 {name=MU1a L=8 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1720 1560 0 0 {name=l65 sig_type=std_logic lab=vbp}
T {PU unit, copy of the M2 branch} -1600 1545 0 0 0.2 0.2 {}
N -1680 1590 -1680 1620 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1700 1650 0 0 {name=MU0a L=1 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1720 1650 0 0 {name=l66 sig_type=std_logic lab=vbpc}
T {PC unit, cuts the off-state
leakage of the copy} -1600 1635 0 0 0.2 0.2 {}
N -1680 1680 -1680 1720 {}
N -1340 1500 -1340 1530 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1360 1560 0 0 {name=MU1b L=8 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1380 1560 0 0 {name=l67 sig_type=std_logic lab=vbp}
T {PU unit, copy of the M2 branch} -1260 1545 0 0 0.2 0.2 {}
N -1340 1590 -1340 1620 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1360 1650 0 0 {name=MU0b L=1 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1380 1650 0 0 {name=l68 sig_type=std_logic lab=vbpc}
T {PC unit, cuts the off-state
leakage of the copy} -1260 1635 0 0 0.2 0.2 {}
N -1340 1680 -1340 1720 {}
N -1000 1500 -1000 1530 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1020 1560 0 0 {name=MU1c L=8 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1040 1560 0 0 {name=l69 sig_type=std_logic lab=vbp}
T {PU unit, copy of the M2 branch} -920 1545 0 0 0.2 0.2 {}
N -1000 1590 -1000 1620 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1020 1650 0 0 {name=MU0c L=1 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1040 1650 0 0 {name=l70 sig_type=std_logic lab=vbpc}
T {PC unit, cuts the off-state
leakage of the copy} -920 1635 0 0 0.2 0.2 {}
N -1000 1680 -1000 1720 {}
N -660 1500 -660 1530 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -680 1560 0 0 {name=MU1d L=8 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -700 1560 0 0 {name=l71 sig_type=std_logic lab=vbp}
T {PU unit, copy of the M2 branch} -580 1545 0 0 0.2 0.2 {}
N -660 1590 -660 1620 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -680 1650 0 0 {name=MU0d L=1 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -700 1650 0 0 {name=l72 sig_type=std_logic lab=vbpc}
T {PC unit, cuts the off-state
leakage of the copy} -580 1635 0 0 0.2 0.2 {}
N -660 1680 -660 1720 {}
N -1680 1720 -1340 1720 {}
N -1340 1720 -1000 1720 {}
N -1000 1720 -660 1720 {}
N -660 1720 -280 1720 {}
N -280 1720 100 1720 {}
N 100 1720 360 1720 {}
C {lab_wire.sym} -280 1720 0 0 {name=l73 sig_type=std_logic lab=on}
N -280 1720 -280 1760 {}
C {sky130_fd_pr/nfet3_01v8.sym} -300 1790 0 0 {name=MU2 L=1 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 1790 0 0 {name=l74 sig_type=std_logic lab=start}
T {opens the detector once start falls} -600 1770 0 0 0.2 0.2 {}
N -280 1820 -280 1850 {}
C {sky130_fd_pr/nfet3_01v8.sym} -300 1880 0 0 {name=MU3 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 1880 0 0 {name=l75 sig_type=std_logic lab=phi1r}
T {minimum size} -190 1865 0 0 0.2 0.2 {}
N -280 1910 -280 1940 {}
N -280 1940 -280 1970 {}
N -280 1940 -100 1940 {}
N -100 1940 -100 1970 {}
C {sky130_fd_pr/nfet3_01v8.sym} -300 2000 0 0 {name=MU12 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 2000 0 0 {name=l76 sig_type=std_logic lab=phi2r}
T {minimum size} -500 1985 0 0 0.2 0.2 {}
N -280 2030 -280 2200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 2000 0 0 {name=CU2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {50 fF at fREF, so on rises
once the copy passes about
VDD/2 x 50 nS} -90 2060 0 0 0.2 0.2 {}
N -100 2030 -100 2200 {}
N 100 1720 100 1760 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1790 0 0 {name=CU1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {holds on low during
the supply ramp} 120 1840 0 0 0.2 0.2 {}
N 100 1820 100 2200 {}
N 420 1500 420 1590 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 1620 0 0 {name=MU4 L=0.5 W=0.5 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inverter} 510 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 400 1720 0 0 {name=MU5 L=0.5 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverter} 510 1705 0 0 0.2 0.2 {}
N 420 1750 420 2200 {}
N 380 1620 360 1620 {}
N 360 1620 360 1720 {}
N 360 1720 380 1720 {}
N 420 1650 420 1670 {}
N 420 1670 420 1690 {}
N 420 1670 500 1670 {}
N 500 1670 640 1670 {}
N 500 1670 500 1780 {}
N 700 1500 700 1590 {}
C {sky130_fd_pr/pfet3_01v8.sym} 680 1620 0 0 {name=MU8 L=0.5 W=0.5 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inverter} 790 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 680 1720 0 0 {name=MU9 L=0.5 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverter} 790 1705 0 0 0.2 0.2 {}
N 700 1750 700 2200 {}
N 660 1620 640 1620 {}
N 640 1620 640 1670 {}
N 640 1670 640 1720 {}
N 640 1720 660 1720 {}
N 700 1650 700 1670 {}
N 700 1670 700 1690 {}
N 700 1670 800 1670 {}
C {lab_wire.sym} 800 1670 0 1 {name=l77 sig_type=std_logic lab=startb}
N 1020 1500 1020 1550 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 1580 0 0 {name=MU6 L=20 W=0.5 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1580 0 0 {name=l78 sig_type=std_logic lab=startb}
T {injector into the core gate,
0.4 to 1 uA while start is high} 1100 1565 0 0 0.2 0.2 {}
N 1020 1610 1020 1640 {}
N 1020 1640 1060 1640 {}
C {lab_pin.sym} 1060 1640 0 1 {name=l79 sig_type=std_logic lab=gate}
N 1380 1500 1380 1550 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1360 1580 0 0 {name=MU7 L=20 W=0.5 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1580 0 0 {name=l80 sig_type=std_logic lab=startb}
T {injector into ncas,
whose own source needs vbp} 1460 1565 0 0 0.2 0.2 {}
N 1380 1610 1380 1640 {}
N 1380 1640 1420 1640 {}
C {lab_pin.sym} 1420 1640 0 1 {name=l81 sig_type=std_logic lab=ncas}
C {sky130_fd_pr/nfet3_01v8.sym} 1720 1700 0 0 {name=MU10 L=1 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1700 0 0 {name=l82 sig_type=std_logic lab=start}
T {presets vbpc low, the diode
then settles it from below} 1820 1685 0 0 0.2 0.2 {}
N 1740 1670 1740 1640 {}
N 1740 1640 1780 1640 {}
C {lab_pin.sym} 1780 1640 0 1 {name=l83 sig_type=std_logic lab=vbpc}
N 1740 1730 1740 2200 {}
N 2100 1500 2100 1550 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2080 1580 0 0 {name=MU11 L=20 W=0.5 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 1580 0 0 {name=l84 sig_type=std_logic lab=startb}
T {presets vbn above its final value} 2180 1565 0 0 0.2 0.2 {}
N 2100 1610 2100 1640 {}
N 2100 1640 2140 1640 {}
C {lab_pin.sym} 2140 1640 0 1 {name=l85 sig_type=std_logic lab=vbn}
T {hold timer} -200 2340 0 0 0.3 0.3 {}
C {lab_pin.sym} -200 2400 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 2800 0 0 {name=l87 sig_type=std_logic lab=VSS}
N -200 2400 20 2400 {}
N 20 2400 420 2400 {}
N 420 2400 820 2400 {}
N 820 2400 1220 2400 {}
N -200 2800 20 2800 {}
N 20 2800 160 2800 {}
N 160 2800 420 2800 {}
N 420 2800 820 2800 {}
N 820 2800 1220 2800 {}
N 20 2400 20 2430 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 0 2460 0 0 {name=MT1 L=8 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 2460 0 0 {name=l88 sig_type=std_logic lab=vbp}
T {PU unit} 100 2445 0 0 0.2 0.2 {}
N 20 2490 20 2520 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 0 2550 0 0 {name=MT2 L=1 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 2550 0 0 {name=l89 sig_type=std_logic lab=vbpc}
T {PC unit} 100 2535 0 0 0.2 0.2 {}
N 20 2580 20 2615 {}
N 20 2615 20 2650 {}
N 20 2615 100 2615 {}
N 100 2615 160 2615 {}
N 160 2615 360 2615 {}
C {lab_wire.sym} 100 2615 0 0 {name=l90 sig_type=std_logic lab=tmr}
C {sky130_fd_pr/nfet3_01v8.sym} 0 2680 0 0 {name=MT3 L=0.5 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2680 0 0 {name=l91 sig_type=std_logic lab=start}
T {reset while start is high} -250 2710 0 0 0.2 0.2 {}
N 20 2710 20 2800 {}
N 160 2615 160 2650 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 2680 0 0 {name=CT model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {0.52 pF, about 20 us at IU} 180 2720 0 0 0.2 0.2 {}
N 160 2710 160 2800 {}
N 420 2400 420 2530 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 2560 0 0 {name=MT4 L=2 W=0.5 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel limits crowbar
on the slow ramp} 510 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 400 2660 0 0 {name=MT5 L=2 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long channel} 510 2645 0 0 0.2 0.2 {}
N 420 2690 420 2800 {}
N 380 2560 360 2560 {}
N 360 2560 360 2615 {}
N 360 2615 360 2660 {}
N 360 2660 380 2660 {}
N 420 2590 420 2610 {}
N 420 2610 420 2630 {}
N 420 2610 760 2610 {}
N 820 2400 820 2530 {}
C {sky130_fd_pr/pfet3_01v8.sym} 800 2560 0 0 {name=MT6 L=0.5 W=0.5 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inverter} 910 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 800 2660 0 0 {name=MT7 L=0.5 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverter} 910 2645 0 0 0.2 0.2 {}
N 820 2690 820 2800 {}
N 780 2560 760 2560 {}
N 760 2560 760 2610 {}
N 760 2610 760 2660 {}
N 760 2660 780 2660 {}
N 820 2590 820 2610 {}
N 820 2610 820 2630 {}
N 820 2610 1160 2610 {}
N 1220 2400 1220 2530 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 2560 0 0 {name=MT8 L=0.15 W=1 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output driver} 1310 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 2660 0 0 {name=MT9 L=0.15 W=0.5 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output driver} 1310 2645 0 0 0.2 0.2 {}
N 1220 2690 1220 2800 {}
N 1180 2560 1160 2560 {}
N 1160 2560 1160 2610 {}
N 1160 2610 1160 2660 {}
N 1160 2660 1180 2660 {}
N 1220 2590 1220 2610 {}
N 1220 2610 1220 2630 {}
N 1220 2610 1320 2610 {}
