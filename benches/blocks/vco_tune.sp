vco tuning: frequency against vout, supply injection and the start from the comparator preset

* supplies; the injected and preset circuits are switched off until their runs
vddv vddv 0 {vdd}
vbench vddb 0 {vdd}
vddk vddk 0 {vdd}
vddi0 vdi0 0 0
vinj vdi1 vdi0 pulse(0 0.1 0 1n 1n 105.4n 212.8n)
rinj vdi1 vddi 50
vddp vddp 0 0

* vbn: bench IU = IPTAT/4 into an NU diode
bbias vddb vbn i = 22.5n*(temper+273.15)/300.15
xnu vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
cw_vbn vbn 0 20f

* vco under test; vout is set from VDD through 10 kohm, as CV ties it to VDD
vvo vddv vos 0.85
rvo vos vout 10k
cw_vout vout 0 20f
xv vddv 0 vout vbn fptat vco
cl fptat 0 25f
xkv vddk 0 fptat k1v k2v clkgen
ck1v k1v 0 20f
ck2v k2v 0 20f

* the same vco on an injected supply
vvoi vddi vosi 0.85
rvoi vosi vouti 10k
cw_vouti vouti 0 20f
xvi vddi 0 vouti vbn fptati vco
cli fptati 0 25f
xki vddi 0 fptati k1i k2i clkgen
ck1i k1i 0 20f
ck2i k2i 0 20f

* comparator holding vout at its preset, driving a third vco
biu vddp icmp i = 22.5n*(temper+273.15)/300.15
cw_icmp icmp 0 20f
vhold hold 0 0
* comparator halves held in their first state
xc vddp 0 icmp voutp hold 0 vddp comparator
cw_voutp voutp 0 20f
xvp vddp 0 voutp vbn fptatp vco
clp fptatp 0 25f

* comparator in normal operation with vout held at the vco's lock voltage, for its headroom
* (halves in their first state)
biun vddb icmpn i = 22.5n*(temper+273.15)/300.15
cw_icmpn icmpn 0 20f
vholdn holdn 0 0
xcn vddb 0 icmpn voutn holdn 0 vddb comparator
vvn vddb voutn 0.85

* one wavefront in each ring
.ic v(xv.r0)=0 v(xv.r1)=1.5 v(xv.r2)=0 v(xv.r3)=1.5 v(xv.r4)=0 v(xv.r5)=1.5
.ic v(xvi.r0)=0 v(xvi.r1)=1.5 v(xvi.r2)=0 v(xvi.r3)=1.5 v(xvi.r4)=0 v(xvi.r5)=1.5
.ic v(xvp.r0)=0 v(xvp.r1)=1.5 v(xvp.r2)=0 v(xvp.r3)=1.5 v(xvp.r4)=0 v(xvp.r5)=1.5

* probes
bprobe_t probe_t 0 v = temper
bprobe_v probe_v 0 v = {vdd}

.control
set num_threads=1
save v(probe_t) v(probe_v)
op
set tc = $&v(probe_t)
set vddc = $&v(probe_v)
let x = $vddc/2
set vh = $&x
let x = 280e3*($tc + 273.15)/300.15
set ftarget = $&x
save v(fptat) v(fptati) v(fptatp) v(voutp) i(vddv) v(voutn) v(xcn.om) v(xcn.dm) v(icmpn)

* injection source idle until its run
alter @vinj[pulse] = [ 0 0 0 1n 1n 105.4n 212.8n ]

* search for the lock point in steps of 25 mV of VSG, eight runs at most
set vsg = 0.85
set lo = 0
set flo = 0
set hi = 0
set fhi = 0
set k = 0
while $k lt 8
  alter vvo dc = $vsg
  tran 2n 30u
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(fptat)=$vh rise=2
  meas tran t2 when v(fptat)=$vh rise=5
  let f = 0
  let valid = (t1 gt 0) and (t2 gt t1)
  if valid
    let f = 3/(t2 - t1)
  end
  let vo = $vddc - $vsg
  let fk = f/1e3
  echo "sweep: vout $&vo V, $&fk kHz"
  if f lt $ftarget
    set lo = $vsg
    set flo = $&f
    let x = $vsg + 0.025
  else
    set hi = $vsg
    set fhi = $&f
    let x = $vsg - 0.025
  end
  set vsg = $&x
  let done = ($lo gt 0) and ($hi gt 0) and ($flo gt 0)
  if done
    break
  end
  let x = $k + 1
  set k = $&x
end

