# Rotation of the current copies

This page describes the first cut of the rotation, which is not in the product. It was built
and merged in commit 844ad3f and taken out again in the commit after it, because in the whole
loop its sequencers double-step at the 10 ns step of the loop decks, fPTAT reads 240 kHz at tt
against 266 to 294 kHz, and one loop run takes 19 CPU minutes instead of about 3 (see Results
below and doc/failures/rotator_coarse-step.md). The product still has static copies, and
signoff/pending lists the rotation. The next attempt starts from that commit.

Every mirror between IPTAT and the comparator is built from equal units, and the units take turns in each role, so that a unit's mismatch averages out over a rotation period instead of staying in the ratio. We need this because the kit's mismatch is a VT shift: in weak inversion a copy error ε goes as 1/T, and after the one-point trim at 35 C it leaves about ±38 K·ε at 0 and 70 C, which a gain trim cannot remove. A static lvt unit pair has about 6 % σ, so no static mirror of a sensible size meets the error budget.

Four ratios are rotated:

| Mirror | Units | Roles | Clock | Period |
|---|---|---|---|---|
| ptat_gen core mirror and IPTAT/4 copy | 9 PU units (MP1a..d, MP2a..d, MB9) | 4 on the M1 cascodes (p1), 4 on the M2 cascodes (p2), 1 on the copy cascode (p9) | fREF | 9 fREF cycles |
| ftoi IOUT/4 copy | 5 PU units (MM1..4, MO) | 4 on the diode cascodes (pm), 1 on the copy cascode (om) | fPTAT | 5 fPTAT cycles |
| comparator NMOS mirror | 2 halves of 2 units (MND1, MND2 and MNO1, MNO2) | diode (dm) or output (om) | fREF | 2 fREF cycles |

Each unit's drain goes to its own node (u1..u9 in ptat_gen, v1..v5 in ftoi, da and db in the comparator), and a minimum-size switch joins that node to the source of one cascode. The switches sit at the cascode sources, where all destinations of a unit are within a few mV of each other, so a switch carries almost no VDS when off and the charge that one switch takes when it closes is nearly the charge that another gives back when it opens at the same node. In every step each destination loses one unit and gains one. The cascodes themselves do not rotate: their mismatch moves a node voltage by a few mV, which the unit's output resistance turns into a negligible current.

A unit spends 4/9 of the time on each side of the core mirror and 1/9 on the copy, so over nine fREF cycles the M1 and M2 sides and the copy each see the mean of all nine units. That also covers the core mirror's own ratio, which matters because UT·ε there is a fixed offset of ΔV rather than a PTAT term. The ftoi units step once per fPTAT period, so that every state sees the same ripple at X; clocked by fREF they would see the ripple at different phases and could pull fPTAT to 300 kHz. The comparator halves swap on a toggle of their own, because any swap decoded from a ring of five splits 3 to 2 and leaves ε/5.

## Sequencers

The sequencers are transistor-level leaves on the unfiltered VDD, so that their edges do not dip vdd_core. Each holds its first state while start is high and leaves any other power-up state within a few cycles. Their flops are master-slave clocked-inverter latches on two non-overlapping phases made inside the leaf (see doc/failures/rotator_clock-race.md).

| Leaf | Ports | States |
|---|---|---|
| rotator9 | VDD VSS clk start m1b1..9 m2b1..9 cpb1..9 | 9 |
| rotator5 | VDD VSS clk start sel1..5 selb1..5 | 5 |
| toggle | VDD VSS clk start t tb | 2 |

rotator9 is a shift register of nine flops whose first input is d1 = not(q4 or (q5 and q6)). From any of the 512 states this reaches one cycle of nine, in which four adjacent flops hold a one (17 steps at most, checked by enumeration). Unit j reads flops j and j+1 (flop 1 after flop 9): it is on the M1 side when q(j) is high, on the copy when q(j) is low and q(j+1) high, and on the M2 side otherwise. So every unit has exactly one destination in every state, legal or not. The outputs are active low, for PMOS switches: m1b(j) is the flop's own inverted output, m2b(j) = nand(m1b(j), m1b(j+1)) and cpb(j) = nand(m1b(j), q(j+1)).

| State | q1..q9 | Units 1..9 (1 = M1 side, 2 = M2 side, c = copy) |
|---|---|---|
| 0 (start high) | 111100000 | 11112222c |
| 1 | 011110000 | c11112222 |
| 2 | 001111000 | 2c1111222 |
| 3 | 000111100 | 22c111122 |
| 4 | 000011110 | 222c11112 |
| 5 | 000001111 | 2222c1111 |
| 6 | 100000111 | 12222c111 |
| 7 | 110000011 | 112222c11 |
| 8 | 111000001 | 1112222c1 |

