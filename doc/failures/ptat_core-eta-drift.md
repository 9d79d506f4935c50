# ptat_core: eta falls 0.9 % from 0 to 70 C

The ptat_gen_op bench at tt gives eta = 1.1600 at 0 C, 1.1552 at 27 C, 1.1539 at 35 C and 1.1496 at 70 C, a drift of -0.90 % against the 0.3 % of design review finding DR-6. A DC check of the pair alone, with the M1 current forced PTAT and both drains held at a fixed voltage, gives the same drift for W/L of 5 to 40, L of 4 and 8 um, drains at 0.2 to 0.45 V and 30 to 300 nA. It is therefore the kit model's weak-inversion slope factor against body effect, not residual moderate inversion, and sizing does not remove it. nfet_01v8_lvt drifts by -2.3 % and nfet_g5v0d10v5 by -3.8 %. The same runs give IPTAT/T 0.51 % above its 35 C value at 0 C and 0.20 % below it at 70 C, which reads about +1.4 C at 0 C and -0.7 C at 70 C after the 35 C trim. It is not fixed. The trimmed-error budget has to carry it, and the model has to take IPTAT per temperature from this bench.
