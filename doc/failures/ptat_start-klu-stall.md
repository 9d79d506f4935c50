# ptat_start: the KLU solver stalls the ff_hot runs

With `.option klu` in benches/ptat_start.sp, CI of commit 2772c19 got no value from the two
ff_hot runs: ngspice had not finished after the bench's 5 minutes, where the same deck with
Sparse 1.3 takes under 2 minutes at every corner. A hand run of the ff_hot corner with KLU was
still running after 3 minutes beside one with Sparse 1.3 that finished in 2. The cause inside
the solver was not looked for. The fix is to leave this deck on Sparse 1.3 (commit a56d2b7 and
the deck's comment); the whole-loop decks and the sequencer bench run KLU at every corner.
