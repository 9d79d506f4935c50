* copy ratios of the rotated current mirrors, held in one state and rotating
.include spice/sequencer_logic.spice

* supplies: ftoi on its own source, so that its diode current is the source's less the copy
vdd vdd 0 {vdd}
vftoi vdd_ftoi 0 {vdd}
vrefs vrefb 0 {vref}
rref vrefb vref 10k

* fREF at the rail, 5 ns edges, 1 kohm
vfref fref_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rfref fref_src fref 1k
xclkref vdd 0 fref phi1r phi2r clkgen

* bench clock at the expected fPTAT; period set in .control from the temperature
vfp fp_src 0 pulse(0 {vdd} 1u 5n 5n 1.7u 3.5u)
rfp fp_src fptat 1k
xclkptat vdd 0 fptat phi1f phi2f clkgen_ptat

* rotation held in its first state until 60 us, then running
vstart rstart 0 pwl(0 {vdd} 60u {vdd} 60.01u 0)

* blocks as wired in kalvin_tick, with ammeters on the core branches and the copy
xgen vdd 0 phi1r phi2r gate d1g d2g s2 cs1 vbp vbpc vbn iptat_gen start hold
+ rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9
+ rqb1 rqb2 rqb3 rqb4 rqb5 rqb6 rqb7 rqb8 rqb9
+ rc1 rc2 rc3 rc4 rc5 rc6 rc7 rc8 rc9 ptat_gen
xcore 0 gate d1 d2 s2 cs1 cs2 ptat_core
vm1 d1g d1 0
vm2 d2g d2 0
vmc iptat_gen iptat_cmp 0
xota vdd 0 vref x gate_f vbp vbpc ota
xftoi vdd_ftoi 0 phi1f phi2f vref vbp vbpc hold gate_f x cs2 iout_cmp
+ sel1 sel2 sel3 sel4 sel5 selb1 selb2 selb3 selb4 selb5 ftoi
xcmp vdd 0 iptat_cmp vout hold t tb comparator

* the sequencers' logic views on the two clock generators' phases, as in the whole-loop
* benches
xrotref vdd 0 phi1r phi2r rstart
+ rq1 rq2 rq3 rq4 rq5 rq6 rq7 rq8 rq9
+ rqb1 rqb2 rqb3 rqb4 rqb5 rqb6 rqb7 rqb8 rqb9
+ rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9
+ rc1 rc2 rc3 rc4 rc5 rc6 rc7 rc8 rc9 rotator9_logic
xtoggle vdd 0 phi1f phi2f rstart t tb toggle_logic
xrotptat vdd 0 phi1f phi2f rstart sel1 sel2 sel3 sel4 sel5 selb1 selb2 selb3 selb4 selb5
+ rotator5_logic

* comparator output and the ftoi copy held near the lock level of vout
vvout vout 0 0.7
vicopy iout_cmp 0 0.7

* wire loads as in kalvin_tick
cw1 gate 0 5f
cw2 d1 0 5f
cw3 d2 0 5f
cw4 s2 0 5f
cw5 cs1 0 5f
cw6 gate_f 0 5f
cw7 x 0 5f
cw8 start 0 20f
cw9 phi1r 0 20f
cw10 phi2r 0 20f
cw11 phi1f 0 20f
cw12 phi2f 0 20f
cw13 cs2 0 20f
cw14 vbp 0 20f
cw15 vbpc 0 20f
cw16 vbn 0 20f
cw17 iptat_cmp 0 20f
cw18 hold 0 20f
cw_sel1 sel1 0 10f
cw_sel2 sel2 0 10f
cw_sel3 sel3 0 10f
cw_sel4 sel4 0 10f
cw_sel5 sel5 0 10f
cw_selb1 selb1 0 10f
cw_selb2 selb2 0 10f
cw_selb3 selb3 0 10f
cw_selb4 selb4 0 10f
cw_selb5 selb5 0 10f
cw_t t 0 10f
cw_tb tb 0 10f

cw_rb1 rb1 0 10f
cw_rb2 rb2 0 10f
cw_rb3 rb3 0 10f
cw_rb4 rb4 0 10f
cw_rb5 rb5 0 10f
cw_rb6 rb6 0 10f
cw_rb7 rb7 0 10f
cw_rb8 rb8 0 10f
cw_rb9 rb9 0 10f
cw_rc1 rc1 0 10f
cw_rc2 rc2 0 10f
cw_rc3 rc3 0 10f
cw_rc4 rc4 0 10f
cw_rc5 rc5 0 10f
cw_rc6 rc6 0 10f
cw_rc7 rc7 0 10f
cw_rc8 rc8 0 10f
cw_rc9 rc9 0 10f
cw_rqb1 rqb1 0 10f
cw_rqb2 rqb2 0 10f
cw_rqb3 rqb3 0 10f
cw_rqb4 rqb4 0 10f
cw_rqb5 rqb5 0 10f
cw_rqb6 rqb6 0 10f
cw_rqb7 rqb7 0 10f
cw_rqb8 rqb8 0 10f
cw_rqb9 rqb9 0 10f

