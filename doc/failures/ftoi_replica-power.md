# ftoi: OTA and ftoi over the power budget

The ftoi_gain bench at tt drew 204 nA (0.37 uW) with the replica, its two followers and the sink bias running all the time, against 0.35 uW for the two cells. The four replica branches take 2 IU and are only needed while hold is high. MRS opens the replica's source and MBS the sink bias once hold falls, which stops all four branches. The bench now reads 152 nA (0.27 uW) at a bench IOUT of 103 nA, and about 0.25 uW at the 90 nA of lock.
