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
 VDD ─► rail_filter ─► vdd_core (every block)

 FREF ─► clkgen ─phi1r/phi2r─► ptat_gen ◄──► ptat_core (M1:M2 = 1:8, CS1, CS2)
                                 │ IPTAT/4                      │ CS2
                                 ▼                              ▼
 VREF ─► ota ─gate_f─► ftoi (native follower, CS2 switches, CB2) ─ IOUT/4 ─┐
                                 │                                         ▼
                                 └──────────────► comparator (CV) ── vout ─► vco ─► FPTAT
                                                                            │
                         ftoi ◄── phi1f/phi2f ◄── clkgen ◄──────────────────┘
 FPTAT, FREF ─► tick_counter (SystemVerilog): count, valid, lock
```

## Results

Every figure in the table is from `signoff run` of `signoff/kalvin_tick.toml`, run by `.ci/run`
in a fresh clone of this tree, on the schematic netlists, before ptat_core was drawn. ptat_core
is now the one drawn block, and every bench of the loop simulates its extraction. The line and
loop figures with the extracted core are in `doc/ptat_core_layout.md`, with the run that made
them.

| Row | Limit | Figure | Bench, corners |
|---|---|---|---|
| fPTAT at 27 C, 1.8 V | 266 to 294 kHz | 280.1 kHz | loop, tt |
| Power, 1.8 V, 27 C | ≤ 2.5 uW (stretch 1.2) | 1.15 uW | loop, tt |
| Counter against VCO edges (N = 64) | 0 counts | 0 | cosim, tt, ss_cold, ff_hot |
| Lock flag against the edges | 0 windows | 0 | cosim, tt, ss_cold, ff_hot |
| Lock raised by the end | 1 | 1 | cosim, tt, ss_cold, ff_hot |
| Line sensitivity, 1.62 to 1.98 V | ≤ 1.5 %/V | 0.011 %/V | line, tt (the row asks for the extracted core) |
| Supply injection, 100 mV at 4.7 MHz | ≤ 0.15 % | 0.048 % tt, 0.141 % ss_cold, 0.076 % ff_hot | inject |
| Settling to 0.3 %, 10 us / 100 us ramp | ≤ 300 us | 118 / 109 us tt, 129 / 80 us ss_cold, 103 / 95 us ff_hot | settle |
| PTAT generator start-up to 1 %, 10 us / 100 us ramp | ≤ 100 us | 59 / 42 us tt, 64 / 50 us ss_cold, 41 / 23 us ff_hot | ptat_start |
| OTA loop phase margin | ≥ 55 deg | 67.2 tt, 69.7 ss_cold, 63.8 ff_hot | ota_loop |
| Trimmed and untrimmed error, model agreement | | not built | model, agreement |
| Counter bench, reset test, flow slack and violations | | not built | counter, flow |

The same run prints more figures. At tt, VX − VREF is 0.10 mV, the charge-sharing step at X
is 20.9 mV, and the voltage sampled on CS2 over VREF (the F-to-I gain) is 1.004. The core's
VDS is 292 mV for M1 and 236 to 239 mV for M2 at both supplies, and η is 1.155 (1.163 at
ss_cold, 1.147 at ff_hot). The settled fPTAT is 257.7 kHz at ss_cold (0 C) and 316.5 kHz at
ff_hot (70 C). X, the follower gate and vout reach their final values 18 to 68 us after VDD
reaches 1.62 V. The settle figure takes fPTAT over 8 periods, because the 4-period frequency
carries a beat of about ±0.3 % between the fREF sampling and fPTAT. Every unmet row and every
part not yet built is listed, with its reason, in `signoff/pending`, which CI prints.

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
| `make lockin` | whole loop at tt in 0.25 C steps over 32 to 35 C and 46 to 50 C | doc/lockin.md |
| `make crossings` | block benches at the crossings of process, supply, temperature and passives | doc/crossings.md |
| `make crossings-loop` | whole loop at the same crossings | doc/crossings.md |
| `make inject-unfiltered` | ptat_gen and the whole loop under supply injection with the rail filter bypassed | doc/failures/kalvin_tick-supply-injection.md |
| `make settle-no-presets` | settling at ss_cold with the hold presets disabled | doc/design_review.rst (DR-4) |

Tools needed: `signoff` (the project's sign-off; only a last line of SIGNOFF PASS is signed off,
and SIGNOFF OPEN means that everything that failed is on the pending list), ngspice with XSPICE
and d_cosim, xschem, Magic, netgen, KLayout, Icarus Verilog, Python 3 and GNU make, and the
sky130A kit under `$PDK_ROOT`. `make picture` redraws `doc/ptat_core_layout.png` with KLayout.

One whole-loop run of 600 us at ss_cold took 149 CPU seconds (a hand run of the loop deck on
this machine, one thread, at a 20 ns time step; the decks now use 10 ns). The whole of `.ci/run`
took 10.6 minutes of wall time and 72 CPU minutes on 8 cores (its run on the commit before this
text), so it should finish in about 40 minutes on 2 cores.

## Layout of the tree

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: rail_filter, ptat_core, ptat_gen, ota, ftoi, comparator, vco, clkgen |
| `spice/kalvin_tick.spice` | top level: the leaves, their wiring and its estimated load |
| `layout/` | Magic script that draws ptat_core, and the KLayout script for its picture |
| `rtl/tick_counter.sv` | frequency counter |
| `cosim/tick_cosim.sv` | counter with N = 64 for d_cosim, one input and one output vector |
| `benches/` | sign-off decks; `benches/blocks/` holds block characterisation decks for hand runs |
| `scripts/` | measurements that read simulation output (co-simulation windows, settling, trimmed error, lock-in steps) |
| `tb/` | directed checks of the counter |
| `tests/` | unit tests of the scripts, their cases and the planted faults |
| `signoff/` | configuration, the locked limits and the pending list |
| `char/` | characterisation configurations run by make targets, outside CI |
| `doc/` | design review, the core's layout note, corner crossings, rail filter, and a note on each design failure met so far (`doc/failures/`) |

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
reports T = G·count − 273.15 in normal mode.
