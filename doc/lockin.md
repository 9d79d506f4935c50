# Lock-in of fPTAT to fREF

fPTAT passes 1/4 of fREF (250 kHz) near 2 C, 2/7 (285.7 kHz) near 33 C and 3/10 (300 kHz)
near 48 C at tt. A disturbance at fREF or one of its harmonics that reaches the loop can pull
it onto such a ratio, and the reading then stays put while the temperature moves.
`make lockin` runs the whole loop of the nominal part at tt (char/lockin.toml, loop deck with
the extracted core) in 0.25 C steps over −3.5 to −1.5 C (1 to 3 C before commit 4999512),
32 to 35 C and 46 to 50 C, and
scripts/lockin_steps.py fits a line to each span and compares every step with the fitted
slope.

## Static copies

Command `make lockin JOBS=4` on the circuit of commit 1b49874 (every current copy static, so
this is not the case of an fREF-clocked ftoi rotation that the design review's DR-13 is
about), 30 runs, none lost. That circuit had two wider bias diodes in ptat_gen (MB1 and MB5)
that were taken back in commit d1f1cf5, so the table is not from the circuit as it now stands.
A rerun on d1f1cf5 was started and stopped after six points to free the machine for CI.

| Temperature (C) | fPTAT (kHz) | Temperature (C) | fPTAT (kHz) |
|---|---|---|---|
| 32 | 284.12 | 46 | 296.93 |
| 32.25 | 284.41 | 46.25 | 297.28 |
| 32.5 | 284.62 | 46.5 | 297.33 |
| 32.75 | 284.95 | 46.75 | 297.38 |
| 33 | 285.06 | 47 | 297.78 |
| 33.25 | 285.43 | 47.25 | 297.93 |
| 33.5 | 285.59 | 47.5 | 298.25 |
| 33.75 | 285.74 | 47.75 | 298.46 |
| 34 | 286.00 | 48 | 298.64 |
| 34.25 | 286.29 | 48.25 | 299.09 |
| 34.5 | 286.57 | 48.5 | 299.11 |
| 34.75 | 286.64 | 48.75 | 300.01 |
| 35 | 287.03 | 49 | 300.00 |
|  |  | 49.25 | 299.98 |
|  |  | 49.5 | 299.99 |
|  |  | 49.75 | 300.01 |
|  |  | 50 | 299.92 |

| Span | Slope (%/C) | Least step over slope | Greatest step over slope | Largest residual (C) |
|---|---|---|---|---|
| 32 to 35 C | 0.328 | 0.30 | 1.64 | 0.11 |
| 46 to 50 C | 0.294 | −0.42 | 4.09 | 0.73 |

From 48.75 C to 50 C fPTAT sits at 300.00 kHz (299.92 to 300.01 kHz over six points), where a
line fitted to 46 to 48.5 C (0.90 kHz/C) runs from 299.37 to 300.49 kHz. The loop is locked to
3/10 of fREF over at least 1.25 C, and a reading there is off by +0.71 C at 48.75 C and by
−0.64 C at 50 C against that line. The step of 0.9 kHz from 48.5 to 48.75 C is the pull-in, and the run does not reach the upper
end of the band. Near 2/7 of fREF the
steps shrink to 0.3 of the slope around 285.7 kHz, but no point sits on the ratio.

The cause is not found yet. The candidates are the disturbances at fREF that every static
block carries: the CS1 switching in ptat_gen, the fREF clock generator on vdd_core behind the
rail filter, and the bias lines that the VCO shares with ptat_gen. The case stands in
signoff/pending (lockin_dead_band) and in doc/failures/kalvin_tick-lockin-300khz.md.

## With the rotation, four-switch tree

Command `make lockin JOBS=6` on commit 424ce6d (the third rotation design of
doc/rotation.md, whose ptat_gen units switch through a tree of four switches), which also
steps 1 to 3 C, where the nominal part passes fREF/4. The run was stopped after the nine
points of that span, because they showed the lock and the design was then changed; the two
spans above were not rerun on it.

| Temperature (C) | 1 | 1.25 | 1.5 | 1.75 | 2 | 2.25 | 2.5 | 2.75 | 3 |
|---|---|---|---|---|---|---|---|---|---|
| fPTAT (kHz) | 249.94 | 249.90 | 249.99 | 250.09 | 249.95 | 250.20 | 250.16 | 249.94 | 249.92 |