rotator5 is a one-hot ring of five flops with d1 = not(q1 or q2 or q3 or q4), which also recovers from any state. Unit j is the copy while sel(j) is high: its copy switch takes selb(j) and its diode switch sel(j). Start sets unit 1 as the copy. The toggle is one flop whose input is its own output through a slow inverter; start clears it, which leaves half a (MND1, MND2) on the diode and half b on the output. While t is high the halves trade places.

## Checks

The copy ratios are characterised by benches/blocks/copy_ratios.sp: ptat_gen, ptat_core, ota, ftoi and the comparator with the three sequencers and the clock generators, from an operating-point start, with ftoi on a bench clock at the expected fPTAT and vout held at 0.7 V. The sequencers are held by a bench start for the first 30 us and run after it. Each ratio is averaged over 18 us (two rotations of nine, nine of two) for the fREF mirrors and over five fPTAT periods for the ftoi copy, in both parts, and printed as an error in percent:

| Figure | Ratio |
|---|---|
| core_static_pct, core_rotated_pct | M1-side current over M2-side current (ammeters between ptat_gen and ptat_core) |
| iptat_copy_static_pct, iptat_copy_rotated_pct | 4 × copy current over the M2-side current |
| comparator_static_pct, comparator_rotated_pct | comparator output current over its input |
| iout_copy_static_pct, iout_copy_rotated_pct | 4 × IOUT/4 copy over the ftoi diode current (ftoi supply current less the copy) |

The 20-sample run is `signoff sim char/copy_ratios.toml copy_ratios -j 2` (tt, 0, 35 and 70 C).

## Results

Every figure below is from the schematic netlists of commit 7038af8.

Without mismatch at tt and 35 C (a hand run of benches/blocks/copy_ratios.sp through ngspice, with the cells and models that `signoff sim char/copy_ratios.toml copy_ratios --corner tt --samples 0 --at temp=35` writes, one run of about 5 minutes):

| Ratio | Held, % | Rotating, % |
|---|---|---|
| core, M1 side over M2 side | +1.36 | +0.74 |
| IPTAT/4 copy over the M2-side unit mean | +0.71 | −0.18 |
| comparator output over input | +0.39 | +0.36 |
| IOUT/4 copy over the ftoi diode unit mean | +0.29 | +0.41 |

These are systematic errors, the same for every part. The held core error comes from the cascode sources: p2 sits 18 mV above p1 because the M2 cascodes drain into the vbp diode and the M1 cascodes into the core gate, and the rotation cannot remove a difference that belongs to the destination. It changes by 0.6 % when the rotation runs, which moves fPTAT but is common to all parts.

The 20-sample run at 0, 35 and 70 C has not been made, so the table of mean and σ for each ratio, held against rotating, is still open. A first run of four samples at 35 C only (`signoff sim char/copy_ratios.toml copy_ratios --samples 4 --at temp=35 -j 1`, about 12 minutes a run on the shared machine) gives, as range and σ over the four samples:

| Ratio | Held, % | σ held | Rotating, % | σ rotating |
|---|---|---|---|---|
| core, M1 side over M2 side | +0.51 to +2.47 | 0.90 | +0.66 to +0.90 | 0.105 |
| IPTAT/4 copy over the M2-side unit mean | +0.44 to +2.09 | 0.83 | −0.17 to −0.04 | 0.065 |
| comparator output over input | −2.10 to +1.94 | 1.70 | −0.59 to +0.51 | 0.48 |
| IOUT/4 copy over the ftoi diode unit mean | −1.36 to +5.75 | 2.91 | +0.36 to +0.57 | 0.089 |

The three PMOS rotations cut the spread by 9 to 30 times. The comparator swap cuts it by only 3.5 times; its cause is not found yet, and four samples are too few to say more.

The whole loop at tt (`signoff sim signoff/kalvin_tick.toml loop --corner tt`) gives fPTAT = 240.0 kHz against 266 to 294 kHz, and 2.45 uW against 2.5 uW (1.2 uW stretch, missed), with a step of 49 mV at X against 21 mV before the rotation. The same bench on an earlier version of the sequencers, with the flops on one clock pair, gave 281.8 kHz and 1.98 uW. The loop deck runs with a 10 ns step, at which the sequencers double-step (doc/failures/rotator_coarse-step.md), so this run does not show the rotation as it is meant to work; it took 19 CPU minutes. settle and cosim were not run.
