v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
B 4 -120 -110 120 110 {}
T {@symname} -120 -140 0 0 0.3 0.3 {}
T {@name} -120 115 0 0 0.2 0.2 {}
L 7 -140 -90 -120 -90 {}
B 5 -142.5 -92.5 -137.5 -87.5 {name=VDD dir=inout}
T {VDD} -115 -96 0 0 0.15 0.15 {}
L 7 -140 -70 -120 -70 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=VSS dir=inout}
T {VSS} -115 -76 0 0 0.15 0.15 {}
L 7 -140 -50 -120 -50 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=clk dir=in}
T {clk} -115 -56 0 0 0.15 0.15 {}
L 7 -140 -30 -120 -30 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=start dir=in}
T {start} -115 -36 0 0 0.15 0.15 {}
L 7 140 -90 120 -90 {}
B 5 137.5 -92.5 142.5 -87.5 {name=sel1 dir=out}
T {sel1} 115 -96 0 1 0.15 0.15 {}
L 7 140 -70 120 -70 {}
B 5 137.5 -72.5 142.5 -67.5 {name=sel2 dir=out}
T {sel2} 115 -76 0 1 0.15 0.15 {}
L 7 140 -50 120 -50 {}
B 5 137.5 -52.5 142.5 -47.5 {name=sel3 dir=out}
T {sel3} 115 -56 0 1 0.15 0.15 {}
L 7 140 -30 120 -30 {}
B 5 137.5 -32.5 142.5 -27.5 {name=sel4 dir=out}
T {sel4} 115 -36 0 1 0.15 0.15 {}
L 7 140 -10 120 -10 {}
B 5 137.5 -12.5 142.5 -7.5 {name=sel5 dir=out}
T {sel5} 115 -16 0 1 0.15 0.15 {}
L 7 140 10 120 10 {}
B 5 137.5 7.5 142.5 12.5 {name=selb1 dir=out}
T {selb1} 115 4 0 1 0.15 0.15 {}
L 7 140 30 120 30 {}
B 5 137.5 27.5 142.5 32.5 {name=selb2 dir=out}
T {selb2} 115 24 0 1 0.15 0.15 {}
L 7 140 50 120 50 {}
B 5 137.5 47.5 142.5 52.5 {name=selb3 dir=out}
T {selb3} 115 44 0 1 0.15 0.15 {}
L 7 140 70 120 70 {}
B 5 137.5 67.5 142.5 72.5 {name=selb4 dir=out}
T {selb4} 115 64 0 1 0.15 0.15 {}
L 7 140 90 120 90 {}
B 5 137.5 87.5 142.5 92.5 {name=selb5 dir=out}
T {selb5} 115 84 0 1 0.15 0.15 {}
