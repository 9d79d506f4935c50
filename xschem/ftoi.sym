v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -80 -170 80 -170 {}
L 4 80 -170 80 170 {}
L 4 80 170 -80 170 {}
L 4 -80 170 -80 -170 {}
L 4 0 -190 0 -170 {}
B 5 -2.5 -192.5 2.5 -187.5 {name=VDD dir=inout}
T {VDD} 5 -167 0 0 0.15 0.15 {}
L 4 0 170 0 190 {}
B 5 -2.5 187.5 2.5 192.5 {name=VSS dir=inout}
T {VSS} 5 155 0 0 0.15 0.15 {}
L 4 -100 -150 -80 -150 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=phi1f dir=in}
T {phi1f} -75 -156 0 0 0.15 0.15 {}
L 4 -100 -130 -80 -130 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=phi2f dir=in}
T {phi2f} -75 -136 0 0 0.15 0.15 {}
L 4 -100 -110 -80 -110 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=vref dir=in}
T {vref} -75 -116 0 0 0.15 0.15 {}
L 4 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vbp dir=in}
T {vbp} -75 -96 0 0 0.15 0.15 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vbpc dir=in}
T {vbpc} -75 -76 0 0 0.15 0.15 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=hold dir=in}
T {hold} -75 -56 0 0 0.15 0.15 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=gate_f dir=inout}
T {gate_f} 75 -46 0 1 0.15 0.15 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=x dir=inout}
T {x} 75 -26 0 1 0.15 0.15 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=cs2 dir=inout}
T {cs2} 75 -6 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=iout_cmp dir=out}
T {iout_cmp} 75 34 0 1 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=sel1 dir=in}
T {sel1} -75 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=sel2 dir=in}
T {sel2} -75 -16 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=sel3 dir=in}
T {sel3} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=sel4 dir=in}
T {sel4} -75 24 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=sel5 dir=in}
T {sel5} -75 44 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=selb1 dir=in}
T {selb1} -75 64 0 0 0.15 0.15 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=selb2 dir=in}
T {selb2} -75 84 0 0 0.15 0.15 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=selb3 dir=in}
T {selb3} -75 104 0 0 0.15 0.15 {}
L 4 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=selb4 dir=in}
T {selb4} -75 124 0 0 0.15 0.15 {}
L 4 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=selb5 dir=in}
T {selb5} -75 144 0 0 0.15 0.15 {}
T {@symname} -80 -215 0 0 0.25 0.25 {}
T {@name} -80 175 0 0 0.2 0.2 {}
