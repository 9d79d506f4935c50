# Rotation of the current copies

Every mirror between IPTAT and the comparator is built from equal units, and the units take
turns in each role, so that a unit's mismatch averages out over a rotation period instead of
staying in the ratio. We need this because the kit's mismatch is a VT shift: in weak
inversion a copy error ε goes as 1/T, and after the one-point trim at 35 C it leaves about
±38 K·ε at 0 and 70 C, which a gain trim cannot remove. A static lvt unit pair has about 6 %
σ, so no static mirror of a sensible size meets the error budget (doc/mismatch.md, static
copies: ±5.67 C at 3σ).

This page describes the rotation as built (the fourth design), how it is simulated, what was
measured, and the three designs before it that failed.

## What rotates

| Mirror | Units | Roles | Sequencer and clock | Period |
|---|---|---|---|---|
| ptat_gen core mirror and IPTAT/4 copy | 9 PU units (MP1a..d, MP2a..d, MB9) | 4 on the M1 cascodes (p1), 4 on the M2 cascodes (p2), 1 on the copy cascode (p9) | rotator9 on fREF (clkgen) | 9 fREF cycles |
| ftoi IOUT/4 copy | 5 PU units (MM1..4, MO) | 4 on the diode cascodes (pm), 1 on the copy cascode (om) | rotator5 on fPTAT (clkgen_ptat) | 5 fPTAT cycles |
| comparator NMOS mirror | 2 halves of 2 units (MND1, MND2 and MNO1, MNO2) | diode (dm) or output (om) | toggle on fPTAT (clkgen_ptat) | 2 fPTAT cycles |

Each unit's drain goes to its own node (u1..u9 in ptat_gen, v1..v5 in ftoi, da and db in the
comparator), and minimum-size switches join that node to the source of one cascode. The
switches sit at the cascode sources, where all destinations of a unit are within a few mV of
each other, so a switch carries almost no VDS when off. The cascodes themselves do not
rotate.

In ptat_gen each unit has one PMOS switch to each destination, and rotator9 drives all
three, low-active: u(j) to p1 on qb(j), to p2 on b(j) = nand(qb(j), qb(j+1)) and to p9 on
c(j) = nand(qb(j), q(j+1)), with the decoding gates inside rotator9 on VDD. So unit j is on
the M1 side while q(j) is high, on the copy while q(j) is low and q(j+1) high, and on the M2
side otherwise (flop 1 after flop 9), and every unit has exactly one path in every state,
legal or not. At each step one copy switch closes and an identical one opens at p9, so the
channel and overlap charge that the copy gains from one it loses to the other. The four-switch
tree that came before it (design 3 below) did not balance this way and cost the copy 2 % and
the loop its settling at ss_cold. In ftoi, unit j's diode switch takes q(j) and its copy switch
qb(j). In the comparator the toggle's q and qb drive the four NMOS swap switches.

A unit spends 4/9 of the time on each side of the core mirror and 1/9 on the copy, so over
nine fREF cycles the M1 and M2 sides and the copy each see the mean of all nine units. That
also covers the core mirror's own ratio, which matters because UT·ε there is a fixed offset
of ΔV rather than a PTAT term. The ftoi units step once per fPTAT period, so that every
state sees the same ripple at X; clocked by fREF they would see the ripple at different
phases and could pull fPTAT to 300 kHz (DR-13). The comparator halves swap on a toggle of
their own, because any swap decoded from a ring of five splits 3 to 2 and leaves ε/5 (DR-12),
and the toggle also runs on fPTAT: on fREF its swap pulled fPTAT to fREF/4 at 0 C
(doc/failures/toggle_fref-lock.md).

## Sequencers

The sequencer leaves (xschem/rotator9.sch, rotator5.sch, toggle.sch, with their symbols) are
drawn xschem schematics. In each, a flop reads left to right as master and slave latch with
its keepers drawn reversed under the forward gates, and the flops of a ring stand side by
side in the order the state moves. They run from VDD, ahead of the rail filter, so that their
edges do not dip vdd_core. Each flop is a master-slave pair of static latches, each a clocked
inverter into a node that a second clocked inverter holds while the first is off; the master
is open while ph1 is high and the slave while ph2 is high, so the outputs move at the rising
edge of ph2.

