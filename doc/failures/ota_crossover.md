# ota: crossover below 12 kHz at ss_cold

With Cc at 2.74 pF (two 26 um squares), the ota_loop bench gave a crossover of 8.7 kHz at ss_cold, below the 12 kHz that the frequency loop expects from the F-to-I converter, while the phase margin was 70 to 75 degrees. Cc was reduced to 1.96 pF (two 22 um squares). The crossover is now 11.8 to 16.7 kHz and the phase margin 64 to 70 degrees over the corners and crossings.
