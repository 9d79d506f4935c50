# Model

The model in `model/` is a real-number SystemVerilog description of the loop's balance point.
The frequency-locked loop settles where the comparator's two currents are equal:

    rc · kp · IPTAT = kf · IOUT,   IPTAT = fREF · CS1 · ΔV,   IOUT = fPTAT · CS2 · VX

so that

    fPTAT = fREF · (CS1/CS2) · (ΔV/VX) · kp · rc / kf

ΔV is the voltage across M2's source (η·UT·ln 8), VX the voltage that the OTA holds on node X
(VREF plus its offset), kp the IPTAT/4 copy of ptat_gen over IPTAT, rc the comparator's output
over its input, and kf the IOUT/4 copy of ftoi over IOUT. Each is the mean over its rotation
states, and each carries the part's own mismatch. CS1/CS2 is the unit count, 14/6.

| Quantity | Nominal at tt, 35 C, 1.8 V | What moves it |
|---|---|---|
| ΔV | 63.68 mV | temperature (η falls 0.9 % from 0 to 70 C), the core's mismatch |
| VX | 500.1 mV | the OTA's offset and its drift |
| kp | 0.25059 | the rotated IPTAT/4 copy, leakage of the off switches at ff and 70 C |
| rc | 1.00071 | the comparator's halves, swapped |
| kf | 0.25051 | the rotated IOUT/4 copy |

## Parameters

`scripts/model_blocks.py` makes the parameters of one corner and mismatch sample. It runs
`benches/blocks/model_blocks.sp` once through the header and netlist that signoff sets: ptat_gen
with the extracted core, the OTA, ftoi and the comparator, each instantiated once so that every
device has its own mismatch draw. The switched capacitors are replaced by their mean currents
(CS1 as the conductance fREF·CS1 at M2's source, CS2 as the conductance fPTAT·CS2 at X, at the
fPTAT expected at the temperature), the comparator's output and the ftoi copy are held at
0.7 V, and the sequencers' select lines are set by sources from a swept state number. A DC
sweep then takes the nine states of rotator9 at 0, 35 and 70 C and 1.8 V. ftoi's five states
and the comparator's two follow the same state number (state mod 5, state mod 2), and their
ratios are averaged per distinct state, so that each state weighs the same. At 1.62 and
1.98 V one state is taken at each temperature, and the rotated means at 1.8 V are scaled by
that state's change with supply.

The model passes a quadratic in temperature through the three temperatures at each supply,
and a quadratic in supply through the three supplies. A run of the model bench takes about
11 CPU seconds (33 operating points), so the 60 runs of the trimmed_error row cost about
11 CPU minutes in CI, and the planted start-up fault as much again.

## Trim and reading

`model/kalvin_tick_accuracy.sv` reads a part as the node does. The counter counts whole fPTAT
edges over N = 16384 fREF cycles (4N in test mode). The part is trimmed at 35 C and 1.8 V with
G = 4 × 308.15 K / count_tm, and a reading is converted with

    x = G · count,   T = x · (1 + C1 · (x − 308.15 K)) − 273.15

with C1 = 1.34e-4 /K. The conversion takes out the bow of η. C1 was chosen as the value that
leaves the least residual bow over the three corners' nominal parts, 0.31 C from 0 to 70 C at
1.62, 1.8 and 1.98 V (model runs of commit 04461d7 at tt, ss_cold and ff_hot without
mismatch, searched in steps of 1e-6 /K); the plan's estimate was 1.05e-4 /K with 0.33 C
left, and 1.05e-4 /K leaves 0.57 C here. The untrimmed reading uses the nominal gain
G0 = 0.0632394 K per count, the trim gain of the model's nominal part at tt.

The bench prints trimmed_error_c and untrimmed_error_c, the worst error over 0 to 70 C in
5 C steps at 1.62, 1.8 and 1.98 V (with the signed value beside each), the error and fPTAT at
each step at 1.8 V, and ΔV, VX and the three copy errors at 0, 35 and 70 C.

## What the model leaves out

