* kalvin-tick settling from power-up with the hold presets disabled (bench-only copy of the top level)
.include build/bench/kalvin_tick_no_presets.spice
.include spice/sequencer_logic.spice

xdut vdd_pin 0 fref_pin vref_pin fptat_pin kalvin_tick_no_presets

* supply ramp
vsupply vdd_src 0 pwl(0 0 {ramp_us * 1u} {vdd})
rsupply vdd_src vdd_pin 1

* fREF, VREF and the counter's clock input
.include benches/node_side.inc

* without the presets the slow nodes slew for several hundred microseconds
.tran 10n {ramp_us * 1u + 900u}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save fptat_pin vdd_src xdut.x xdut.gate_f xdut.vout
run
let fptat = v(fptat_pin)
let supply = v(vdd_src)
let vx = v(xdut.x)
let gate_f = v(xdut.gate_f)
let vout = v(xdut.vout)
wrdata settle.txt fptat supply vx gate_f vout
.endc
.end
