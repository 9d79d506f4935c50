# ptat_gen: detector node pulled up by the injector gates

With the pfet injectors driven directly from the detector node on, the 10 us ramp at tt took 55 us to release start and the core started at a few nA. The gates of the two 0.42/20 injectors put about 150 fF between on and VDD, so on rose to 0.6 V with the supply, and the injectors ran at a fraction of their current. The injectors are now driven from startb, a second inverter after start, so on only carries an inverter gate and its hold capacitor.
