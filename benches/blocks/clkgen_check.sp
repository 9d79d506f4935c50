clkgen check: non-overlap and supply current at 1 MHz and 3 MHz

* one clock generator per frequency, each on its own supply
vdd1 vdd1 0 {vdd}
vdd3 vdd3 0 {vdd}

* clock through 1 kohm with 5 ns edges
vck1 ck1s 0 pulse(0 {vdd} 250n 5n 5n 495n 1u)
rck1 ck1s ck1 1k
vck3 ck3s 0 pulse(0 {vdd} 83n 5n 5n 161.7n 333.3n)
rck3 ck3s ck3 1k

xg1 vdd1 0 ck1 p11 p21 clkgen
xg3 vdd3 0 ck3 p13 p23 clkgen

* load on each phase: two switch gates and 20 fF of wire
xs11 a11 p11 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xs12 a11 p11 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xs13 a21 p21 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xs14 a21 p21 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xs31 a13 p13 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xs32 a13 p13 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xs33 a23 p23 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xs34 a23 p23 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
ra11 a11 0 1k
ra21 a21 0 1k
ra13 a13 0 1k
ra23 a23 0 1k
cw11 p11 0 20f
cw21 p21 0 20f
cw13 p13 0 20f
cw23 p23 0 20f
cw1 ck1 0 20f
cw3 ck3 0 20f

* probes
bprobe_v probe_v 0 v = {vdd}

.control
set num_threads=1
save v(probe_v)
op
set vddc = $&v(probe_v)
let x = 0.1*$vddc
set vlo = $&x
save v(p11) v(p21) v(p13) v(p23) i(vdd1) i(vdd3)
tran 0.05n 4u

* non-overlap: both phases below 10 % of VDD, third cycle of each clock
meas tran f11 when v(p11)=$vlo fall=2
meas tran r21 when v(p21)=$vlo rise=1 from=$&f11
meas tran f21 when v(p21)=$vlo fall=1 from=$&r21
meas tran r11 when v(p11)=$vlo rise=1 from=$&f21
meas tran f13 when v(p13)=$vlo fall=6
meas tran r23 when v(p23)=$vlo rise=1 from=$&f13
meas tran f23 when v(p23)=$vlo fall=1 from=$&r23
meas tran r13 when v(p13)=$vlo rise=1 from=$&f23
meas tran i1 avg i(vdd1) from=1u to=4u
meas tran i3 avg i(vdd3) from=1u to=4u
let nonoverlap12_1mhz_ns = (r21 - f11)*1e9
let nonoverlap21_1mhz_ns = (r11 - f21)*1e9
let supply_1mhz_na = -i1*1e9
let nonoverlap12_3mhz_ns = (r23 - f13)*1e9
let nonoverlap21_3mhz_ns = (r13 - f23)*1e9
let supply_3mhz_na = -i3*1e9
let power_1mhz_uw = -i1*$vddc*1e6
echo "nonoverlap12_1mhz_ns = $&nonoverlap12_1mhz_ns"
echo "nonoverlap21_1mhz_ns = $&nonoverlap21_1mhz_ns"
echo "supply_1mhz_na = $&supply_1mhz_na"
echo "power_1mhz_uw = $&power_1mhz_uw"
echo "nonoverlap12_3mhz_ns = $&nonoverlap12_3mhz_ns"
echo "nonoverlap21_3mhz_ns = $&nonoverlap21_3mhz_ns"
echo "supply_3mhz_na = $&supply_3mhz_na"
.endc

.end
