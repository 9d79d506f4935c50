# ptat_core: capacitor wiring moved the CS1:CS2 ratio by 6.9 %

The first capacitor array joined the top plates with two metal5 tracks over every inner row, one for each net, and laid the bottom plates on one metal3 sheet. Magic's extraction gave 126 fF from cs1 to VSS, 71 fF from cs2 to VSS and 60 fF between cs1 and cs2, mostly where each track crossed the other net's plates and ran over the sheet. The node capacitance ratio came out at 2.172 against the drawn 14:6 (2.333), 6.9 % low, where the caps row allows 1 %.

The top plates now reach metal4 tracks in the gaps between rows, with no metal3 under them. Each gap carries one net, CS1 in three gaps and CS2 in two, and each track stops at the last unit it serves, so the wiring is roughly in proportion to the unit count and the two nets never run side by side. The same extraction gives 99 fF on cs1, 44 fF on cs2 and 4.8 fF between them, and a ratio 0.62 % low.
