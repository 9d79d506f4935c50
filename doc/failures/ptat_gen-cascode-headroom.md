# ptat_gen: cascodes of the diode stacks under 100 mV at the crossings

The crossing runs (make crossings) read the drain-source voltage of every saturated device of ptat_gen against the plan's rule of 100 mV. Two cascodes miss it, each the cascode of a diode-connected stack, whose drain-source voltage is the gate-source voltage of the device below it less that device's own drain-source voltage. MN1, the cascode of M1, sits at 81 to 89 mV at all four crossings. MQ2a to MQ2d, the cascodes of the PMOS diode, get 55 to 56 mV at ff and 70 C, where the lvt diodes need little gate drive, and 345 mV or more elsewhere. η holds at every crossing (1.146 to 1.164), so nothing fails yet, but both cascodes work in their linear region there. Two bias changes were tried and taken back, because each cost the whole loop its supply rejection. MB5, the lvt diode under the NMOS cascode bias, three times wider (W 30 um) lowered VDS(M1) by about 37 mV and gave MN1 120 to 122 mV at the crossings. MB1, the vbpc diode, six times wider (W 3 um) raised vbpc so that the PMOS units gave their spare VSD to the MQ cascodes (MQ2 127 to 138 mV at ff and 70 C, the units 122 to 169 mV). With both, the CI run of commit 4b930cd read line 0.554 %/V and injection 0.21 to 0.26 % at tt and ss_cold. With MB5 alone, `signoff sim` of the inject and line benches read 0.125 % at tt and 0.153 % at ss_cold (over the 0.15 % limit) and 0.028 %/V; with MB5 and MB1 at W 1 um, 0.154 % at ss_cold and 0.158 %/V. With neither, the same inject runs read 0.027 to 0.034 % at tt and 0.056 to 0.089 % at ss_cold. The lower VDS of the core pair and the lower VSD of the mirror units make both more sensitive to the ripple. The next attempt is a cascode gate that follows its stack (a replica of the unit and its cascode), which leaves the core's and the units' own voltages alone. The case stands in signoff/pending.
