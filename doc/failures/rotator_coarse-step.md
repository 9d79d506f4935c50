# rotator: wrong states at the whole-loop time step

The sequencers step correctly in a transient with a 1 ns largest time step, but with the 10 ns step of the whole-loop decks ngspice computes a double step on some edges (rotator9 skips a state, the toggle stays put, rotator5 carries two ones), at tt, with the non-overlapping phases of about 0.4 ns and also with trtol = 1 or Gear integration. The same deck with a 1 ns step gives the right cycle, so the simulation steps over the gap between the phases. It is not fixed. A gap of several time steps (tens of ns) between the phases would let the 10 ns decks resolve it, but a slow delay edge into the phase gates costs crowbar current, so the delay needs a current-limited receiver.

Second design (static two-phase flops on the clock generators' phases, gaps of 6 to 18 ns on fREF and, with clkgen_ptat, 22 to 151 ns on fPTAT): the same fault stayed. In hand runs of the three leaves with no line load, the toggle missed cycles and rotator9 lost ones at tt with the 10 ns step, with trtol = 1 and with a 5 ns step; with the 10 fF line loads they stepped right at tt, ss_cold and ff_hot over 35 cycles, but in the whole loop (hand runs of the loop deck at tt on the uncommitted working tree, with the fPTAT sequencer on clkgen) rotator5 double-stepped and the loop deck read 222 kHz, and with clkgen_ptat the loop deck lost fPTAT altogether. In benches/blocks/sequencers.sp, the leaves against their logic views, a 2 ns step left one missed toggle at tt, a 1 ns step with the trapezoidal rule missed toggles at tt and ff_hot (16 and 23 us of disagreement), and a 1 ns step with Gear integration gave none. The latches are not changed by this; the fix is in the simulation: the leaves are checked by that bench at 1 ns with Gear integration, and the whole-loop decks, which must keep their 10 ns step (a loop run with the transistor leaves took 11.9 CPU minutes against 3.7 before, with the same 77,000 time points: the 390 extra MOSFETs, each with three body nodes in the kit's model, raise the cost of a Newton iteration 2.7 times), run the leaves' logic views (spice/sequencer_logic.spice).
