* ptat_gen start-up from a supply ramp
.include spice/sequencer_logic.spice

* KLU with a pivot threshold of 1e-2: at the default 1e-3 the runs at ff_hot had not
* finished after 5 minutes (doc/failures/ptat_start-klu-stall.md)
.option klu pivrel=1e-2

.csparam ramp = {ramp_us}
.csparam vsupply = {vdd}
.csparam fclk = {fref}

* supplies
Vdd VDD 0 PWL(0 0 {ramp_us*1u} {vdd})
Vload VDDL 0 PWL(0 0 {ramp_us*1u} {vdd})
Ehalf vhalf 0 VDDL 0 0.5
Bt tkelvin 0 V='temper+273.15'

* fREF from t = 0 at the rail, 5 ns edges, 1 kohm, through the reference clock generator
Vsquare square 0 PULSE(0 1 0 5n 5n {0.5/fref-5n} {1/fref})
Bfref fref_src 0 V = v(VDD) * v(square)
Rfref fref_src fref 1k
Xclk VDD 0 fref phi1r phi2r clkgen
Cw11 phi1r 0 20f
Cw12 phi2r 0 20f

* device under test
Xgen VDD 0 phi1r phi2r gate d1g d2g s2 cs1 vbp vbpc vbn iptat_cmp start hold
+ rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9
+ rqb1 rqb2 rqb3 rqb4 rqb5 rqb6 rqb7 rqb8 rqb9
+ rc1 rc2 rc3 rc4 rc5 rc6 rc7 rc8 rc9 ptat_gen
Xcore 0 gate d1 d2 s2 cs1 cs2 ptat_core
Vm1 d1g d1 0
Vm2 d2g d2 0
Vcs2 cs2 0 0

* rotation of the mirror units on the fREF phases, held while start is high: rotator9's
* logic view, as in the whole-loop benches, with its select lines' load
Xrot VDD 0 phi1r phi2r start
+ rq1 rq2 rq3 rq4 rq5 rq6 rq7 rq8 rq9
+ rqb1 rqb2 rqb3 rqb4 rqb5 rqb6 rqb7 rqb8 rqb9
+ rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9
+ rc1 rc2 rc3 rc4 rc5 rc6 rc7 rc8 rc9 rotator9_logic
cs_rb1 rb1 0 10f
cs_rb2 rb2 0 10f
cs_rb3 rb3 0 10f
cs_rb4 rb4 0 10f
cs_rb5 rb5 0 10f
cs_rb6 rb6 0 10f
cs_rb7 rb7 0 10f
cs_rb8 rb8 0 10f
cs_rb9 rb9 0 10f
cs_rc1 rc1 0 10f
cs_rc2 rc2 0 10f
cs_rc3 rc3 0 10f
cs_rc4 rc4 0 10f
cs_rc5 rc5 0 10f
cs_rc6 rc6 0 10f
cs_rc7 rc7 0 10f
cs_rc8 rc8 0 10f
cs_rc9 rc9 0 10f
cs_rqb1 rqb1 0 10f
cs_rqb2 rqb2 0 10f
cs_rqb3 rqb3 0 10f
cs_rqb4 rqb4 0 10f
cs_rqb5 rqb5 0 10f
cs_rqb6 rqb6 0 10f
cs_rqb7 rqb7 0 10f
cs_rqb8 rqb8 0 10f
cs_rqb9 rqb9 0 10f

* wire loads
Cw1 gate 0 5f
Cw2 d1 0 5f
Cw3 d2 0 5f
Cw4 s2 0 5f
Cw5 cs1 0 5f
Cw6 vbp 0 20f
Cw7 vbpc 0 20f
Cw8 vbn 0 20f
Cw9 iptat_cmp 0 20f
Cw10 start 0 20f
Chold hold 0 10f

* comparator input
XLc iptat_cmp iptat_cmp 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* consumers of the bias lines
XLp1 lp1 vbp VDDL VDDL sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XLp2 lcopy vbpc lp1 VDDL sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
Vlcopy lcopy 0 0.9
XLn1 lsink vbn 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XLn2 lsink lsink vhalf VDDL sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

.tran 5n {ramp_us*1u + 150u}

.control
set num_threads=1
save i(Vm1) v(s2) v(tkelvin)
run

* uniform grid, so that a running integral gives averages
linearize i(Vm1) v(s2) v(tkelvin)
let dt = time[1] - time[0]
let n = length(time)
let qi = integ(i(Vm1))
let qs = integ(v(s2))
let qt = integ(v(tkelvin))

* final values over the last 20 us
let k = floor(20e-6/dt + 0.5)
let final = (qi[n-1] - qi[n-1-k])/(k*dt)
let vs2 = (qs[n-1] - qs[n-1-k])/(k*dt)
let tk = (qt[n-1] - qt[n-1-k])/(k*dt)

* branch current averaged over one fREF period, stamped at the period's end
let m = floor(1/(fclk*dt) + 0.5)
let iavg = (qi[m,n-1] - qi[0,n-1-m])/(m*dt)
let tavg = time[m,n-1]

* last time outside the 1 % band, counted from VDD at 1.62 V
let t162 = ramp*1e-6*1.62/vsupply
let outside = abs(iavg/final - 1) gt 0.01
let tlast = vecmax(tavg*outside)
let start_us = (tlast - t162)*1e6
if final < 1e-9
  let start_us = 9999
end
if tlast > time[n-1-k]
  let start_us = 9999
end

let ut = 1.380649e-23*tk/1.602176634e-19
let eta = vs2/(ut*ln(8))
let iptat_na = final*1e9
print start_us eta iptat_na

* run time: ngspice gives elapsed seconds here, which are the CPU seconds of a run with a core
* of its own
rusage time
.endc
.end
