# rotator: weak keepers that the writer could not overwrite

A second sequencer flop was a pseudo-static latch: a transmission gate into a node held by a weak inverter. With the keeper at L = 1 um (both devices, W = 0.42 um) the minimum inverter that feeds the next flop could not overwrite it through the gate: in a hand run at tt on clkgen phases the master node stopped at 0.63 V, the flops stopped shifting, and the three sequencers drew about 100 uA through the fight. At L = 2 um rotator9 still lost or gained a one at ff, 70 C, 1.98 V; at L = 4 um every leaf stepped right at tt, ff and fs at 70 C, but rotator5 failed at ss and sf at 0 C and 1.62 V, where its NOR4 feedback (four PMOS in series) writes flop 1 through the gate. An L = 4 um keeper also puts about 28 fF of gate on the latch output, which by estimate (C·V²·f for the flops that change in each step) costs about 0.7 uW in rotator9 alone at 1 MHz. The fix was a clocked keeper, off while the latch is written, so that nothing fights (the next failure note says why the transmission gate went too).