| Leaf | Ports | Next state | Start | From any power-up state |
|---|---|---|---|---|
| rotator9 | VDD VSS ph1 ph2 start q1..q9 qb1..qb9 b1..b9 c1..c9 | shift, d1 = not(q4 or (q5 and q6)); b and c decoded as above | 111100000 | into the cycle of nine within 17 steps |
| rotator5 | VDD VSS ph1 ph2 start q1..q5 qb1..qb5 | shift, d1 = not(q1 or q2 or q3 or q4) | 10000 | into the cycle of five within 4 steps |
| toggle | VDD VSS ph1 ph2 start q qb | d = qb | q = 0 | at once |

The last column comes from enumerating every power-up state through the next-state
functions (a hand run in Python of the functions above, not a committed test). Start forces
the first state through the masters within one clock cycle and holds it while start is high.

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

The clocks are the non-overlapping phases of the two clock generators. clkgen, on fREF,
leaves 6.2 ns between its phases at ff_hot, 9.3 ns at tt and 18 ns at ss_cold. clkgen_ptat,
on fPTAT, is clkgen with longer weak devices and a 4 um MIM on its delay node, and leaves 22
to 51 ns at ff_hot, 28 to 84 ns at tt and 39 to 151 ns at ss_cold (hand run with 40 fF
loads, doc/failures/rotator_ptat-gap.md), for 44 nA more at 280 kHz and ff_hot. ftoi's
switched capacitor loses that time from 1.8 us phases.

## How the rotation is simulated

ngspice computes these latches wrongly at times with the 10 ns step of the whole-loop decks,
and even at 1 ns; with a 0.2 ns step and Gear integration it computed them right
(doc/failures/rotator_coarse-step.md), and a 0.5 ns step gives the same figures at every
corner. A loop run with the transistor leaves also took 11.9 CPU minutes against 3.7
without them, because the 390 MOSFETs of the leaves, each with three body nodes in the
kit's model, raise the cost of a Newton iteration 2.7 times; CI would not fit in 30 minutes.
So the work is split:

- benches/blocks/sequencers.sp runs the three transistor leaves, with their line and
  switch-gate loads, on clkgen and clkgen_ptat, at 0.5 ns with Gear integration, beside
  their logic views on the same phases and start, and prints the time in which any output
  differs from its view (row sequencer_logic, at most 0) and each leaf's power.
- spice/sequencer_logic.spice holds the logic views: the same ports and next-state logic in
  XSPICE primitives, each flop a master edge flop on the fall of ph1 and a slave on the rise
  of ph2, outputs that follow VDD, and a supply current that draws each leaf's energy per
  cycle at tt. The Makefile writes build/bench/kalvin_tick_logic.spice, the top level with
  the views in place of the leaves, and every whole-loop deck (loop, cosim, settle, line,
  inject) and the block benches that need a sequencer run it. The switches, the units and
  everything analog are the product's netlists; only the three sequencers' insides are not.

A loop run with the logic views takes about 1.45 times as long as the static loop did (hand
run of the deck to 100 us: 30,300 time points against 16,400, because the views' events are
breakpoints, and 0.73 ms an iteration against 0.90).

## Results

The present switches ran these benches by `signoff sim` on the working tree that became the
commit adding rotator9's decoding gates, nominal part only:

