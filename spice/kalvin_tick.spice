* kalvin_tick top level: leaf cells, the wiring between them and its estimated load

.subckt kalvin_tick VDD VSS FREF VREF FPTAT

* The blocks run from a filtered rail. Without it, a 100 mV square wave on VDD rectifies
* in the PTAT generator and moves fPTAT by 1.8 % (hand run of the inject deck at tt).
xfilter VDD VSS vdd_core rail_filter

* reference clock and PTAT generator
xclkref vdd_core VSS FREF phi1r phi2r clkgen
xgen vdd_core VSS phi1r phi2r gate d1 d2 s2 cs1 vbp vbpc vbn iptat_cmp start hold
+ rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9
+ rqb1 rqb2 rqb3 rqb4 rqb5 rqb6 rqb7 rqb8 rqb9
+ rc1 rc2 rc3 rc4 rc5 rc6 rc7 rc8 rc9 ptat_gen
xcore VSS gate d1 d2 s2 cs1 cs2 ptat_core

* frequency-to-current converter
xota vdd_core VSS VREF x gate_f vbp vbpc ota
xftoi vdd_core VSS phi1f phi2f VREF vbp vbpc hold gate_f x cs2 vout
+ fq1 fq2 fq3 fq4 fq5 fqb1 fqb2 fqb3 fqb4 fqb5 ftoi

* comparator, VCO and the fPTAT clock generator
xcmp vdd_core VSS iptat_cmp vout hold tq tqb comparator
xvco vdd_core VSS vout vbn FPTAT vco
xclkptat vdd_core VSS FPTAT phi1f phi2f clkgen_ptat

* Rotation of the current copies (doc/rotation.md). The sequencers run from VDD, ahead
* of the filter, so that their edges do not dip vdd_core, and start holds them in their
* first state. They are clocked by the non-overlapping phases of the clock generators:
* the nine ptat_gen units step once per fREF cycle, and the five ftoi units step and the
* comparator halves swap once per fPTAT cycle, so that their ripple is synchronous with
* fPTAT: every ftoi state sees the same ripple at X, and the comparator's swap does not
* pull fPTAT to fREF/4 as it did on fREF (doc/failures/toggle_fref-lock.md).
xrotref VDD VSS phi1r phi2r start
+ rq1 rq2 rq3 rq4 rq5 rq6 rq7 rq8 rq9
+ rqb1 rqb2 rqb3 rqb4 rqb5 rqb6 rqb7 rqb8 rqb9
+ rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9
+ rc1 rc2 rc3 rc4 rc5 rc6 rc7 rc8 rc9 rotator9
xtoggle VDD VSS phi1f phi2f start tq tqb toggle
xrotptat VDD VSS phi1f phi2f start fq1 fq2 fq3 fq4 fq5 fqb1 fqb2 fqb3 fqb4 fqb5 rotator5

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

* wire load, select lines of the rotation (10 fF: the sequencers sit beside the unit
* arrays, about 100 um of metal 1 each)
cw_rb1 rb1 VSS 10f
cw_rb2 rb2 VSS 10f
cw_rb3 rb3 VSS 10f
cw_rb4 rb4 VSS 10f
cw_rb5 rb5 VSS 10f
cw_rb6 rb6 VSS 10f
cw_rb7 rb7 VSS 10f
cw_rb8 rb8 VSS 10f
cw_rb9 rb9 VSS 10f
cw_rc1 rc1 VSS 10f
cw_rc2 rc2 VSS 10f
cw_rc3 rc3 VSS 10f
cw_rc4 rc4 VSS 10f
cw_rc5 rc5 VSS 10f
cw_rc6 rc6 VSS 10f
cw_rc7 rc7 VSS 10f
cw_rc8 rc8 VSS 10f
cw_rc9 rc9 VSS 10f
cw_rqb1 rqb1 VSS 10f
cw_rqb2 rqb2 VSS 10f
cw_rqb3 rqb3 VSS 10f
cw_rqb4 rqb4 VSS 10f
cw_rqb5 rqb5 VSS 10f
cw_rqb6 rqb6 VSS 10f
cw_rqb7 rqb7 VSS 10f
cw_rqb8 rqb8 VSS 10f
cw_rqb9 rqb9 VSS 10f
cw_fq1 fq1 VSS 10f
cw_fq2 fq2 VSS 10f
cw_fq3 fq3 VSS 10f
cw_fq4 fq4 VSS 10f
cw_fq5 fq5 VSS 10f
cw_fqb1 fqb1 VSS 10f
cw_fqb2 fqb2 VSS 10f
cw_fqb3 fqb3 VSS 10f
cw_fqb4 fqb4 VSS 10f
cw_fqb5 fqb5 VSS 10f
cw_tq tq VSS 10f
cw_tqb tqb VSS 10f

.ends kalvin_tick
