# ptat_gen: the start detector rectified supply ripple

With the rail filter bypassed, the 100 mV, 4.7 MHz square wave on the supply raised the core current by 1.2 to 2.2 % and VS2 by 0.4 to 0.5 % at ss_cold (benches/blocks/ptat_inject.sp and hand variants of it, ptat_gen with its clock generator and loads, one clean and one injected copy on one time grid). The M1:M2 current ratio moved 0.8 to 1.0 %, so the shift came from the mirror side, and a copy whose clock generator stayed on the clean supply shifted just as much, which cleared the CS1 switches.

Once start falls, the detector node on and the timer node tmr are held up only by their unit copies (MU1a to MU1d with MU0a to MU0d, and MT1 with MT2), which carry no current once the nodes reach VDD. The nodes therefore did not follow the supply: VDD − on swung 105 mV peak to peak. Each supply edge drove the copies between saturation and reverse conduction, and their gates sit on vbp and vbpc, the mirror's bias lines. A variant in which on was pulled to the injected supply through 1 kohm after start-up shifted by −0.3 % instead of +2.2 %.

The fix tried is two pfet_01v8 devices (0.5/0.5), MU13 from VDD to on and MT10 from VDD to tmr, both gated by h1, so that they tie the two nodes to VDD once h1 falls at the end of the hold time. A first version gated MU13 with start, and the 100 us ramp at ff_hot then latched on high before the core conducted and left the core at 0.03 nA. With h1 as the gate both devices stay off while tmr is reset, and ptat_start at ff_hot read 41.5 and 22.9 us for the two ramps, as before. The open-loop shift with the filter bypassed fell from +1.2 % to −0.47 % at ss_cold.

The fix is not in the design. In the whole loop with the filter it turned the inject figure from +0.048 % to −0.164 % at tt (−0.172 % with the later phase, over the 0.15 % limit) and from +0.141 % to −0.137 % at ss_cold. The start detector's positive rectification had been cancelling a negative one of about the same size, which the open-loop bench puts partly in ptat_gen (the −0.47 %) and which must be mostly in the other blocks, since the filter cuts the ripple to about a third. Both must be fixed together, so the negative rectifier has to be located first.