| Run | Figure |
|---|---|
| copy_ratios (char/copy_ratios.toml), tt, 0 / 35 / 70 C | IPTAT/4 copy held +0.35 / +0.38 / +0.53 %, rotating −0.25 / −0.14 / 0.00 %; core rotating +0.13 / +0.27 / +0.46 %; comparator rotating +0.14 / +0.16 / +0.22 %; IOUT/4 copy rotating +0.07 / +0.09 / +0.14 % |
| copy_ratios, tt, 27 C, 1.62 / 1.98 V | IPTAT/4 copy rotating −0.10 / −0.19 % |
| loop, tt | 278.29 kHz, 1.859 uW |
| settle, ss_cold 10 / 100 us ramp, ff_hot 100 us, tt 10 us | 124.5 / 98.5 us, 92.0 us, 109.5 us |
| sequencers, tt / ss_cold / ff_hot | 0 us against the logic views; 0.40 / 0.31 / 0.80 uW |

With mismatch, on the same circuit (make mismatch on commit 079ff99, make copy-ratios on
4999512; both carry the circuit of 6f1ad5c):

| Run | Figure |
|---|---|
| `make mismatch JOBS=5` (doc/mismatch.md), 20 samples at 0, 35 and 70 C, 35 C gain trim | +1.84 C at 3σ at 0 C (mean +1.29, σ 0.18 C), −1.38 C at 70 C (mean −0.94, σ 0.15 C); 35 C fPTAT σ 0.37 % |
| `make copy-ratios JOBS=2`, 20 samples at 0 / 35 / 70 C, σ held → rotating | core 3.24 / 3.00 / 2.81 → 0.47 / 0.43 / 0.39 %; IPTAT/4 copy 4.56 / 4.22 / 3.96 → 0.25 / 0.23 / 0.21 % (mean −0.24 / −0.13 / 0.00 %); comparator 2.25 / 2.02 / 1.82 → 0.21 / 0.13 / 0.19 % (mean +0.17 / +0.20 / +0.24 %); IOUT/4 copy 3.18 / 2.94 / 2.75 → 0.092 / 0.086 / 0.081 % |

The rotating σ of every copy is close to the four-switch tree's below, and the IPTAT/4 copy's
mean is now within 0.25 % of its ratio at every temperature, against −2.47 to −1.70 % on the
tree. The model that would turn these ratios into a temperature error is not built.

The loop's
power figure carries the logic views' supply current, which each view draws as 2 ns pulses on
its output edges, and the deck's 10 ns step integrates those coarsely: the same circuit read
1.859 uW in the loop bench above and 2.19 uW in a run of the same deck at 27 C through
char/lockin.toml (`--at temp=27`, a hand-edited copy that also probed the supply currents). The records
below are of the third design (the four-switch tree), with the commit of each run:

| Run | Figure | Commit |
|---|---|---|
| `make mismatch` (doc/mismatch.md), 20 samples at 0, 35 and 70 C, 35 C gain trim | +1.77 C at 3σ at 0 C (mean +0.61, σ 0.39 C), +1.07 C at 70 C (mean +0.10, σ 0.33 C), against ±5.67 C with static copies; 35 C fPTAT σ 0.58 % against 5.94 % | 1d23268 |
| `signoff sim signoff/kalvin_tick.toml loop --corner tt` | 273.08 kHz, 1.835 uW, X step 22.1 mV (toggle then on fREF) | 1b608c5 |
| `signoff sim char/copy_ratios.toml copy_ratios --corner tt --samples 0 --at temp=35`, no mismatch | copy ratios held / rotating: core +0.53 / +0.007 %, IPTAT/4 copy +0.39 / −2.08 %, comparator +0.10 / +0.18 %, IOUT/4 copy +0.19 / +0.10 % | working tree after 1d23268 (logic views powering up in their first state) |
| `signoff sim char/copy_ratios.toml copy_ratios --at temp=35 -j 7` | 20 samples at 35 C, σ held → rotating: core 3.00 → 0.43 %, IPTAT/4 copy 4.22 → 0.24 % (mean −2.08 %), comparator 2.14 → 0.23 %, IOUT/4 copy 2.98 → 0.082 %; 0 and 70 C not run | working tree after 1d23268, as above |
| `signoff sim signoff/kalvin_tick.toml sequencers`, 1 ns step, trapezoidal then Gear | see doc/failures/rotator_coarse-step.md; at 0.2 ns with Gear, ff_hot gave no disagreement (hand run of the same deck) | working tree of 1d23268 |
| `signoff sim char/copy_ratios.toml copy_ratios --at temp=0,70 -j 5` | 20 samples, σ held → rotating at 0 / 70 C: core 3.24 / 2.81 → 0.47 / 0.39 %, IPTAT/4 copy 4.56 / 3.96 → 0.27 / 0.23 % (mean −2.47 / −1.70 %), comparator 2.39 / 1.94 → 0.32 / 0.27 %, IOUT/4 copy 3.22 / 2.79 → 0.090 / 0.077 % | f95a875 |
| `signoff sim char/copy_ratios.toml copy_ratios --corner tt --samples 0 --at temp=27 --at vdd=1.62,1.98` | IPTAT/4 copy rotating −1.78 / −2.42 %, held +0.34 / +0.41 % | 424ce6d |
| CI's `signoff run` | line 1.296 %/V; settling missed at ss_cold and ff_hot (doc/failures/kalvin_tick-fref4-beat.md); 1.731 uW | f95a875 |

