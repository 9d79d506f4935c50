# ptat_start: the KLU solver stalls the ff_hot runs

With `.option klu` in benches/ptat_start.sp, CI of commit 2772c19 got no value from the two
ff_hot runs: ngspice had not finished after the bench's 5 minutes, where the same deck with
Sparse 1.3 takes under 2 minutes at every corner. A hand run of the ff_hot corner with KLU was
still running after 3 minutes beside one with Sparse 1.3 that finished in 2. The deck
went back to Sparse 1.3 (commit a56d2b7).

The same stall later hit the whole loop after a change of device order
(doc/failures/kalvin_tick-klu-device-order.md), and there a pivot threshold of 1e-2 in place of
KLU's default 1e-3 cured it. With `.option klu pivrel=1e-2` the ff_hot runs of this bench
finished in 83 s (10 us ramp) and 117 s (100 us ramp) and read 38.6 and 18.2 us, the figures of
Sparse 1.3 (`signoff sim` of ptat_start at ff_hot on a copy of cd3ca2b), so the deck runs KLU
with that threshold.
