# Corner crossings

The locked corners pair slow silicon with the low supply and cold, and fast silicon with the
high supply and hot. The specification's ranges also allow the other pairings, so each block's
shortest bench runs once at four crossings:

| Crossing | Process | Supply | Temperature | res, cap |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | 0 C | high |
| ff_hot_lv | ff | 1.62 V | 70 C | low |
| ss_cold_rclow | ss | 1.62 V | 0 C | low |
| ff_hot_rchigh | ff | 1.98 V | 70 C | high |

The corners are in char/crossings.toml, outside signoff/ so that CI does not run them, and
`make crossings` runs every bench below at all four with `signoff sim ... -j 2 --out
build/crossings`. The figures are on the schematic netlists. Each block is judged against the
specification's rows where one applies, and against the plan's headroom rule: every saturated
device keeps at least 100 mV of drain-source voltage.

## Results

Run: `make crossings` on the benches of commit 85b7d1a (ptat_start, ota_loop,
ptat_gen_op, ftoi_gain, clkgen_check and rail_filter_check), and vco_tune again after its ceiling
run was lengthened, with `signoff sim char/crossings.toml vco_tune --corner ss_cold_hv,ss_cold_rclow,ff_hot_lv,ff_hot_rchigh -j 1 --out build/crossings_vco`.

| Block | Bench | Figure | ss_cold_hv | ff_hot_lv | ss_cold_rclow | ff_hot_rchigh | Against | Verdict |
|---|---|---|---|---|---|---|---|---|
| ptat_gen, ptat_core | ptat_start (10 us ramp) | start-up to 1 %, us | 62.4 | 42.5 | 67.6 | 49.4 | ≤ 100 (ptat_startup) | pass |
| | | η | 1.163 | 1.146 | 1.155 | 1.154 | | |
| | ptat_gen_op | IPTAT, nA | 93.5 | 88.2 | 70.4 | 117.0 | | |
| | | least VDS of a saturated device, mV | 88.8 (MN1) | 55.1 (MQ2) | 88.1 (MN1) | 56.3 (MQ2) | ≥ 100 (plan) | miss |
| | | VSD of the PMOS mirror units, mV | 221 to 237 | 209 to 243 | 210 to 221 | 225 to 264 | ≥ 100 (plan) | pass |
| | | VDS of M1 and M2, mV | 340, 290 | 230, 167 | 331, 279 | 240, 180 | ≥ 100 (plan) | pass |
| ota, ftoi | ota_loop | phase margin, deg | 70.0 | 63.9 | 65.1 | 68.8 | ≥ 55 (ota_phase_margin) | pass |
| | | crossover, kHz | 12.1 | 16.3 | 14.6 | 13.6 | | |
| | ftoi_gain | F-to-I gain | 1.026 | 1.035 | 1.034 | 1.026 | | |
| | | VX − VREF, mV | −0.36 | 0.45 | −0.40 | 0.48 | | |
| | | X step, mV | 22.7 | 21.8 | 22.0 | 22.5 | | |
| | | IOUT/4 copy ratio | 1.0018 | 1.0039 | 1.0010 | 1.0042 | | |
| | | OTA pair VSD, mV | 565 | 390 | 502 | 445 | ≥ 100 (plan) | pass |
| | | Mf VDS, mV | 894 | 840 | 550 | 1181 | ≥ 100 (plan) | pass |
| | | follower diode and cascode, least VSD over a cycle, mV | 168 | 47 (MMC) | 179 | 66 (MMC) | ≥ 100 (plan) | miss |
| | | IOUT/4 copy, least VSD, mV | 175 | 218 | 183 | 209 | ≥ 100 (plan) | pass |
| vco, comparator | vco_tune | fPTAT at lock, kHz | 255.5 | 320.7 | 255.3 | 320.8 | | |
| | | Kvco, MHz/V | 4.05 | 4.85 | 4.14 | 4.77 | | |
| | | ceiling with VOUT at VSS, kHz | 666 | 1621 | 846 | 1533 | | |
| | | start from the preset, over lock | 1.23 | 1.55 | 1.18 | 1.57 | | |
| | | comparator output and input devices, VDS, mV | 139, 133 | 167, 161 | 135, 133 | 171, 161 | ≥ 100 (plan) | pass |
| clkgen | clkgen_check | non-overlap at 1 MHz, ns | 8.2, 8.2 | 10.7, 9.4 | 17.6, 11.0 | 6.3, 7.5 | | |
| | | non-overlap at 3 MHz, ns | 8.2, 8.0 | 10.6, 9.0 | 17.5, 10.6 | 6.3, 7.2 | | |
| | | supply at 1 MHz, nA | 133 | 121 | 109 | 162 | | |
| rail_filter | rail_filter_check | drop at 0.65 uA, mV | 6.7 | 5.5 | 5.0 | 7.4 | | |
| | | corner, MHz | 0.69 | 1.05 | 1.16 | 0.62 | | |
| | | 4.7 MHz ripple left of 100 mV, mV pp | 22.5 | 33.6 | 36.8 | 20.4 | | |

