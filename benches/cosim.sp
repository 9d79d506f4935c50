* kalvin-tick whole circuit with tick_counter (N = 64) through d_cosim, from power-up
* the top level with the sequencers' logic views (Makefile, build/bench/kalvin_tick_logic.spice)
.include build/bench/kalvin_tick_logic.spice
.include spice/sequencer_logic.spice

* KLU with a pivot threshold of 1e-2: at the default 1e-3 a change of device order alone in
* ptat_gen's netlist made the whole loop take 36 times the Newton iterations
* (doc/failures/kalvin_tick-klu-device-order.md)
.option klu pivrel=1e-2

xdut vdd_pin 0 fref_pin vref_pin fptat_pin kalvin_tick_logic

* supply, 10 us ramp; rst_n is released when VDD reaches 1.62 V
vsupply vdd_src 0 pwl(0 0 10u {vdd})
rsupply vdd_src vdd_pin 1
vreset reset_src 0 pwl(0 0 {10u * 1.62 / vdd} 0 {10u * 1.62 / vdd + 5n} {vdd})

* fREF, VREF and the counter's clock input
.include benches/node_side.inc

* counter: the node's clock, reset and test-mode inputs, and FPTAT, at half the rail
vtm tm_src 0 0
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
abridge [fref_pin reset_src fptat_pin tm_src] [clk_ref rst_n fptat tm] to_logic
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tick_cosim.vvp"]
acounter [clk_ref rst_n fptat tm]
+ [count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 valid lock]
+ counter

.control
set num_threads=1
save fptat_pin vdd_pin
* 400 us: five complete windows of 64 clk_ref cycles after reset at every corner, of which the
* first ones fall before the loop settles and the last ones after lock is raised
tran 10n 400u
eprvcd clk_ref fptat rst_n count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 valid lock > cosim.vcd

* run time: ngspice gives elapsed seconds here, which are the CPU seconds of a run with a core
* of its own
rusage time
.endc
.end
