# kalvin_tick: isolated fPTAT phase hits at ss_cold

The settle bench at ss_cold with the 10 us ramp gave 362 us against 300 us, while the same corner with the 100 us ramp settled in 100 us. The frequency had settled within 0.1 % by 150 us, but after 280 us three single edges came up to 14 % of a period early or late and the next edge came back in step, so they are phase hits rather than a frequency error. An 8-period frequency sample that holds such an edge reads 0.5 to 0.8 % off. No other corner or ramp shows a period more than 2 % from the mean. The cause is not found yet; the suspects are coupling from the fREF clock generator into the starved VCO stages through vbn or the filtered rail, and the simulator's step control on the slow ring nodes. The row stays open with this figure.
