* ptat_core: CS1 and CS2 node capacitance and their ratio, wiring included
xdut1 0 gate1 d1a d2a s2a cs1a cs2a ptat_core
xdut2 0 gate2 d1b d2b s2b cs1b cs2b ptat_core

* every other port held at ground, so coupling to it counts as load
vgate1 gate1 0 0
vd1a d1a 0 0
vd2a d2a 0 0
vs2a s2a 0 0
vcs2a cs2a 0 0
vcs1a cs1a 0 dc 0 ac 1

vgate2 gate2 0 0
vd1b d1b 0 0
vd2b d2b 0 0
vs2b s2b 0 0
vcs1b cs1b 0 0
vcs2b cs2b 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 100k 100k

let cs1 = abs(imag(i(vcs1a))) / (2 * pi * 1e5)
let cs2 = abs(imag(i(vcs2b))) / (2 * pi * 1e5)
let cs1_pf = cs1 * 1e12
let cs2_pf = cs2 * 1e12
let cs_ratio = cs1 / cs2

* the drawn ratio is 14:6 units
let cs_ratio_error_pct = abs(cs_ratio / (14 / 6) - 1) * 100

print cs1_pf cs2_pf cs_ratio cs_ratio_error_pct

* run time: ngspice gives elapsed seconds here, which are the CPU seconds of a run with a core
* of its own
rusage time
.endc
.end
