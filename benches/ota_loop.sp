ota loop: loop gain of the OTA and follower at the corner's fPTAT

* supplies and reference
vdd vdda 0 {vdd}
vbench vddb 0 {vdd}
vrefs vrefb 0 {vref}
rref vrefb vref 1k

* bias copy of IU = IPTAT/4, PTAT
bbias vbp 0 i = 22.5n*(temper+273.15)/300.15
xpb bm vbp vddb vddb sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xpbc vbp vbpc bm vddb sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
bcasc vbpc 0 i = 22.5n*(temper+273.15)/300.15
xpcd vbpc vbpc vddb vddb sky130_fd_pr__pfet_01v8_lvt L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* CS2 held on x (phi1f high), hold low
vphi1 phi1f 0 {vdd}
vphi2 phi2f 0 0
vhold hold 0 0

* blocks, loop broken at the OTA's inverting input
xota vdda 0 vref inn gate_f vbp vbpc ota
xftoi vdda 0 phi1f phi2f vref vbp vbpc hold gate_f x cs2 iout_cmp
+ sel1 sel2 sel3 sel4 sel5 selb1 selb2 selb3 selb4 selb5 ftoi

* copy rotation held in its first state (unit 1 on the copy), as start leaves it
vsel1 sel1 0 {vdd}
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 0
vselb1 selb1 0 0
vselb2 selb2 0 {vdd}
vselb3 selb3 0 {vdd}
vselb4 selb4 0 {vdd}
vselb5 selb5 0 {vdd}

lbreak x inn 1e9
cbreak inn drive 1
vdrive drive 0 dc 0 ac 1

* CS2, seven unit capacitors as in ptat_core
xcs1 cs2 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcs2 cs2 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcs3 cs2 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcs4 cs2 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcs5 cs2 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcs6 cs2 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcs7 cs2 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1

* CS2 at this corner, from the kit's MIM parameters, as in its capacitor model
.param cs2val = {7*sw_cap_mim_ca*(7+sw_cap_mim_dw*1e6)**2}

* Bench stand-in for the switched CS2: its mean load is a resistor 1/(fPTAT*CS2)
* from x to VSS. The value is set in .control from the temperature.
rload x 0 5meg

* comparator input stand-in and wire loads
viout iout_cmp 0 {vdd/2}
cw1 gate_f 0 20f
cw2 x 0 20f
cw3 cs2 0 20f
cw4 iout_cmp 0 20f

* probes
bprobe_t probe_t 0 v = temper
bprobe_c probe_c 0 v = {cs2val*1e12}

.control
set num_threads=1
save v(probe_t) v(probe_c)
op

* switched-load stand-in at fPTAT of this temperature
let fp = 280e3*(v(probe_t)+273.15)/300.15
let rv = 1/(fp*v(probe_c)*1e-12)
alter rload = $&rv
set fpv = $&fp

* loop gain seen at the break
save v(x) v(inn)
ac dec 40 10 10meg
let loop = -v(x)/v(inn)
let loop_db = db(loop)
let loop_ph = cph(loop)*180/pi

* A failed measurement keeps its old value, so both start impossible.
let ugf = -1
let ph_ugf = -1000
meas ac ugf when loop_db=0 fall=1
meas ac ph_ugf find loop_ph at=ugf
let phase_margin_deg = 180 + ph_ugf
let ugf_khz = ugf/1e3
if ugf < 0
  let phase_margin_deg = -999
  let ugf_khz = -999
end
if ph_ugf < -900
  let phase_margin_deg = -999
end
let dc_gain_db = loop_db[0]

* figures
let fptat_khz = $fpv/1e3
echo "fptat_khz = $&fptat_khz"
echo "loop_dc_gain_db = $&dc_gain_db"
echo "ugf_khz = $&ugf_khz"
echo "phase_margin_deg = $&phase_margin_deg"

* run time: ngspice gives elapsed seconds here, which are the CPU seconds of a run with a core
* of its own
rusage time
.endc
.end