* CS1 and CS2 at this corner, from the kit's MIM parameters, as in its capacitor model
.param cs1val = {14*sw_cap_mim_ca*(7+sw_cap_mim_dw*1e6)**2}
.param cs2val = {6*sw_cap_mim_ca*(7+sw_cap_mim_dw*1e6)**2}

* The two switched capacitors draw their mean current during the operating point, so that
* the transient starts near lock, and the stand-ins fade out over the first microsecond.
bstart1 s2 0 i = {fref}*cs1val*v(s2)*max(0, 1 - time/1u)
bstart2 x 0 i = 280e3*(temper+273.15)/300.15*cs2val*{vref}*max(0, 1 - time/1u)
.nodeset v(s2)=0.06 v(start)=0 v(hold)=0

* probes
bprobe_t probe_t 0 v = temper
bprobe_v probe_v 0 v = {vdd}

.control
set num_threads=1
save v(probe_t) v(probe_v)
op

* fPTAT clock at this temperature
let fp = 280e3*(v(probe_t)+273.15)/300.15
let per = 1/fp
let vh = v(probe_v)
let pw = per/2 - 5n
alter @vfp[pulse] = [ 0 $&vh 1u 5n 5n $&pw $&per ]

* Windows: 18 us (two rotations of nine) for the fREF ratios (core, IPTAT/4 copy), ten
* fPTAT periods (two rotations of five, five swaps of two) for the ftoi copy and the
* comparator. Held from 12 us, rotating from 66 us.
let ts1 = 12u
let ts2 = 30u
let tf2 = 12u + 10*per
let tr1 = 66u
let tr2 = 84u
let tg2 = 66u + 10*per
let tstop = tg2 + 1u
set ts1v = $&ts1
set ts2v = $&ts2
set tf2v = $&tf2
set tr1v = $&tr1
set tr2v = $&tr2
set tg2v = $&tg2
save i(vm1) i(vm2) i(vmc) i(vvout) i(vicopy) i(vftoi) v(s2)
tran 10n $&tstop

let isink = -i(vvout)
let isupply = -i(vftoi)

* A failed measurement keeps its old value, so each is preset to a value that fails below.
let m1_s = 0
let m2_s = 0
let mc_s = 0
let mo_s = 0
let mk_s = 0
let fc_s = 0
let fv_s = 0
let m1_r = 0
let m2_r = 0
let mc_r = 0
let mo_r = 0
let mk_r = 0
let fc_r = 0
let fv_r = 0
meas tran m1_s avg i(vm1) from=$ts1v to=$ts2v
meas tran m2_s avg i(vm2) from=$ts1v to=$ts2v
meas tran mc_s avg i(vmc) from=$ts1v to=$ts2v
meas tran mo_s avg isink from=$ts1v to=$tf2v
meas tran mk_s avg i(vmc) from=$ts1v to=$tf2v
meas tran fc_s avg i(vicopy) from=$ts1v to=$tf2v
meas tran fv_s avg isupply from=$ts1v to=$tf2v
meas tran m1_r avg i(vm1) from=$tr1v to=$tr2v
meas tran m2_r avg i(vm2) from=$tr1v to=$tr2v
meas tran mc_r avg i(vmc) from=$tr1v to=$tr2v
meas tran mo_r avg isink from=$tr1v to=$tg2v
meas tran mk_r avg i(vmc) from=$tr1v to=$tg2v
meas tran fc_r avg i(vicopy) from=$tr1v to=$tg2v
meas tran fv_r avg isupply from=$tr1v to=$tg2v

* ratios as errors in percent: core M1 side over M2 side, the IPTAT/4 copy over the M2-side
* unit mean, the comparator's output over its input, the IOUT/4 copy over the diode unit mean
let core_static_pct = (m1_s/m2_s - 1)*100
let iptat_copy_static_pct = (4*mc_s/m2_s - 1)*100
let comparator_static_pct = (mo_s/mk_s - 1)*100
let iout_copy_static_pct = (4*fc_s/(fv_s - fc_s) - 1)*100
let core_rotated_pct = (m1_r/m2_r - 1)*100
let iptat_copy_rotated_pct = (4*mc_r/m2_r - 1)*100
let comparator_rotated_pct = (mo_r/mk_r - 1)*100
let iout_copy_rotated_pct = (4*fc_r/(fv_r - fc_r) - 1)*100
let iptat_na = m1_r*1e9
let iout_na = (fv_r - fc_r)*1e9
let tend = time[length(time)-1]
if tend < $tg2v
  let core_static_pct = 999
  let core_rotated_pct = 999
end
echo "core_static_pct = $&core_static_pct"
echo "core_rotated_pct = $&core_rotated_pct"
echo "iptat_copy_static_pct = $&iptat_copy_static_pct"
echo "iptat_copy_rotated_pct = $&iptat_copy_rotated_pct"
echo "comparator_static_pct = $&comparator_static_pct"
echo "comparator_rotated_pct = $&comparator_rotated_pct"
echo "iout_copy_static_pct = $&iout_copy_static_pct"
echo "iout_copy_rotated_pct = $&iout_copy_rotated_pct"
echo "iptat_na = $&iptat_na"
echo "iout_na = $&iout_na"
.endc
.end
