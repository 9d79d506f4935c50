# ftoi: cascode of the follower's diode under 100 mV at ff and 70 C

The crossing runs (make crossings) read the drain-source voltage of the follower branch in ftoi_gain. MMC1 to MMC4, the cascodes of the diode-connected PMOS units that carry IOUT, fall to 47 mV at ff, 70 C, 1.62 V and to 66 mV at ff, 70 C, 1.98 V (the least over a cycle, at the peak of the follower current), against 345 mV or more at ss and 0 C. Their drain-source voltage is the diode's gate drive less its own drain-source voltage, and the lvt units need little gate drive when hot and fast. The IOUT/4 copy still reads within 0.42 % of its ratio and VX − VREF within 0.48 mV there. Fix: vbpc comes from ptat_gen's MB1, now six times wider, so the cascode gate sits higher and the units give their spare VSD to MMC. ftoi_gain's bench bias now copies MB1 at IPTAT/8. Rerun at the four crossings: the diode and its cascode keep 100 to 116 mV over the cycle, the copy 106 to 139 mV.
