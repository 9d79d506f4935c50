* sequencers of the copy rotation: the transistor leaves against their logic views
*
* rotator9 runs on fREF through clkgen, rotator5 and the toggle on a bench clock at the
* expected fPTAT through clkgen_ptat, as in kalvin_tick. Each output carries its select
* line (10 fF) and the switch gates that it drives (3 fF). The logic views
* (spice/sequencer_logic.spice) take the same phases and start.
*
* The bench runs with a 0.5 ns largest step and Gear integration. At the 10 ns step of the
* whole-loop decks ngspice computes wrong states in these latches, and at 1 ns it still did
* now and then, with the trapezoidal rule at tt and ff_hot and with Gear at ff_hot
* (doc/failures/rotator_coarse-step.md), which is why the whole-loop decks run the logic
* views. At 0.5 ns every corner gives the figures of a 0.2 ns run (power within 0.6 %) in
* less than half its CPU time; a 0.4 ns step stops at 8.5 us with a time step too small. The bench counts the time in which any transistor output differs from its logic
* view by more than half the rail, sampled away from the edges: while start holds the
* first state, and for 18 fREF cycles and 6 fPTAT cycles after start falls. It also prints
* each leaf's power.

.include spice/sequencer_logic.spice
.option method=gear
* KLU: about 15 % less CPU than Sparse 1.3 here, with the same figures
.option klu

* supply: a 1 us ramp; each leaf has a source of its own, for its power
vdd vdd 0 pwl(0 0 1u {vdd})
vs9 vdd_r9 0 pwl(0 0 1u {vdd})
vs5 vdd_r5 0 pwl(0 0 1u {vdd})
vst vdd_tg 0 pwl(0 0 1u {vdd})

* fREF at the rail, 5 ns edges; rising at 0.5 us + k us
vfref fref 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
xclkref vdd 0 fref phi1r phi2r clkgen

* bench clock at the expected fPTAT; its period is set in .control from the temperature
vfp fptat 0 pulse(0 {vdd} 1u 5n 5n 1.7u 3.5u)
xclkptat vdd 0 fptat phi1f phi2f clkgen_ptat

* start high from 3.25 us to 8.25 us, away from the fREF edges, where the views could
* take it on different cycles
vstart start 0 pwl(0 0 3.25u 0 3.255u {vdd} 8.25u {vdd} 8.255u 0)

* transistor leaves
xr9 vdd_r9 0 phi1r phi2r start t1 t2 t3 t4 t5 t6 t7 t8 t9 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9
+ tx1 tx2 tx3 tx4 tx5 tx6 tx7 tx8 tx9 ty1 ty2 ty3 ty4 ty5 ty6 ty7 ty8 ty9 rotator9
xr5 vdd_r5 0 phi1f phi2f start f1 f2 f3 f4 f5 fb1 fb2 fb3 fb4 fb5 rotator5
xtg vdd_tg 0 phi1f phi2f start tq tqb toggle

* logic views
xl9 vdd 0 phi1r phi2r start l1 l2 l3 l4 l5 l6 l7 l8 l9 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lb8 lb9
+ lx1 lx2 lx3 lx4 lx5 lx6 lx7 lx8 lx9 ly1 ly2 ly3 ly4 ly5 ly6 ly7 ly8 ly9 rotator9_logic
xl5 vdd 0 phi1f phi2f start m1 m2 m3 m4 m5 mb1 mb2 mb3 mb4 mb5 rotator5_logic
xlt vdd 0 phi1f phi2f start lq lqb toggle_logic

