* kalvin-tick supply injection: mean fPTAT with and without a 100 mV, 4.7 MHz square wave on VDD through 50 ohm
.include spice/kalvin_tick.spice
.param injection=0

xdut vdd_pin 0 fref_pin vref_pin fptat_pin kalvin_tick

* supply with a 10 us ramp; the square wave (1 ns edges) joins at 300 us through 50 ohm
vsupply vdd_src 0 pwl(0 0 10u {vdd})
vinject vdd_src vdd_mid pulse(0 {-injection} 300u 1n 1n 105.4n 212.77n)
rinject vdd_mid vdd_pin 50

* fREF: 1 MHz at the rail, 5 ns edges, 1 kohm
vsquare square 0 pulse(0 1 0.5u 5n 5n 495n 1u)
bfref fref_src 0 v = v(vdd_src) * v(square)
rfref fref_src fref_pin 1k

* VREF through 10 kohm
vvref vref_src 0 {vref}
rvref vref_src vref_pin 10k

* counter clock input and wiring
xload_p load_out fptat_pin vdd_pin vdd_pin sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xload_n load_out fptat_pin 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
cload fptat_pin 0 20f

* half the rail, for crossings
vlevel level 0 {vdd / 2}

.control
set num_threads=1
save fptat_pin load_out level

* clean run
tran 10n 520u
meas tran clean_first when v(fptat_pin)=v(level) rise=1 from=350u
meas tran clean_last when v(fptat_pin)=v(level) rise=41 from=350u
let f_clean = 40 / (clean_last - clean_first)
* vectors of this run's plot are gone after the next run, so keep the figure in a variable
set clean_hz = "$&f_clean"

* injected run, same start
alterparam injection=0.1
reset
tran 10n 520u
meas tran dirty_first when v(fptat_pin)=v(level) rise=1 from=350u
meas tran dirty_last when v(fptat_pin)=v(level) rise=41 from=350u
meas tran dirty_load_first when v(load_out)=v(level) fall=1 from=350u
meas tran dirty_load_last when v(load_out)=v(level) fall=41 from=350u
let f_dirty = 40 / (dirty_last - dirty_first)
let f_clean = $clean_hz

let shift_pct = abs(f_dirty - f_clean) / f_clean * 100
let fptat_clean_khz = f_clean / 1e3
let fptat_injected_khz = f_dirty / 1e3
* edges behind the counter's clock input over the same 40 periods (case of a double edge)
let load_span_ratio = (dirty_load_last - dirty_load_first) / (dirty_last - dirty_first)
print shift_pct fptat_clean_khz fptat_injected_khz load_span_ratio
.endc
.end
