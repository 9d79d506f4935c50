# ptat_gen: one switch per destination raised the supply injection at ff_hot

With ptat_gen's rotated units on one switch per destination (commit 6f1ad5c), CI's
`signoff run` read the supply-injection shift at ff_hot as 0.200 and 0.160 % for the two
phases of the square wave, against 0.15 %. The four-switch tree before it read 0.110 and
0.126 % there (deck logs of CI's run of commit f95a875), and the static copies 0.117 and
0.126 %. tt (0.081 and 0.070 %) and ss_cold (0.071 and 0.088 %) stay under the limit. In
both phases the injected fPTAT runs fast, by 0.63 and 0.51 kHz on 315.41 kHz.

The cause is not found; no run has isolated it yet. A candidate, not shown by a run: every
unit now has two switches off at any time, their gates at the unfiltered VDD from rotator9's
gates, and at ff_hot their leakage between the cascode sources grows with the ripple on
that rail more than it shrinks, so it rectifies. A first check is the inject deck at ff_hot
with rotator9 held, then with its decoding gates' outputs fed from vdd_core.

The row stands in signoff/pending until this is found and fixed.
