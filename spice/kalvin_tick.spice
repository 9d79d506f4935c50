* kalvin_tick top level: leaf cells, the wiring between them and its estimated load

.subckt kalvin_tick VDD VSS FREF VREF FPTAT

* The blocks run from a filtered rail. Without it, a 100 mV square wave on VDD rectifies
* in the PTAT generator and moves fPTAT by 1.8 % (hand run of the inject deck at tt).
xfilter VDD VSS vdd_core rail_filter

* reference clock and PTAT generator
xclkref vdd_core VSS FREF phi1r phi2r clkgen
xgen vdd_core VSS phi1r phi2r gate d1 d2 s2 cs1 vbp vbpc vbn iptat_cmp start hold
+ m1b1 m1b2 m1b3 m1b4 m1b5 m1b6 m1b7 m1b8 m1b9
+ m2b1 m2b2 m2b3 m2b4 m2b5 m2b6 m2b7 m2b8 m2b9
+ cpb1 cpb2 cpb3 cpb4 cpb5 cpb6 cpb7 cpb8 cpb9 ptat_gen
xcore VSS gate d1 d2 s2 cs1 cs2 ptat_core

* frequency-to-current converter
xota vdd_core VSS VREF x gate_f vbp vbpc ota
xftoi vdd_core VSS phi1f phi2f VREF vbp vbpc hold gate_f x cs2 vout
+ sel1 sel2 sel3 sel4 sel5 selb1 selb2 selb3 selb4 selb5 ftoi

* comparator, VCO and the fPTAT clock generator
xcmp vdd_core VSS iptat_cmp vout hold t tb comparator
xvco vdd_core VSS vout vbn FPTAT vco
xclkptat vdd_core VSS FPTAT phi1f phi2f clkgen

* Rotation of the current copies. The sequencers run from VDD, ahead of the filter,
* so that their edges do not dip vdd_core, and start holds them in their first state.
* The nine ptat_gen units step on fREF, the comparator halves swap on fREF, and the
* five ftoi units step on fPTAT, so that every ftoi state sees the same ripple at X.
xrotref VDD VSS FREF start
+ m1b1 m1b2 m1b3 m1b4 m1b5 m1b6 m1b7 m1b8 m1b9
+ m2b1 m2b2 m2b3 m2b4 m2b5 m2b6 m2b7 m2b8 m2b9
+ cpb1 cpb2 cpb3 cpb4 cpb5 cpb6 cpb7 cpb8 cpb9 rotator9
xtoggle VDD VSS FREF start t tb toggle
xrotptat VDD VSS FPTAT start sel1 sel2 sel3 sel4 sel5 selb1 selb2 selb3 selb4 selb5 rotator5

* wire load, local nets (5 fF); the core's own nets take their wiring from its extraction
cw_gate_f gate_f VSS 5f
cw_x x VSS 5f

* wire load, nets between blocks (20 fF)
cw_phi1r phi1r VSS 20f
cw_phi2r phi2r VSS 20f
cw_phi1f phi1f VSS 20f
cw_phi2f phi2f VSS 20f
cw_cs2 cs2 VSS 20f
cw_vbp vbp VSS 20f
cw_vbpc vbpc VSS 20f
cw_vbn vbn VSS 20f
cw_iptat iptat_cmp VSS 20f
cw_hold hold VSS 20f
cw_vout vout VSS 20f
cw_vref VREF VSS 20f
cw_fref FREF VSS 20f
cw_fptat FPTAT VSS 20f
cw_start start VSS 20f

* wire load, select lines of the rotation (25 fF)
cw_m1b1 m1b1 VSS 25f
cw_m1b2 m1b2 VSS 25f
cw_m1b3 m1b3 VSS 25f
cw_m1b4 m1b4 VSS 25f
cw_m1b5 m1b5 VSS 25f
cw_m1b6 m1b6 VSS 25f
cw_m1b7 m1b7 VSS 25f
cw_m1b8 m1b8 VSS 25f
cw_m1b9 m1b9 VSS 25f
cw_m2b1 m2b1 VSS 25f
cw_m2b2 m2b2 VSS 25f
cw_m2b3 m2b3 VSS 25f
cw_m2b4 m2b4 VSS 25f
cw_m2b5 m2b5 VSS 25f
cw_m2b6 m2b6 VSS 25f
cw_m2b7 m2b7 VSS 25f
cw_m2b8 m2b8 VSS 25f
cw_m2b9 m2b9 VSS 25f
cw_cpb1 cpb1 VSS 25f
cw_cpb2 cpb2 VSS 25f
cw_cpb3 cpb3 VSS 25f
cw_cpb4 cpb4 VSS 25f
cw_cpb5 cpb5 VSS 25f
cw_cpb6 cpb6 VSS 25f
cw_cpb7 cpb7 VSS 25f
cw_cpb8 cpb8 VSS 25f
cw_cpb9 cpb9 VSS 25f
cw_sel1 sel1 VSS 25f
cw_sel2 sel2 VSS 25f
cw_sel3 sel3 VSS 25f
cw_sel4 sel4 VSS 25f
cw_sel5 sel5 VSS 25f
cw_selb1 selb1 VSS 25f
cw_selb2 selb2 VSS 25f
cw_selb3 selb3 VSS 25f
cw_selb4 selb4 VSS 25f
cw_selb5 selb5 VSS 25f
cw_t t VSS 25f
cw_tb tb VSS 25f

.ends kalvin_tick
