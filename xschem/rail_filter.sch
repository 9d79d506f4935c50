v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=vdd_core}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RF L=8.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vdd_core}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {10 kohm: 6 mV drop at the 0.65 uA of the IP} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CF1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l10 sig_type=std_logic lab=vdd_core}
C {lab_pin.sym} 200 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=CF2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l12 sig_type=std_logic lab=vdd_core}
C {lab_pin.sym} 320 30 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 0 0 0 {name=CF3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l14 sig_type=std_logic lab=vdd_core}
C {lab_pin.sym} 440 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 0 0 0 {name=CF4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 -30 0 0 {name=l16 sig_type=std_logic lab=vdd_core}
C {lab_pin.sym} 560 30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 0 0 0 {name=CF5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l18 sig_type=std_logic lab=vdd_core}
C {lab_pin.sym} 680 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CF6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l20 sig_type=std_logic lab=vdd_core}
C {lab_pin.sym} 800 30 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 0 0 0 {name=CF7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l22 sig_type=std_logic lab=vdd_core}
C {lab_pin.sym} 920 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=CF8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l24 sig_type=std_logic lab=vdd_core}
C {lab_pin.sym} 1040 30 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 0 0 0 {name=CF9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 0 {name=l26 sig_type=std_logic lab=vdd_core}
C {lab_pin.sym} 1160 30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 0 0 0 {name=CF10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l28 sig_type=std_logic lab=vdd_core}
C {lab_pin.sym} 1280 30 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CF11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l30 sig_type=std_logic lab=vdd_core}
C {lab_pin.sym} 1400 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {decoupling, 11 units of 1.8 pF: 20 pF with RF gives a corner of 0.8 MHz} 200 60 0 0 0.2 0.2 {}