The operating points do not see the switched capacitors' own terms: charge sharing with CB1
and CB2, the switches' charge, the parasitic capacitance of the cs1 and cs2 nodes, and the
steps and overlaps of the rotation (DR-16). Most of these act as a gain, which the trim
removes, but they also set the absolute frequency. The model's nominal part reads 290.1 kHz at
27 C, against 278.3 kHz for the whole loop, so the model's untrimmed error is relative to its
own nominal part and not to the transistor loop. The comparator's output sits at 0.7 V in the
model, while in the loop it moves with the VCO's control level. The capacitors' mismatch is a
gain and is left out. An injection pull of the loop onto a ratio of fREF (DR-18) cannot be
shown by a model built from operating points.

## Agreement with the whole loop

The agreement bench (`scripts/agreement.py`) runs the model and the whole loop (extracted
core, sequencers' logic views) at 0 and 70 C at each corner's process and supply, and prints
the error of the model's fPTAT(70 C)/fPTAT(0 C) against the loop's. Each loop run measures 24
periods from 180 us.

| Attempt | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| 1. X held at exactly VREF (CS2 as a current) | −0.196 % | −0.261 % | −1.417 % | `signoff sim` of the agreement bench at the three corners, model of commit 475fdae |
| 2. X as the OTA holds it (CS2 as a conductance) | −0.24 % | −0.32 % | −1.46 % | nominal model runs of commit 04461d7 at each corner against the loop figures of attempt 1 |
| 3. Clocked blocks in place of operating points | −0.61 % | not run | not run | `make model-sc` at tt, the deck of commit c849c8e |
| Model of attempt 2 against a loop with behavioural sequencer views (taken back) | 0.145 % | 0.289 % | 0.212 % | CI of commit c7e82e3 (magnitudes) |
| Model of attempt 2 against the loop with the logic views, on KLU with a pivot threshold of 1e-2 | −0.275 % | −0.311 % | −1.335 % | CI of commit 72f4589 |

The loop read 254.24 / 317.06 kHz (tt), 256.33 / 319.93 kHz (ss_cold) and 249.51 /
315.23 kHz (ff_hot) at 0 / 70 C, against the model's 265.08 / 329.78, 266.01 / 330.96 and
264.18 / 328.90 kHz. The ratio of loop to model is 0.9591 and 0.9614 at tt, 0.9636 and
0.9667 at ss_cold, and 0.9445 and 0.9584 at ff_hot: at 70 C the three corners agree within
0.8 %, but at 0 C ff_hot stands 1.5 % below the others. A longer run of the loop at ff_hot and
0 C (hand run, 420 us) read 249.56, 250.07 and 250.12 kHz in 20-period windows from 200, 280
and 330 us: the loop with the sequencers' logic views sits on fREF/4 there, as the third
design review found for fast parts at 0 C (DR-18). At tt and ss_cold the 0 C point lies 1.7 to
2.5 % above fREF/4, inside the span over which the review saw the pull act, which would raise
the loop's ratio as seen. Attempt 2 keeps VX because the OTA's offset drift is in the loop
too, although it moves the figure away.
The clocked blocks of attempt 3 were driven at the expected fPTAT, not at the loop's, so their
implied frequency extrapolates the F-to-I gain by up to 1 %.

With the behavioural views of CI of c7e82e3 the loop read 255.11 / 317.84 kHz at tt, 256.64 /
320.24 kHz at ss_cold and 252.0 / 314.4 kHz at ff_hot, and the row was met at every corner:
the same model, a loop whose only change was the sequencers' edges, and a 0 C point at ff_hot
no longer on fREF/4. The agreement figure therefore moves with the edges that set the pull.
CI of commit 72f4589, with the logic views again and the loop decks on KLU, read 254.24 /
317.17 kHz at tt, 256.35 / 319.94 kHz at ss_cold and 249.66 / 315.02 kHz at ff_hot, so the
0 C point at ff_hot sits on fREF/4 again and the row is missed at ss_cold and ff_hot.

The row stands on signoff/pending until the pull onto ratios of fREF is found and removed
(pending lockin_dead_band), after which the agreement is to be measured again.
