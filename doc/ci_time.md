# CI time

Almost all of CI's CPU goes to whole-loop transients: the inject, settle, cosim, line and
loop benches, 14 runs of the whole circuit at its 10 ns largest step. The rest (netlists,
Magic, the unit tests, ptat_core's DRC, LVS and extraction, the OTA loop, the sequencer leaves
and the PTAT start-up) takes about 20 CPU minutes. The project's aim is at most 110 CPU
minutes and 20 minutes on 8 cores, so that a 2-core machine finishes well inside CI's
120 minutes and the model's runs can still be added within 150 CPU minutes.

`.ci/run` prints its wall and CPU minutes on its last line, and `make run-times` prints each
bench's minutes from the time that every deck prints (`rusage time`). ngspice gives elapsed
seconds there, not CPU seconds, so those equal the CPU time of a run only while each run has a
core of its own, as in CI, where signoff runs eight at a time on 8 cores.

## Where the time goes

A whole-loop run costs about 1 CPU second per simulated microsecond. A hand run of the loop
netlist at tt (commit 3d36c4b, 200 us, KLU) takes 250 time points a microsecond once locked,
and about 150 of them fall within 50 ns of an fREF edge, where the clock generators, the
rotated switches and the sequencers' logic views all move. The 10 ns largest step stays,
because 20 ns gave false VCO phase hits at ss_cold
(doc/failures/kalvin_tick-ss-cold-phase-hits.md).

About 40 % of those points come from the logic views, and not from the switching they drive.
Hand runs of the same netlist, time points per microsecond from 60 to 120 us, once locked:

| Sequencers in the netlist | Time points per us |
|---|---|
| logic views (as in the benches) | 252 to 253 |
| static levels from B sources, plus two adc_bridges on the clock phases | 235 to 248 |
| static levels from B sources, plus two adc_bridges on a DC level | 238 to 242 |
| static levels from B sources, no event-driven instance | 149 to 150 |

So the presence of any XSPICE event-driven instance adds the points, whatever it senses. A
10 kohm, 1 pF RC and one MOSFET driven by a pulse source show the same thing on a small
scale: one adc_bridge on a DC level adds 12 % more time points, all of them at the pulse's
breakpoints. No option changed it (the gates' delays, the bridges' thresholds, trtol,
minbreak and itl4 left the count of time points unchanged to the last digit). A view of the sequencers that
needs no event-driven instance was expected to take about a third off every whole-loop run.
Views that switch like the XSPICE ones without such an instance took 16 % off the loop bench
and little off the inject and agreement benches (below), so most of those points do follow the
switching once the view switches. The views are due to be redone with the leaves' edge order
and delays in any case.

## What was changed

Each change was run at tt (inject at every corner) against the figures before it; the table
after this one compares the first and the last.

| Change | CPU effect | Runs |
|---|---|---|
| KLU in every whole-loop deck and the sequencer bench | −12 % on the loop deck, −15 % on the sequencer bench | `signoff sim` of loop and sequencers at tt on 3d36c4b; sequencers also at ss_cold and ff_hot |
| Sequencer bench at a 0.5 ns step, not 0.2 ns | −57 %; mismatch 0 at every corner, power within 0.6 % | `signoff sim` of sequencers at tt, ss_cold and ff_hot on an experimental copy of the deck |
| Loop deck ends at 430 us, not 480 us | −21 %; the same figures to the last digit | `signoff sim` of loop at tt on dff6c31 |
| Settle ends 390 us after VDD reaches 1.62 V, not 420 us after the ramp, and settle_check refuses a run whose final periods are not settled | −12 % | `signoff sim` of settle at three corners on 4db3bbc (380 us then) |
| Line measured from 180 us at 1.62 V and 100 us after the step to 1.98 V, 535 us in place of 1040 us | −48 % | `signoff sim` of line at tt on bcb001b |
| Inject in 745 us, not 930 us: clean from 180 us, the square wave from 350 us, its second phase from 570 us | −20 % of simulated time; its runs cost more per microsecond than the others, most likely because every edge of the square wave is a breakpoint | `signoff sim` of inject at three corners on 2772c19 |
| ptat_start stays on Sparse 1.3 | with KLU its ff_hot runs had not finished after 5 minutes (CI of 2772c19), where Sparse 1.3 takes under 2 (doc/failures/ptat_start-klu-stall.md) | `signoff sim` of ptat_start at ff_hot, both solvers |

