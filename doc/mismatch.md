# Mismatch of the whole loop after the 35 C trim

`make mismatch` runs the whole loop deck (benches/loop.sp) at tt with 20 fixed-seed mismatch
samples at 0, 35 and 70 C (char/mismatch.toml), then scripts/trim_error.py trims each sample's
gain at 35 C and reports the error at 0 and 70 C. The 3σ figures are taken about the mean, as
the specification's trimmed_error row does. These are transistor runs of the loop, not the
model, so they do not stand for the trimmed_error row, which is judged on the model at every
corner. A sample keeps its mismatch draw at every temperature, because signoff gives sample N
the same seed at each one.

The reading is the plain gain trim: T = G·f − 273.15 with G = 308.15 K / f(35 C). The fixed
conversion for the η bow is not applied here.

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
