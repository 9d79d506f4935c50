* kalvin-tick settling from power-up: VDD ramp of {ramp_us} us, fPTAT and the slow nodes
* the top level with the sequencers' logic views (Makefile, build/bench/kalvin_tick_logic.spice)
.include build/bench/kalvin_tick_logic.spice
.include spice/sequencer_logic.spice

* KLU with a pivot threshold of 1e-1: at 1e-2 the run at tt with the 100 us ramp had not
* finished after 20 minutes (doc/failures/kalvin_tick-klu-device-order.md)
.option klu pivrel=1e-1

xdut vdd_pin 0 fref_pin vref_pin fptat_pin kalvin_tick_logic

* supply ramp
vsupply vdd_src 0 pwl(0 0 {ramp_us * 1u} {vdd})
rsupply vdd_src vdd_pin 1

* fREF, VREF and the counter's clock input
.include benches/node_side.inc

* run to 310 us after VDD reaches 1.62 V: the trace's last point at 300 us, and the 20 periods
* of the final value (78 us at ss_cold's 256 kHz, 90 us at 222 kHz) from about 220 us; a run
* still outside the band within those periods is refused by settle_check as too short, so a
* settling later than about 220 us fails here rather than passing
.tran 10n {ramp_us * 1u * 1.62 / vdd + 310u}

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

* run time: ngspice gives elapsed seconds here, which are the CPU seconds of a run with a core
* of its own
rusage time
.endc
.end
