# ptat_gen: start released at a few nA at ff_hot

The 100 us ramp at ff_hot left the core at 0.03 nA with start low. The detector compared a PMOS copy on vbp against an NMOS on the core gate, and both currents are leakage-sized while the core is off. The lvt copy leaked about 1 nA at 70 C and raised on above the inverter threshold before VDD could drive start high. With start released at nA, the core then takes hundreds of microseconds to grow. The detector copy is now a cascoded PU and PC unit, which cuts its leakage, and its pull-down is a 52 fF capacitor switched at fREF by phi1r and phi2r. That sink is an absolute conductance of about 50 nS, so start falls only when the copy of the M2 branch passes about VDD/2 x 50 nS (40 to 50 nA). The same run now releases start at 72 us with the core at 90 nA.
