* kalvin-tick blocks with their switched capacitors clocked: the switched-capacitor terms
* that the model's operating points leave out
.include spice/sequencer_logic.spice
* Sparse 1.3. The record of this deck (doc/model.md, attempt 3) is of the deck of commit
* c849c8e, on KLU at its default pivot threshold, before ptat_gen's devices were reordered;
* on the reordered netlist KLU at that threshold takes many times the Newton iterations
* (doc/failures/kalvin_tick-klu-device-order.md). This deck has no record on the present
* netlist yet.

* supplies: ftoi on its own source
vdd vdd 0 {vdd}
vftoi vdd_ftoi 0 {vdd}
vrefs vrefb 0 {vref}
rref vrefb vref 10k

* fREF at the rail, 5 ns edges, 1 kohm
vfref fref_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rfref fref_src fref_in 1k
xclkref vdd 0 fref_in phi1r phi2r clkgen

* bench clock at the expected fPTAT; period set in .control from the temperature
vfp fp_src 0 pulse(0 {vdd} 1u 5n 5n 1.7u 3.5u)
rfp fp_src fptat 1k
xclkptat vdd 0 fptat phi1f phi2f clkgen_ptat

* rotation running from the start
vstart rstart 0 0

* blocks as wired in kalvin_tick, with ammeters on M2's branch and on the copy
xgen vdd 0 phi1r phi2r gate d1 d2g s2 cs1 vbp vbpc vbn iptat_gen start hold
+ rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9
+ rqb1 rqb2 rqb3 rqb4 rqb5 rqb6 rqb7 rqb8 rqb9
+ rc1 rc2 rc3 rc4 rc5 rc6 rc7 rc8 rc9 ptat_gen
xcore 0 gate d1 d2 s2 cs1 cs2 ptat_core
vm2 d2g d2 0
vmc iptat_gen iptat_cmp 0
xota vdd 0 vref x gate_f vbp vbpc ota
xftoi vdd_ftoi 0 phi1f phi2f vref vbp vbpc hold gate_f x cs2 iout_cmp
+ sel1 sel2 sel3 sel4 sel5 selb1 selb2 selb3 selb4 selb5 ftoi
xcmp vdd 0 iptat_cmp vout hold t tb comparator
xrotref vdd 0 phi1r phi2r rstart
+ rq1 rq2 rq3 rq4 rq5 rq6 rq7 rq8 rq9
+ rqb1 rqb2 rqb3 rqb4 rqb5 rqb6 rqb7 rqb8 rqb9
+ rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9
+ rc1 rc2 rc3 rc4 rc5 rc6 rc7 rc8 rc9 rotator9_logic
xtoggle vdd 0 phi1f phi2f rstart t tb toggle_logic
xrotptat vdd 0 phi1f phi2f rstart sel1 sel2 sel3 sel4 sel5 selb1 selb2 selb3 selb4 selb5
+ rotator5_logic

* comparator output and the ftoi copy held at the lock level of VOUT
vvout vout 0 0.7
vicopy iout_cmp 0 0.7

* wire loads as in kalvin_tick
cw1 phi1r 0 20f
cw2 phi2r 0 20f
cw3 phi1f 0 20f
cw4 phi2f 0 20f
cw5 cs2 0 20f
cw6 vbp 0 20f
cw7 vbpc 0 20f
cw8 vbn 0 20f
cw9 iptat_cmp 0 20f
cw10 hold 0 20f
cw11 gate_f 0 5f
cw12 x 0 5f
cw13 start 0 20f

* CS1 and CS2 at this corner, from the kit's MIM parameters as in its capacitor model; the
* switched capacitors draw their mean current during the operating point and fade over 1 us
.param cs1val = {14*sw_cap_mim_ca*(7+sw_cap_mim_dw*1e6)**2}
.param cs2val = {6*sw_cap_mim_ca*(7+sw_cap_mim_dw*1e6)**2}
bstart1 s2 0 i = {fref*cs1val}*v(s2)*max(0, 1 - time/1u)
bstart2 x 0 i = 280e3*(temper + 273.15)/300.15*{cs2val}*v(x)*max(0, 1 - time/1u)
.nodeset v(s2)=0.06 v(start)=0 v(hold)=0
bprobe probe 0 v = 280e3*(temper + 273.15)/300.15
bvdd probe_v 0 v = {vdd}

.control
set num_threads=1
save v(probe) v(probe_v)
op
let f = v(probe)
let per = 1/f
let pw = per/2 - 5n
let vh = v(probe_v)
alter @vfp[pulse] = [ 0 $&vh 1u 5n 5n $&pw $&per ]
* windows: 18 us (two rotations of nine at fREF) and ten fPTAT periods (two rotations of
* five, five swaps of two), from 24 us
let t1 = 24u
let t2 = 42u
let t3 = 24u + 10*per
set t1v = $&t1
set t2v = $&t2
set t3v = $&t3
set fv = $&f
save i(vm2) i(vmc) i(vvout) i(vicopy) i(vftoi) v(s2) v(x)
tran 10n 60u
let isink = -i(vvout)
let ifv = -i(vftoi)
meas tran i2 avg i(vm2) from=$t1v to=$t2v
meas tran vs2 avg v(s2) from=$t1v to=$t2v
meas tran ic avg i(vmc) from=$t1v to=$t2v
meas tran ico avg isink from=$t1v to=$t3v
meas tran icf avg i(vmc) from=$t1v to=$t3v
meas tran ifc avg i(vicopy) from=$t1v to=$t3v
meas tran iftoi avg ifv from=$t1v to=$t3v
meas tran vxm avg v(x) from=$t1v to=$t3v
let fimpl = $fv*(ico/icf)*ic/ifc
echo "f_bench = $fv"
echo "i2 = $&i2"
echo "vs2 = $&vs2"
echo "ic = $&ic"
echo "ico = $&ico"
echo "icf = $&icf"
echo "ifc = $&ifc"
echo "iftoi = $&iftoi"
echo "vxm = $&vxm"
echo "f_implied = $&fimpl"
rusage time
.endc
