# kalvin-tick

kalvin-tick is a microwatt temperature sensor for SKY130 sensor nodes. A frequency-locked loop
around a switched-capacitor beta multiplier makes a clock, fPTAT, of about 280 kHz at 27 C that
rises 0.33 %/C, and a SystemVerilog counter reads it against the node's 1 MHz clock. The IP runs
from the node's 1.62 to 1.98 V logic rail, needs VREF = 0.5 V and fREF = 1 MHz from the node, and
holds no trim hardware: the node applies a gain factor found at 35 C.

The core pair (M1 and eight M2 units, weak inversion) sets a PTAT voltage ΔV = η·UT·ln 8 across a
switched capacitor CS1, so IPTAT = fREF·CS1·ΔV. A frequency-to-current converter draws
IOUT = fPTAT·CS2·VREF, and the loop moves the VCO until the two are equal:

    fPTAT = (CS1/CS2) · (fREF/VREF) · η · (kT/q) · ln 8

The slope rests on the capacitor ratio CS1:CS2 = 14:6, not on an absolute capacitance.

```
 VDD ─► rail_filter ─► vdd_core (every block; the three sequencers run from VDD itself)

 FREF ─► clkgen ─phi1r/phi2r─► ptat_gen ◄──► ptat_core (M1:M2 = 1:8, CS1, CS2)
                    └─────────► rotator9 (ptat_gen's nine units)
                                 │ IPTAT/4                      │ CS2
                                 ▼                              ▼
 VREF ─► ota ─gate_f─► ftoi (native follower, CS2 switches, CB2) ─ IOUT/4 ─┐
                                 │                                         ▼
                                 └──────────────► comparator (CV) ── vout ─► vco ─► FPTAT
                                                                            │
                         ftoi ◄── phi1f/phi2f ◄── clkgen_ptat ◄─────────────┘
             rotator5 (ftoi's five units) and toggle (comparator halves) ◄── phi1f/phi2f
 FPTAT, FREF ─► tick_counter (SystemVerilog): count, valid, lock
```

## Results

The figures in the first table are from `signoff run` of `signoff/kalvin_tick.toml`, run by
`.ci/run` in a fresh clone of commit d4f3c42, on the schematic netlists with ptat_core
extracted from its layout and the sequencers' XSPICE logic views in the whole-loop benches.
Every copy rotates there, and ptat_gen's units have one switch to each destination. The run was
green (SIGNOFF OPEN). It missed the injection row at ff_hot and the agreement row at ss_cold and
ff_hot, which stand in signoff/pending, and it took 28.6 minutes and 216.1 CPU minutes on
8 cores: within the 30 minutes, over the 150 CPU minutes (doc/ci_time.md).

