# Mismatch of the whole loop after the 35 C trim

`make mismatch` runs the whole loop deck (benches/loop.sp) at tt with 20 fixed-seed mismatch
samples at 0, 35 and 70 C (char/mismatch.toml), then scripts/trim_error.py trims each sample's
gain at 35 C and reports the error at 0 and 70 C. The 3σ figures are taken about the mean, as
the specification's trimmed_error row does. These are transistor runs of the loop (with the
sequencers' logic views since the rotation), not the model, so they do not stand for the trimmed_error row, which is judged on the model at every
corner. A sample keeps its mismatch draw at every temperature, because signoff gives sample N
the same seed at each one.

The tables use the plain gain trim: T = G·f − 273.15 with G = 308.15 K / f(35 C).

## With the rotation, one switch per destination

Command `make mismatch JOBS=5`, commit 079ff99 (the circuit of commit 6f1ad5c: extracted
core, every copy rotating, and each ptat_gen unit with one switch to each of its three
destinations, doc/rotation.md; the whole-loop deck runs the sequencers' logic views), 60 runs,
none lost. The run took 102 minutes beside two or three other simulations.

| Sample | fPTAT 0 C (kHz) | fPTAT 35 C (kHz) | fPTAT 70 C (kHz) | error 0 C | error 70 C |
|---|---|---|---|---|---|
| 1 | 256.56 | 287.81 | 319.44 | +1.54 | -1.13 |
| 2 | 255.10 | 286.37 | 318.17 | +1.35 | -0.78 |
| 3 | 255.54 | 286.71 | 318.22 | +1.50 | -1.14 |
| 4 | 255.45 | 286.72 | 318.44 | +1.39 | -0.91 |
| 5 | 254.38 | 285.75 | 317.21 | +1.17 | -1.07 |
| 6 | 254.63 | 286.21 | 317.89 | +1.00 | -0.89 |
| 7 | 252.83 | 284.17 | 315.87 | +1.02 | -0.62 |
| 8 | 253.04 | 284.31 | 315.69 | +1.12 | -0.98 |
| 9 | 254.91 | 286.32 | 318.00 | +1.19 | -0.90 |
| 10 | 252.68 | 284.02 | 315.47 | +1.00 | -0.87 |
| 11 | 256.43 | 287.93 | 319.55 | +1.29 | -1.16 |
| 12 | 254.80 | 286.06 | 317.79 | +1.32 | -0.83 |
| 13 | 254.54 | 285.75 | 317.31 | +1.35 | -0.96 |
| 14 | 255.21 | 286.50 | 318.18 | +1.34 | -0.93 |
| 15 | 254.64 | 285.80 | 317.49 | +1.40 | -0.84 |
| 16 | 255.13 | 286.30 | 318.15 | +1.45 | -0.72 |
| 17 | 254.58 | 285.87 | 317.35 | +1.27 | -1.07 |
| 18 | 256.22 | 287.39 | 318.96 | +1.59 | -1.14 |
| 19 | 254.99 | 286.60 | 318.36 | +1.02 | -0.85 |
| 20 | 254.95 | 286.10 | 317.71 | +1.45 | -0.96 |

| Temperature | Mean (C) | Sigma (C) | Mean − 3σ | Mean + 3σ | Least | Greatest |
|---|---|---|---|---|---|---|
| 0 C | +1.29 | 0.18 | +0.74 | +1.84 | +1.00 | +1.59 |
| 70 C | -0.94 | 0.15 | -1.38 | -0.49 | -1.16 | -0.62 |

35 C: fPTAT mean 286.1 kHz, σ 0.37 %. Worst 3σ bound: +1.84 C at 0 C, against ±2.5 C; the ±1.5
C stretch is missed. The σ is about half that of the four-switch tree below (0.18 against 0.39
C at 0 C, 0.15 against 0.33 C at 70 C), but the mean is back near the static copies' bow:
+1.29 C at 0 C and −0.94 C at 70 C, the same sign on every sample. Why the four-switch tree's
mean was smaller was not run apart; its IPTAT/4 copy read about 2 % low, a nearly constant
term in fPTAT, which a gain trim turns into errors of opposite sign at 0 and 70 C. What is
left is a bow that every sample shares (the η drift of DR-6 and the plain gain trim), and the
mismatch that the rotation leaves is ±0.55 C (0 C) and ±0.45 C (70 C) at 3σ about it.

The datasheet's trim and conversion (counts over 4N and N cycles of fREF, C1 = 1.34e-4 /K,
doc/datasheet.md) were applied to the frequencies of the table above, which are rounded to
10 Hz. This is arithmetic on the record, not a new run:

