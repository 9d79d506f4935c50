# ptat_gen: cascode bias held the core off

The first ptat_start run at tt ended with 1.4 uA flowing into the injector path, vbpc and ncas near 0 V and no current in M1. The ncas branch takes its current from a PMOS on vbp, and vbp stays at VDD until M2 pulls it down through MN2, whose gate is ncas. The bias chain therefore has its own zero-current state, and lifting the core gate alone does not leave it. A second injector (MU7) now lifts ncas while start is high, so the cascodes conduct as soon as the core gate rises.
