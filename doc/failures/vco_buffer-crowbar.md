# vco: crowbar current in the output buffer

The first output stage was a six-transistor Schmitt trigger starved at both rails, followed by three inverters. Its output moved at the starve current, so the first inverter after it (L = 1 um) conducted several microamps while that node crossed its threshold. The buffer drew 205 fC a cycle at tt with a 30 fF load, about 57 nA at 280 kHz, and 80 nA at ff_hot. A second version with low-VT detectors held zn high at ff_hot through the PMOS leakage and drew 1.1 uA. The stage now holds its output with a strong pair (MPB and MPA, MNA and MNB) that only lets go near the input rails, and two regular-VT detectors with starved pull-ups and pull-downs switch the holding pair as soon as the output leaves the rail, so the output snaps in under a nanosecond. Crowbar current is limited to about IU while the input is between the trip points. The buffer with 30 fF now takes 28 nA at tt and 280 kHz.
