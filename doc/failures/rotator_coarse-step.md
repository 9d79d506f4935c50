# rotator: wrong states at the whole-loop time step

The sequencers step correctly in a transient with a 1 ns largest time step, but with the 10 ns step of the whole-loop decks ngspice computes a double step on some edges (rotator9 skips a state, the toggle stays put, rotator5 carries two ones), at tt, with the non-overlapping phases of about 0.4 ns and also with trtol = 1 or Gear integration. The same deck with a 1 ns step gives the right cycle, so the simulation steps over the gap between the phases. It is not fixed. A gap of several time steps (tens of ns) between the phases would let the 10 ns decks resolve it, but a slow delay edge into the phase gates costs crowbar current, so the delay needs a current-limited receiver.
