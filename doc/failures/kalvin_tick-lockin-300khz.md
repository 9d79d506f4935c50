# kalvin_tick: fPTAT locks to 300 kHz near 49 C

`make lockin` on the static-copy loop at tt read 300.00 kHz at every step from 48.75 C to 50 C,
where a line through 46 to 48.5 C runs from 299.37 to 300.49 kHz (doc/lockin.md). The loop is
pulled onto 3/10 of fREF, a dead band of at least 1.25 C that reads up to 0.71 C off. The cause
is a disturbance at fREF that reaches the VCO, but which one is not isolated (CS1 switching in
ptat_gen, the fREF clock generator behind the rail filter, or the bias lines shared with the
VCO). It is not fixed. The next runs hold the fREF clock generator and ptat_gen on separate
clean supplies in a bench-only copy of the top level, at 49.5 C, to find the path.
