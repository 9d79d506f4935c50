v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 80 -130 80 130 {}
L 4 80 130 -80 130 {}
L 4 -80 130 -80 -130 {}
T {@symname} -80 -155 0 0 0.25 0.25 {}
T {@name} -80 135 0 0 0.2 0.2 {}
L 7 0 -150 0 -130 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=VDD dir=inout}
T {VDD} 0 -126 0 0 0.2 0.2 {hcenter=true}
L 7 0 130 0 150 {}
B 5 -2.5 147.5 2.5 152.5 {name=VSS dir=inout}
T {VSS} 0 110 0 0 0.2 0.2 {hcenter=true}
L 7 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ph1 dir=in}
T {ph1} -75 -27 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ph2 dir=in}
T {ph2} -75 -7 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=start dir=in}
T {start} -75 13 0 0 0.2 0.2 {}
L 7 80 -100 100 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=q1 dir=out}
T {q1} 75 -107 0 1 0.2 0.2 {}
L 7 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=q2 dir=out}
T {q2} 75 -87 0 1 0.2 0.2 {}
L 7 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=q3 dir=out}
T {q3} 75 -67 0 1 0.2 0.2 {}
L 7 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=q4 dir=out}
T {q4} 75 -47 0 1 0.2 0.2 {}
L 7 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=q5 dir=out}
T {q5} 75 -27 0 1 0.2 0.2 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=qb1 dir=out}
T {qb1} 75 13 0 1 0.2 0.2 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=qb2 dir=out}
T {qb2} 75 33 0 1 0.2 0.2 {}
L 7 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=qb3 dir=out}
T {qb3} 75 53 0 1 0.2 0.2 {}
L 7 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=qb4 dir=out}
T {qb4} 75 73 0 1 0.2 0.2 {}
L 7 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=qb5 dir=out}
T {qb5} 75 93 0 1 0.2 0.2 {}
