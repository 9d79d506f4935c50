# Sequencer views from controlled sources: injection rose at ff_hot

To cut the cost of the whole-loop benches, the XSPICE logic views of the three sequencers were
replaced by views of smooth controlled sources and capacitors (a 1 ns track-and-hold per latch
and a tanh level). In hand runs of the first 60 us of the loop at tt they took 32 % less CPU,
and the sequencer bench at tt still read 0 us against the transistor leaves. In CI of commit
c7e82e3 the injection figure at ff_hot rose from 0.203 % to 0.560 %, and the sequencer bench at
ff_hot did not finish in its 10 minutes.

Their outputs change more slowly than the XSPICE views' 2 ns ramps, so each rotation step
overlaps its switches for longer, which is the mechanism of DR-16. The XSPICE views are back in
spice/sequencer_logic.spice. A cheaper view needs the leaves' edge order and delays at each
corner (DR-17) first.
