* whole loop at one temperature for the agreement bench: mean fPTAT after settling
* Inlined by scripts/agreement.py after the kit, the leaves and the temperature.
.include build/bench/kalvin_tick_logic.spice
.include spice/sequencer_logic.spice
* KLU with a pivot threshold of 1e-2, as in the whole-loop decks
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
save fptat_pin level
tran 10n 285u

* 24 periods from 180 us: the settle bench reaches 0.3 % by 125 us at every corner, and the
* tail's time constant is about 17 us; at 240 kHz the periods end at 280 us
meas tran t_first when v(fptat_pin)=v(level) rise=1 from=180u
meas tran t_last when v(fptat_pin)=v(level) rise=25 from=180u
let fptat_khz = 24 / (t_last - t_first) / 1e3
echo "loop_fptat_khz = $&fptat_khz"
rusage time
.endc
