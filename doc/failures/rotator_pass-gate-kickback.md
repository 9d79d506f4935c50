# rotator: latches that a transmission gate flipped through charge sharing

With clocked keepers and a transmission gate at each latch input, rotator9 dropped ones in a hand run at tt with the decks' 10 ns step (001111000 went to 000111000). The output of one flop's slave latch (q, a minimum inverter with no line load in that run) feeds the next flop's transmission gate directly. When the next master opens, its node shares charge with q; q dips, the slave's own keeper follows it, and the slave flips. The same run with a 1 ns step was right, so the dip is partly the time step's, but the loop is fragile by design. The flops now have a clocked inverter at each latch input, so a latch input is always a gate and never a pass device.
