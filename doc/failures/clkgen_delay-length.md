# clkgen: non-overlap delay too long and unbinned lengths

The first delay node carried a 3 um by 3 um MIM capacitor, driven by weak devices of L = 15 um (PMOS) and 40 um (NMOS, two in series) from clk. The non-overlap was 33 ns at ff_hot and 66 ns at tt, and the MIM alone cost about 40 nA at 1 MHz. An nfet_01v8 of W = 0.42 um and L = 40 um has no model bin, and L = 20 um stopped ss_cold in BSIM4 parameter checking. The MIM is gone, the weak devices total L = 9 um (PMOS) and 20 um (NMOS), and both are split into series segments of 8 um or less. The non-overlap is now 6.3 ns at ff_hot and 6.4 ns at ff and 0 C, and the supply current 121 nA at tt and 1 MHz.