Later, with the model, agreement, counter and flow benches added to CI:

| Change | CPU effect | Runs |
|---|---|---|
| Whole-loop decks back on Sparse 1.3 | KLU took 36 times the Newton iterations once ptat_gen's devices were reordered by the redrawn schematic (doc/failures/kalvin_tick-klu-device-order.md); with the old order KLU read 49.1 s for the first 60 us of the loop at tt, Sparse 1.3 57.2 s on the new order (+16 %) | hand runs of the loop netlist at tt on commit af26144 |
| KLU with a pivot threshold of 1e-2 in the whole-loop decks and the start-up bench (the settle deck went back to Sparse 1.3 after a stall in CI of 72f4589) | −10 % on the loop bench at tt (459 s against 511 s), 278.38 against 278.36 kHz; the start-up bench's ff_hot runs finish again (83 and 117 s) with Sparse 1.3's figures | `signoff sim` of loop at tt and ptat_start at ff_hot on copies of cd3ca2b (doc/failures/kalvin_tick-klu-device-order.md) |
| The agreement bench runs its 0 and 70 C loops side by side | its run at tt takes 5.9 minutes of wall time, against about 11 one after the other, for the same CPU | `signoff sim` of agreement at tt on a copy of cd3ca2b |
| The model's operating points as four ngspice runs side by side | two samples at tt in 12 s of wall time against 24 s, for 22 % more CPU (the kit is read four times), with equal parameter files; the start-up fault runs its 60 model runs one after another, which took 5.4 minutes at the end of CI of c7e82e3 | `signoff sim` of model at tt with two samples, on copies of cd3ca2b |
| Settle on KLU with a pivot threshold of 1e-1, ending 310 us after VDD reaches 1.62 V (the settling trace's last point at 300 us) in place of 390 us | the six runs took 5.9 to 6.9 minutes with seven others at once, against 9.9 each on Sparse 1.3 in CI of 4f757fe; settling 109.5 / 100.4 us at tt, 124.5 / 110.2 at ss_cold and 98.1 / 88.9 at ff_hot (10 / 100 us ramp), against 113 / 100, 125 / 106 and 104 / 92, each within one or two fPTAT periods; every trace row kept | `signoff sim` of settle at tt, ss_cold and ff_hot on a copy of f226b7c, six runs and two others at once |
| Cosim ends at 400 us, not 500 us | 7.2 to 7.9 minutes a run with six or seven others at once; five complete windows in place of seven at every corner, count_error 0, lock_error 0 and locked 1 at each | `signoff sim` of cosim at tt, ss_cold and ff_hot on a copy of f226b7c |
| Loop measured from 180 us, as the inject and agreement benches are, and ending at 360 us, not 430 us | 395 s at tt with six others at once; 278.31 kHz and 1.899 uW against 278.38 kHz and 1.918 uW in CI of 4f757fe, within the 0.03 % between power-up paths and the power figure's noise | `signoff sim` of loop at tt on a copy of f226b7c |

The `signoff sim` runs of the last three rows, like CI, simulate the schematic netlists with
ptat_core extracted from its layout and the sequencers' logic views.

Sequencer views built from smooth controlled sources and capacitors, in place of the XSPICE
primitives, were tried and not taken. In hand runs of the first 60 us of the loop at tt they
took 10,088 time points and 39.0 s against 16,380 and 57.2 s (−32 %), and the loop bench at
tt read 279.07 kHz and 1.4375 uW in 5.2 minutes. In CI of commit c7e82e3, which ran them, the
injection figure at ff_hot rose from 0.203 % to 0.560 %, far outside its noise, most likely because
their output edges came, by their constants, about 1.3 ns earlier than the XSPICE ramps and moved the rotation's steps
against the clock phases (the mechanism of DR-16), and the sequencer bench at ff_hot, with KLU,
did not finish within its 10 minutes. Views of the same kind timed like the XSPICE primitives
saved no time on the inject bench at ff_hot (1252 s against 1199 s, `signoff sim` side by side
on cd3ca2b), 16 % on the loop bench at tt (386 s against 460 s, 278.37 against 278.38 kHz and
1.976 against 1.918 uW) and 3 % on the agreement bench at tt (261 and 278 s against 278 and
275 s, with the ratio error moving from 0.275 to 0.315 %; both `signoff sim` side by side on
a612480), and their injection figure at ff_hot moved by 0.06 % with 0.23 ns of edge timing
(doc/failures/sequencer_views-behavioural.md). Views of this kind need the leaves' edge order
and delays (DR-17) first.

Tried and not taken, each in hand runs of 80 to 200 us of the loop netlist at tt unless said:

- Device bypass (`.option bypass=1`): −29 % CPU, but fPTAT read 281.74 kHz against 278.34 in
  a whole-loop run, outside every noise figure below.
- A looser charge tolerance (chgtol 1e-13 and 3e-14): 32 % and 16 % fewer time points, but
  the charge on the femtofarad nodes of the switches sits under that tolerance, and those
  charges set the injection figure, so the accuracy loss cannot be bounded without a long
  comparison at every corner.
- reltol 2e-3 (−21 % time points), for the same reason.
- Gear integration in the whole loop: 20 % more CPU.
- fREF from a B source with the same 5 ns ramps and no breakpoints: 10 % fewer time points and
  no CPU saved.
- The inject bench as two runs side by side from power-up (clean, and injected in two phases):
  the longest run falls from 15 to 10 minutes, but the power-up is paid twice and the CPU only
  fell 5 %, against 20 % for the single 745 us run.
- The cosim run stopped after its last complete window by a latch and a `stop when`: 4.7 % of
  that bench for two more event-driven instances and a stop condition.
- The line bench as two runs from power-up: about 10 % more CPU than the single 535 us run.
- A start nearer lock, so that each run pays less of the power-up (hand runs of the loop
  netlist of a612480 at tt, 200 us). With the supply at full from the operating point, with or
  without `.ic` of VOUT and the OTA's gate at their locked values (0.931 and 0.486 V), the loop
  gave no fPTAT edge in 200 us. With the same `.ic` under the 10 us ramp, fPTAT overshot to
  665 kHz and was no nearer its final value at 140 us than the plain start, which reads within
  0.01 % of it from 140 us in 10-period windows.
- Fewer devices or iterations per time point (hand runs of the first 40 us of the loop netlist
  of f226b7c at tt, one run alone): 25.6 s, 10,054 time points (1,608 of them rejected) and
  36,673 Newton iterations as it stands. Without the extracted core's 64 dummy fingers, whose
  terminals all sit on VSS, it took 21.0 s (-18 %); not taken, since the dummies are the
  layout's matching and the extraction is signoff's. itl4 = 40 and trtol = 1 gave the same time
  points to the last one; chgtol 1e-16 doubled them; KLU's pivot threshold at 1e-1 and 5e-1
  read 23.9 and 25.3 s and Sparse 1.3 27.7 s. Eight copies at once took 27.0 to 32.6 s each.
- KLU's pivot threshold at 1e-1 in the loop and inject decks: the loop at tt took 391 s against
  395 s side by side and read 278.28 against 278.31 kHz; the inject runs took 928, 846 and 949 s
  at tt, ss_cold and ff_hot and read 0.064 / 0.072, 0.100 / 0.103 and 0.138 / 0.156 % for
  the two phases (CI of 4f757fe: 0.102 / 0.078, 0.121 / 0.118 and 0.168 / 0.164 %), so the
  solver's threshold moves the injection figure by up to 0.04 %, about one window's noise, and
  saves no time (`signoff sim` on a copy of f226b7c, seven runs at once). Only the settle deck
  took it, where it replaces Sparse 1.3.
- The inject bench as two runs side by side inside one command bench, as the agreement bench
  runs its loops: its longest run would fall by about a quarter, but CI keeps nearly all eight
  cores busy from its first run to its last, so the power-up paid twice (about 8 % more CPU on
  that bench) would end CI later, not sooner (an estimate from the run times above, not a run).

## Figures before and after

Before: `signoff sim` of each bench at commit ee2e24c, run by hand with eight or ten runs at
once. After: CI of commit 5bdf318 in a fresh clone (`.ci/run` with an empty HOME, alone on
8 cores). All are the extracted core with the sequencers' logic views in the whole-loop
benches.

| Figure | Before | After | Noise of the figure |
|---|---|---|---|
| fPTAT at tt (kHz) | 278.29 | 278.34 | 0.007 % (1σ) between 40-period windows once locked; two power-up paths end 0.03 % apart |
| Power at tt (uW) | 1.859 | 1.879 | the views draw their current as 2 ns pulses; two runs of one circuit once read 1.859 and 2.19 |
| Line sensitivity (%/V) | 0.219 | 0.359 | 0.11 %/V (1σ) over every pair of settled 30-period windows of the 1040 us run (mean 0.27) |
| Inject at tt, phases A / B (%) | 0.070 / 0.081 | 0.061 / 0.047 | the two phases differ by 0.01 to 0.05 %; one 40-period window carries 0.015 to 0.03 % (1σ) |
| Inject at ss_cold, A / B (%) | 0.071 / 0.088 (CI of 6f1ad5c) | 0.104 / 0.121 | as above |
| Inject at ff_hot, A / B (%) | 0.160 / 0.200 | 0.152 / 0.203 | as above |
| Settling at tt, 10 / 100 us ramp (us) | 109.5 / 104.0 | 109.5 / 100.4 | moves in steps of one fPTAT period (3.2 to 3.9 us) with the end of the run |
| Settling at ss_cold and ff_hot (us) | 125 / 98, 101 / 92 (CI of 6f1ad5c) | 124.5 / 102.4, 101.4 / 95.2 | as above |
| Counter, lock and locked at tt | 0, 0, 1 (7 windows) | 0, 0, 1 (7 windows) | |
| PTAT start-up at tt (us) | 55.58 / 30.94 | 55.58 / 30.94 | |
| Sequencer leaves against views (us), power at tt (uW) | 0, 0.3994 | 0, 0.3993 | |
| OTA loop phase margin at tt (deg) | 67.23 | 67.23 | |

KLU alone (commit 3d36c4b, hand runs) read 278.34 kHz, 1.880 uW, 0.098 %/V on the line and
0.051 / 0.032 % of injection at tt, so the solver moves these figures about as much as a
change of window does. The line figure of the 1040 us run over each pair of its own settled
windows spans 0.006 to 0.54 %/V, which is why 0.098, 0.219 and 0.359 are one figure within its
noise; its limit is 1.5 %/V.

## CI's time

| Run | Wall | CPU | Notes |
|---|---|---|---|
| CI of ee2e24c, as recorded with that commit | about 39 min | not recorded | alone on 8 cores |
| CI of ee2e24c, loaded machine | 50.8 min | 236 min | the loop and line benches reached their time-outs |
| CI of 2772c19 | 21.2 min | 149 min (from /usr/bin/time; the CI line printed 0.0 then) | two ptat_start runs at ff_hot stalled on KLU until their 5-minute time-out |
| CI of 5bdf318 | 21.6 min | 147.5 min | green, SIGNOFF OPEN with the same pending rows as ee2e24c |
| CI of dfa5b1a limited to two cores (`taskset -c 0,1`) | 77.0 min | 151.8 min | green, every figure equal to those of 5bdf318 |
| CI of 171c2b2 | 26.0 min | 173.6 min | green, every figure equal to those of 5bdf318; every run took about 18 % longer than in 5bdf318's CI, on the same circuit and decks, so the machine's speed varies by that much from run to run |
| CI of c7e82e3 (with the model, agreement, counter and flow benches and the start-up and lock faults; behavioural sequencer views; Sparse 1.3) | 38.2 min | 211.1 min | red: the sequencer bench at ff_hot timed out; inject 40.4, settle 40.6, cosim 42.8, ptat_start 10.9, sequencers 7.9 (two runs), line 7.4, loop 5.8 minutes, and the model, agreement, counter and flow benches (which print no analysis time) the rest |
| CI of 72f4589 (KLU with a pivot threshold of 1e-2 in the whole-loop decks and the start-up bench; XSPICE views; the agreement bench's loops and the model's operating points side by side) | 36.4 min | 241.9 min | red: the settling run at tt with the 100 us ramp stalled in KLU until its 20-minute time-out (the deck is back on Sparse 1.3); without it the spec runs would have ended after 29.5 minutes, and the faults took 2.1 minutes after them (5.4 before). Elapsed minutes per bench, with up to 11 processes on 8 cores in the first 10 minutes: inject 48.0, agreement about 47, cosim 36.6, settle 18.9 over its five good runs, line 12.9, ptat_start 11.4, loop 11.1, sequencers 9.2 |
| CI of 4f757fe (as 72f4589, with the settle deck back on Sparse 1.3) | 37.0 min | 258.1 min | green, SIGNOFF OPEN; every figure but settling equal to those of 72f4589. The six settle runs took 59.1 minutes (9.9 each, against 7.8 with KLU), and the last of them started at 23.9 minutes and ended the spec runs at 34.1. Elapsed minutes per bench: settle 59.1, inject 51.2 (longest 17.7), cosim 40.6, line 13.7, ptat_start 12.1, loop 11.7, sequencers 9.7, agreement about 53 over its six loop runs (8.6 to 9.4 minutes per corner, two runs side by side); faults 2.3 after the spec runs. Every run took 5 to 13 % longer than in CI of 72f4589 |
| CI of d4f3c42 (settle on KLU at a pivot threshold of 1e-1 and ending 310 us after VDD reaches 1.62 V, cosim to 400 us, loop from 180 to 360 us) | 28.6 min | 216.1 min | green, SIGNOFF OPEN, with the same misses as 4f757fe; every figure as in CI of 4f757fe but fPTAT (278.31 kHz), power (1.899 uW) and settling, as the hand runs above read them. The model's 60 runs took the first 2.2 minutes; the agreement, loop, cosim and line runs started then and the inject runs at 9.7 to 10.1 minutes, when the agreement runs ended; the inject run at ff_hot ended the spec runs at 26.4 minutes, and the faults took 2.3 minutes after them. Elapsed minutes per bench (`make run-times`): inject 47.4 (longest 16.2), settle 38.9 (longest 7.1), cosim 27.9, line 12.3, ptat_start 11.0, sequencers 10.7, loop 9.2 |

Each bench in CI of 5bdf318 (`make run-times`, elapsed minutes of runs that each had a core):

| Bench | Runs | Minutes | Longest run |
|---|---|---|---|
| inject | 3 | 44.2 | 15.3 |
| settle | 6 | 42.1 | 7.6 |
| cosim | 3 | 26.3 | 9.4 |
| ptat_start | 6 | 10.9 | 2.2 |
| line | 1 | 9.4 | 9.4 |
| sequencers | 3 | 9.1 | 3.2 |
| loop | 1 | 7.5 | 7.5 |
| ota_loop and its fault | 6 | 0.0 | 0.0 |

In both CI runs signoff started the runs in the order of the benches' names, not of the
configuration, so the six settle runs started after the first eight and ended the run, about
three minutes after the 18.4 minutes that 147.5 CPU minutes need on 8 cores.

CI's budget is now 30 minutes on 8 cores and about 150 CPU minutes. The earlier aim of 110 CPU
minutes and 20 minutes was missed after three attempts: the solver and the
sequencer bench's step, the length of each whole-loop run, and the per-point cost (tolerances,
bypass, breakpoints, the views' event-driven instances). The whole-loop runs are now as short
as their windows and the settling row allow, and what remains is the cost of each time point,
of which the views' event-driven instances are the largest part that no figure needs.

With the model, agreement, counter and flow benches in, CI of 4f757fe took 37.0 minutes and
258.1 CPU minutes, and the budget stays unmet; the row ci_time in signoff/pending says so. The
remaining cost is the same as before, whole-loop time points, and the agreement bench's six
loop runs now cost about as much as the inject bench. Views without event-driven instances,
timed like the XSPICE ones, save 16 % on the loop bench and little on the inject and agreement
benches, so those instances are a smaller part of the cost than the hand runs above suggested,
and most of it follows the edges themselves. A budget of about 150 CPU minutes needs fewer
whole-loop microseconds, and the agreement bench's six runs from power-up are the largest new
part of them.

CI of d4f3c42 took 28.6 minutes and 216.1 CPU minutes: within the 30 minutes, still over the
150 CPU minutes, which stays on signoff/pending as the row ci_time. The settle deck's move from
Sparse 1.3 to KLU and its shorter end saved the most (38.9 minutes against 59.1), then the
shorter cosim and loop runs. The spec runs now end with the three inject runs, which start
when the agreement runs end, about ten minutes in, and take 15 to 16 minutes each; CI keeps
nearly all eight cores busy (216.1 CPU minutes in 28.6), so a shorter CI needs less CPU, not
another order. The margin to 30 minutes is 1.4 minutes, and the machine's speed has varied by
5 to 18 % between CI runs of the same content (above), so a slow day can still take CI past
30 minutes.
