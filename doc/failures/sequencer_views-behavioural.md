# Sequencer views from controlled sources: injection rose at ff_hot

To cut the cost of the whole-loop benches, the XSPICE logic views of the three sequencers were
replaced by views of smooth controlled sources and capacitors (a 1 ns track-and-hold per latch
and a tanh level). In hand runs of the first 60 us of the loop at tt they took 32 % less CPU,
and the sequencer bench at tt still read 0 us against the transistor leaves. In CI of commit
c7e82e3 the injection figure at ff_hot rose from 0.203 % to 0.560 %, and the sequencer bench at
ff_hot did not finish in its 10 minutes.

The likely cause is the timing of their output edges. By their constants a level turned about 0.7 ns
after ph2 crossed half the rail and took about 0.2 ns to do it, where an XSPICE view's output
ramps over 2 ns and crosses half the rail 2 ns after ph2 does. The rotation steps therefore
moved against the clock phases, which is the mechanism of DR-16. An earlier version of this
note said that their edges were slower than the XSPICE ramps, which their constants contradict.

A second version timed like the XSPICE primitives (a slave that tracks through 1.8 ns and
output ramps of 0.5 V/ns) matched the XSPICE views' outputs within 0.04 ns at ff_hot in a
scratch comparison deck. It showed two more things:

- With a 1 Tohm leak as the only hold of the first state, a view powered up at the middle of
  its tanh level whenever the clock generators' phases were undefined at a low rail, and
  stayed there until start. Gating the tracking with the rail (off below 0.5 V) and a 1 Gohm
  leak fixed it in the comparison deck.
- With edges 0.23 ns early, the inject bench at ff_hot read 0.083 / 0.098 % against
  0.139 / 0.158 % with the XSPICE views (`signoff sim` side by side on cd3ca2b), so the
  injection figure moves by about 0.06 % for 0.23 ns of edge timing.

It saved no time on that bench (1252 s against 1199 s), 16 % on the loop bench at tt and 3 %
on the agreement bench at tt, whose figure it moved from 0.275 to 0.315 %, so it was not taken
either (doc/ci_time.md). The XSPICE
views stay in spice/sequencer_logic.spice, and views of the leaves' own edge order and delays
(DR-17) are the next step.
