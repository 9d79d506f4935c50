* kalvin-tick supply injection: mean fPTAT with and without a 100 mV, 4.7 MHz square wave on VDD through 50 ohm
* the top level with the sequencers' logic views (Makefile, build/bench/kalvin_tick_logic.spice)
.include build/bench/kalvin_tick_logic.spice
.include spice/sequencer_logic.spice
.param injection=0
.param phase=0

xdut vdd_pin 0 fref_pin vref_pin fptat_pin kalvin_tick_logic

* supply with a 10 us ramp; the square wave (1 ns edges) joins at 300 us + phase through 50 ohm
vsupply vdd_src 0 pwl(0 0 10u {vdd})
vinject vdd_src vdd_mid pulse(0 {-injection} {300u + phase} 1n 1n 105.4n 212.77n)
rinject vdd_mid vdd_pin 50

* fREF, VREF and the counter's clock input
.include benches/node_side.inc

* half the rail, for crossings
vlevel level 0 {vdd / 2}

.control
set num_threads=1
save fptat_pin load_out level vdd_pin xdut.vdd_core

* clean run; the rail filter's drop is taken over the same window
tran 10n 560u
meas tran clean_first when v(fptat_pin)=v(level) rise=1 from=350u
meas tran clean_last when v(fptat_pin)=v(level) rise=41 from=350u
let dropv = v(vdd_pin) - v(xdut.vdd_core)
meas tran drop avg dropv from=350u to=550u
let f_clean = 40 / (clean_last - clean_first)
* vectors of this run's plot are gone after the next run, so keep the figures in variables
set clean_hz = "$&f_clean"
let x = drop*1e3
set drop_mv = "$&x"

* Two injected runs whose square waves start half a period apart. fPTAT beats with the
* fREF sampling, so each shift carries a few hundredths of a percent of its own; the
* difference between the two shows how much.
alterparam injection=0.1
reset
tran 10n 560u
meas tran dirty_first when v(fptat_pin)=v(level) rise=1 from=350u
meas tran dirty_last when v(fptat_pin)=v(level) rise=41 from=350u
meas tran dirty_load_first when v(load_out)=v(level) fall=1 from=350u
meas tran dirty_load_last when v(load_out)=v(level) fall=41 from=350u
let f_dirty = 40 / (dirty_last - dirty_first)
set dirty_hz = "$&f_dirty"
let x = (dirty_load_last - dirty_load_first) / (dirty_last - dirty_first)
set load_ratio = "$&x"

alterparam phase=106.4n
reset
tran 10n 560u
meas tran late_first when v(fptat_pin)=v(level) rise=1 from=350u
meas tran late_last when v(fptat_pin)=v(level) rise=41 from=350u
let f_late = 40 / (late_last - late_first)
let f_clean = $clean_hz
let f_dirty = $dirty_hz

let shift_pct = abs(f_dirty - f_clean) / f_clean * 100
let fptat_clean_khz = f_clean / 1e3
let fptat_injected_khz = f_dirty / 1e3
let fptat_injected_late_khz = f_late / 1e3
* edges behind the counter's clock input over the same 40 periods (case of a double edge)
let load_span_ratio = $load_ratio
let rail_filter_drop_mv = $drop_mv
print shift_pct fptat_clean_khz fptat_injected_khz load_span_ratio rail_filter_drop_mv
let shift_pct = abs(f_late - f_clean) / f_clean * 100
let shift_difference_pct = abs(f_late - f_dirty) / f_clean * 100
print shift_pct fptat_injected_late_khz shift_difference_pct
.endc
.end