Over 2 C, where a free loop would rise by about 1.8 kHz, fPTAT stays within 0.3 kHz of
250 kHz and does not rise, so the loop is locked to fREF/4 and a reading there is off by up
to ±1 C. The steps of rotator9 were the path (doc/failures/kalvin_tick-fref4-beat.md).

## With the present switches

With one switch per destination in ptat_gen the nominal part runs about 2 % faster and passes
fREF/4 near −2 C at tt, so the 1 to 3 C span no longer reaches it. Command
`signoff sim char/lockin.toml loop --at temp=-2.5,-2,-1.5,-1,-0.5 -j 5` on the working tree
of the commit that brought these switches, in 0.5 C steps:

| Temperature (C) | −2.5 | −2 | −1.5 | −1 | −0.5 |
|---|---|---|---|---|---|
| fPTAT (kHz) | 249.96 | 251.54 | 252.76 | 253.17 | 253.89 |

From −0.5 C to 27 C (278.29 kHz in the loop bench) fPTAT rises 0.89 kHz/C, about 0.45 kHz a
step. The steps read 1.58, 1.22, 0.41 and 0.72 kHz, and −2.5 C sits 40 Hz from 250 kHz,
about 2.1 kHz under a line from −0.5 C at that slope, so the loop is still pulled onto fREF/4.
Five points do not give the width of the band. The pull is not gone with the four-switch
tree, and its path is not found. A part whose fPTAT passes 250 kHz
inside 0 to 70 C (a slow or mismatched part near 0 C) reads up to about 1 C wrong there.


## With the present switches, make lockin

Command `make lockin JOBS=4` on commit 4999512 (the circuit of commit 6f1ad5c: one switch per
destination in ptat_gen), 39 runs, none lost, with the 1/4 span moved to −3.5 to −1.5 C.

| Temperature (C) | −3.5 | −3.25 | −3 | −2.75 | −2.5 | −2.25 | −2 | −1.75 | −1.5 |
|---|---|---|---|---|---|---|---|---|---|
| fPTAT (kHz) | 249.96 | 249.98 | 249.91 | 249.80 | 249.96 | 251.33 | 251.54 | 252.02 | 252.76 |

| Temperature (C) | fPTAT (kHz) | Temperature (C) | fPTAT (kHz) |
|---|---|---|---|
| 32 | 282.83 | 46 | 295.40 |
| 32.25 | 283.04 | 46.25 | 295.68 |
| 32.5 | 283.30 | 46.5 | 295.97 |
| 32.75 | 283.59 | 46.75 | 296.16 |
| 33 | 283.80 | 47 | 296.34 |
| 33.25 | 283.97 | 47.25 | 296.50 |
| 33.5 | 284.26 | 47.5 | 296.70 |
| 33.75 | 284.36 | 47.75 | 297.01 |
| 34 | 284.63 | 48 | 297.24 |
| 34.25 | 284.85 | 48.25 | 297.51 |
| 34.5 | 285.07 | 48.5 | 297.66 |
| 34.75 | 285.33 | 48.75 | 297.90 |
| 35 | 285.42 | 49 | 298.12 |
|  |  | 49.25 | 298.37 |
|  |  | 49.5 | 298.58 |
|  |  | 49.75 | 298.81 |
|  |  | 50 | 299.03 |

| Span | Slope (%/C) | Least step over slope | Greatest step over slope | Largest residual (C) |
|---|---|---|---|---|
| −3.5 to −1.5 C | 0.589 | −0.30 | 3.71 | 0.57 |
| 32 to 35 C | 0.308 | 0.41 | 1.33 | 0.09 |
| 46 to 50 C | 0.302 | 0.70 | 1.35 | 0.09 |

From −3.5 to −2.5 C fPTAT sits at 249.80 to 249.98 kHz, and then rises 1.37 kHz in one step:
the loop is locked to fREF/4 over at least 1 C, and the lock's lower end is below the span.
The span's fitted slope (0.59 %/C) is inflated by that step and is not the loop's. The other
two spans rise smoothly, but on this circuit they no longer cover their ratios: fPTAT reaches
2/7 of fREF (285.71 kHz) just above 35 C and 3/10 (300 kHz) near 51 C, so neither ratio is
tested by this run. The spans must move to about 34 to 37 C and 49 to 53 C for the next run.
At 0 C the mismatch run's slowest sample read 252.68 kHz (doc/mismatch.md), 2.7 kHz above the
band; a slow corner or a −3σ sample reaching 250 kHz inside 0 to 70 C would read up to about
1 C wrong there. The path of the pull is not found (pending lockin_dead_band).