* line and switch-gate loads of the transistor outputs
c_t1 t1 0 13f
c_t2 t2 0 13f
c_t3 t3 0 13f
c_t4 t4 0 13f
c_t5 t5 0 13f
c_t6 t6 0 13f
c_t7 t7 0 13f
c_t8 t8 0 13f
c_t9 t9 0 13f
c_tb1 tb1 0 13f
c_tb2 tb2 0 13f
c_tb3 tb3 0 13f
c_tb4 tb4 0 13f
c_tb5 tb5 0 13f
c_tb6 tb6 0 13f
c_tb7 tb7 0 13f
c_tb8 tb8 0 13f
c_tb9 tb9 0 13f
c_tx1 tx1 0 13f
c_tx2 tx2 0 13f
c_tx3 tx3 0 13f
c_tx4 tx4 0 13f
c_tx5 tx5 0 13f
c_tx6 tx6 0 13f
c_tx7 tx7 0 13f
c_tx8 tx8 0 13f
c_tx9 tx9 0 13f
c_ty1 ty1 0 13f
c_ty2 ty2 0 13f
c_ty3 ty3 0 13f
c_ty4 ty4 0 13f
c_ty5 ty5 0 13f
c_ty6 ty6 0 13f
c_ty7 ty7 0 13f
c_ty8 ty8 0 13f
c_ty9 ty9 0 13f
c_f1 f1 0 13f
c_f2 f2 0 13f
c_f3 f3 0 13f
c_f4 f4 0 13f
c_f5 f5 0 13f
c_fb1 fb1 0 13f
c_fb2 fb2 0 13f
c_fb3 fb3 0 13f
c_fb4 fb4 0 13f
c_fb5 fb5 0 13f
c_tq tq 0 13f
c_tqb tqb 0 13f

* Sampling windows, from one fREF cycle after start rises (rotator9) and from two fPTAT
* cycles after it (rotator5, toggle), when both views hold the first state. fREF outputs move just after the falling edge of fREF (at k us), so
* 0.6 to 0.9 us after each k is clear of them; fPTAT outputs move after its falling edge,
* so 0.2 to 0.45 of a period after each rising edge is clear (period set in .control)
vwr wr 0 pulse(0 1 0.6u 1n 1n 0.3u 1u)
vwf wf 0 pulse(0 1 1.7u 1n 1n 0.875u 3.5u)
vgate_r gate_r 0 pwl(0 0 4.5u 0 4.501u 1)
vgate_f gate_f 0 pwl(0 0 9u 0 9.001u 1)

* number of outputs that differ from their logic view by more than half the rail
bdiff_r diff_r 0 v = (abs(v(t1)-v(l1)) > {vdd/2}) + (abs(v(t2)-v(l2)) > {vdd/2})
+ + (abs(v(t3)-v(l3)) > {vdd/2}) + (abs(v(t4)-v(l4)) > {vdd/2}) + (abs(v(t5)-v(l5)) > {vdd/2})
+ + (abs(v(t6)-v(l6)) > {vdd/2}) + (abs(v(t7)-v(l7)) > {vdd/2}) + (abs(v(t8)-v(l8)) > {vdd/2})
+ + (abs(v(t9)-v(l9)) > {vdd/2}) + (abs(v(tb1)-v(lb1)) > {vdd/2}) + (abs(v(tb2)-v(lb2)) > {vdd/2})
+ + (abs(v(tb3)-v(lb3)) > {vdd/2}) + (abs(v(tb4)-v(lb4)) > {vdd/2}) + (abs(v(tb5)-v(lb5)) > {vdd/2})
+ + (abs(v(tb6)-v(lb6)) > {vdd/2}) + (abs(v(tb7)-v(lb7)) > {vdd/2}) + (abs(v(tb8)-v(lb8)) > {vdd/2})
+ + (abs(v(tb9)-v(lb9)) > {vdd/2})
+ + (abs(v(tx1)-v(lx1)) > {vdd/2}) + (abs(v(ty1)-v(ly1)) > {vdd/2})
+ + (abs(v(tx2)-v(lx2)) > {vdd/2}) + (abs(v(ty2)-v(ly2)) > {vdd/2})
+ + (abs(v(tx3)-v(lx3)) > {vdd/2}) + (abs(v(ty3)-v(ly3)) > {vdd/2})
+ + (abs(v(tx4)-v(lx4)) > {vdd/2}) + (abs(v(ty4)-v(ly4)) > {vdd/2})
+ + (abs(v(tx5)-v(lx5)) > {vdd/2}) + (abs(v(ty5)-v(ly5)) > {vdd/2})
+ + (abs(v(tx6)-v(lx6)) > {vdd/2}) + (abs(v(ty6)-v(ly6)) > {vdd/2})
+ + (abs(v(tx7)-v(lx7)) > {vdd/2}) + (abs(v(ty7)-v(ly7)) > {vdd/2})
+ + (abs(v(tx8)-v(lx8)) > {vdd/2}) + (abs(v(ty8)-v(ly8)) > {vdd/2})
+ + (abs(v(tx9)-v(lx9)) > {vdd/2}) + (abs(v(ty9)-v(ly9)) > {vdd/2})
bdiff_f diff_f 0 v = (abs(v(f1)-v(m1)) > {vdd/2}) + (abs(v(f2)-v(m2)) > {vdd/2})
+ + (abs(v(f3)-v(m3)) > {vdd/2}) + (abs(v(f4)-v(m4)) > {vdd/2}) + (abs(v(f5)-v(m5)) > {vdd/2})
+ + (abs(v(fb1)-v(mb1)) > {vdd/2}) + (abs(v(fb2)-v(mb2)) > {vdd/2}) + (abs(v(fb3)-v(mb3)) > {vdd/2})
+ + (abs(v(fb4)-v(mb4)) > {vdd/2}) + (abs(v(fb5)-v(mb5)) > {vdd/2})
+ + (abs(v(tq)-v(lq)) > {vdd/2}) + (abs(v(tqb)-v(lqb)) > {vdd/2})
bmis mis 0 v = v(gate_r) * v(wr) * v(diff_r) + v(gate_f) * v(wf) * v(diff_f)

