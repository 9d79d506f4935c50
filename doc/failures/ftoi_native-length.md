# ftoi: native follower gate below the OTA output range

With Mf drawn as one nfet_03v3_nvt of W = 10 um and L = 0.5 um, a DC check at 90 nA with the source at VREF put the gate at 0.17 V at tt and 0.03 V at ff_hot. The OTA output cannot follow that low with any margin for its NMOS load. The cause is the native device's threshold roll-off at the shortest length. Mf is now eight W = 0.42 um, L = 0.8 um units (a binned size), which put the gate between 0.37 V (ff_hot) and 0.60 V (ss_cold).
