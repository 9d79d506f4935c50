v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -80 -420 80 -420 {}
L 4 80 -420 80 420 {}
L 4 80 420 -80 420 {}
L 4 -80 420 -80 -420 {}
T {@symname} -80 -445 0 0 0.25 0.25 {}
T {@name} -80 425 0 0 0.2 0.2 {}
L 7 0 -440 0 -420 {}
B 5 -2.5 -442.5 2.5 -437.5 {name=VDD dir=inout}
T {VDD} 0 -416 0 0 0.2 0.2 {hcenter=true}
L 7 0 420 0 440 {}
B 5 -2.5 437.5 2.5 442.5 {name=VSS dir=inout}
T {VSS} 0 400 0 0 0.2 0.2 {hcenter=true}
L 7 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ph1 dir=in}
T {ph1} -75 -27 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ph2 dir=in}
T {ph2} -75 -7 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=start dir=in}
T {start} -75 13 0 0 0.2 0.2 {}
L 7 80 -390 100 -390 {}
B 5 97.5 -392.5 102.5 -387.5 {name=q1 dir=out}
T {q1} 75 -397 0 1 0.2 0.2 {}
L 7 80 -370 100 -370 {}
B 5 97.5 -372.5 102.5 -367.5 {name=q2 dir=out}
T {q2} 75 -377 0 1 0.2 0.2 {}
L 7 80 -350 100 -350 {}
B 5 97.5 -352.5 102.5 -347.5 {name=q3 dir=out}
T {q3} 75 -357 0 1 0.2 0.2 {}
L 7 80 -330 100 -330 {}
B 5 97.5 -332.5 102.5 -327.5 {name=q4 dir=out}
T {q4} 75 -337 0 1 0.2 0.2 {}
L 7 80 -310 100 -310 {}
B 5 97.5 -312.5 102.5 -307.5 {name=q5 dir=out}
T {q5} 75 -317 0 1 0.2 0.2 {}
L 7 80 -290 100 -290 {}
B 5 97.5 -292.5 102.5 -287.5 {name=q6 dir=out}
T {q6} 75 -297 0 1 0.2 0.2 {}
L 7 80 -270 100 -270 {}
B 5 97.5 -272.5 102.5 -267.5 {name=q7 dir=out}
T {q7} 75 -277 0 1 0.2 0.2 {}
L 7 80 -250 100 -250 {}
B 5 97.5 -252.5 102.5 -247.5 {name=q8 dir=out}
T {q8} 75 -257 0 1 0.2 0.2 {}
L 7 80 -230 100 -230 {}
B 5 97.5 -232.5 102.5 -227.5 {name=q9 dir=out}
T {q9} 75 -237 0 1 0.2 0.2 {}
L 7 80 -190 100 -190 {}
B 5 97.5 -192.5 102.5 -187.5 {name=qb1 dir=out}
T {qb1} 75 -197 0 1 0.2 0.2 {}
L 7 80 -170 100 -170 {}
B 5 97.5 -172.5 102.5 -167.5 {name=qb2 dir=out}
T {qb2} 75 -177 0 1 0.2 0.2 {}
L 7 80 -150 100 -150 {}
B 5 97.5 -152.5 102.5 -147.5 {name=qb3 dir=out}
T {qb3} 75 -157 0 1 0.2 0.2 {}
L 7 80 -130 100 -130 {}
B 5 97.5 -132.5 102.5 -127.5 {name=qb4 dir=out}
T {qb4} 75 -137 0 1 0.2 0.2 {}
L 7 80 -110 100 -110 {}
B 5 97.5 -112.5 102.5 -107.5 {name=qb5 dir=out}
T {qb5} 75 -117 0 1 0.2 0.2 {}
L 7 80 -90 100 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=qb6 dir=out}
T {qb6} 75 -97 0 1 0.2 0.2 {}
L 7 80 -70 100 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=qb7 dir=out}
T {qb7} 75 -77 0 1 0.2 0.2 {}
L 7 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=qb8 dir=out}
T {qb8} 75 -57 0 1 0.2 0.2 {}
L 7 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=qb9 dir=out}
T {qb9} 75 -37 0 1 0.2 0.2 {}
L 7 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=b1 dir=out}
T {b1} 75 23 0 1 0.2 0.2 {}
L 7 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=b2 dir=out}
T {b2} 75 43 0 1 0.2 0.2 {}
L 7 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=b3 dir=out}
T {b3} 75 63 0 1 0.2 0.2 {}
L 7 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=b4 dir=out}
T {b4} 75 83 0 1 0.2 0.2 {}
L 7 80 110 100 110 {}
B 5 97.5 107.5 102.5 112.5 {name=b5 dir=out}
T {b5} 75 103 0 1 0.2 0.2 {}
L 7 80 130 100 130 {}
B 5 97.5 127.5 102.5 132.5 {name=b6 dir=out}
T {b6} 75 123 0 1 0.2 0.2 {}
L 7 80 150 100 150 {}
B 5 97.5 147.5 102.5 152.5 {name=b7 dir=out}
T {b7} 75 143 0 1 0.2 0.2 {}
L 7 80 170 100 170 {}
B 5 97.5 167.5 102.5 172.5 {name=b8 dir=out}
T {b8} 75 163 0 1 0.2 0.2 {}
L 7 80 190 100 190 {}
B 5 97.5 187.5 102.5 192.5 {name=b9 dir=out}
T {b9} 75 183 0 1 0.2 0.2 {}
L 7 80 230 100 230 {}
B 5 97.5 227.5 102.5 232.5 {name=c1 dir=out}
T {c1} 75 223 0 1 0.2 0.2 {}
L 7 80 250 100 250 {}
B 5 97.5 247.5 102.5 252.5 {name=c2 dir=out}
T {c2} 75 243 0 1 0.2 0.2 {}
L 7 80 270 100 270 {}
B 5 97.5 267.5 102.5 272.5 {name=c3 dir=out}
T {c3} 75 263 0 1 0.2 0.2 {}
L 7 80 290 100 290 {}
B 5 97.5 287.5 102.5 292.5 {name=c4 dir=out}
T {c4} 75 283 0 1 0.2 0.2 {}
L 7 80 310 100 310 {}
B 5 97.5 307.5 102.5 312.5 {name=c5 dir=out}
T {c5} 75 303 0 1 0.2 0.2 {}
L 7 80 330 100 330 {}
B 5 97.5 327.5 102.5 332.5 {name=c6 dir=out}
T {c6} 75 323 0 1 0.2 0.2 {}
L 7 80 350 100 350 {}
B 5 97.5 347.5 102.5 352.5 {name=c7 dir=out}
T {c7} 75 343 0 1 0.2 0.2 {}
L 7 80 370 100 370 {}
B 5 97.5 367.5 102.5 372.5 {name=c8 dir=out}
T {c8} 75 363 0 1 0.2 0.2 {}
L 7 80 390 100 390 {}
B 5 97.5 387.5 102.5 392.5 {name=c9 dir=out}
T {c9} 75 383 0 1 0.2 0.2 {}
