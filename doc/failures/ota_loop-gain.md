# ota: loop gain too low to hold VX

With the input pair at W/L = 8/2 and the NMOS load at 2/8, the OTA loop had 35 dB of gain, and VX sat 1.25 mV below VREF at ss_cold. The offset follows the follower gate, which moves by about 80 mV over 0 to 70 C, so it becomes a temperature-dependent F-to-I gain. The pair is now 16/8 and the load 2/16, which gives 41 dB and keeps VX within 0.52 mV of VREF at every corner and crossing, with a 0.2 mV change from 0 to 70 C at tt.
