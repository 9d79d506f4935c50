# kalvin_tick: fPTAT phase hits at ss_cold from the time step

The settle bench at ss_cold with the 10 us ramp gave 362 us against 300 us, while the same corner with the 100 us ramp settled in 100 us. The frequency had settled within 0.1 % by 150 us, but after 280 us three single edges came up to 14 % of a period early or late and the next edge came back in step. An 8-period frequency sample that holds such an edge reads 0.5 to 0.8 % off. The same deck with the largest time step cut from 20 ns to 10 ns gave no period more than 0.5 % from the mean and settled in 129 us, and 5 ns gave the same, so the hits were the simulator stepping over the slow, starved ring nodes. Every whole-loop deck now runs with a 10 ns step.
