# ptat_gen: one switch per destination raised the supply injection at ff_hot

With ptat_gen's rotated units on one switch per destination (commit 6f1ad5c), CI's
`signoff run` read the supply-injection shift at ff_hot as 0.200 and 0.160 % for the two
phases of the square wave, against 0.15 %. The four-switch tree before it read 0.110 and
0.126 % there (deck logs of CI's run of commit f95a875), and the static copies 0.117 and
0.126 %. tt (0.081 and 0.070 %) and ss_cold (0.071 and 0.088 %) stay under the limit. In
both phases the injected fPTAT runs fast, by 0.63 and 0.51 kHz on 315.41 kHz.

The cause is not found, and the row stays in signoff/pending. What has been run follows.

## The figure's own noise at ff_hot

A hand-edited copy of benches/inject.sp (not committed) runs to 1500 us, keeps the loop
clean until 600 us and then injects the same square wave without a break, and writes fPTAT
to a text file. Mean fPTAT over the clean 250 to 595 us (108 periods) is the reference, and
the injected mean is taken over 650 to 1500 us (268 periods) and over sliding windows of N
periods inside it. Each was `signoff sim signoff/kalvin_tick.toml inject --corner ff_hot` on
a copy of commit 079ff99 (the circuit of 6f1ad5c) with that deck; the windows were computed
by an uncommitted Python snippet.

| Case | Shift, 268 periods | σ of 40-period windows | Range of 40-period windows |
|---|---|---|---|
| the circuit as it stands | 0.156 % | 0.015 % | 0.106 to 0.191 % |
| rotator9 held (its clock inputs tied low) | 0.110 % | 0.029 % | 0.021 to 0.158 % |

So the bench's 40-period windows carry 0.015 to 0.03 % of their own (1σ), a slow wander
rather than a fast beat (120-period windows still give 0.008 %), and the worst of two such
windows reads above the long mean. The long mean is itself over the limit: 0.156 % against
0.15 %. rotator9's steps add about 0.05 % at ff_hot; the rest, 0.11 %, is there with every
ptat_gen copy static.

## Paths tried, all at ff_hot with the long deck

| Change, in a bench-only copy of the top level | Shift, 268 periods |
|---|---|
| none (as above) | 0.156 % |
| rail filter resistor doubled (L = 17 um), so about half the ripple on vdd_core | 0.142 % |
| rotator9 on vdd_core in place of VDD | 0.160 %, with 40-period windows from −0.10 to +0.27 % |
| all three sequencers on vdd_core | 0.201 % |
| all three sequencers on the deck's clean 1.98 V source | 0.268 % |
| rotator9 alone on that clean source | 0.345 % |

Halving the ripple on vdd_core took off only 0.014 %, so the rail filter's attenuation is not
the lever. Moving the sequencers onto vdd_core loads it with their edges at fREF and fPTAT,
and that made it worse. The last two rows are confounded: the square wave runs from 0 to
−100 mV, so the pin's mean falls by 50 mV under injection, and a clean 1.98 V source puts the
sequencers' outputs (the switches' off level) 50 mV above the blocks' rail for the injected
part only. That they moved fPTAT by a further 0.1 to 0.2 % shows that the charge of the
switch steps depends strongly on the off level against vdd_core, which the nominal copy-ratio
deck has not measured. Not run yet: the sequencers on a clean source at the pin's mean level
under injection, and the copy-ratio deck with the sequencers' rail offset from vdd_core by a
few tens of millivolts, which would give that dependence directly.
