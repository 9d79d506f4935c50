* kalvin_tick top level: leaf cells, the wiring between them and its estimated load

.subckt kalvin_tick VDD VSS FREF VREF FPTAT

* The blocks run from a filtered rail. Without it, a 100 mV square wave on VDD rectifies
* in the PTAT generator and moves fPTAT by 1.8 % (hand run of the inject deck at tt).
xfilter VDD VSS vdd_core rail_filter

* reference clock and PTAT generator
xclkref vdd_core VSS FREF phi1r phi2r clkgen
xgen vdd_core VSS phi1r phi2r gate d1 d2 s2 cs1 vbp vbpc vbn iptat_cmp start hold ptat_gen
xcore VSS gate d1 d2 s2 cs1 cs2 ptat_core

* frequency-to-current converter
xota vdd_core VSS VREF x gate_f vbp vbpc ota
xftoi vdd_core VSS phi1f phi2f VREF vbp vbpc hold gate_f x cs2 vout ftoi

* comparator, VCO and the fPTAT clock generator
xcmp vdd_core VSS iptat_cmp vout hold comparator
xvco vdd_core VSS vout vbn FPTAT vco
xclkptat vdd_core VSS FPTAT phi1f phi2f clkgen

* wire load, local nets (5 fF); the core's own nets take their wiring from its extraction
cw_gate_f gate_f VSS 5f
cw_x x VSS 5f
cw_start start VSS 5f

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

.ends kalvin_tick
