# Whole loop: KLU needs many Newton iterations after ptat_gen's devices were reordered

After the leaf schematics were redrawn with wires, the loop bench at tt ran more than 25 minutes
instead of about 9, with the same devices, parameters and connections (netgen matches every
leaf against its earlier netlist, and the sorted device lines are equal). Only the order of
the devices in the netlists, and the internal net names, had changed.

Swapping one leaf at a time between the old and the new netlists over the first 15 us of the
loop showed that ptat_gen's new device order alone was the cause. With KLU the run took
388,875 Newton iterations for 12,293 time points, against 10,638 for 3,105 with the old order
(283.6 s against 10.5 s). The same new netlist with its ptat_gen devices put back into the old
order took 9.9 s with KLU, and the new netlist with Sparse 1.3 took 11.2 s. The behavioural
sequencer views with KLU were as slow again on the new order.

KLU's factorisation on this circuit depends on the device order in a way that a harmless
edit can upset, as it stalled the start-up bench at ff_hot before
(doc/failures/ptat_start-klu-stall.md). The whole-loop decks first went back to Sparse 1.3.
KLU's relative pivot threshold (`pivrel`, 1e-3 by default) then turned out to be the cure: with
1e-2 the first 15 us of the loop at tt took 7.9 s on the new order, against 283.6 s with the
default above and 11.3 s with Sparse 1.3 beside it. Over the first 15 us at ss_cold and ff_hot
it took 7.7 and 8.7 s against 8.1 and 10.6 s with Sparse 1.3 (hand runs of the loop netlist of
cd3ca2b, six at once). The whole loop bench
at tt took 459 s against 511 s, reading 278.38 against 278.36 kHz and 1.918 against 1.963 uW
(`signoff sim` of loop at tt side by side on copies of cd3ca2b; the power figure's own noise
is larger). The whole-loop decks and the start-up bench went to `.option klu pivrel=1e-2`.

That was not the whole cure. In CI of commit 72f4589 every run of those decks finished except
the settling run at tt with the 100 us ramp, which had not finished after its 20 minutes. The
settle deck went back to Sparse 1.3, where its six runs took 9.9 minutes each in CI of
4f757fe. The other decks keep KLU at 1e-2, with which every one of their runs finished in that
CI, and the sequencer bench and the model's operating points keep the default threshold, with
which they were checked after the redraw.

The settle deck then went to KLU with a threshold of 1e-1. All six runs finished in 5.9 to 6.9
minutes with seven others at once (`signoff sim` of settle at tt, ss_cold and ff_hot on a copy
of f226b7c, ending 310 us after VDD reaches 1.62 V; schematic netlists with ptat_core
extracted), with settling times within one or two fPTAT periods of the Sparse 1.3 runs. The
same threshold on the loop deck at tt changed neither its time (391 s against 395 s side by side) nor its figures beyond their noise
(278.28 against 278.31 kHz), so the other decks keep 1e-2. A new deck, or a changed netlist,
needs each of its runs seen to the end with `signoff sim` before it goes into CI.
