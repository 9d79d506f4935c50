ftoi gain: ota and ftoi clocked at the corner's fPTAT
.include spice/sequencer_logic.spice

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

* switch clock; period and levels set in .control
vphi1 p1b 0 pulse(0 1 1u 5n 5n 1u 4u)
vphi2 p2b 0 pulse(0 1 3u 5n 5n 1u 4u)
rphi1 p1b phi1f 1k
rphi2 p2b phi2f 1k
vhold hold 0 0

* blocks
xota vdda 0 vref x gate_f vbp vbpc ota
xftoi vdda 0 phi1f phi2f vref vbp vbpc hold gate_f x cs2 iout_cmp
+ sel1 sel2 sel3 sel4 sel5 selb1 selb2 selb3 selb4 selb5 ftoi

* copy rotation on the bench clock, one state a period: rotator5's logic view, as in the
* whole-loop benches, with its select lines' load
vstart start 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 0)
xrot vddb 0 phi1f phi2f start sel1 sel2 sel3 sel4 sel5 selb1 selb2 selb3 selb4 selb5
+ rotator5_logic
cs_sel1 sel1 0 10f
cs_sel2 sel2 0 10f
cs_sel3 sel3 0 10f
cs_sel4 sel4 0 10f
cs_sel5 sel5 0 10f
cs_selb1 selb1 0 10f
cs_selb2 selb2 0 10f
cs_selb3 selb3 0 10f
cs_selb4 selb4 0 10f
cs_selb5 selb5 0 10f



* CS2 stand-in, seven unit capacitors as in ptat_core
xcs1 cs2 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcs2 cs2 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcs3 cs2 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcs4 cs2 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcs5 cs2 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcs6 cs2 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcs7 cs2 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1

* CS2 at this corner, from the kit's MIM parameters, as in its capacitor model
.param cs2val = {7*sw_cap_mim_ca*(7+sw_cap_mim_dw*1e6)**2}

* comparator input stand-in and wire loads
viout iout_cmp 0 {vdd/2}
cw1 gate_f 0 20f
cw2 x 0 20f
cw3 cs2 0 20f
cw4 iout_cmp 0 20f

* Draws the mean switched load during the operating point, so that the
* transient starts at lock, and fades out over the first microsecond.
bstart x 0 i = 280e3*(temper+273.15)/300.15*cs2val*vref*max(0, 1 - time/1u)

* probes
bprobe_t probe_t 0 v = temper
bprobe_v probe_v 0 v = {vdd}
bprobe_c probe_c 0 v = {cs2val*1e12}
bprobe_r probe_r 0 v = {vref}

.control
set num_threads=1
save v(probe_t) v(probe_v) v(probe_c) v(probe_r)
op

* clock at fPTAT of this temperature, 40 ns gaps
let fp = 280e3*(v(probe_t)+273.15)/300.15
let per = 1/fp
let gap = 40n
let pw = per/2 - 2*gap - 5n
let d1 = gap
let d2 = per/2 + gap
let vh = v(probe_v)
alter @vphi1[pulse] = [ 0 $&vh $&d1 5n 5n $&pw $&per ]
alter @vphi2[pulse] = [ 0 $&vh $&d2 5n 5n $&pw $&per ]

* settle 12 periods, average over the next 8
let t1 = 12*per
let t2 = 20*per
let tstop = t2 + 0.1u
let tmax = per/50
let tb = 16*per + d1 - 10n
let ta = 16*per + d1 + 150n
set fpv = $&fp
set vhv = $&vh
set cs2v = $&v(probe_c)
set vrv = $&v(probe_r)
set t1v = $&t1
set t2v = $&t2
set tbv = $&tb
set tav = $&ta

save v(x) v(vref) v(gate_f) v(xota.tail) v(xota.nd) i(vdd) i(viout) v(vdda)
+ v(xftoi.pg) v(xftoi.pm) v(xftoi.om) v(iout_cmp)
+ @m.xftoi.xmf1.msky130_fd_pr__nfet_03v3_nvt[id] @m.xftoi.xmf2.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xftoi.xmf3.msky130_fd_pr__nfet_03v3_nvt[id] @m.xftoi.xmf4.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xftoi.xmf5.msky130_fd_pr__nfet_03v3_nvt[id] @m.xftoi.xmf6.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xftoi.xmf7.msky130_fd_pr__nfet_03v3_nvt[id] @m.xftoi.xmf8.msky130_fd_pr__nfet_03v3_nvt[id]
tran $&tmax $&tstop 0 $&tmax

