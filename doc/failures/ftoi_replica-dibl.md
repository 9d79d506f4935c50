# ftoi: replica preset 50 mV high at ff_hot

The preset bench (hold high for 30 us from power-up) at ff_hot held the follower gate at 0.418 V, while the settled loop later put it at 0.367 V, and X sat 30 mV above VREF during hold. The replica ran with 0.22 V across it, against about 1 V for Mf, and the short native device has enough DIBL to shift its gate by that much. The level-shift followers were changed from nfet_01v8_lvt 4/1 to 0.42/4, which raises the replica drain by about 0.13 V. The preset is now 29 mV high at ff_hot, 10 mV high at tt and within 4 mV at ss_cold, which the OTA removes in a few microseconds after release.
