# ptat_gen: pfet_01v8 at W = 0.42 um, L = 20 um fails at ss

A device check of the injector candidates stopped at ss with "Fatal: Pclm = -0.00102 is not positive" for pfet_01v8 at W = 0.42 um and L = 20 um. The kit's bin for that size has a negative channel-length-modulation parameter at the ss corner, so any deck with that device aborts at ss_cold. Every pfet_01v8 in ptat_gen is at least 0.5 um wide.
