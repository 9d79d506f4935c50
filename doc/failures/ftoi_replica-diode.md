# ftoi: a diode-connected native replica has no drain voltage

The gate preset needs the gate voltage of an Mf unit at the lock current with its source at VREF. At that current the native unit's gate sits between 0.11 V below and 0.09 V above its source across the corners, so a plain diode connection would leave it with a drain-source voltage near zero or negative, and it would not carry its current. The replica MR now has its drain fed by IU/2 and its gate driven from the drain through a level-shifting follower (MSF1, sunk by MK1), which keeps its drain 0.45 to 0.57 V above its gate. A second, matched follower (MSF2) drives the preset switch, so that Cc is never inside the replica loop.
