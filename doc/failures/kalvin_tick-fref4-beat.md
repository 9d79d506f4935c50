# kalvin_tick: with the rotation, fPTAT swings against fREF/4 at ss_cold

CI's `signoff run` of commit f95a875, the first with the copy rotation, missed the settling
row at ss_cold (419.2 us after the 10 us ramp, 417.0 us after the 100 us ramp) and at ff_hot
after the 100 us ramp (344.6 us), against 300 us. The loop does lock. At ss_cold fPTAT ends
near 251.8 kHz, 0.7 % above fREF/4, and from there it swings by ±0.45 % with a period of
about 130 us, which is 1/(4·fPTAT − fREF). No 0.3 % band holds for long, so the run ends
with settled_span_us = 0. At ff_hot, near 310 kHz, it wanders by ±0.25 % with no ratio to
fREF that we could tie it to. tt settles in 111 and 99 us. The same pull shows in
`make mismatch` (doc/mismatch.md), where three of the twenty 0 C samples sit within 70 Hz
of 250 kHz.

We looked for the path with hand-edited copies of f95a875 in scratch worktrees, running the
settle deck at ss_cold with the 10 us ramp (`signoff sim signoff/kalvin_tick.toml settle
--corner ss_cold --at ramp_us=10`). The figure is the peak-to-peak spread of fPTAT, each
value a mean over 10 periods, from 200 us to the end of the run, worked out in a Python
session from the deck's settle.txt (not a committed script).

| Variant | Mean fPTAT (kHz) | Spread, peak to peak |
|---|---|---|
| as built | 251.81 | 0.94 % |
| logic views drawing no supply current | 251.88 | 0.96 % |
| toggle held in its first state | 251.68 | 0.99 % |
| rotator5 held | 251.62 | 1.01 % |
| rotator9 held | 256.85 | 0.17 % |
| rotator9 held, at −6 C | 249.80 | 0.33 % |
| as built, at +6 C | 257.74 | 0.23 % |
| vbp and vbpc to ota and ftoi through 1 MΩ | 252.11 | 0.98 % |
| ota, ftoi, comparator, VCO and clkgen_ptat on a second rail filter | 252.21 | 0.88 % |
| vbn to the VCO through 1 MΩ with 2 pF at the VCO | 251.78 | 0.96 % |
| time step 5 ns in place of 10 ns | 252.45 | 0.87 % |
| time step 2.5 ns | 252.25 | 0.89 % |

The swing comes with rotator9, the rotation of ptat_gen's nine units on fREF. Holding it cuts
the swing three to five times, even with fPTAT moved to 249.8 kHz, and nothing that we cut on
the fPTAT side (the toggle, rotator5, the shared rail, the bias lines to ftoi, the OTA and the
VCO) changes it. A smaller time step leaves it, so it is not the integration. The same
rotation makes the IPTAT/4 copy read 2.1 to 2.5 % low (doc/rotation.md), and rotator9 held
moves fPTAT up by the same 2 %.

The likely mechanism, not shown by a run of its own: each step of rotator9 moves about
0.5 fC between the copy and the core mirror, and that charge depends on the node voltages at
the moment of the step. The fPTAT side leaves ripple on those nodes, so each step samples it,
and its fourth harmonic aliases against fREF down to the beat, inside the loop's 10 kHz
bandwidth. The static copies had no step, and their loop settled in 121 us at ss_cold.

A hand edit of the copy-ratio deck's ptat_gen netlist with one switch from each unit to each
of p1, p2 and p9, its gates decoded by ideal sources, read the nominal copy at −0.14 % at 35 C
in place of −2.08 %. In the tree the unit entering the copy closed its u-to-w switch while
another unit's idle w node joined p9, and the copy paid their channel and overlap charge
without getting it back; with one switch per destination, one copy switch closes as an
identical one opens at p9, and the two charges cancel.

The fix, as built: ptat_gen's units have one switch to each destination, and rotator9 drives
them, with 18 nand2 gates on VDD that decode b(j) and c(j) from its flops (doc/rotation.md).
With it, `signoff sim` of the benches on the working tree of the fix reads:

| Bench, corner | Figure |
|---|---|
| settle, ss_cold, 10 / 100 us ramp | 124.5 / 98.5 us; fPTAT 256.4 kHz, spread 0.19 % peak to peak |
| settle, ff_hot, 100 us ramp | 92.0 us |
| settle, tt, 10 us ramp | 109.5 us |
| copy_ratios (char/copy_ratios.toml), tt, no mismatch, 0 / 35 / 70 C | IPTAT/4 copy −0.25 / −0.14 / 0.00 % rotating |
| loop, tt | 278.29 kHz, 1.859 uW |
| sequencers, tt, ss_cold, ff_hot | 0 us against the logic views; 0.40, 0.31 and 0.80 uW |

The settling row is met again at the corners run, and the line row reads 0.219 %/V at tt
(`signoff sim` of the line bench), against 1.296 %/V on the tree. fPTAT at ss_cold now sits
2.5 % above fREF/4, and there its spread is 0.19 %, as with rotator9 held. The pull onto
fREF/4 is not gone, though: at tt near −2.5 C, where the nominal part now passes 250 kHz,
the loop still sits within 40 Hz of it (doc/lockin.md). That case stands in signoff/pending
as lockin_dead_band.