| Row | Limit | Figure | Bench, corners |
|---|---|---|---|
| fPTAT at 27 C, 1.8 V, mean of 40 periods | 266 to 294 kHz | 278.31 kHz | loop, tt |
| Power, 1.8 V, 27 C | ≤ 2.5 uW (stretch 1.2) | 1.899 uW | loop, tt |
| Counter against VCO edges (N = 64) | 0 counts | 0 | cosim, tt, ss_cold, ff_hot |
| Lock flag against the edges | 0 windows | 0 | cosim, tt, ss_cold, ff_hot |
| Lock raised by the end | 1 | 1 | cosim, tt, ss_cold, ff_hot |
| Line sensitivity, 1.62 to 1.98 V | ≤ 1.5 %/V | 0.272 %/V | line, tt, extracted core |
| Supply injection, 100 mV at 4.7 MHz, two phases | ≤ 0.15 % | 0.102 / 0.078 % tt, 0.121 / 0.118 % ss_cold, 0.168 / 0.164 % ff_hot (missed) | inject |
| Settling to 0.3 %, 10 us / 100 us ramp, means of 8 periods (single periods carry the rotation's ripple) | ≤ 300 us | 109.5 / 100.4 us tt, 124.5 / 110.2 us ss_cold, 98.1 / 88.9 us ff_hot | settle |
| PTAT generator start-up to 1 %, 10 us / 100 us ramp | ≤ 100 us | 55 / 31 us tt, 61 / 47 us ss_cold, 39 / 18 us ff_hot | ptat_start |
| OTA loop phase margin | ≥ 55 deg | 67.2 tt, 69.7 ss_cold, 63.8 ff_hot | ota_loop |
| Sequencer leaves against their logic views | 0 us | 0 at tt, ss_cold, ff_hot | sequencers (project's row) |
| CS1:CS2 against 14:6, extracted | ≤ 1 % | 0.62 % tt, 0.54 % ss_cold, 0.70 % ff_hot | caps (signoff/ptat_core.toml) |
| ptat_core DRC, LVS, extraction | clean, match | clean, match | signoff/ptat_core.toml |
| Trimmed error, 20 samples, 3σ | ≤ 2.5 C (stretch 1.5) | 0.51 tt, 0.47 ss_cold, 0.67 C ff_hot, the model's and not the circuit's, because the model misses its agreement row (whole loop at tt: 1.08 C, mismatch record below) | model |
| Untrimmed error, 20 samples, 3σ | reported | −0.8 to +3.8 tt, −1.6 to +5.1 ss_cold, −1.7 to +5.2 C ff_hot, relative to the model's own nominal part, which the whole loop runs about 4 % below | model |
| Model against the loop, fPTAT(70 C)/fPTAT(0 C) | ≤ 0.3 % | 0.275 tt, 0.311 ss_cold (missed), 1.335 % ff_hot (missed) | agreement |
| Counter bench, reset test | 0, 0 | 0 failures, 0 unknown outputs | counter |
| Counter after the stock flow, 5 % derate | ≥ 0 ns, 0 | setup 323.95 / 330.67 ns, hold 0.172 / 0.132 ns (slow / fast), 0 route violations | flow |

The injection figure is printed for two phases of the square wave, and the two differ by 0.015
to 0.050 %. A longer hand run at ff_hot (doc/failures/ptat_gen-switch-injection.md) puts the
figure's own noise at 0.015 to 0.03 % (1σ of a 40-period window) and reads 0.156 % over 268
periods, so the miss at ff_hot is real. The
first rotation that landed (commit f95a875, a tree of four switches per ptat_gen unit) read
1.296 %/V on the line row and missed the settling row at ss_cold and ff_hot, because its steps
moved charge at the IPTAT/4 copy and pulled fPTAT onto fREF/4
(doc/failures/kalvin_tick-fref4-beat.md). The power row's 1.2 uW stretch is missed with the
rotation (the sequencer leaves draw 0.40 uW at tt). ptat_core passes DRC (KLayout and Magic),
LVS and extraction, and its planted fault (one CS1 unit unwired) is caught by LVS. The line
figure carries 0.11 %/V (1σ) of its own: the 30-period windows of one run, taken in pairs,
read 0.006 to 0.54 %/V, and the CI runs of commits ee2e24c, 5bdf318 and 4f757fe read 0.219,
0.359 and 0.272 %/V (d4f3c42 0.272 %/V again).

These sweeps ran outside CI, with their records in doc/:

| Record | Figure | Run |
|---|---|---|
| Trimmed error of the whole loop with mismatch, copies rotating, one switch per destination (doc/mismatch.md) | +1.84 C at 3σ with the plain gain trim (+1.29 C mean, 0.18 C σ at 0 C; −0.94 C, 0.15 C at 70 C), and +1.08 C with the datasheet's trim and conversion (+0.02 C, 0.20 C at 0 C; +0.60 C, 0.16 C at 70 C), against ±2.5 C (the ±1.5 C stretch is missed with the plain trim and met with the conversion) | `make mismatch`, commit 079ff99 (circuit of 6f1ad5c), extracted core, sequencers' logic views |
| Trimmed error of the whole loop with mismatch, copies rotating, four-switch tree (doc/mismatch.md) | +1.77 C at 3σ (+0.61 C mean, 0.39 C σ at 0 C; +0.10 C, 0.33 C at 70 C), against ±2.5 C (stretch ±1.5 C missed) | `make mismatch`, commit 1d23268 (four-switch tree), extracted core, sequencers' logic views |
| Trimmed error of the whole loop with mismatch, static copies (doc/mismatch.md) | ±5.67 C at 3σ (+1.68 C mean at 0 C, −1.20 C at 70 C) | `make mismatch`, commit 9245dbf, schematic core |
| Copy ratios held and rotating, 20 samples at 0, 35 and 70 C (doc/rotation.md) | σ of the IPTAT/4 copy 4.56 / 4.22 / 3.96 → 0.25 / 0.23 / 0.21 %, IOUT/4 copy 3.18 / 2.94 / 2.75 → 0.092 / 0.086 / 0.081 %, comparator 2.25 / 2.02 / 1.82 → 0.21 / 0.13 / 0.19 %, core 3.24 / 3.00 / 2.81 → 0.47 / 0.43 / 0.39 %; the rotating IPTAT/4 copy's mean is −0.24 / −0.13 / 0.00 % (−2.47 to −1.70 % on the four-switch tree) | `make copy-ratios`, commit 4999512 (circuit of 6f1ad5c) |
| Lock-in to fREF (doc/lockin.md) | locked to 300.00 kHz from 48.75 to 50 C, up to 0.71 C off | `make lockin`, commit 1b49874 (static copies, with bias diodes since taken back); not rerun with the rotation |
| Lock-in to fREF/4 with the present switches (doc/lockin.md) | 249.80 to 249.98 kHz from −3.5 to −2.5 C, a lock; 32 to 35 C and 46 to 50 C smooth, but they no longer reach 2/7 and 3/10 of fREF | `make lockin`, commit 4999512 (circuit of 6f1ad5c) |
| Lock-in to fREF/4 with the four-switch rotation (doc/lockin.md) | 249.90 to 250.20 kHz from 1 to 3 C, a lock | `make lockin`, commit 424ce6d, stopped after the 1 to 3 C span |
| Block benches at the crossings (doc/crossings.md) | every row met; three cascodes under the plan's 100 mV | `make crossings`, commit 85b7d1a (static copies; not rerun) |
| Whole loop at the crossings (doc/crossings.md) | locks at all four, 252.0 to 318.5 kHz | `make crossings-loop`, commit d1f1cf5 (static copies; not rerun) |
| Start-up with the presets disabled (doc/design_review.rst, DR-4) | settles after 475 us, against 300 us | `make settle-no-presets`, commit d1f1cf5 |
| Rail filter drop, noise and area (doc/rail_filter.md) | 6.0 to 6.9 mV, 13 to 16 uV rms, 9,900 um² | see the record |

Every copy between IPTAT and the comparator now rotates (doc/rotation.md). The mismatch,
copy-ratio records and the lock-in row "with the present switches" are of the present ptat_gen switches (one per
destination, decoded in rotator9); the crossing records and the earlier lock-in rows are of
earlier designs, as each says. The sequencers are
transistor-level leaves; the whole-loop benches run their logic views
(`spice/sequencer_logic.spice`), and `benches/blocks/sequencers.sp` holds the leaves to those
views at every corner, because ngspice computes the leaves wrongly at the decks' 10 ns step and
they would triple the cost of each loop run.
Every unmet row and every part not yet built is listed, with its reason, in `signoff/pending`,
which CI prints.

The model, counter and flow figures of CI of d4f3c42 equal those of CI of commits 4f757fe and
c7e82e3 (the latter's whole-loop benches ran behavioural sequencer views that were then taken
back, doc/ci_time.md). Against CI of 4f757fe, the shorter loop, settle and cosim runs of
d4f3c42 moved only fPTAT (278.38 to 278.31 kHz), power (1.918 to 1.899 uW) and settling
(within one or two fPTAT periods), and the co-simulation checks five windows in place of
seven; every other figure in the table reads as it did in CI of 4f757fe. The datasheet is
`doc/datasheet.md`, and the model is described in `doc/model.md`.

## Layout

ptat_core is the one drawn block. Its transistor array (M1 in the centre of eight M2 units,
inside a ring of sixteen dummies) sits on the left, and the CS1:CS2 array (14:6 units,
common-centroid, inside a ring of 22 dummies) on the right. `doc/ptat_core_layout.md` gives the
floorplan and the check results.

![ptat_core layout](doc/ptat_core_layout.png)

## Building and checking

The test command is

    make test

It netlists the xschem cells, draws ptat_core with Magic (`make layout`, which writes
`build/gds/ptat_core.gds`), compiles the counter for the co-simulation, runs the unit tests of
the project's own measurement scripts and the counter's directed checks, runs `signoff run` on
`signoff/ptat_core.toml` (DRC, LVS, extraction and the core's capacitor ratio) and on
`signoff/kalvin_tick.toml`, and prints `signoff/pending`. `make sim` runs the whole circuit at tt
and prints fPTAT, the power and the counter's windows. `.ci/run` installs what the checks use and
calls `make test`.

The sweeps that are too long for CI are make targets. Their results are recorded in doc/ with
the command and the commit that made them. `JOBS` sets how many simulations run at once.

| Target | What it runs | Record |
|---|---|---|
| `make mismatch` | whole loop at tt, 20 mismatch samples at 0, 35 and 70 C, error after the 35 C trim | doc/mismatch.md |
| `make copy-ratios` | the rotated mirrors' copy ratios, held and rotating, 20 samples at 0, 35 and 70 C | doc/rotation.md |
| `make lockin` | whole loop at tt in 0.25 C steps over 1 to 3 C, 32 to 35 C and 46 to 50 C | doc/lockin.md |
| `make crossings` | block benches at the crossings of process, supply, temperature and passives | doc/crossings.md |
| `make crossings-loop` | whole loop at the same crossings | doc/crossings.md |
| `make inject-unfiltered` | ptat_gen and the whole loop under supply injection with the rail filter bypassed | doc/failures/kalvin_tick-supply-injection.md |
| `make settle-no-presets` | settling at ss_cold with the hold presets disabled | doc/design_review.rst (DR-4) |

Tools needed: `signoff` (the project's sign-off; only a last line of SIGNOFF PASS is signed off,
and SIGNOFF OPEN means that everything that failed is on the pending list), ngspice with XSPICE
and d_cosim, xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 and GNU make, and the sky130A kit under
`$PDK_ROOT`. `make picture` redraws `doc/ptat_core_layout.png` with KLayout.

`.ci/run` prints its wall and CPU minutes last, and `make run-times` each bench's minutes from
the time that every deck prints. CI must finish within 30 minutes on 8 cores and about 150
CPU minutes, so that a 2-core machine finishes inside CI's 120 minutes. CI of commit d4f3c42
took 28.6 minutes, within the 30, and 216.1 CPU minutes, over the 150, and the row ci_time in
signoff/pending says so (CI of 4f757fe took 37.0 and 258.1). CI of commit 5bdf318, before the
model, agreement, counter and flow benches and their faults, took 21.6 minutes and 147.5 CPU
minutes. doc/ci_time.md records where the time goes and what was tried.

## Layout of the tree

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: rail_filter, ptat_core, ptat_gen, ota, ftoi, comparator, vco, clkgen, clkgen_ptat, and the sequencers rotator9, rotator5 and toggle with their symbols |
| `spice/kalvin_tick.spice` | top level: the leaves, their wiring and its estimated load |
| `spice/sequencer_logic.spice` | XSPICE logic views of the three sequencers, which the whole-loop benches run in their place (doc/rotation.md) |
| `model/` | the SystemVerilog model: the loop balance from the blocks' parameters, the fPTAT clock source, and the trim and reading (doc/model.md) |
| `layout/` | Magic script that draws ptat_core, and the KLayout script for its picture |
| `rtl/tick_counter.sv` | frequency counter |
| `cosim/tick_cosim.sv` | counter with N = 64 for d_cosim, one input and one output vector |
| `benches/` | sign-off decks; `benches/blocks/` holds block characterisation decks for hand runs |
| `scripts/` | measurements that read simulation output (co-simulation windows, settling, trimmed error, lock-in steps), the model's block operating points, the agreement bench, and the datasheet's plots |
| `tb/` | the counter's directed checks, its self-checking bench around the model and its reset test (doc/counter.md) |
| `flow/` | the stock OpenROAD flow on the counter: its configuration, constraints, run script and timing report (doc/counter.md) |
| `tests/` | unit tests of the scripts, their cases and the planted faults |
| `signoff/` | configuration, the locked limits and the pending list |
| `char/` | characterisation configurations run by make targets, outside CI |
| `doc/` | design review, the rotation of the current copies (`doc/rotation.md`), the core's layout note, corner crossings, rail filter, CI's time (`doc/ci_time.md`), and a note on each design failure met so far (`doc/failures/`) |

## Counter and trim

tick_counter counts fPTAT edges with a Gray counter in fPTAT's own domain and samples it with
clk_ref through two flops, so it reads correctly at any fPTAT up to the VCO ceiling. Over
N = 2^WINDOW_LOG2 cycles of clk_ref (16384 by default) it reports the count, pulses valid for one
cycle, and asserts lock when two successive counts differ by at most one and both lie between
N/8 and saturation.

| Port | Direction | Meaning |
|---|---|---|
| clk_ref | in | node clock, 1 MHz |
| rst_n | in | reset, asynchronous assertion, synchronous release |
| fptat | in | FPTAT |
| tm | in | test mode: window of 4·N |
| count[15:0] | out | edges in the last window, saturating |
| valid | out | one cycle at each window's end |
| lock | out | two successive counts agree within one |

Trim: hold the part at 35 C, raise tm, wait for lock and read count. Any change of tm clears
count, valid and lock, and lock returns only after two complete windows in the new mode, so the
reading always comes from a test-mode window. The node stores G = 4 × 308.15 K / count and
reports T = x·(1 + C1·(x − 308.15 K)) − 273.15 with x = G·count in normal mode, where
C1 = 1.34e-4 /K takes out the bow of the core's η for every part (doc/model.md,
doc/datasheet.md).

## Counter benches and flow

Three checks of the counter run in `signoff run` besides `make unit`'s directed checks and the
co-simulation; `doc/counter.md` describes each and holds their figures.

    make counter    # python3 scripts/counter_bench.py: failures = N, unknown_outputs = N
    make flow       # bash flow/run.sh: slack at both corners, route violations

- **Self-checking bench** (`tb/counter_bench.sv`, signoff's counter bench, row counter_failures).
  fptat comes from the model's clock source (`kalvin_tick_fptat`, typical parameters) over
  0 C, steps to 70 C and a slow ramp back, at 1.62, 1.8 and 1.98 V, or from the bench: held for
  a dead VCO, and its own clocks for 450 kHz with 3:4 duty, 2.13 MHz, the 3 MHz ceiling, the N/8
  bound, counts one apart and saturation. It checks every window's count against the edges it
  counted itself (±1), valid and the window length (4·N with tm), lock against the rule at
  every cycle, both tm edges from lock (restart, previous count invalid), reset in the middle of
  a window, and coverage of each branch of the lock rule. It runs at WINDOW_LOG2 = 14 (part of
  the profile from the model; the other cases on bench clocks) and at 8 and 6 (everything).
- **Reset test** (`tb/counter_reset_test.sv`, row counter_unknowns): count, valid and lock of four
  counters sampled at every clk_ref edge and every output change from the first edge after reset
  is asserted, with fptat stopped and running; each unknown sample counts.
- **Flow** (`flow/`, signoff's flow bench, rows flow_*): OpenROAD-flow-scripts on sky130hd with
  CORNERS = slow fast (ss_n40C_1v60, ff_n40C_1v95), a 5 % derate, clk_ref at 1 MHz, fptat as
  its own clock at 3 MHz, and the crossing cut only at the first stage of the two-flop
  synchronisers; work and results in `build/flow`.
- **Fault** `tests/faults/lock_equality.patch` (lock on equal counts): the counter bench reads
  92 failures on it.

Figures of `make counter` and `make flow` on commit 3159bdd, with the model of main c849c8e:
failures 0 (bench, four runs) and unknown outputs 0 (15,508 samples), in 53 to 59 CPU seconds
and 25 to 33 s of wall time for all five runs; setup and hold slack 323.949 and 0.172 ns at the
slow corner, 330.670 and 0.132 ns at the fast corner, no detailed-route violation, in 2.9 wall
and 2.9 CPU minutes on one thread (3.4 to 3.6 in earlier runs of the same flow beside other
work).
