v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
T {@symname} -80 -85 0 0 0.25 0.25 {}
T {@name} -80 65 0 0 0.2 0.2 {}
L 7 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
T {VDD} 0 -56 0 0 0.2 0.2 {hcenter=true}
L 7 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VSS} 0 40 0 0 0.2 0.2 {hcenter=true}
L 7 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ph1 dir=in}
T {ph1} -75 -27 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ph2 dir=in}
T {ph2} -75 -7 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=start dir=in}
T {start} -75 13 0 0 0.2 0.2 {}
L 7 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=q dir=out}
T {q} 75 -17 0 1 0.2 0.2 {}
L 7 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=qb dir=out}
T {qb} 75 3 0 1 0.2 0.2 {}
