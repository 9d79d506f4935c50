# rotator: the fPTAT sequencer double-stepped in the whole loop

With static two-phase flops on the clock generators' phases, rotator9 and the toggle stepped right in the whole loop at tt (fREF is a bench source, whose edges are breakpoints of the time step), but rotator5 on fPTAT double-stepped (00100 went to 00011 at 44.8 us) and later held four ones, so four ftoi units fed the comparator, the VCO stopped, and the loop deck read 222 kHz. fPTAT's edges come from the VCO, not from a source, so ngspice takes 10 ns steps across them, and clkgen's gap between its phases is 6.2 ns at ff_hot, 9.3 ns at tt and 18 ns at ss_cold (hand run with 40 fF loads): one step can hold the end of one phase and the start of the other. clkgen_ptat is clkgen with longer weak devices (L 15 and 24 um) and a 4 um MIM on the delay node: its gaps are 22 and 51 ns at ff_hot, 28 and 84 ns at tt, 39 and 151 ns at ss_cold, two or more steps, for 44 nA more at 280 kHz and ff_hot.
