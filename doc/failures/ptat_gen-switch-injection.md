# ptat_gen: one switch per destination raised the supply injection at ff_hot

With ptat_gen's rotated units on one switch per destination (commit 6f1ad5c), CI's
`signoff run` read the supply-injection shift at ff_hot as 0.200 and 0.160 % for the two
phases of the square wave, against 0.15 %. The four-switch tree before it read 0.110 and
0.126 % there (deck logs of CI's run of commit f95a875), and the static copies 0.117 and
0.126 %. tt (0.081 and 0.070 %) and ss_cold (0.071 and 0.088 %) stay under the limit. In
both phases the injected fPTAT runs fast, by 0.63 and 0.51 kHz on 315.41 kHz.

The row stays in signoff/pending. The runs below point at leakage through the rotation's off
switches at ff and 70 C, which is not fixed yet.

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
| all three sequencers on a clean source at 1.98 V, 1.93 V from the start of the injection (the pin's mean there) | 0.467 % |

Halving the ripple on vdd_core took off only 0.014 %, so the rail filter's attenuation is not
the lever. Moving the sequencers onto vdd_core, which then carries their edge currents at
fREF and fPTAT, made it worse. The square wave runs from 0 to −100 mV, so the pin's mean falls
by 50 mV under injection: a clean 1.98 V source puts the sequencers' outputs (the switches'
off level) 50 mV above the blocks' rail for the injected part only, and the last row takes the
clean source down with the pin's mean. With the off level clean, then, fPTAT under injection
rises by about 0.2 % for every 50 mV that the off level comes down (0.268 to 0.467 %).

## The off switches leak at ff_hot

The copy-ratio deck with the three sequencers on a rail 50 mV above, then 50 mV below, the
blocks' rail (hand-edited copies of benches/blocks/copy_ratios.sp, nominal part,
`signoff sim char/copy_ratios.toml copy_ratios --samples 0` on commit 4999512, with an ff_hot
corner added to an uncommitted copy of the configuration for the second pair):

| Rotating copy error | tt, 35 C: +50 / 0 / −50 mV | ff_hot, 70 C: +50 / 0 / −50 mV |
|---|---|---|
| IPTAT/4 copy | −0.148 / −0.139 / −0.134 % | +0.346 / +0.468 / +0.597 % |
| core, M1 over M2 | +0.264 / +0.268 / +0.274 % | +1.050 / +1.123 / +1.205 % |
| IOUT/4 copy | +0.093 / +0.090 / +0.097 % | +0.489 / +0.515 / +0.563 % |
| comparator | +0.157 / +0.156 / +0.155 % | +0.212 / +0.207 / +0.214 % |

At tt the off level does not matter. At ff and 70 C every rotated copy but the comparator's
is off by 0.5 to 1.1 % even at the nominal level, and each moves by about 0.12 %
(IPTAT/4) for 50 mV of off level, more on the way down than on the way up, and held copies
move too (IPTAT/4 held +0.750 / +0.763 / +0.808 %). That is the signature of subthreshold
leakage through the off switches (pfet_01v8, L = 0.15 um), though no run has probed their
current yet: such leakage grows exponentially as the gate
comes down towards the source, so a square wave on the gates, which follow the pin, raises its
mean, and the rotation's copies carry that into fPTAT. The four-switch tree had two off switches
in series on most unused paths, which may be why it read less at ff_hot (not run apart).

Not done yet, for the next change of ptat_gen and ftoi: switches that leak less at ff_hot
(pfet_01v8_hvt, or a longer L, checked against the charge per step that doc/rotation.md
measures), then the inject deck at ff_hot and the copy-ratio deck at ff_hot again. The copy
errors at ff_hot also belong in the model's parameters.
