* kalvin-tick supply injection with the rail filter bypassed (bench-only copy of the top level)
.include build/bench/kalvin_tick_unfiltered.spice
.include spice/sequencer_logic.spice
.param injection=0

xdut vdd_pin 0 fref_pin vref_pin fptat_pin kalvin_tick_unfiltered

* supply with a 10 us ramp; the square wave (1 ns edges) joins at 300 us through 50 ohm
vsupply vdd_src 0 pwl(0 0 10u {vdd})
vinject vdd_src vdd_mid pulse(0 {-injection} 300u 1n 1n 105.4n 212.77n)
rinject vdd_mid vdd_pin 50

* fREF, VREF and the counter's clock input
.include benches/node_side.inc

vlevel level 0 {vdd / 2}

.control
set num_threads=1
save fptat_pin level xdut.s2 xdut.iptat_cmp

tran 10n 560u
meas tran clean_first when v(fptat_pin)=v(level) rise=1 from=350u
meas tran clean_last when v(fptat_pin)=v(level) rise=41 from=350u
meas tran s2_clean avg v(xdut.s2) from=350u to=550u
let f_clean = 40 / (clean_last - clean_first)
set clean_hz = "$&f_clean"
set s2c = "$&s2_clean"

alterparam injection=0.1
reset
tran 10n 560u
meas tran dirty_first when v(fptat_pin)=v(level) rise=1 from=350u
meas tran dirty_last when v(fptat_pin)=v(level) rise=41 from=350u
meas tran s2_dirty avg v(xdut.s2) from=350u to=550u
let f_dirty = 40 / (dirty_last - dirty_first)
let f_clean = $clean_hz
let unfiltered_shift_pct = (f_dirty - f_clean) / f_clean * 100
let s2_shift_pct = (s2_dirty / $s2c - 1) * 100
let fptat_clean_khz = f_clean / 1e3
let fptat_injected_khz = f_dirty / 1e3
print unfiltered_shift_pct s2_shift_pct fptat_clean_khz fptat_injected_khz
.endc
.end
