# kalvin_tick: line sensitivity read during settling

The first line bench measured fPTAT at 1.62 V from 250 us after power-up and gave 3.8 %/V. Runs with each block on its own supply pointed at the VCO, whose lower supply slowed the pull-in, and the settle bench showed the loop still 0.5 % off its final value at that time. The reading was the settling tail, not a supply dependence. The bench now holds each supply for 380 us before its 30-period measurement, and the same circuit reads 0.007 %/V (0.011 %/V with the rail filter and the 10 ns time step added later).
