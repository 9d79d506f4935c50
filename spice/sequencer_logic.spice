* Logic views of the three sequencer leaves (rotator9, rotator5, toggle), for the long
* whole-circuit benches. The leaves themselves are drawn transistor-level xschem schematics;
* each view here has the same ports and the same next-state logic, in XSPICE digital
* primitives, so that a bench of the whole loop runs the rotation
* without the leaves' 464 MOSFETs, which ngspice gets wrong at the decks' 10 ns step and
* which made each Newton iteration 2.7 times as costly when they were 390 (doc/rotation.md).
* benches/blocks/sequencers.sp holds the transistor leaves to this logic at every corner,
* with a 0.5 ns step. The energies below are from its run at tt (`signoff sim` of the bench,
* with rotator9's decoding gates, at a 0.2 ns step then): rotator9 0.323 uW at 1 MHz,
* rotator5 0.053 uW and the toggle 0.023 uW at 280 kHz.
*
* A view powers up in its first state; a transistor leaf powers up in any state, and start
* brings it there within one cycle. What a view models coarsely: the supply current, which
* is the leaf's energy per clock cycle at tt drawn on the output edges (so the whole-loop
* power includes the sequencers, but not their leakage at other corners), and the output
* edges, which are 2 ns ramps. An output is an ideal source.
*
* Timing as in the leaves: each flop is two edge flops, a master that takes its input (and
* start) as ph1 falls, when the transistor master latch closes, and a slave that takes the
* master as ph2 rises, when the transistor slave latch opens. Each output follows VDD, as a
* leaf's inverter output does, so that an off PMOS switch stays off when the rail moves.

.model seq_in adc_bridge(in_low = 0.5 in_high = 0.5 rise_delay = 1p fall_delay = 1p)
.model seq_out dac_bridge(out_low = 0 out_high = 1 out_undef = 0.5 t_rise = 2n t_fall = 2n)
* flops that start high and low: a view powers up in its first state
.model seq_dff0 d_dff(clk_delay = 1n set_delay = 1n reset_delay = 1n ic = 0
+ rise_delay = 1p fall_delay = 1p)
.model seq_dff1 d_dff(clk_delay = 1n set_delay = 1n reset_delay = 1n ic = 1
+ rise_delay = 1p fall_delay = 1p)
.model seq_inv d_inverter(rise_delay = 1p fall_delay = 1p)
.model seq_or d_or(rise_delay = 1p fall_delay = 1p)
.model seq_and d_and(rise_delay = 1p fall_delay = 1p)
.model seq_nor d_nor(rise_delay = 1p fall_delay = 1p)

