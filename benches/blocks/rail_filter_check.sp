rail_filter check: drop, attenuation at 4.7 MHz, injected ripple and output noise

* node supply through 50 ohm, as in the inject bench
vsupply vdd_src 0 dc {vdd} ac 1 pulse({vdd} {vdd - 0.1} 2u 1n 1n 105.4n 212.77n)
rsource vdd_src vdd_pin 50
xfilter vdd_pin 0 vdd_core rail_filter

* the IP's mean current at 1.8 V and 27 C (loop bench, tt), as a bench load
iload vdd_core 0 0.65u
cw vdd_core 0 20f

bprobe_v probe_v 0 v = {vdd}
bprobe_t probe_t 0 v = temper

.control
set num_threads=1
save v(vdd_pin) v(vdd_core) v(probe_v) v(probe_t)
op
let x = (v(vdd_pin) - v(vdd_core))*1e3
set drop = $&x
let x = (v(vdd_pin) - v(vdd_core))/0.65e-6/1e3
set rk = $&x
set tk = $&v(probe_t)

* transfer from the supply to vdd_core
ac dec 50 1k 100meg
let h = db(v(vdd_core)/v(vdd_pin))
let fc = -1
let att = 1
meas ac fc when h=-3 fall=1
meas ac att find h at=4.7meg
let x = fc/1e6
set fcm = $&x
let x = -att
set attdb = $&x

* injected ripple, 100 mV square wave through 50 ohm
tran 0.2n 6u
let rip = -1
meas tran rip pp v(vdd_core) from=4u to=6u
let x = rip*1e3
set ripmv = $&x

* output noise at 1 kHz and 10 kHz, its total from 10 Hz to 10 MHz, and the thermal
* noise of the resistance found above for comparison
save all
noise v(vdd_core) vsupply dec 20 10 10meg
setplot noise2
let x = onoise_total*1e6
set ntot = $&x
noise v(vdd_core) vsupply lin 1 1k 1k
let x = onoise_spectrum*1e9
set nd1 = $&x
noise v(vdd_core) vsupply lin 1 10k 10k
let x = onoise_spectrum*1e9
set nd10 = $&x
let noise_total_uv = $ntot
let thermal_nv = sqrt(4*1.380649e-23*($tk + 273.15)*$rk*1e3)*1e9
let density_1k_nv = $nd1
let density_10k_nv = $nd10
let drop_mv = $drop
let r_kohm = $rk
let corner_mhz = $fcm
let attenuation_db = $attdb
let ripple_mv = $ripmv
print drop_mv r_kohm corner_mhz attenuation_db ripple_mv density_1k_nv density_10k_nv thermal_nv noise_total_uv
.endc
.end