| Temperature | Mean (C) | Sigma (C) | Mean − 3σ | Mean + 3σ | Least | Greatest |
|---|---|---|---|---|---|---|
| 0 C | +0.02 | 0.20 | -0.58 | +0.63 | -0.31 | +0.29 |
| 70 C | +0.60 | 0.16 | +0.13 | +1.08 | +0.35 | +0.94 |

Worst 3σ bound: +1.08 C at 70 C, within the ±1.5 C stretch. The conversion takes the shared
bow to +0.02 C at 0 C but leaves +0.60 C at 70 C, because C1 was fitted to the model, whose
fPTAT(70 C)/fPTAT(0 C) at tt reads 0.275 % below the loop's (the agreement row,
doc/model.md).

No sample reads near fREF/4 at 0 C: the slowest reads 252.68 kHz there.

## With the rotation, four-switch tree

Command `make mismatch JOBS=7`, commit 1d23268 (extracted core, every copy rotating: the nine
ptat_gen units on fREF, the five ftoi units and the comparator halves on fPTAT; the
whole-loop deck runs the sequencers' logic views, doc/rotation.md), 60 runs, none lost.

This is the third rotation design, whose ptat_gen units switch through a tree of four
switches; its IPTAT/4 copy read about 2 % low on every sample. The present design, with one
switch per destination, is the table above.

| Sample | fPTAT 0 C (kHz) | fPTAT 35 C (kHz) | fPTAT 70 C (kHz) | error 0 C | error 70 C |
|---|---|---|---|---|---|
| 1 | 248.39 | 278.94 | 310.56 | +1.24 | -0.08 |
| 2 | 248.48 | 279.08 | 310.64 | +1.21 | -0.16 |
| 3 | 246.79 | 277.97 | 309.84 | +0.44 | +0.33 |
| 4 | 247.74 | 279.04 | 310.81 | +0.43 | +0.08 |
| 5 | 246.66 | 277.83 | 309.76 | +0.43 | +0.42 |
| 6 | 250.19 | 281.24 | 312.46 | +0.97 | -0.80 |
| 7 | 245.92 | 277.13 | 308.87 | +0.30 | +0.29 |
| 8 | 246.90 | 277.79 | 309.87 | +0.74 | +0.59 |
| 9 | 247.60 | 278.71 | 310.33 | +0.60 | -0.04 |
| 10 | 245.06 | 276.40 | 308.26 | +0.06 | +0.52 |
| 11 | 244.43 | 275.84 | 307.37 | -0.09 | +0.22 |
| 12 | 247.35 | 278.56 | 310.42 | +0.48 | +0.25 |
| 13 | 250.00 | 281.36 | 312.96 | +0.65 | -0.39 |
| 14 | 249.93 | 281.52 | 313.68 | +0.42 | +0.20 |
| 15 | 246.20 | 277.57 | 309.08 | +0.17 | -0.02 |
| 16 | 246.73 | 277.76 | 309.59 | +0.58 | +0.32 |
| 17 | 248.00 | 278.58 | 310.18 | +1.18 | -0.04 |
| 18 | 248.11 | 278.67 | 310.19 | +1.20 | -0.15 |
| 19 | 247.24 | 278.25 | 309.95 | +0.66 | +0.11 |
| 20 | 249.96 | 281.49 | 313.76 | +0.49 | +0.33 |

| Temperature | Mean (C) | Sigma (C) | Mean − 3σ | Mean + 3σ | Least | Greatest |
|---|---|---|---|---|---|---|
| 0 C | +0.61 | 0.39 | -0.55 | +1.77 | -0.09 | +1.24 |
| 70 C | +0.10 | 0.33 | -0.88 | +1.07 | -0.80 | +0.59 |

35 C: fPTAT mean 278.7 kHz, σ 0.58 %. Worst 3σ bound: +1.77 C at 0 C, against ±2.5 C; the
±1.5 C stretch is missed. The σ is 3.4 times (0 C) and 4.2 times (70 C) smaller than with static copies,
and the mean moved from +1.68 to +0.61 C at 0 C and from −1.20 to +0.10 C at 70 C.

At 0 C three samples read within 70 Hz of 250.00 kHz (fREF/4): 13 (250.00), 14 (249.93)
and 20 (249.96). An earlier run on commit 1b608c5, with the comparator's toggle
on fREF, had three of its first seven samples locked there and was stopped
(doc/failures/toggle_fref-lock.md). Whether these three are still pulled by fREF is not known:
`make lockin` has not been run on the rotating loop, and it does not cover 0 C.

Later commits change only the logic views' power-up state and supply-current model and the
benches; the circuit is that of commit 1d23268.

## Static copies

Command `make mismatch JOBS=3`, commit 9245dbf (schematic core, every current copy static),
60 runs, none lost.

| Sample | fPTAT 0 C (kHz) | fPTAT 35 C (kHz) | fPTAT 70 C (kHz) | error 0 C | error 70 C |
|---|---|---|---|---|---|
| 1 | 238.53 | 269.15 | 300.53 | -0.06 | +0.93 |
| 2 | 271.86 | 303.76 | 336.08 | +2.64 | -2.22 |
| 3 | 259.87 | 291.16 | 322.84 | +1.88 | -1.46 |
| 4 | 268.41 | 299.94 | 331.90 | +2.60 | -2.17 |
| 5 | 252.91 | 283.90 | 315.29 | +1.36 | -0.94 |
| 6 | 251.04 | 282.23 | 313.88 | +0.94 | -0.44 |
| 7 | 275.49 | 307.86 | 340.72 | +2.60 | -2.11 |
| 8 | 291.60 | 324.02 | 356.89 | +4.16 | -3.74 |
| 9 | 255.55 | 287.11 | 319.08 | +1.13 | -0.69 |
| 10 | 264.72 | 296.72 | 329.09 | +1.77 | -1.38 |
| 11 | 266.52 | 298.29 | 330.55 | +2.19 | -1.67 |
| 12 | 296.27 | 329.39 | 362.89 | +4.02 | -3.66 |
| 13 | 259.94 | 291.29 | 323.00 | +1.84 | -1.45 |
| 14 | 247.24 | 278.61 | 310.41 | +0.31 | +0.18 |
| 15 | 259.62 | 291.28 | 323.42 | +1.50 | -1.00 |
| 16 | 257.38 | 289.04 | 321.15 | +1.25 | -0.77 |
| 17 | 268.69 | 300.51 | 332.73 | +2.37 | -1.96 |
| 18 | 266.42 | 298.05 | 330.09 | +2.30 | -1.88 |
| 19 | 243.60 | 274.51 | 305.98 | +0.31 | +0.34 |
| 20 | 223.35 | 253.39 | 283.81 | -1.53 | +2.00 |

| Temperature | Mean (C) | Sigma (C) | Mean − 3σ | Mean + 3σ | Least | Greatest |
|---|---|---|---|---|---|---|
| 0 C | +1.68 | 1.33 | -2.31 | +5.67 | -1.53 | +4.16 |
| 70 C | -1.20 | 1.39 | -5.39 | +2.98 | -3.74 | +2.00 |


35 C: fPTAT mean 292.5 kHz, σ 5.94 %. Worst 3σ bound: +5.67 C at 0 C.
