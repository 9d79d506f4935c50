# comparator: vout preset too slow for hold

The first preset replica was one VCO starve device carrying 1.5 IU, about twice its lock current. CV starts at VDD, so the 33 nA sink needed about 300 us to pull 10 pF down to the replica level, far longer than the 20 us of hold. With 32 replica fingers and a 450 nA sink, vout was still at 0.93 V after 20 us at ss_cold against a final 0.66 V. The replica is now 64 fingers of the starve device with a sink of about 1 uA (eight fingers of W = 7 um, L = 2 um on iptat_cmp), so each finger still carries about twice the lock current. vout settles within 15 us at all three corners, and the sink is cut off when hold falls.