bprobe_t probe_t 0 v = temper
bprobe_v probe_v 0 v = {vdd}

.control
set num_threads=1
save v(probe_t) v(probe_v)
op
* fPTAT at this temperature (280 kHz at 27 C, proportional to absolute temperature)
let fp = 280e3*(v(probe_t)+273.15)/300.15
let per = 1/fp
let vh = v(probe_v)
let pw = per/2 - 5n
let w0 = 1u + 0.2*per
let ww = 0.25*per
alter @vfp[pulse] = [ 0 $&vh 1u 5n 5n $&pw $&per ]
alter @vwf[pulse] = [ 0 1 $&w0 1n 1n $&ww $&per ]
let tstop = 8.25u + 6*per + 1u
if tstop < 28u
  let tstop = 28u
end
set tstopv = $&tstop
set vhv = $&vh
let f_from = 8.25u + per
let f_to = 8.25u + 6*per
set tfv = $&f_from
set tgv = $&f_to
save mis vs9#branch vs5#branch vst#branch
tran 10n $tstopv 0 0.5n

* a failed measurement keeps its old value: preset to a value that fails
let mis_s = 1
let i9 = 1
let i5 = 1
let it = 1
meas tran mis_s integ v(mis) from=4.5u to=$tstopv
let p_from = 9u
let p_to = 27u
if p_to > $tstopv
  let p_to = $tstopv - 1u
end
set tpv = $&p_from
set tqv = $&p_to
* power over 18 fREF cycles for rotator9 (two rotations), over five fPTAT cycles for
* rotator5 (one rotation) and the toggle
meas tran i9 avg i(vs9) from=$tpv to=$tqv
meas tran it avg i(vst) from=$tfv to=$tgv
meas tran i5 avg i(vs5) from=$tfv to=$tgv
let sequence_mismatch_us = mis_s * 1e6
let rotator9_power_uw = -i9 * $vhv * 1e6
let toggle_power_uw = -it * $vhv * 1e6
let rotator5_power_uw = -i5 * $vhv * 1e6
let sequencer_power_uw = rotator9_power_uw + toggle_power_uw + rotator5_power_uw
print sequence_mismatch_us sequencer_power_uw rotator9_power_uw toggle_power_uw rotator5_power_uw

* run time: ngspice gives elapsed seconds here, which are the CPU seconds of a run with a core
* of its own
rusage time
.endc
.end
