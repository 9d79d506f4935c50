v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 160 0 1 {name=p2 lab=VSS}
C {iopin.sym} 1800 20 0 0 {name=p3 lab=vdd_core}
N -200 -100 0 -100 {}
N 0 -100 0 -70 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -40 0 0 {name=RF L=8.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -40 0 0 {name=l1 sig_type=std_logic lab=VSS}
T {10 kohm: 6 mV drop at the 0.65 uA of the IP} 120 -70 0 0 0.2 0.2 {}
N 0 -10 0 20 {}
N 0 20 100 20 {}
N 100 20 250 20 {}
N 250 20 400 20 {}
N 400 20 550 20 {}
N 550 20 700 20 {}
N 700 20 850 20 {}
N 850 20 1000 20 {}
N 1000 20 1150 20 {}
N 1150 20 1300 20 {}
N 1300 20 1450 20 {}
N 1450 20 1600 20 {}
N 1600 20 1800 20 {}
N 100 20 100 50 {}
N 250 20 250 50 {}
N 400 20 400 50 {}
N 550 20 550 50 {}
N 700 20 700 50 {}
N 850 20 850 50 {}
N 1000 20 1000 50 {}
N 1150 20 1150 50 {}
N 1300 20 1300 50 {}
N 1450 20 1450 50 {}
N 1600 20 1600 50 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 80 0 0 {name=CF1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 80 0 0 {name=CF2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 80 0 0 {name=CF3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 80 0 0 {name=CF4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 80 0 0 {name=CF5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 80 0 0 {name=CF6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 80 0 0 {name=CF7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 80 0 0 {name=CF8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 80 0 0 {name=CF9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 80 0 0 {name=CF10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 80 0 0 {name=CF11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {decoupling, 11 units of 1.8 pF: 20 pF with RF gives a corner of 0.8 MHz} 100 180 0 0 0.2 0.2 {}
N 100 110 100 160 {}
N 250 110 250 160 {}
N 400 110 400 160 {}
N 550 110 550 160 {}
N 700 110 700 160 {}
N 850 110 850 160 {}
N 1000 110 1000 160 {}
N 1150 110 1150 160 {}
N 1300 110 1300 160 {}
N 1450 110 1450 160 {}
N 1600 110 1600 160 {}
N -200 160 100 160 {}
N 100 160 250 160 {}
N 250 160 400 160 {}
N 400 160 550 160 {}
N 550 160 700 160 {}
N 700 160 850 160 {}
N 850 160 1000 160 {}
N 1000 160 1150 160 {}
N 1150 160 1300 160 {}
N 1300 160 1450 160 {}
N 1450 160 1600 160 {}
