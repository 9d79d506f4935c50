* kalvin-tick line sensitivity: fPTAT at 1.62 V and at 1.98 V in one run, 27 C
* the top level with the sequencers' logic views (Makefile, build/bench/kalvin_tick_logic.spice)
.include build/bench/kalvin_tick_logic.spice
.include spice/sequencer_logic.spice

* KLU with a pivot threshold of 1e-2: at the default 1e-3 a change of device order alone in
* ptat_gen's netlist made the whole loop take 36 times the Newton iterations
* (doc/failures/kalvin_tick-klu-device-order.md)
.option klu pivrel=1e-2

xdut vdd_pin 0 fref_pin vref_pin fptat_pin kalvin_tick_logic

* 10 us ramp to 1.62 V, then a 20 us ramp to 1.98 V at 300 us. The loop is within 0.3 % of
* its final value 110 us after power-up and its tail falls with 6 to 17 us, so 1.62 V is
* measured from 180 us. The step to 1.98 V pulls fPTAT 2 % fast, back to 0.2 % in 60 us with
* about 22 us, so 1.98 V is measured from 100 us after the ramp ends.
vsupply vdd_src 0 pwl(0 0 10u 1.62 300u 1.62 320u 1.98)
rsupply vdd_src vdd_pin 1

* fREF, VREF and the counter's clock input
.include benches/node_side.inc

.control
set num_threads=1
save fptat_pin vdd_pin xdut.d1 xdut.d2 xdut.s2
tran 10n 535u

* mean frequency over 30 periods at each supply
meas tran low_first when v(fptat_pin)=0.81 rise=1 from=180u
meas tran low_last when v(fptat_pin)=0.81 rise=31 from=180u
meas tran high_first when v(fptat_pin)=0.99 rise=1 from=420u
meas tran high_last when v(fptat_pin)=0.99 rise=31 from=420u
let f_low = 30 / (low_last - low_first)
let f_high = 30 / (high_last - high_first)
* a low window that runs into the step voids the figures
if low_last > 300u
  let f_low = 0
end
let sensitivity_pct_per_v = abs(f_high - f_low) / ((f_high + f_low) / 2) / 0.36 * 100
let fptat_low_khz = f_low / 1e3
let fptat_high_khz = f_high / 1e3

* drain voltages of the core pair at both supplies
meas tran vd1_low avg v(xdut.d1) from=low_first to=low_last
meas tran vd2_low avg v(xdut.d2) from=low_first to=low_last
meas tran vs2_low avg v(xdut.s2) from=low_first to=low_last
meas tran vd1_high avg v(xdut.d1) from=high_first to=high_last
meas tran vd2_high avg v(xdut.d2) from=high_first to=high_last
meas tran vs2_high avg v(xdut.s2) from=high_first to=high_last
let vds_m1_low_mv = vd1_low * 1e3
let vds_m2_low_mv = (vd2_low - vs2_low) * 1e3
let vds_m1_high_mv = vd1_high * 1e3
let vds_m2_high_mv = (vd2_high - vs2_high) * 1e3

print sensitivity_pct_per_v fptat_low_khz fptat_high_khz vds_m1_low_mv vds_m2_low_mv vds_m1_high_mv vds_m2_high_mv

* run time: ngspice gives elapsed seconds here, which are the CPU seconds of a run with a core
* of its own
rusage time
.endc
.end
