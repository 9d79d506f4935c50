* kalvin-tick supply injection: mean fPTAT with and without a 100 mV, 4.7 MHz square wave on VDD through 50 ohm
* the top level with the sequencers' logic views (Makefile, build/bench/kalvin_tick_logic.spice)
.include build/bench/kalvin_tick_logic.spice
.include spice/sequencer_logic.spice

* KLU with a pivot threshold of 1e-2: at the default 1e-3 a change of device order alone in
* ptat_gen's netlist made the whole loop take 36 times the Newton iterations
* (doc/failures/kalvin_tick-klu-device-order.md)
.option klu pivrel=1e-2
.param injection=0.1

xdut vdd_pin 0 fref_pin vref_pin fptat_pin kalvin_tick_logic

* One run in three parts, each measured over 40 fPTAT periods: clean from 180 us, when the
* loop is within 0.3 % of its final value at every corner and its tail (6 to 17 us) has died;
* the square wave (1 ns edges) from 350 us, measured from 400 us, because its onset pulls
* fPTAT up to 0.4 % fast for 30 to 45 us; and the square wave half a period later from
* 570 us, measured from 580 us, since a change of phase settles within 10 us. fPTAT beats
* with the fREF sampling, so each shift carries a few hundredths of a percent of its own, and
* the difference between the two phases shows how much. Both onsets fall on whole 10 us,
* where the 4.7 MHz wave meets fREF in the same phase.
vsupply vdd_src 0 pwl(0 0 10u {vdd})
vinject_a vdd_src vdd_a pulse(0 {-injection} 350u 1n 1n 105.4n 212.77n 1034)
vinject_b vdd_a vdd_mid pulse(0 {-injection} {570u + 106.4n} 1n 1n 105.4n 212.77n)
rinject vdd_mid vdd_pin 50

* fREF, VREF and the counter's clock input
.include benches/node_side.inc

* half the rail, for crossings
vlevel level 0 {vdd / 2}

.control
set num_threads=1
save fptat_pin load_out level vdd_pin xdut.vdd_core
tran 10n 745u

* clean part; the rail filter's drop is taken over it
meas tran clean_first when v(fptat_pin)=v(level) rise=1 from=180u
meas tran clean_last when v(fptat_pin)=v(level) rise=41 from=180u
let dropv = v(vdd_pin) - v(xdut.vdd_core)
meas tran drop avg dropv from=180u to=340u

* injected, first phase; and the edges behind the counter's clock input over the same 40
* periods (case of a double edge)
meas tran dirty_first when v(fptat_pin)=v(level) rise=1 from=400u
meas tran dirty_last when v(fptat_pin)=v(level) rise=41 from=400u
meas tran dirty_load_first when v(load_out)=v(level) fall=1 from=400u
meas tran dirty_load_last when v(load_out)=v(level) fall=41 from=400u

* injected, second phase
meas tran late_first when v(fptat_pin)=v(level) rise=1 from=580u
meas tran late_last when v(fptat_pin)=v(level) rise=41 from=580u

let f_clean = 40 / (clean_last - clean_first)
let f_dirty = 40 / (dirty_last - dirty_first)
let f_late = 40 / (late_last - late_first)
* a window that runs into the next part voids the figures
let overrun = (clean_last gt 345u) + (dirty_last gt 565u) + (late_last gt 740u)
if overrun > 0
  let f_clean = 0
end

let shift_pct = abs(f_dirty - f_clean) / f_clean * 100
let fptat_clean_khz = f_clean / 1e3
let fptat_injected_khz = f_dirty / 1e3
let fptat_injected_late_khz = f_late / 1e3
let load_span_ratio = (dirty_load_last - dirty_load_first) / (dirty_last - dirty_first)
let rail_filter_drop_mv = drop * 1e3
print shift_pct fptat_clean_khz fptat_injected_khz load_span_ratio rail_filter_drop_mv
let shift_pct = abs(f_late - f_clean) / f_clean * 100
let shift_difference_pct = abs(f_late - f_dirty) / f_clean * 100
print shift_pct fptat_injected_late_khz shift_difference_pct

* run time: ngspice gives elapsed seconds here, which are the CPU seconds of a run with a core
* of its own
rusage time
.endc
.end
