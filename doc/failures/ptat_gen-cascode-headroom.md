# ptat_gen: cascodes of the diode stacks under 100 mV at the crossings

The crossing runs (make crossings) read the drain-source voltage of every saturated device of ptat_gen against the plan's rule of 100 mV. Two cascodes miss it, each the cascode of a diode-connected stack, whose drain-source voltage is the gate-source voltage of the device below it less that device's own drain-source voltage. MN1, the cascode of M1, sits at 81 to 89 mV at all four crossings. MQ2a to MQ2d, the cascodes of the PMOS diode, get 55 to 56 mV at ff and 70 C, where the lvt diodes need little gate drive, and 345 mV or more elsewhere. η holds at every crossing (1.146 to 1.164), so nothing fails yet, but both cascodes work in their linear region there. Fix: both cascode gates now sit closer to their rails. MB5, the lvt diode under the NMOS cascode bias, is three times wider (W 30 um), so its VGS and with it VDS(M1) fall by about 37 mV, which MN1 gains. MB1, the vbpc diode, is six times wider (W 3 um), so vbpc rises and the PMOS units give their spare VSD to the MQ cascodes. Rerun of ptat_gen_op at the four crossings: MN1 120 to 122 mV, MQ2 127 to 138 mV at ff and 70 C, the PMOS units 122 to 169 mV, M2 128 mV or more.
