# toggle: the comparator swap on fREF pulled fPTAT to fREF/4

With the comparator halves swapping once per fREF cycle, `make mismatch` on commit 1b608c5 read fPTAT at 0 C, where the nominal part runs near 253 kHz, as 248.93, 249.98, 250.00, 250.02, 247.23, 249.82 and 246.16 kHz for samples 1 to 7 (the run was stopped there): three of seven sat within 25 Hz of 250.00 kHz, fREF/4. The likely path, not isolated by a run of its own: the swap puts the comparator's mismatch on CV as a square wave at fREF/2, twice fPTAT there, which pulls the VCO the way a second-harmonic injection does. The toggle now runs on fPTAT's phases (clkgen_ptat), like rotator5, so that its ripple is synchronous with fPTAT and cannot beat with it; each half still spends whole periods on each side.
