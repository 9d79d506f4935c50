# Counter: benches and flow

tick_counter (`rtl/tick_counter.sv`) has three checks of its own besides the directed checks of
`make unit` (`tb/tick_counter_tb.sv`) and the whole-circuit co-simulation (cosim bench): the
self-checking bench around the model, the reset test, and the stock OpenROAD flow. signoff runs
the first two as the counter bench and the third as the flow bench of `signoff/kalvin_tick.toml`.

## Self-checking bench (`tb/counter_bench.sv`)

fptat comes from `kalvin_tick_fptat` of `model/kalvin_tick_model.sv` (the model's clock source,
with its typical parameters, `tests/cases/model_typical.params`), or from the bench itself: held
low or high for a dead VCO, and a clock of its own with the ring's 3:4 duty. The bench counts
the fptat edges itself and checks at every clk_ref cycle:

| Check | How |
|---|---|
| count | against the edges the bench counted over the N cycles of clk_ref (4N in test mode) that end at the valid pulse, two cycles earlier for the synchroniser, within ±1 (the Gray sample), saturating at 65535 |
| valid | one cycle high; windows back to back, N or 4N cycles apart; the first window after a tm change ends N + 1 to N + 4 cycles (4N + 1 to 4N + 4) after it, the first after reset release within N + 2 to N + 64 |
| lock | against the rule, from the counts the counter reports: raised when this count and the previous valid one in the same mode differ by at most one and both lie between N/8 and saturation; dropped when that fails, at reset, and (within four cycles) at a tm change |
| tm change | count, valid and lock clear within four cycles; the count before the change never takes part in a lock decision |
| reset | asserted in the middle of a window (at an arbitrary time): count, valid and lock clear 1 ns later |
| between windows | count held, no output unknown, and while fptat runs a window ends within N + 64 cycles |

The run: reset from time zero; the temperature profile (0 C, steps to 70 C, a slow ramp back to
0 C, 0 C again) at 1.62, 1.8 and 1.98 V; both tm edges from lock at 35 C; a tm pulse of eight
cycles from lock, whose first window after agrees with the count before it and must not raise
lock; reset in the middle of a window from lock; a dead VCO (held low from lock, tm raised and
lowered while the count is 0, held high, reset and released with it held, then running again);
bench clocks at 450 kHz (3:4 duty), 2.13 MHz and 3 MHz (DR-5 and the VCO ceiling), counts that
alternate N/8 − 1 and N/8 (never lock) and N/8 and N/8 + 1 (always lock), counts one apart
(lock), the same in test mode, and at the product's window two saturation cases in test mode:
counts alternating 65534 and 65535, and the VCO ceiling. The bench also requires coverage: lock
decided on counts one apart, refused for counts in range but more than one apart, refused below
N/8 and at saturation, both tm edges and reset from lock, a window after a restart that agrees
with the one before it, and a dead window; a missing item counts as a failure.

`scripts/counter_bench.py` builds and runs it four times at once, with the reset test:

