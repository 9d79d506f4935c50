* ptat_gen and ptat_core operating point after power-up
.include spice/sequencer_logic.spice

* supplies
Vdd VDD 0 PWL(0 0 2u {vdd})
Vload VDDL 0 PWL(0 0 2u {vdd})
Ehalf vhalf 0 VDDL 0 0.5
Bt tkelvin 0 V='temper+273.15'

* switch clocks, 20 ns non-overlap
Vphi1 phi1s 0 PULSE(0 {vdd} 0 5n 5n {0.5/fref-30n} {1/fref})
Vphi2 phi2s 0 PULSE(0 {vdd} {0.5/fref} 5n 5n {0.5/fref-30n} {1/fref})
Rphi1 phi1s phi1r 1k
Rphi2 phi2s phi2r 1k

* device under test, core branch currents through Vm1 and Vm2
Xgen VDD 0 phi1r phi2r gate d1g d2g s2 cs1 vbp vbpc vbn iptat_cmp start hold
+ rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9
+ rqb1 rqb2 rqb3 rqb4 rqb5 rqb6 rqb7 rqb8 rqb9
+ rc1 rc2 rc3 rc4 rc5 rc6 rc7 rc8 rc9 ptat_gen

* rotation of the mirror units, one state a switch cycle: rotator9's logic view, as in
* the whole-loop benches, with its select lines' load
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

Xcore 0 gate d1 d2 s2 cs1 cs2 ptat_core
Vm1 d1g d1 0
Vm2 d2g d2 0
Vcs2 cs2 0 0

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

* bias line consumers
XLp1 lp1 vbp VDDL VDDL sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XLp2 lcopy vbpc lp1 VDDL sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
Vlcopy lcopy 0 0.9
XLn1 lsink vbn 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XLn2 lsink lsink vhalf VDDL sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

.control
set num_threads=1
save i(Vm1) i(Vdd) v(VDD) v(s2) v(gate) v(vbp) v(vbpc) v(vbn) v(d1) v(d2) v(xgen.p1) v(xgen.p2) v(xgen.ncas) v(tkelvin)
+ v(xgen.nb) v(xgen.p6) v(xgen.p9) v(iptat_cmp)
tran 5n 160u 0 20n

* averages over the last 20 us
meas tran iptat avg i(Vm1) from=140u to=160u
meas tran vs2 avg v(s2) from=140u to=160u
meas tran tk avg v(tkelvin) from=140u to=160u
meas tran vdd_avg avg v(VDD) from=140u to=160u
meas tran vbp_avg avg v(vbp) from=140u to=160u
meas tran vbpc_avg avg v(vbpc) from=140u to=160u
meas tran vbn_avg avg v(vbn) from=140u to=160u
meas tran vgate avg v(gate) from=140u to=160u
meas tran vncas avg v(xgen.ncas) from=140u to=160u
meas tran vd1 avg v(d1) from=140u to=160u
meas tran vd2 avg v(d2) from=140u to=160u
meas tran vp1 avg v(xgen.p1) from=140u to=160u
meas tran vp2 avg v(xgen.p2) from=140u to=160u
meas tran idd avg i(Vdd) from=140u to=160u
meas tran vnb avg v(xgen.nb) from=140u to=160u
meas tran vp6 avg v(xgen.p6) from=140u to=160u
meas tran vp9 avg v(xgen.p9) from=140u to=160u
meas tran vcmp avg v(iptat_cmp) from=140u to=160u

* figures; node vectors keep their names, so the lines get a suffix
let ut = 1.380649e-23*tk/1.602176634e-19
let iptat_na = iptat*1e9
let dv_mv = vs2*1e3
let eta = vs2/(ut*ln(8))
let vbp_v = vbp_avg
let vbpc_v = vbpc_avg
let vbn_v = vbn_avg
let pu_vsd_m1 = vdd_avg - vp1
let pu_vsd_m2 = vdd_avg - vp2
let vds_m1 = vd1
let vds_m2 = vd2 - vs2
let idd_na = -idd*1e9

* drain-source voltage of each saturated device that is not a diode, in mV
let vds_mq1 = vp1 - vgate
let vds_mq2 = vp2 - vbp_avg
let vds_mn1 = vgate - vd1
let vds_mn2 = vbp_avg - vd2
let vds_mb3 = vdd_avg - vncas
let vds_mb6 = vdd_avg - vp6
let vds_mb7 = vp6 - vbn_avg
let vds_mb9 = vdd_avg - vp9
let vds_mb10 = vp9 - vcmp
let vds_all = vector(13)
let vds_all[0] = pu_vsd_m1
let vds_all[1] = pu_vsd_m2
let vds_all[2] = vds_m2
let vds_all[3] = vds_mq1
let vds_all[4] = vds_mq2
let vds_all[5] = vds_mn1
let vds_all[6] = vds_mn2
let vds_all[7] = vds_mb3
let vds_all[8] = vds_mb6
let vds_all[9] = vds_mb9
let vds_all[10] = vds_mb10
let vds_all[11] = vds_mb7
let vds_all[12] = vds_m1
let headroom_mv = vecmin(vds_all)*1e3

let power_uw = -idd*vdd_avg*1e6
print iptat_na dv_mv eta vbp_v vbpc_v vbn_v vgate vncas pu_vsd_m1 pu_vsd_m2 vds_m1 vds_m2 idd_na power_uw
print vds_mq1 vds_mq2 vds_mn1 vds_mn2 vds_mb3 vds_mb6 vds_mb7 vds_mb9 vds_mb10 headroom_mv
.endc
.end
