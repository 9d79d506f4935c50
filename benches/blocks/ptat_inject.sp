ptat_gen under supply injection: a clean and an injected copy with no rail filter
.include spice/sequencer_logic.spice

* Three copies of the reference clock generator, ptat_gen and ptat_core, loaded as in
* ptat_start. The 100 mV, 4.7 MHz square wave joins through 50 ohm at 60 us on the supply
* of the second copy, and of the third copy's ptat_gen alone (its clock generator stays
* clean). All copies share one time grid, so their means compare directly.

* supplies, 2 us ramp
vdda vdda 0 pwl(0 0 2u {vdd})
vddb vdd_src 0 pwl(0 0 2u {vdd})
vinj vdd_src vdd_mid pulse(0 -0.1 60u 1n 1n 105.4n 212.77n)
rinj vdd_mid vddb 50
vload vddl 0 {vdd}

* fREF at the rail of each clock generator, 5 ns edges, 1 kohm
vsquare square 0 pulse(0 1 0.5u 5n 5n 495n 1u)
bfa fa_src 0 v = v(vdda) * v(square)
bfb fb_src 0 v = v(vddb) * v(square)
rfa fa_src fa 1k
rfb fb_src fb 1k

.subckt gen_under_test vdd vddk fref s2 gate vbp vbpc vbn iptat_cmp im1 im2
xclk vddk 0 fref phi1r phi2r clkgen
xgen vdd 0 phi1r phi2r gate d1g d2g s2 cs1 vbp vbpc vbn iptat_cmp start hold
+ rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9
+ rqb1 rqb2 rqb3 rqb4 rqb5 rqb6 rqb7 rqb8 rqb9
+ rc1 rc2 rc3 rc4 rc5 rc6 rc7 rc8 rc9 ptat_gen
* rotation of the mirror units on the copy's own phases (rotator9's logic view)
xrot vdd 0 phi1r phi2r start
+ rq1 rq2 rq3 rq4 rq5 rq6 rq7 rq8 rq9
+ rqb1 rqb2 rqb3 rqb4 rqb5 rqb6 rqb7 rqb8 rqb9
+ rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9
+ rc1 rc2 rc3 rc4 rc5 rc6 rc7 rc8 rc9 rotator9_logic
cs_rb1 rb1 0 10f
cs_rb2 rb2 0 10f
cs_rb3 rb3 0 10f
cs_rb4 rb4 0 10f
cs_rb5 rb5 0 10f
cs_rb6 rb6 0 10f
cs_rb7 rb7 0 10f
cs_rb8 rb8 0 10f
cs_rb9 rb9 0 10f
cs_rc1 rc1 0 10f
cs_rc2 rc2 0 10f
cs_rc3 rc3 0 10f
cs_rc4 rc4 0 10f
cs_rc5 rc5 0 10f
cs_rc6 rc6 0 10f
cs_rc7 rc7 0 10f
cs_rc8 rc8 0 10f
cs_rc9 rc9 0 10f
cs_rqb1 rqb1 0 10f
cs_rqb2 rqb2 0 10f
cs_rqb3 rqb3 0 10f
cs_rqb4 rqb4 0 10f
cs_rqb5 rqb5 0 10f
cs_rqb6 rqb6 0 10f
cs_rqb7 rqb7 0 10f
cs_rqb8 rqb8 0 10f
cs_rqb9 rqb9 0 10f
xcore 0 gate d1 d2 s2 cs1 cs2 ptat_core
vm1 d1g d1 0
vm2 d2g d2 0
bim1 im1 0 v = i(vm1)*1e6
bim2 im2 0 v = i(vm2)*1e6
vcs2 cs2 0 0
cw1 gate 0 5f
cw2 d1 0 5f
cw3 d2 0 5f
cw4 s2 0 5f
cw5 cs1 0 5f
cw6 vbp 0 20f
cw7 vbpc 0 20f
cw8 vbn 0 20f
cw9 iptat_cmp 0 20f
cw10 start 0 20f
cw11 phi1r 0 20f
cw12 phi2r 0 20f
chold hold 0 10f
* comparator input
xlc iptat_cmp iptat_cmp 0 0 sky130_fd_pr__nfet_01v8 l=8 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends

* a: clean; b: injected; c: ptat_gen injected, its clock generator clean
xa vdda vdda fa s2a gatea vbpa vbpca vbna icmpa im1a im2a gen_under_test
xb vddb vddb fb s2b gateb vbpb vbpcb vbnb icmpb im1b im2b gen_under_test
xc vddb vdda fa s2c gatec vbpc vbpcc vbnc icmpc im1c im2c gen_under_test

.tran 2n 120u 0 2n

.control
set num_threads=1
save v(s2a) v(s2b) v(s2c) v(im1a) v(im1b) v(im1c) v(im2a) v(im2b) v(im2c) v(vdda) v(vddb)
+ v(gatea) v(gateb) v(gatec) v(vbpa) v(vbpb) v(vbpc) v(vbpca) v(vbpcb) v(vbpcc)
+ v(xa.xgen.on) v(xb.xgen.on) v(xa.xgen.tmr) v(xb.xgen.tmr)
+ v(xa.xgen.p1) v(xb.xgen.p1) v(xa.xgen.p2) v(xb.xgen.p2)
run

