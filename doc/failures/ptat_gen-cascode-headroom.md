# ptat_gen: cascodes of the diode stacks under 100 mV at the crossings

The crossing runs (make crossings) read the drain-source voltage of every saturated device of ptat_gen against the plan's rule of 100 mV. Two cascodes miss it, each the cascode of a diode-connected stack, whose drain-source voltage is the gate-source voltage of the device below it less that device's own drain-source voltage. MN1, the cascode of M1, sits at 81 to 89 mV at all four crossings. MQ2a to MQ2d, the cascodes of the PMOS diode, get 55 to 56 mV at ff and 70 C, where the lvt diodes need little gate drive, and 345 mV or more elsewhere. η holds at every crossing (1.146 to 1.164), so nothing fails yet, but both cascodes work in their linear region there. The fix is more gate drive on the stack below each cascode (a longer or narrower unit) or a cascode gate set from a replica of the stack. It is not made here, because the PMOS mirror and its cascodes are being redrawn as a rotated array, and the case stands in signoff/pending.