* unit j: M1 side while q(j) is high; copy while q(j) is low and q(j+1) high; M2 otherwise;
* its low-active switches take qb(j) (M1), b(j) = nand(qb(j), qb(j+1)) (M2) and
* c(j) = nand(qb(j), q(j+1)) (copy)
.subckt rotator9_logic VDD VSS ph1 ph2 start q1 q2 q3 q4 q5 q6 q7 q8 q9
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 b1 b2 b3 b4 b5 b6 b7 b8 b9 c1 c2 c3 c4 c5 c6 c7 c8 c9
* ph2 and start scaled to 0..1, so that the bridge threshold sits at half the rail
bph1 ph1n VSS v = v(ph1, VSS) / max(v(VDD, VSS), 0.1)
bph2 ph2n VSS v = v(ph2, VSS) / max(v(VDD, VSS), 0.1)
bst stn VSS v = v(start, VSS) / max(v(VDD, VSS), 0.1)
ain [ph1n ph2n stn] [k1 ck st] seq_in
* the master closes as ph1 falls, the slave opens as ph2 rises
ainv1 k1 ckm seq_inv
ainv st stb seq_inv
* d1 = not(q4 or (q5 and q6)); start sets flops 1 to 4 and clears 5 to 9
a56 [r5 r6] r56 seq_and
afb [r4 r56] d1 seq_nor
ag1 [d1 st] e1 seq_or
am1 e1 ckm NULL NULL h1 NULL seq_dff1
af1 h1 ck NULL NULL r1 rb1 seq_dff1
ag2 [r1 st] e2 seq_or
am2 e2 ckm NULL NULL h2 NULL seq_dff1
af2 h2 ck NULL NULL r2 rb2 seq_dff1
ag3 [r2 st] e3 seq_or
am3 e3 ckm NULL NULL h3 NULL seq_dff1
af3 h3 ck NULL NULL r3 rb3 seq_dff1
ag4 [r3 st] e4 seq_or
am4 e4 ckm NULL NULL h4 NULL seq_dff1
af4 h4 ck NULL NULL r4 rb4 seq_dff1
ag5 [r4 stb] e5 seq_and
am5 e5 ckm NULL NULL h5 NULL seq_dff0
af5 h5 ck NULL NULL r5 rb5 seq_dff0
ag6 [r5 stb] e6 seq_and
am6 e6 ckm NULL NULL h6 NULL seq_dff0
af6 h6 ck NULL NULL r6 rb6 seq_dff0
ag7 [r6 stb] e7 seq_and
am7 e7 ckm NULL NULL h7 NULL seq_dff0
af7 h7 ck NULL NULL r7 rb7 seq_dff0
ag8 [r7 stb] e8 seq_and
am8 e8 ckm NULL NULL h8 NULL seq_dff0
af8 h8 ck NULL NULL r8 rb8 seq_dff0
ag9 [r8 stb] e9 seq_and
am9 e9 ckm NULL NULL h9 NULL seq_dff0
af9 h9 ck NULL NULL r9 rb9 seq_dff0
aout [r1 r2 r3 r4 r5 r6 r7 r8 r9
+ rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9]
+ [l_q1 l_q2 l_q3 l_q4 l_q5 l_q6 l_q7 l_q8 l_q9
+ l_qb1 l_qb2 l_qb3 l_qb4 l_qb5 l_qb6 l_qb7 l_qb8 l_qb9] seq_out
b_q1 q1 VSS v = v(VDD, VSS) * v(l_q1)
b_q2 q2 VSS v = v(VDD, VSS) * v(l_q2)
b_q3 q3 VSS v = v(VDD, VSS) * v(l_q3)
b_q4 q4 VSS v = v(VDD, VSS) * v(l_q4)
b_q5 q5 VSS v = v(VDD, VSS) * v(l_q5)
b_q6 q6 VSS v = v(VDD, VSS) * v(l_q6)
b_q7 q7 VSS v = v(VDD, VSS) * v(l_q7)
b_q8 q8 VSS v = v(VDD, VSS) * v(l_q8)
b_q9 q9 VSS v = v(VDD, VSS) * v(l_q9)
b_qb1 qb1 VSS v = v(VDD, VSS) * v(l_qb1)
b_qb2 qb2 VSS v = v(VDD, VSS) * v(l_qb2)
b_qb3 qb3 VSS v = v(VDD, VSS) * v(l_qb3)
b_qb4 qb4 VSS v = v(VDD, VSS) * v(l_qb4)
b_qb5 qb5 VSS v = v(VDD, VSS) * v(l_qb5)
b_qb6 qb6 VSS v = v(VDD, VSS) * v(l_qb6)
b_qb7 qb7 VSS v = v(VDD, VSS) * v(l_qb7)
b_qb8 qb8 VSS v = v(VDD, VSS) * v(l_qb8)
b_qb9 qb9 VSS v = v(VDD, VSS) * v(l_qb9)
* decoding gates, as nand2 of the ramped flop outputs
b_b1 b1 VSS v = v(VDD, VSS) * (1 - v(l_qb1) * v(l_qb2))
b_b2 b2 VSS v = v(VDD, VSS) * (1 - v(l_qb2) * v(l_qb3))
b_b3 b3 VSS v = v(VDD, VSS) * (1 - v(l_qb3) * v(l_qb4))
b_b4 b4 VSS v = v(VDD, VSS) * (1 - v(l_qb4) * v(l_qb5))
b_b5 b5 VSS v = v(VDD, VSS) * (1 - v(l_qb5) * v(l_qb6))
b_b6 b6 VSS v = v(VDD, VSS) * (1 - v(l_qb6) * v(l_qb7))
b_b7 b7 VSS v = v(VDD, VSS) * (1 - v(l_qb7) * v(l_qb8))
b_b8 b8 VSS v = v(VDD, VSS) * (1 - v(l_qb8) * v(l_qb9))
b_b9 b9 VSS v = v(VDD, VSS) * (1 - v(l_qb9) * v(l_qb1))
b_c1 c1 VSS v = v(VDD, VSS) * (1 - v(l_qb1) * v(l_q2))
b_c2 c2 VSS v = v(VDD, VSS) * (1 - v(l_qb2) * v(l_q3))
b_c3 c3 VSS v = v(VDD, VSS) * (1 - v(l_qb3) * v(l_q4))
b_c4 c4 VSS v = v(VDD, VSS) * (1 - v(l_qb4) * v(l_q5))
b_c5 c5 VSS v = v(VDD, VSS) * (1 - v(l_qb5) * v(l_q6))
b_c6 c6 VSS v = v(VDD, VSS) * (1 - v(l_qb6) * v(l_q7))
b_c7 c7 VSS v = v(VDD, VSS) * (1 - v(l_qb7) * v(l_q8))
b_c8 c8 VSS v = v(VDD, VSS) * (1 - v(l_qb8) * v(l_q9))
b_c9 c9 VSS v = v(VDD, VSS) * (1 - v(l_qb9) * v(l_q1))
* supply current: the leaf's energy per clock cycle at tt (benches/blocks/sequencers.sp),
* drawn from VDD as 100f charged to the rail once a cycle; the q lines change twice a cycle
* in every state of the cycle (one rises, one falls), so their slopes carry the charge
bpwr VDD VSS i = 100f * v(VDD, VSS) * 0.5 * (abs(ddt(v(l_q1))) + abs(ddt(v(l_q2)))
+ + abs(ddt(v(l_q3))) + abs(ddt(v(l_q4))) + abs(ddt(v(l_q5))) + abs(ddt(v(l_q6)))
+ + abs(ddt(v(l_q7))) + abs(ddt(v(l_q8))) + abs(ddt(v(l_q9))))
.ends rotator9_logic

