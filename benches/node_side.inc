* What the sensor node gives kalvin_tick: fREF, VREF and the counter's clock input on FPTAT.
* The deck supplies vdd_src (the supply before its 1 ohm) and vdd_pin.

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