* Mf drain current, eight units
let idf = @m.xftoi.xmf1.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xftoi.xmf2.msky130_fd_pr__nfet_03v3_nvt[id]
+ + @m.xftoi.xmf3.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xftoi.xmf4.msky130_fd_pr__nfet_03v3_nvt[id]
+ + @m.xftoi.xmf5.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xftoi.xmf6.msky130_fd_pr__nfet_03v3_nvt[id]
+ + @m.xftoi.xmf7.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xftoi.xmf8.msky130_fd_pr__nfet_03v3_nvt[id]
let vdiff = v(x) - v(vref)
let vsd_out = v(xota.tail) - v(gate_f)
let vsd_diode = v(xota.tail) - v(xota.nd)

* saturated devices of the follower branch and the IOUT/4 copy
let vds_mf = v(xftoi.pg) - v(x)
let vsd_mmc = v(xftoi.pm) - v(xftoi.pg)
let vsd_mm = v(vdda) - v(xftoi.pm)
let vsd_moc = v(xftoi.om) - v(iout_cmp)
let vsd_mo = v(vdda) - v(xftoi.om)

* A failed measurement keeps its old value, and an average over a window
* that the run never reached reads 0, so every figure is checked below.
let vdiff_avg = 1
let iout_avg = -1
let icmp_avg = -1
let idd_avg = 1
let gate_avg = -1
let vsd_out_min = -1
let vsd_diode_min = -1
let x_before = -1
let x_after = 1
meas tran vdiff_avg avg vdiff from=$t1v to=$t2v
meas tran iout_avg avg idf from=$t1v to=$t2v
meas tran icmp_avg avg i(viout) from=$t1v to=$t2v
meas tran idd_avg avg i(vdd) from=$t1v to=$t2v
meas tran gate_avg avg v(gate_f) from=$t1v to=$t2v
meas tran vsd_out_min min vsd_out from=$t1v to=$t2v
meas tran vsd_diode_min min vsd_diode from=$t1v to=$t2v
meas tran x_before find v(x) at=$tbv
let mf_min = -1
let mmc_min = -1
let mm_min = -1
let moc_min = -1
let mo_min = -1
meas tran mf_min min vds_mf from=$t1v to=$t2v
meas tran mmc_min min vsd_mmc from=$t1v to=$t2v
meas tran mm_min min vsd_mm from=$t1v to=$t2v
meas tran moc_min min vsd_moc from=$t1v to=$t2v
meas tran mo_min min vsd_mo from=$t1v to=$t2v
meas tran x_after find v(x) at=$tav

* figures
let vx_minus_vref_mv = vdiff_avg*1e3
let x_step_mv = (x_before - x_after)*1e3
let ftoi_gain = iout_avg/($fpv*$cs2v*1e-12*$vrv)
let iout_na = iout_avg*1e9
let iout_cmp_na = icmp_avg*1e9
let copy_ratio = 4*icmp_avg/iout_avg
let vsd_pair_mv = vsd_out_min*1e3
if vsd_diode_min < vsd_out_min
  let vsd_pair_mv = vsd_diode_min*1e3
end
let gate_f_v = gate_avg
let vds_mf_mv = mf_min*1e3
let vsd_mirror_mv = mmc_min*1e3
if mm_min < mmc_min
  let vsd_mirror_mv = mm_min*1e3
end
let vsd_copy_mv = moc_min*1e3
if mo_min < moc_min
  let vsd_copy_mv = mo_min*1e3
end
let supply_na = -idd_avg*1e9
let power_uw = -idd_avg*$vhv*1e6
let fptat_khz = $fpv/1e3
let tend = time[length(time)-1]
if tend < $t2v
  let vx_minus_vref_mv = -999
  let x_step_mv = -999
  let ftoi_gain = -999
  let iout_na = -999
  let iout_cmp_na = -999
  let copy_ratio = -999
  let vsd_pair_mv = -999
  let gate_f_v = -999
  let supply_na = -999
  let power_uw = -999
end
echo "fptat_khz = $&fptat_khz"
echo "vx_minus_vref_mv = $&vx_minus_vref_mv"
echo "x_step_mv = $&x_step_mv"
echo "ftoi_gain = $&ftoi_gain"
echo "iout_na = $&iout_na"
echo "iout_cmp_na = $&iout_cmp_na"
echo "copy_ratio = $&copy_ratio"
echo "vsd_pair_mv = $&vsd_pair_mv"
echo "gate_f_v = $&gate_f_v"
echo "vds_mf_mv = $&vds_mf_mv"
echo "vsd_mirror_mv = $&vsd_mirror_mv"
echo "vsd_copy_mv = $&vsd_copy_mv"
echo "supply_na = $&supply_na"
echo "power_uw = $&power_uw"
.endc
.end