The ptat_start and ptat_gen_op rows ran on the committed ptat_gen. The comparator's output
figures come from a comparator in normal operation whose VOUT is held at the VCO's lock voltage
in vco_tune. The whole loop is in the last section; settle and inject were not run at the
crossings.

## Findings

No block stops working at a crossing, and no specification row is missed there. Three cascodes
miss the headroom rule, each the cascode of a diode-connected stack: MN1 of ptat_gen at every
crossing (81 to 89 mV), and MQ2 of ptat_gen and MMC of ftoi at ff and 70 C (47 to 66 mV). The
failure notes "ptat_gen: cascodes of the diode stacks under 100 mV at the crossings" and "ftoi:
cascode of the follower's diode under 100 mV at ff and 70 C" give the cause. They are not mended
in that run. A bias change that mended them was taken back (below), and the case stands in
signoff/pending as cascode_headroom.

At ss, 0 C and 1.98 V the VCO's ceiling is 666 kHz, under the 0.9 MHz that the plan
expected from the fixed NMOS limiters, but still about 2.6 times the lock frequency.
vco_tune's ceiling run lasted 12 us, which was too short for the ring to make eight edges at
that crossing, and now lasts 20 us.

The first crossing run of vco_tune stopped at both ss crossings because the lock search expects
runs in which the ring makes too few edges, and signoff voids a run whose failed measure other
lines use. char/crossings.toml now lists those measures in the bench's may_fail.

## A headroom attempt, taken back

MB5, the lvt diode under the NMOS cascode bias of ptat_gen, went from W 10 to 30 um, and MB1,
the vbpc diode, from W 0.5 to 3 um, with ftoi_gain's bench bias copying MB1. The benches that
these touch ran again at the four crossings:
`signoff sim char/crossings.toml ptat_gen_op ftoi_gain ptat_start ota_loop --corner
ss_cold_hv,ff_hot_lv,ss_cold_rclow,ff_hot_rchigh -j 4` on the schematics of commit 9d6a752.

| Block | Figure | ss_cold_hv | ff_hot_lv | ss_cold_rclow | ff_hot_rchigh | Against | Verdict |
|---|---|---|---|---|---|---|---|
| ptat_gen | MN1 VDS, mV | 121 | 120 | 120 | 122 | ≥ 100 (plan) | pass |
| | MQ2 VSD, mV | 446 | 127 | 435 | 138 | ≥ 100 (plan) | pass |
| | VSD of the PMOS mirror units, mV | 126 to 140 | 139 to 160 | 122 to 132 | 145 to 169 | ≥ 100 (plan) | pass |
| | VDS of M2, mV | 258 | 129 | 247 | 140 | ≥ 100 (plan) | pass |
| ftoi | follower diode and cascode, least VSD over a cycle, mV | 100 | 113 | 111 | 116 | ≥ 100 (plan) | pass |
| | IOUT/4 copy, least VSD, mV | 106 | 139 | 115 | 129 | ≥ 100 (plan) | pass |
| | F-to-I gain | 1.026 | 1.035 | 1.034 | 1.026 | | |
| ptat_gen, ptat_core | ptat_start, start-up to 1 %, us | 62.7 | 43.2 | 58.2 | 49.5 | ≤ 100 (ptat_startup) | pass |
| ota, ftoi | ota_loop, phase margin, deg | 70.0 | 63.9 | 65.1 | 68.8 | ≥ 55 (ota_phase_margin) | pass |

Every cascode then met the rule, but the whole loop lost its supply rejection (line 0.554 %/V
and injection up to 0.26 % in the CI run of commit 4b930cd), so both changes were taken back
and the design is as in the first table. The failure note on the cascodes of ptat_gen's diode
stacks gives the figures of each change alone.


## The whole loop at the crossings

`make crossings-loop` runs the loop deck (benches/loop.sp) at the four crossings with the
extracted core, from char/crossings.toml. Run on commit d1f1cf5 with
`signoff sim char/crossings.toml loop --corner ss_cold_hv,ff_hot_lv,ss_cold_rclow,ff_hot_rchigh -j 3`.
The loop locks at every crossing.

| Figure | ss_cold_hv | ff_hot_lv | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|
| fPTAT, kHz | 256.4 | 314.3 | 252.0 | 318.5 |
| power, uW | 1.37 | 1.17 | 0.87 | 1.95 |
| VX − VREF, mV | −0.27 | 0.50 | −0.39 | 0.57 |
| step at X, mV | 22.4 | 22.3 | 22.0 | 23.0 |
| F-to-I gain | 1.0048 | 1.0054 | 1.0029 | 1.0082 |

The power and fPTAT rows of the specification are stated at tt only, so these figures are
recorded and not judged.
