Design review
=============

The plan was reviewed once before any design work, by reviewers who had no part in it and
worked from the specification and the plan alone. Each finding below came with a failing case
worked by hand from the plan's values and the kit's model files. A second set of cases (R-1 to
R-3) was found later by reading the plan against the specification, again without simulation.
After the first whole loop ran, the revised plan (rotation of every current copy, a fixed
conversion for the η drift, the rail filter and CV of 5 pF) was reviewed again in the same way
by a reviewer with no part in it, who also read the first loop's netlists (DR-11 to DR-15).
The table gives the fix that is in the design now and the run that covers it. "Not run yet"
means exactly that: the covering run does not exist in this tree.

Figures quoted here are on the schematic netlists, with ptat_core extracted from its layout
where the text says so. Those of the sign-off benches (loop, cosim, settle, inject, line, ptat_start, ota_loop) come from the
``signoff run`` that ``.ci/run`` makes; those of a deck under ``benches/blocks`` come from hand
runs of that deck with the same kit models. The corner is tt unless another is named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and its state
   * - DR-1
     - Comparator copy ratios are a VT-mismatch error that goes as 1/T, so the 35 C trim
       leaves about ±38 K times the copy error; static 1:8 copies give about ±3 C (3σ).
     - blocking
     - Every copy between IPTAT and the comparator rotates (``doc/rotation.md``): the nine
       PMOS units of ptat_gen on fREF, the five ftoi units on fPTAT, and the comparator's
       halves on a toggle on fPTAT, with transistor-level sequencer leaves.
     - ``make mismatch`` on the whole loop with static copies (``doc/mismatch.md``):
       +1.68 C mean and 1.33 C σ at 0 C, −1.20 C and 1.39 C at 70 C, so ±5.67 C at 3σ.
       With the rotation and one switch per destination (commit 079ff99): +1.29 C mean and
       0.18 C σ at 0 C, −0.94 C and 0.15 C at 70 C, so +1.84 C at 3σ against 2.5 C; the
       four-switch tree before it (commit 1d23268) read +1.77 C. The copy-ratio deck, 20
       samples at 0, 35 and 70 C (commit 4999512): σ of the IPTAT/4 copy 4.56, 4.22 and
       3.96 % held, 0.25, 0.23 and 0.21 % rotating. The model bench that prints each copy
       ratio and joins them: the model bench prints the IPTAT/4 copy, comparator and IOUT/4
       copy errors of each sample at 0, 35 and 70 C, and its trimmed_error row gives the
       3σ error at each corner (``doc/model.md``, README).
   * - DR-2
     - The OTA output cannot reach an nfet_01v8_lvt follower gate at ff and 70 C.
     - blocking
     - Mf is eight native nfet_03v3_nvt units (W 0.42 um, L 0.8 um); the OTA input pair's
       n-well is at VDD.
     - ``benches/blocks/ftoi_gain.sp`` at ff_hot and at ff, 70 C, 1.62 V: VX − VREF within
       0.52 mV, pair VSD at least 390 mV, follower gate 0.37 to 0.60 V over the corners.
       The loop bench prints vx_minus_vref_mv on the whole circuit.
   * - DR-3
     - Without cascodes M2's drain follows VDD and DIBL gives about 5.7 %/V.
     - blocking
     - NMOS cascodes on M1 and M2 with one shared gate; every mirror output and the
       comparator sink are cascoded.
     - line bench on the schematic core: 0.011 %/V at tt; VDS of M1 292 mV and of M2 236 to
       239 mV at both supplies. On the extracted core (``signoff sim`` of the line bench at
       tt, commit b0c0bbb): 0.113 %/V.
   * - DR-4
     - Start-up slews for 300 to 600 us because the OTA output, node X and VOUT start at the
       rails.
     - blocking
     - ptat_gen raises start until the core conducts, then holds hold for about 20 us; while
       hold is high the follower gate is preset to a replica of Mf and VOUT to a replica
       starve bias at about twice the lock current.
     - settle bench at every corner with 10 us and 100 us ramps, printing the times at which
       VX, the follower gate and VOUT reach their final values. ``make settle-no-presets``
       (ss_cold, 10 us ramp, the hold inputs of ftoi and the comparator tied low in a
       bench-only copy of the top level, on the circuit of commit d1f1cf5 with the extracted
       core): fPTAT settles 475 us after VDD reaches 1.62 V, against 300 us, and VX, the
       follower gate and VOUT reach their final values after 382 to 394 us, so the presets
       are needed. With the first rotation that landed (CI of commit f95a875) VX, the
       follower gate and VOUT reach their final values within 64 us at every corner, but the
       settling row was missed at ss_cold (419 and 417 us) and at ff_hot after the 100 us
       ramp (345 us), because rotator9's steps pulled fPTAT towards fREF/4. With one switch
       per destination in ptat_gen, ``signoff sim`` of the settle bench reads 124.5 and
       98.5 us at ss_cold and 92.0 us at ff_hot after the 100 us ramp
       (``doc/failures/kalvin_tick-fref4-beat.md``).
   * - DR-5
     - A 1 MHz synchroniser aliases fPTAT above fREF/2 during pull-in.
     - serious
     - tick_counter counts in fPTAT's own domain with a Gray counter sampled by clk_ref. The
       VCO ceiling is set by fixed NMOS limiters (0.9 to 1.6 MHz with VOUT at VSS).
     - ``tb/tick_counter_tb.sv`` at 450 kHz with a 3:4 duty and at 2.13 MHz; cosim bench
       from power-up, every window compared with the edges ngspice counted.
   * - DR-6
     - The core runs in moderate inversion and η is not 1.
     - serious
     - M1 unit W/L = 80/4 (320 um²); CS1:CS2 = 14:6 from the η of 1.155 measured at tt.
       η still drifts −0.9 % from 0 to 70 C with every size tried; the drift is in the kit's
       weak-inversion model, not in the sizing, and the model has to carry it.
     - ``benches/blocks/ptat_gen_op.sp`` at 0, 35 and 70 C; ptat_start prints η at each
       corner. The 0.3 % drift target is missed (see ``doc/failures/ptat_core-eta-drift.md``).
   * - DR-7
     - Model runs at 15 temperatures overrun the CI budget.
     - serious
     - Blocks characterised at 0, 35 and 70 C only, each as the DC operating points of its
       rotation states (revision 3 of the plan), not as a transient; the model passes a
       quadratic through the three temperatures (``doc/model.md``).
     - A model run takes about 11 CPU seconds (``signoff sim`` of the model bench at tt, 20
       samples, commit c849c8e tree), so the 60 runs of the trimmed_error row and the 60 of
       the planted start-up fault cost about 22 CPU minutes in CI. The whole CI time is in
       the README and ``doc/ci_time.md``.
   * - DR-8
     - The frequency-loop crossover was overstated, so settling took up to 157 us.
     - minor
     - Kvco came out at 4.2 to 4.8 MHz/V, half the plan's, so CV is 5 pF instead of 10 pF,
       which puts the time constant back near the plan's value.
     - settle bench fits the tail time constant of the frequency error; the fit gives 6 to
       19 us over the corners and ramps, scattered by the beat on the frequency samples.
   * - DR-9
     - Lock could be raised on a dead VCO or on a count cleared by a tm change.
     - minor
     - Lock needs both counts between N/8 and saturation; reset and any tm change mark the
       previous count invalid.
     - ``tb/tick_counter_tb.sv``: fPTAT held low for three windows, and tm toggled from the
       locked state. The counter bench (``tb/counter_bench.sv``, row counter_failures) checks
       lock against the rule at every cycle, with a dead VCO, both tm edges from lock and
       reset in a window, and fails itself if a branch of the rule was never exercised
       (``doc/counter.md``).
   * - DR-10
     - CB2 of 10 × CS2 gives a 45 mV step at X.
     - minor
     - CB2 is 14.8 pF, at least 20 × CS2 at the high-MIM corner.
     - ftoi_gain bench: 22 mV step; loop bench prints x_step_mv on the whole circuit.
   * - R-1
     - A tm change left lock and count from the normal window, so the trim could read a
       normal count as a test-mode one (G four times too large).
     - serious
     - A change of tm, after its synchroniser, clears count, valid and lock; lock returns only
       after two complete windows in the new mode.
     - ``tb/tick_counter_tb.sv`` checks both tm edges from the locked state (passes; fails
       on a copy without the clear).
   * - R-2
     - A current-limited FPTAT buffer on a noisy rail could clock the counter twice per edge.
     - serious
     - The VCO output is a starved Schmitt trigger (0.34 to 0.97 V of hysteresis over the
       corners) followed by a fast driver (under 2.2 ns into 25 fF).
     - inject bench: the counter's clock input is loaded on the disturbed rail and
       load_span_ratio compares 40 of its edges with 40 fPTAT periods.
   * - R-3
     - trimmed_error is judged with trim and reading at one supply, so a supply change after
       the trim is never counted.
     - serious
     - The model is to trim each sample at 1.8 V and report the worst error over 0 to 70 C at
       1.62, 1.8 and 1.98 V, with supply coefficients simulated at the same corner.
     - Not built yet (the model). Listed in signoff/pending.
   * - DR-11
     - The core mirror is left out of the rotation. Its four M1-side lvt units stay fixed, so
       M1:M2 has σ of about 4 %, a fixed ΔV offset of about 1.1 mV σ that reads 0.67 C σ at
       0 and 70 C after the trim.
     - blocking
     - All nine PMOS units of ptat_gen rotate on fREF through rotator9, each with one switch
       to each of the three cascode sources, decoded in rotator9 (``doc/rotation.md``). The first cut's
       sequencers double-stepped at the 10 ns step of the loop decks, and a second design
       with the transistor leaves in the loop failed there too and tripled the cost of a
       loop run; the whole-loop decks now run the leaves' logic views, and the leaves are
       held to them at 0.5 ns in ``benches/blocks/sequencers.sp``.
     - ``make mismatch`` with the present switches (commit 079ff99): +1.84 C at 3σ, against
       ±5.67 C static (``doc/mismatch.md``). Copy-ratio deck, 20 samples at 0, 35 and 70 C
       (commit 4999512): M1:M2 σ 3.24, 3.00 and 2.81 % held, 0.47, 0.43 and 0.39 %
       rotating; IPTAT/4 copy mean −0.24, −0.13 and 0.00 %, against −2.47 to −1.70 % on the
       four-switch tree (commits 1d23268 and f95a875).
   * - DR-12
     - A comparator swap decoded from a 5-state ring splits 3 to 2 and leaves ε/5, about
       ±0.57 C at 3σ.
     - serious
     - The comparator halves swap on a toggle of their own. On fREF its swap pulled fPTAT to
       250.00 kHz (fREF/4) at 0 C in three of seven samples
       (``doc/failures/toggle_fref-lock.md``); it now runs on fPTAT's phases.
     - First cut, four samples at 35 C: σ 1.70 % held, 0.48 % swapping. Copy-ratio deck,
       20 samples at 35 C, with the toggle on fPTAT: σ 2.14 % held, 0.23 % swapping.
   * - DR-13
     - ftoi units rotated on fREF see the F-to-I ripple at a different phase in each state and
       pull fPTAT to 300 kHz (1.5 × fREF/5), a dead band of ±0.3 C near 48 C.
     - serious
     - The ftoi units rotate on fPTAT through rotator5, one state per period, on clkgen_ptat,
       whose phases are 22 to 151 ns apart so that the 10 ns decks resolve them.
     - ``make lockin`` on the static loop at tt (``doc/lockin.md``): fPTAT does lock to
       3/10 of fREF, at 300.00 kHz from 48.75 to 50 C (up to 0.71 C off), with static
       copies and so through another path than the one the finding names. On the
       four-switch rotation (commit 424ce6d) the 1 to 3 C span sat at 250 kHz (fREF/4), a
       lock through rotator9's steps; with the present switches the loop still reads
       249.96 kHz at −2.5 C, 2.1 kHz under a straight line (``doc/lockin.md``). The 2/7 and
       3/10 spans have not run with the rotation. Listed in signoff/pending.
   * - DR-14
     - One conversion constant c1 cannot remove the symmetric part of the bow, so 0.33 C is
       left at both ends, not 0.2 C.
     - minor
     - The budget carries 0.33 C. The node's conversion uses C1 = 1.34e-4 /K for every part
       and corner, the value that leaves the least bow over the three corners' nominal parts
       in the model (``doc/model.md``).
     - 0.31 C of residual bow from 0 to 70 C at 1.62, 1.8 and 1.98 V over the three nominal
       parts (model runs of commit 04461d7 without mismatch). The agreement bench prints
       the nominal part's bow at 0, 35 and 70 C at each corner in CI (rows bow_0c, bow_35c,
       bow_70c).
   * - DR-15
     - The rotators' power (about 0.35 uW) is not in the budget, and their edges dip
       vdd_core by about 9 mV if they share it.
     - minor
     - The sequencers run from the unfiltered VDD, and their power counts in the power row:
       the logic views that the loop deck runs draw each leaf's energy per cycle, measured
       at tt by ``benches/blocks/sequencers.sp``.
     - ``signoff sim`` of the sequencer bench at tt with a 1 ns step (before the step went
       to 0.2 ns), on the circuit of commit 1d23268: 0.28 uW for the three leaves (rotator9 0.20, rotator5
       0.053, toggle 0.023 uW). ``signoff sim`` of the loop bench at tt on commit 1b608c5
       (toggle then on fREF): 1.835 uW against 2.5 uW; the 1.2 uW stretch is missed. The
       first cut read 2.45 uW. CI's ``signoff run`` of commit f95a875: 1.731 uW at tt,
       and the sequencer bench at 0.2 ns gives 0.28 uW for the three leaves at tt, 0.21 uW
       at ss_cold and 0.61 uW at ff_hot. With rotator9's decoding gates (``signoff sim`` of
       the loop and sequencer benches): 1.859 uW at tt, and 0.40, 0.31 and 0.80 uW for the
       leaves.
