* kalvin-tick whole loop at the corner's supply and temperature: fPTAT, power, F-to-I figures
* the top level with the sequencers' logic views (Makefile, build/bench/kalvin_tick_logic.spice)
.include build/bench/kalvin_tick_logic.spice
.include spice/sequencer_logic.spice

* KLU with a pivot threshold of 1e-2: at the default 1e-3 a change of device order alone in
* ptat_gen's netlist made the whole loop take 36 times the Newton iterations
* (doc/failures/kalvin_tick-klu-device-order.md)
.option klu pivrel=1e-2

xdut vdd_pin 0 fref_pin vref_pin fptat_pin kalvin_tick_logic

* supply, 10 us ramp
vsupply vdd_src 0 pwl(0 0 10u {vdd})
rsupply vdd_src vdd_pin 1

* fREF, VREF and the counter's clock input
.include benches/node_side.inc

* half the rail, for crossings
vlevel level 0 {vdd / 2}

.control
set num_threads=1
save fptat_pin vdd_pin vsupply#branch level vref_src xdut.x xdut.cs2 xdut.phi1f xdut.phi2f
tran 10n 360u

* mean frequency over 40 periods from 180 us, when the loop is within 0.3 % of its final value
* at every corner and its tail (6 to 17 us) has died; the run is long enough for 40 periods at
* 225 kHz, below a slow part at 0 C
meas tran t_first when v(fptat_pin)=v(level) rise=1 from=180u
meas tran t_last when v(fptat_pin)=v(level) rise=41 from=180u
let fptat_khz = 40 / (t_last - t_first) / 1e3

* power over the same interval
let supply_power = -v(vdd_pin) * i(vsupply)
meas tran power_mean avg supply_power from=t_first to=t_last
let power_uw = power_mean * 1e6

* F-to-I: node X, its sampling step and the sampled voltage on CS2
meas tran vx_mean avg v(xdut.x) from=t_first to=t_last
let vref_value = v(vref_src)[0]
let vx_minus_vref_mv = (vx_mean - vref_value) * 1e3
meas tran vx_max max v(xdut.x) from=t_first to=t_last
meas tran vx_min min v(xdut.x) from=t_first to=t_last
let x_step_mv = (vx_max - vx_min) * 1e3
* read 20 ns before each phase ends, clear of the 9 ns gap between phases
meas tran phi1_end when v(xdut.phi1f)=v(level) fall=20 from=180u
meas tran phi2_end when v(xdut.phi2f)=v(level) fall=20 from=180u
let phi1_read = phi1_end - 20n
let phi2_read = phi2_end - 20n
meas tran vcs2_sampled find v(xdut.cs2) at=phi1_read
meas tran vcs2_residual find v(xdut.cs2) at=phi2_read
let ftoi_gain = (vcs2_sampled - vcs2_residual) / vref_value

print fptat_khz power_uw vx_minus_vref_mv x_step_mv ftoi_gain

* run time: ngspice gives elapsed seconds here, which are the CPU seconds of a run with a core
* of its own
rusage time
.endc
.end