| Run | Window | fptat | Cases |
|---|---|---|---|
| bench_w14_model | 2^14 (the product's) | the model | reset, profile at 1.8 V: 0, 35 and 70 C, ramp back over 4 windows |
| bench_w14_clocks | 2^14 | a 280 kHz bench clock for the model | tm edges, tm pulse, reset, dead VCO, bench clocks, saturation |
| bench_w8 | 2^8 | the model | everything, the profile at 1.62, 1.8 and 1.98 V in steps of 17.5 C |
| bench_w6 | 2^6 | the model | everything, the ramp back over 64 windows (lock holds through it) |

The model evaluates its fPTAT at every half period, about 55 CPU seconds of Icarus per simulated
second at 300 kHz, and runs whether or not fptat listens to it. At the product's window, whose
windows last 16.4 ms (65.5 ms in test mode), the model drives only the profile; the cases of the
logic run there on bench clocks, and on the model at the shorter windows.

Figures, commits a8c5097 and 3159bdd (the model of main c849c8e): `failures = 0`. The five runs
together took 53 to 59 CPU seconds and 25 to 33 s of wall time; alone, bench_w14_clocks took
24 s, bench_w14_model 23 s, bench_w8 3 s, bench_w6 3 s and the reset test 0.4 s.

| Run | Windows checked | Lock raised | On counts one apart | Refused: apart / below N/8 / saturated | Checks |
|---|---|---|---|---|---|
| bench_w14_model | 21 | 5 | 2 | 10 / 0 / 0 | 66 |
| bench_w14_clocks | 75 (18 in test mode, 11 dead) | 12 | 27 | 9 / 11 / 10 | 248 |
| bench_w8 | 158 (11 in test mode, 11 dead) | 34 | 37 | 53 / 11 / 0 | 497 |
| bench_w6 | 326 (11 in test mode, 11 dead) | 15 | 124 | 11 / 11 / 0 | 1001 |

## Reset test (`tb/counter_reset_test.sv`)

Four counters, at the product's window and at 64 cycles, in two pairs: one pair whose reset
falls from high while fptat is stopped, is released with fptat stopped, then sees fptat start at
280 kHz, a reset in the middle of a window with fptat running, fptat stopped (held high), a reset
released with it stopped, and a restart at 3 MHz; the other with reset low from time zero and
fptat already at 3 MHz, released, tm raised and lowered, and reset again while running. Every
output (count, valid, lock) of each counter is sampled 1 ns after every clk_ref edge and 1 ps
after every change of an output, from the first clk_ref edge after reset is asserted; each
unknown sample (X or Z in any bit) counts. The test stops with an error if the short counters
ran fewer than four windows or locked fewer than twice. Figure, commits a8c5097 and 3159bdd:
`unknown_outputs = 0` in 15,508 samples.

## The planted fault

`tests/faults/lock_equality.patch` makes lock need equal counts in place of counts within one.
Applied with `patch -p1` to a scratch copy of the tree and run there (`signoff sim
signoff/kalvin_tick.toml counter --corner tt`), the counter bench reads `failures = 92`
(bench_w14_model 2, bench_w14_clocks 12, bench_w8 25, bench_w6 53), each a window where the
rule raises or holds lock on counts one apart and the counter does not, and the row
counter_failures is missed; the clean tree reads 0.

Hand mutants of the RTL, each in a scratch copy, and what the benches read:

| Mutant | failures | unknown_outputs |
|---|---|---|
| a tm change keeps the previous count valid | 3 | 0 |
| N/4 in place of N/8 as the least count | 3 | 0 |
| the current count's saturation bound left out | 2 | 0 |
| the previous count's N/8 bound left out | 3 | 0 |
| reset leaves count as it was | 14 | 1140 |
| a test-mode window of 2N | 81 | 0 |
| a tm change keeps lock | 31 | 0 |

## Flow (`flow/`)

`flow/run.sh` runs OpenROAD-flow-scripts (`$FLOW_HOME`, platform sky130hd) on tick_counter with
`flow/config.mk` and `flow/constraint.sdc`, up to its final report (extraction with OpenRCX and
timing), without the GDS merge, then times the routed block at both corners with the project's
constraints and the extracted parasitics (`flow/report.tcl`) and reads the detailed router's
violation count from its metrics. Everything stays in `build/flow`, which it empties first.

- Corners: CORNERS = slow fast, with ss_n40C_1v60 and ff_n40C_1v95 of sky130_fd_sc_hd. Both
  bound the product's 1.62 to 1.98 V and 0 to 70 C; at 1.60 V the ss cells are slower at −40 C
  than at 100 C (temperature inversion: 0.62 ns less setup slack on this block), and at 1.95 V
  the ff cells are faster at −40 C (17 ps less hold slack). HOLD_SLACK_MARGIN is 0.1 ns.
- Constraints: clk_ref at 1 MHz; fptat its own clock at 333.3 ns (the VCO ceiling of 3 MHz); a
  derate of 0.95 early and 1.05 late on every cell and net delay; a false path from fptat to the
  first stage of each two-flop synchroniser in clk_ref (the 18 gray_meta flops, and
  ptat_ready_sync[0] for the fptat domain's running flag). Without that false path exactly
  these 19 endpoints fail, so no other path crosses between the domains, and any new one would
  be timed. rst_n (asynchronous assertion, synchronised release) and tm (two-flop synchroniser)
  are false paths from their ports; the outputs have 200 ns of output delay to clk_ref.

Figures, `make flow` on commit 3159bdd (the same to the last digit as through `signoff sim
signoff/kalvin_tick.toml flow --corner tt` on commit 6e5167f, whose flow differs only in
comments):

| Figure | Value |
|---|---|
| setup_slack_slow_ns | 323.949 |
| hold_slack_slow_ns | 0.172 |
| setup_slack_fast_ns | 330.670 |
| hold_slack_fast_ns | 0.132 |
| route_violations | 0 |

The setup slack is that of the fptat domain at 3 MHz (about 9 ns of logic in 333 ns). The run
took 2.9 wall minutes and 2.9 CPU minutes on one thread (earlier runs of the same flow 3.4 to
3.6, beside other work);
pin access, done once for global and once for detailed routing, is 1.4 to 1.8 of them.
`flow/config.mk` records what each setting saved.