* means over 100 to 120 us, two whole periods of the 4.7 MHz and 1 MHz pattern, and the
* core current over the 20 us before, to show that the injected copies have settled
foreach c a b c
  meas tran s2{$c} avg v(s2{$c}) from=100u to=120u
  meas tran i1{$c} avg v(im1{$c}) from=100u to=120u
  meas tran i2{$c} avg v(im2{$c}) from=100u to=120u
  meas tran e1{$c} avg v(im1{$c}) from=80u to=100u
end
let m1_shift_early_pct = (e1b/e1a - 1)*100
let s2_shift_pct = (s2b/s2a - 1)*100
let m1_shift_pct = (i1b/i1a - 1)*100
let m2_shift_pct = (i2b/i2a - 1)*100
let ratio_shift_pct = ((i1b/i2b)/(i1a/i2a) - 1)*100
let s2_shift_clock_clean_pct = (s2c/s2a - 1)*100
let m1_shift_clock_clean_pct = (i1c/i1a - 1)*100
let ratio_shift_clock_clean_pct = ((i1c/i2c)/(i1a/i2a) - 1)*100
print s2_shift_pct m1_shift_pct m2_shift_pct ratio_shift_pct m1_shift_early_pct
print s2_shift_clock_clean_pct m1_shift_clock_clean_pct ratio_shift_clock_clean_pct

* ripple and mean shift of the nodes around the mirror, injected against clean
let onda = v(vdda) - v(xa.xgen.on)
let ondb = v(vddb) - v(xb.xgen.on)
let tmra = v(vdda) - v(xa.xgen.tmr)
let tmrb = v(vddb) - v(xb.xgen.tmr)
let vsgpa = v(vdda) - v(vbpa)
let vsgpb = v(vddb) - v(vbpb)
let vsgca = v(vdda) - v(vbpca)
let vsgcb = v(vddb) - v(vbpcb)
let vsd1a = v(vdda) - v(xa.xgen.p1)
let vsd1b = v(vddb) - v(xb.xgen.p1)
let vsd2a = v(vdda) - v(xa.xgen.p2)
let vsd2b = v(vddb) - v(xb.xgen.p2)
let gatea = v(gatea)
let gateb = v(gateb)
meas tran ond_ma avg onda from=100u to=120u
meas tran ond_mb avg ondb from=100u to=120u
meas tran ond_pp pp ondb from=100u to=120u
let ond_shift_mv = (ond_mb - ond_ma)*1e3
let ond_ripple_mv = ond_pp*1e3
print ond_shift_mv ond_ripple_mv
meas tran tmr_ma avg tmra from=100u to=120u
meas tran tmr_mb avg tmrb from=100u to=120u
meas tran tmr_pp pp tmrb from=100u to=120u
let tmr_shift_mv = (tmr_mb - tmr_ma)*1e3
let tmr_ripple_mv = tmr_pp*1e3
print tmr_shift_mv tmr_ripple_mv
meas tran vsgp_ma avg vsgpa from=100u to=120u
meas tran vsgp_mb avg vsgpb from=100u to=120u
meas tran vsgp_pp pp vsgpb from=100u to=120u
let vsgp_shift_mv = (vsgp_mb - vsgp_ma)*1e3
let vsgp_ripple_mv = vsgp_pp*1e3
print vsgp_shift_mv vsgp_ripple_mv
meas tran vsgc_ma avg vsgca from=100u to=120u
meas tran vsgc_mb avg vsgcb from=100u to=120u
meas tran vsgc_pp pp vsgcb from=100u to=120u
let vsgc_shift_mv = (vsgc_mb - vsgc_ma)*1e3
let vsgc_ripple_mv = vsgc_pp*1e3
print vsgc_shift_mv vsgc_ripple_mv
meas tran vsd1_ma avg vsd1a from=100u to=120u
meas tran vsd1_mb avg vsd1b from=100u to=120u
meas tran vsd1_pp pp vsd1b from=100u to=120u
let vsd1_shift_mv = (vsd1_mb - vsd1_ma)*1e3
let vsd1_ripple_mv = vsd1_pp*1e3
print vsd1_shift_mv vsd1_ripple_mv
meas tran vsd2_ma avg vsd2a from=100u to=120u
meas tran vsd2_mb avg vsd2b from=100u to=120u
meas tran vsd2_pp pp vsd2b from=100u to=120u
let vsd2_shift_mv = (vsd2_mb - vsd2_ma)*1e3
let vsd2_ripple_mv = vsd2_pp*1e3
print vsd2_shift_mv vsd2_ripple_mv
meas tran gate_ma avg gatea from=100u to=120u
meas tran gate_mb avg gateb from=100u to=120u
meas tran gate_pp pp gateb from=100u to=120u
let gate_shift_mv = (gate_mb - gate_ma)*1e3
let gate_ripple_mv = gate_pp*1e3
print gate_shift_mv gate_ripple_mv
.endc
.end
