# ftoi: cascode of the follower's diode under 100 mV at ff and 70 C

The crossing runs (make crossings) read the drain-source voltage of the follower branch in ftoi_gain. MMC1 to MMC4, the cascodes of the diode-connected PMOS units that carry IOUT, fall to 47 mV at ff, 70 C, 1.62 V and to 66 mV at ff, 70 C, 1.98 V (the least over a cycle, at the peak of the follower current), against 345 mV or more at ss and 0 C. Their drain-source voltage is the diode's gate drive less its own drain-source voltage, and the lvt units need little gate drive when hot and fast. The IOUT/4 copy still reads within 0.42 % of its ratio and VX − VREF within 0.48 mV there. Raising vbpc through a wider MB1 in ptat_gen gave MMC 100 to 116 mV at the crossings, but cost the whole loop its supply rejection (note "ptat_gen: cascodes of the diode stacks under 100 mV at the crossings"), so it was taken back. The case stands in signoff/pending.
