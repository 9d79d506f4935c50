v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -100 -310 100 -310 {}
L 4 100 -310 100 370 {}
L 4 100 370 -100 370 {}
L 4 -100 370 -100 -310 {}
L 4 0 -330 0 -310 {}
B 5 -2.5 -332.5 2.5 -327.5 {name=VDD dir=inout}
T {VDD} 5 -307 0 0 0.15 0.15 {}
L 4 0 370 0 390 {}
B 5 -2.5 387.5 2.5 392.5 {name=VSS dir=inout}
T {VSS} 5 355 0 0 0.15 0.15 {}
L 4 -120 -290 -100 -290 {}
B 5 -122.5 -292.5 -117.5 -287.5 {name=phi1r dir=in}
T {phi1r} -95 -296 0 0 0.15 0.15 {}
L 4 -120 -270 -100 -270 {}
B 5 -122.5 -272.5 -117.5 -267.5 {name=phi2r dir=in}
T {phi2r} -95 -276 0 0 0.15 0.15 {}
L 4 100 -250 120 -250 {}
B 5 117.5 -252.5 122.5 -247.5 {name=gate dir=inout}
T {gate} 95 -256 0 1 0.15 0.15 {}
L 4 100 -230 120 -230 {}
B 5 117.5 -232.5 122.5 -227.5 {name=d1 dir=inout}
T {d1} 95 -236 0 1 0.15 0.15 {}
L 4 100 -210 120 -210 {}
B 5 117.5 -212.5 122.5 -207.5 {name=d2 dir=inout}
T {d2} 95 -216 0 1 0.15 0.15 {}
L 4 100 -190 120 -190 {}
B 5 117.5 -192.5 122.5 -187.5 {name=s2 dir=inout}
T {s2} 95 -196 0 1 0.15 0.15 {}
L 4 100 -170 120 -170 {}
B 5 117.5 -172.5 122.5 -167.5 {name=cs1 dir=inout}
T {cs1} 95 -176 0 1 0.15 0.15 {}
L 4 100 -110 120 -110 {}
B 5 117.5 -112.5 122.5 -107.5 {name=vbp dir=out}
T {vbp} 95 -116 0 1 0.15 0.15 {}
L 4 100 -90 120 -90 {}
B 5 117.5 -92.5 122.5 -87.5 {name=vbpc dir=out}
T {vbpc} 95 -96 0 1 0.15 0.15 {}
L 4 100 -70 120 -70 {}
B 5 117.5 -72.5 122.5 -67.5 {name=vbn dir=out}
T {vbn} 95 -76 0 1 0.15 0.15 {}
L 4 100 -30 120 -30 {}
B 5 117.5 -32.5 122.5 -27.5 {name=iptat_cmp dir=out}
T {iptat_cmp} 95 -36 0 1 0.15 0.15 {}
L 4 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=start dir=out}
T {start} 95 4 0 1 0.15 0.15 {}
L 4 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=hold dir=out}
T {hold} 95 24 0 1 0.15 0.15 {}
L 4 -120 -230 -100 -230 {}
B 5 -122.5 -232.5 -117.5 -227.5 {name=b1 dir=in}
T {b1} -95 -236 0 0 0.15 0.15 {}
L 4 -120 -210 -100 -210 {}
B 5 -122.5 -212.5 -117.5 -207.5 {name=b2 dir=in}
T {b2} -95 -216 0 0 0.15 0.15 {}
L 4 -120 -190 -100 -190 {}
B 5 -122.5 -192.5 -117.5 -187.5 {name=b3 dir=in}
T {b3} -95 -196 0 0 0.15 0.15 {}
L 4 -120 -170 -100 -170 {}
B 5 -122.5 -172.5 -117.5 -167.5 {name=b4 dir=in}
T {b4} -95 -176 0 0 0.15 0.15 {}
L 4 -120 -150 -100 -150 {}
B 5 -122.5 -152.5 -117.5 -147.5 {name=b5 dir=in}
T {b5} -95 -156 0 0 0.15 0.15 {}
L 4 -120 -130 -100 -130 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=b6 dir=in}
T {b6} -95 -136 0 0 0.15 0.15 {}
L 4 -120 -110 -100 -110 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=b7 dir=in}
T {b7} -95 -116 0 0 0.15 0.15 {}
L 4 -120 -90 -100 -90 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=b8 dir=in}
T {b8} -95 -96 0 0 0.15 0.15 {}
L 4 -120 -70 -100 -70 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=b9 dir=in}
T {b9} -95 -76 0 0 0.15 0.15 {}
L 4 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=qb1 dir=in}
T {qb1} -95 -36 0 0 0.15 0.15 {}
L 4 -120 -10 -100 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=qb2 dir=in}
T {qb2} -95 -16 0 0 0.15 0.15 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=qb3 dir=in}
T {qb3} -95 4 0 0 0.15 0.15 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=qb4 dir=in}
T {qb4} -95 24 0 0 0.15 0.15 {}
L 4 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=qb5 dir=in}
T {qb5} -95 44 0 0 0.15 0.15 {}
L 4 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=qb6 dir=in}
T {qb6} -95 64 0 0 0.15 0.15 {}
L 4 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=qb7 dir=in}
T {qb7} -95 84 0 0 0.15 0.15 {}
L 4 -120 110 -100 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=qb8 dir=in}
T {qb8} -95 104 0 0 0.15 0.15 {}
L 4 -120 130 -100 130 {}
B 5 -122.5 127.5 -117.5 132.5 {name=qb9 dir=in}
T {qb9} -95 124 0 0 0.15 0.15 {}
L 4 -120 170 -100 170 {}
B 5 -122.5 167.5 -117.5 172.5 {name=c1 dir=in}
T {c1} -95 164 0 0 0.15 0.15 {}
L 4 -120 190 -100 190 {}
B 5 -122.5 187.5 -117.5 192.5 {name=c2 dir=in}
T {c2} -95 184 0 0 0.15 0.15 {}
L 4 -120 210 -100 210 {}
B 5 -122.5 207.5 -117.5 212.5 {name=c3 dir=in}
T {c3} -95 204 0 0 0.15 0.15 {}
L 4 -120 230 -100 230 {}
B 5 -122.5 227.5 -117.5 232.5 {name=c4 dir=in}
T {c4} -95 224 0 0 0.15 0.15 {}
L 4 -120 250 -100 250 {}
B 5 -122.5 247.5 -117.5 252.5 {name=c5 dir=in}
T {c5} -95 244 0 0 0.15 0.15 {}
L 4 -120 270 -100 270 {}
B 5 -122.5 267.5 -117.5 272.5 {name=c6 dir=in}
T {c6} -95 264 0 0 0.15 0.15 {}
L 4 -120 290 -100 290 {}
B 5 -122.5 287.5 -117.5 292.5 {name=c7 dir=in}
T {c7} -95 284 0 0 0.15 0.15 {}
L 4 -120 310 -100 310 {}
B 5 -122.5 307.5 -117.5 312.5 {name=c8 dir=in}
T {c8} -95 304 0 0 0.15 0.15 {}
L 4 -120 330 -100 330 {}
B 5 -122.5 327.5 -117.5 332.5 {name=c9 dir=in}
T {c9} -95 324 0 0 0.15 0.15 {}
T {@symname} -100 -355 0 0 0.25 0.25 {}
T {@name} -100 375 0 0 0.2 0.2 {}
