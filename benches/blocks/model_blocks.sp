* kalvin-tick blocks for the model: operating points of the rotation states
* Included by scripts/model_blocks.py, which adds the kit, the leaves, the temperature,
* the supply and the switch settings of each state, and reads the currents below.

* supplies: ftoi on its own source, so that its supply current can be told from the rest
vdd vdd 0 {vdd}
vftoi vdd_ftoi 0 {vdd}
vrefs vrefb 0 {vref}
rref vrefb vref 10k

* clocks stopped: each clock generator holds its phases in the state of a low input
vfref fref 0 0
xclkref vdd 0 fref phi1r phi2r clkgen
vfp fptat 0 0
xclkptat vdd 0 fptat phi1f phi2f clkgen_ptat

* blocks as wired in kalvin_tick, with ammeters on the core branches and on the copy
xgen vdd 0 phi1r phi2r gate d1g d2g s2 cs1 vbp vbpc vbn iptat_gen start hold
+ rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9
+ rqb1 rqb2 rqb3 rqb4 rqb5 rqb6 rqb7 rqb8 rqb9
+ rc1 rc2 rc3 rc4 rc5 rc6 rc7 rc8 rc9 ptat_gen
xcore 0 gate d1 d2 s2 cs1 cs2 ptat_core
vm1 d1g d1 0
vm2 d2g d2 0
vmc iptat_gen iptat_cmp 0
xota vdd 0 vref x gate_f vbp vbpc ota
xftoi vdd_ftoi 0 phi1f phi2f vref vbp vbpc hold gate_f x cs2 iout_cmp
+ fq1 fq2 fq3 fq4 fq5 fqb1 fqb2 fqb3 fqb4 fqb5 ftoi
xcmp vdd 0 iptat_cmp vout hold tq tqb comparator

* comparator output and the ftoi copy held at the lock level of VOUT
vvout vout 0 {vout}
vicopy iout_cmp 0 {vout}

* The switched capacitors as their mean currents: CS1 as the conductance fREF*CS1 at M2's
* source, CS2 as the conductance fPTAT*CS2 at X, which the OTA holds at VREF and its offset,
* at the fPTAT expected at the temperature.
.param cs1val = {14*sw_cap_mim_ca*(7+sw_cap_mim_dw*1e6)**2}
.param cs2val = {6*sw_cap_mim_ca*(7+sw_cap_mim_dw*1e6)**2}
.param vout = 0.7
.param fptat_27c = 280e3
gcs1 s2 0 s2 0 {fref*cs1val}
vmx x xs 0
bcs2 xs 0 i = {fptat_27c*cs2val}*(temper + 273.15)/300.15*v(xs)
.nodeset v(s2)=0.06 v(start)=0 v(hold)=0

* Select lines of the three sequencers for state s = v(state), swept 0 to 8 by the script.
* Ring (rotator9): q(j) is high for the four units after the copy unit s. Unit j is on
* the M1 side while q(j) is high, the copy while q(j) is low and q(j+1) high, and on the M2
* side otherwise; its low-active switches take qb(j), b(j) = nand(qb(j), qb(j+1)) and
* c(j) = nand(qb(j), q(j+1)). ftoi (rotator5): unit s mod 5 is the copy. Toggle: q is s mod 2.
vstate state 0 0
.func wrap(x, n) {x - n*floor(x/n + 1e-6)}
.func ring(j) {wrap(j - v(state) - 1, 9) < 3.5 ? 1 : 0}
brqb1 rqb1 0 v = v(vdd)*(1 - ring(1))
brqb2 rqb2 0 v = v(vdd)*(1 - ring(2))
brqb3 rqb3 0 v = v(vdd)*(1 - ring(3))
brqb4 rqb4 0 v = v(vdd)*(1 - ring(4))
brqb5 rqb5 0 v = v(vdd)*(1 - ring(5))
brqb6 rqb6 0 v = v(vdd)*(1 - ring(6))
brqb7 rqb7 0 v = v(vdd)*(1 - ring(7))
brqb8 rqb8 0 v = v(vdd)*(1 - ring(8))
brqb9 rqb9 0 v = v(vdd)*(1 - ring(9))
brb1 rb1 0 v = v(vdd)*(1 - (1 - ring(1))*(1 - ring(2)))
brb2 rb2 0 v = v(vdd)*(1 - (1 - ring(2))*(1 - ring(3)))
brb3 rb3 0 v = v(vdd)*(1 - (1 - ring(3))*(1 - ring(4)))
brb4 rb4 0 v = v(vdd)*(1 - (1 - ring(4))*(1 - ring(5)))
brb5 rb5 0 v = v(vdd)*(1 - (1 - ring(5))*(1 - ring(6)))
brb6 rb6 0 v = v(vdd)*(1 - (1 - ring(6))*(1 - ring(7)))
brb7 rb7 0 v = v(vdd)*(1 - (1 - ring(7))*(1 - ring(8)))
brb8 rb8 0 v = v(vdd)*(1 - (1 - ring(8))*(1 - ring(9)))
brb9 rb9 0 v = v(vdd)*(1 - (1 - ring(9))*(1 - ring(1)))
brc1 rc1 0 v = v(vdd)*(1 - (1 - ring(1))*ring(2))
brc2 rc2 0 v = v(vdd)*(1 - (1 - ring(2))*ring(3))
brc3 rc3 0 v = v(vdd)*(1 - (1 - ring(3))*ring(4))
brc4 rc4 0 v = v(vdd)*(1 - (1 - ring(4))*ring(5))
brc5 rc5 0 v = v(vdd)*(1 - (1 - ring(5))*ring(6))
brc6 rc6 0 v = v(vdd)*(1 - (1 - ring(6))*ring(7))
brc7 rc7 0 v = v(vdd)*(1 - (1 - ring(7))*ring(8))
brc8 rc8 0 v = v(vdd)*(1 - (1 - ring(8))*ring(9))
brc9 rc9 0 v = v(vdd)*(1 - (1 - ring(9))*ring(1))
bfq1 fq1 0 v = v(vdd)*(abs(wrap(v(state), 5) - 0) < 0.5 ? 1 : 0)
bfq2 fq2 0 v = v(vdd)*(abs(wrap(v(state), 5) - 1) < 0.5 ? 1 : 0)
bfq3 fq3 0 v = v(vdd)*(abs(wrap(v(state), 5) - 2) < 0.5 ? 1 : 0)
bfq4 fq4 0 v = v(vdd)*(abs(wrap(v(state), 5) - 3) < 0.5 ? 1 : 0)
bfq5 fq5 0 v = v(vdd)*(abs(wrap(v(state), 5) - 4) < 0.5 ? 1 : 0)
bfqb1 fqb1 0 v = v(vdd)*(abs(wrap(v(state), 5) - 0) < 0.5 ? 0 : 1)
bfqb2 fqb2 0 v = v(vdd)*(abs(wrap(v(state), 5) - 1) < 0.5 ? 0 : 1)
bfqb3 fqb3 0 v = v(vdd)*(abs(wrap(v(state), 5) - 2) < 0.5 ? 0 : 1)
bfqb4 fqb4 0 v = v(vdd)*(abs(wrap(v(state), 5) - 3) < 0.5 ? 0 : 1)
bfqb5 fqb5 0 v = v(vdd)*(abs(wrap(v(state), 5) - 4) < 0.5 ? 0 : 1)
btq tq 0 v = v(vdd)*wrap(v(state), 2)
btqb tqb 0 v = v(vdd)*(1 - wrap(v(state), 2))

* temperature, for the table
btemp temp 0 v = temper
