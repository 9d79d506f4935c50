# kalvin_tick: settling tail too slow with CV of 10 pF

With CV = 10 pF the settle bench gave 315 us (10 us ramp) and 322 us (100 us ramp) at tt, with a tail time constant of 40 to 48 us. The VCO's Kvco is 4.2 to 4.8 MHz/V, half the 8 MHz/V that the plan assumed, because the pfet_01v8 starve devices have a subthreshold slope factor near 2. CV is now 5 pF, which brings the time constant back near the plan's 17 us. The frequency taken over 4 periods also carries a beat of about ±0.3 % between the fREF sampling of IPTAT and fPTAT, which alone kept it outside the 0.3 % band. Over 8 periods (about 29 us) the beat falls to about ±0.1 %, so the settle figure is taken on 8-period frequency samples. With both changes the tt runs in CI settle in 118 us (10 us ramp) and 109 us (100 us ramp).