* unit j of ftoi is the copy while q(j) is high
.subckt rotator5_logic VDD VSS ph1 ph2 start q1 q2 q3 q4 q5 qb1 qb2 qb3 qb4 qb5
* ph2 and start scaled to 0..1, so that the bridge threshold sits at half the rail
bph1 ph1n VSS v = v(ph1, VSS) / max(v(VDD, VSS), 0.1)
bph2 ph2n VSS v = v(ph2, VSS) / max(v(VDD, VSS), 0.1)
bst stn VSS v = v(start, VSS) / max(v(VDD, VSS), 0.1)
ain [ph1n ph2n stn] [k1 ck st] seq_in
* the master closes as ph1 falls, the slave opens as ph2 rises
ainv1 k1 ckm seq_inv
ainv st stb seq_inv
* d1 = not(q1 or q2 or q3 or q4); start sets flop 1 and clears 2 to 5
afb [r1 r2 r3 r4] d1 seq_nor
ag1 [d1 st] e1 seq_or
am1 e1 ckm NULL NULL h1 NULL seq_dff1
af1 h1 ck NULL NULL r1 rb1 seq_dff1
ag2 [r1 stb] e2 seq_and
am2 e2 ckm NULL NULL h2 NULL seq_dff0
af2 h2 ck NULL NULL r2 rb2 seq_dff0
ag3 [r2 stb] e3 seq_and
am3 e3 ckm NULL NULL h3 NULL seq_dff0
af3 h3 ck NULL NULL r3 rb3 seq_dff0
ag4 [r3 stb] e4 seq_and
am4 e4 ckm NULL NULL h4 NULL seq_dff0
af4 h4 ck NULL NULL r4 rb4 seq_dff0
ag5 [r4 stb] e5 seq_and
am5 e5 ckm NULL NULL h5 NULL seq_dff0
af5 h5 ck NULL NULL r5 rb5 seq_dff0
aout [r1 r2 r3 r4 r5 rb1 rb2 rb3 rb4 rb5]
+ [l_q1 l_q2 l_q3 l_q4 l_q5 l_qb1 l_qb2 l_qb3 l_qb4 l_qb5] seq_out
b_q1 q1 VSS v = v(VDD, VSS) * v(l_q1)
b_q2 q2 VSS v = v(VDD, VSS) * v(l_q2)
b_q3 q3 VSS v = v(VDD, VSS) * v(l_q3)
b_q4 q4 VSS v = v(VDD, VSS) * v(l_q4)
b_q5 q5 VSS v = v(VDD, VSS) * v(l_q5)
b_qb1 qb1 VSS v = v(VDD, VSS) * v(l_qb1)
b_qb2 qb2 VSS v = v(VDD, VSS) * v(l_qb2)
b_qb3 qb3 VSS v = v(VDD, VSS) * v(l_qb3)
b_qb4 qb4 VSS v = v(VDD, VSS) * v(l_qb4)
b_qb5 qb5 VSS v = v(VDD, VSS) * v(l_qb5)
* supply current: the leaf's energy per clock cycle at tt (benches/blocks/sequencers.sp),
* drawn from VDD as 58f charged to the rail once a cycle; the q lines change twice a cycle
* in every state of the cycle (one rises, one falls), so their slopes carry the charge
bpwr VDD VSS i = 58f * v(VDD, VSS) * 0.5 * (abs(ddt(v(l_q1))) + abs(ddt(v(l_q2)))
+ + abs(ddt(v(l_q3))) + abs(ddt(v(l_q4))) + abs(ddt(v(l_q5))))
.ends rotator5_logic

* q and qb trade places every cycle; start clears q
.subckt toggle_logic VDD VSS ph1 ph2 start q qb
* ph2 and start scaled to 0..1, so that the bridge threshold sits at half the rail
bph1 ph1n VSS v = v(ph1, VSS) / max(v(VDD, VSS), 0.1)
bph2 ph2n VSS v = v(ph2, VSS) / max(v(VDD, VSS), 0.1)
bst stn VSS v = v(start, VSS) / max(v(VDD, VSS), 0.1)
ain [ph1n ph2n stn] [k1 ck st] seq_in
* the master closes as ph1 falls, the slave opens as ph2 rises
ainv1 k1 ckm seq_inv
ainv st stb seq_inv
ag1 [rb1 stb] e1 seq_and
am1 e1 ckm NULL NULL h1 NULL seq_dff0
af1 h1 ck NULL NULL r1 rb1 seq_dff0
aout [r1 rb1]
+ [l_q l_qb] seq_out
b_q q VSS v = v(VDD, VSS) * v(l_q)
b_qb qb VSS v = v(VDD, VSS) * v(l_qb)
* supply current: the leaf's energy per clock cycle at tt (benches/blocks/sequencers.sp),
* drawn from VDD as 25f charged to the rail once a cycle; q and qb each change once a cycle
bpwr VDD VSS i = 25f * v(VDD, VSS) * 0.5 * (abs(ddt(v(l_q))) + abs(ddt(v(l_qb))))
.ends toggle_logic
