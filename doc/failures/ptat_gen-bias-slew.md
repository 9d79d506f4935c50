# ptat_gen: bias lines slewed for 40 us after release

After start fell at tt, vbpc took about 45 us to come down from VDD, and vbn about 35 us to rise, which kept the core current 2 % off its final value until 70 us. Each line has a 1 pF bypass and moves at its bias current (IU/2 for vbpc, IU for vbn) in the direction that a current source drives it. While start is high, MU10 now pulls vbpc to VSS and MU11 lifts vbn above its final value, so that after release both lines settle from the side where their diode conducts, with time constants of a few microseconds.