On the tree the rotating IPTAT/4 copy read about 2 % low on every sample, and the error grew
with VDD and fell with temperature, as a charge per step does against a copy current that
goes as T. The cause and its fix are in doc/failures/kalvin_tick-fref4-beat.md.

## Designs that failed

1. First cut (merged in commit 844ad3f and taken out in the commit after it). Sequencer
   flops on two phases made inside each leaf, about 0.4 ns apart, clocked straight from
   FREF and FPTAT, and a decoding gate for each select line (334 devices in rotator9
   alone). At the loop decks' 10 ns step they double-stepped, the loop read 240 kHz at tt
   and 2.45 uW, and a loop run took 19 CPU minutes (doc/failures/rotator_clock-race.md,
   rotator_coarse-step.md). On four samples at 35 C its copy-ratio deck (1 ns step) cut
   the spread of the PMOS ratios 9 to 30 times and of the comparator's 3.5 times.
2. Second design (hand runs on the working tree, not committed). Static two-phase flops
   on the clock generators' phases, switch trees instead of decoding gates (392 sequencer
   devices), the transistor leaves in the loop. rotator9 and the toggle stepped right in
   the loop on fREF, whose edges are a source's breakpoints, but rotator5 on fPTAT
   double-stepped and the loop read 222 kHz (doc/failures/rotator_ptat-gap.md); with
   clkgen_ptat the loop deck lost fPTAT altogether. A loop run took 11.9 CPU minutes
   against 3.7, at the same number of time points, so CI would have taken well over its
   30 minutes. Flop variants tried on the way: pseudo-static latches with weak keepers
   (rotator_keeper-fight.md), transmission-gate inputs (rotator_pass-gate-kickback.md) and
   dynamic latches (rotator_dynamic-leakage.md).
3. Third design (commit 1b608c5, with the toggle moved to fPTAT in 1d23268, merged in
   f95a875). The second design's leaves and clkgen_ptat, the whole-loop decks on the
   leaves' logic views, and in ptat_gen a tree of four switches per unit driven straight
   from the flops: u(j) to p1 on qb(j), u(j) to w(j) on q(j), then w(j) to p2 on q(j+1) or
   to p9 on qb(j+1). At each step the unit entering the copy closed its u-to-w switch and
   another unit's idle w node joined p9, and the copy paid their channel and overlap charge
   without getting it back. The nominal part's copy read −2.50, −2.08 and −1.74 % at 0, 35
   and 70 C, and −1.78 and −2.42 % at 1.62 and 1.98 V (27 C), which took the line row to
   1.296 %/V. The same steps pulled fPTAT to fREF/4: the settling row was missed at ss_cold
   and ff_hot, and the nominal part sat at 250 kHz from 1 to 3 C at tt
   (doc/failures/kalvin_tick-fref4-beat.md, doc/lockin.md).
4. The design on this page keeps the third design's leaves, logic views and clocks, and gives
   each ptat_gen unit one switch to each destination, with the decoding in rotator9.