* lock point by log-linear interpolation, checked by one run
let x = $lo + ($hi - $lo)*ln($ftarget/$flo)/ln($fhi/$flo)
set vsglock = $&x
let x = $ftarget*ln($fhi/$flo)/($hi - $lo)/1e6
set kvco = $&x
alter vvo dc = $vsglock
alter vvn dc = $vsglock
tran 2n 30u
let t1 = -1
let t2 = -1
meas tran t1 when v(fptat)=$vh rise=2
meas tran t2 when v(fptat)=$vh rise=5
meas tran ivco avg i(vddv) from=$&t1 to=$&t2
let v1 = 0.1*$vddc
let v9 = 0.9*$vddc
meas tran tr1 when v(fptat)=$&v1 rise=3
meas tran tr9 when v(fptat)=$&v9 rise=3
let x = 3/(t2 - t1)
set flock = $&x
let fptat_target_khz = $ftarget/1e3
let fptat_khz = $flock/1e3
let vout_lock_v = $vddc - $vsglock
let kvco_mhz_per_v = $kvco
let vco_supply_na = -ivco*1e9
let vco_power_uw = -ivco*$vddc*1e6
let fptat_rise_ns = (tr9 - tr1)*1e9
meas tran vom find v(xcn.om) at=25u
meas tran vdm find v(xcn.dm) at=25u
meas tran voutn_lock find v(voutn) at=25u
let cmp_vds_out_mv = vom*1e3
let cmp_vds_cascode_mv = (voutn_lock - vom)*1e3
let cmp_vds_in_mv = vdm*1e3
let copy_room_mv = $vsglock*1e3
echo "fptat_target_khz = $&fptat_target_khz"
echo "fptat_khz = $&fptat_khz"
echo "vout_lock_v = $&vout_lock_v"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "vco_supply_na = $&vco_supply_na"
echo "vco_power_uw = $&vco_power_uw"
echo "fptat_rise_ns = $&fptat_rise_ns"
echo "cmp_vds_out_mv = $&cmp_vds_out_mv"
echo "cmp_vds_cascode_mv = $&cmp_vds_cascode_mv"
echo "cmp_vds_in_mv = $&cmp_vds_in_mv"
echo "copy_room_mv = $&copy_room_mv"

* ceiling with vout at VSS
alter vvo dc = $vddc
tran 1n 20u
let t1 = -1
let t2 = -1
meas tran t1 when v(fptat)=$vh rise=3
meas tran t2 when v(fptat)=$vh rise=8
let fmax_khz = 5/(t2 - t1)/1e3
echo "fmax_khz = $&fmax_khz"

* injection: clean and injected vco at the lock point, edges from 5 to 45 us
alter vvo dc = $vsglock
alter vvoi dc = $vsglock
alter vddi0 dc = $vddc
alter @vinj[pulse] = [ 0 0.1 0 1n 1n 105.4n 212.8n ]
tran 1n 45u
let w = (time ge 5u) and (time le 45u)
let n = length(w)
let a = (v(fptat) gt $vh) and w
let b = (v(fptati) gt $vh) and w
let da = a[1,n-1] - a[0,n-2]
let db = b[1,n-1] - b[0,n-2]
let edges_clean = mean(da gt 0)*(n - 1)
let edges_injected = mean(db gt 0)*(n - 1)
let edge_difference = edges_injected - edges_clean
echo "edges_clean = $&edges_clean"
echo "edges_injected = $&edges_injected"
echo "edge_difference = $&edge_difference"
alter @vinj[pulse] = [ 0 0 0 1n 1n 105.4n 212.8n ]
alter vddi0 dc = 0

* start from the preset: hold high, vout from the replica
alter vddv dc = 0
alter vddk dc = 0
alter vddp dc = $vddc
alter vhold dc = $vddc
tran 2n 50u
meas tran vpre find v(voutp) at=25u
let t1 = -1
let t2 = -1
meas tran t1 when v(fptatp)=$vh rise=1 from=25u
meas tran t2 when v(fptatp)=$vh rise=5 from=25u
let vout_preset_v = vpre
let preset_below_lock_mv = ($vddc - $vsglock - vpre)*1e3
let fstart_khz = 4/(t2 - t1)/1e3
let fstart_ratio = 4/(t2 - t1)/$flock
echo "vout_preset_v = $&vout_preset_v"
echo "preset_below_lock_mv = $&preset_below_lock_mv"
echo "fstart_khz = $&fstart_khz"
echo "fstart_ratio = $&fstart_ratio"
.endc

.end
