* kalvin-tick settling from power-up: VDD ramp of {ramp_us} us, fPTAT and the slow nodes
.include spice/kalvin_tick.spice

xdut vdd_pin 0 fref_pin vref_pin fptat_pin kalvin_tick

* supply ramp
vsupply vdd_src 0 pwl(0 0 {ramp_us * 1u} {vdd})
rsupply vdd_src vdd_pin 1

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

.tran 10n {ramp_us * 1u + 420u}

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
