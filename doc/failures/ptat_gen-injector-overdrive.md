# ptat_gen: start-up injector overdrove the core

With an nfet_01v8 follower (0.42/4) from start into the core gate, the 10 us ramp at tt held start high until the ramp ended, because the 2 pF bypass on vbp kept the PMOS mirror off while VDD rose. The follower pushed the gate to 0.53 V and the core to 4 uA, CB1 charged to 144 mV against 62 mV at lock, and after release the current fell to 52 nA and took until about 60 us to settle. The injector is now a current-limited pfet_01v8 (0.5/20, 0.4 to 1 uA), which holds the gate within about 50 to 90 mV of its final value while start is high.
