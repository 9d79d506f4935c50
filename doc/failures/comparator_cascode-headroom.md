# comparator: mirror units out of saturation

The diode and the sink on vout were first self-cascoded with a regular nfet_01v8 (W = 8 um, L = 0.5 um) above two W = 2 um, L = 8 um units. The units sat at 56 to 74 mV of VDS over the corners, below the 100 mV that weak inversion needs. The sink current then changed by 1.5 % per volt of vout, and the copy was 0.9 % above the input current at vout = 1.0 V. The cascode is now an nfet_01v8_lvt of the same size. The units get 130 to 160 mV, the output changes by 0.24 % per volt and the copy error is 0.15 % at every corner.
