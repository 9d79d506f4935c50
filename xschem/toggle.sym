v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
B 4 -120 -50 120 50 {}
T {@symname} -120 -80 0 0 0.3 0.3 {}
T {@name} -120 55 0 0 0.2 0.2 {}
L 7 -140 -30 -120 -30 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=VDD dir=inout}
T {VDD} -115 -36 0 0 0.15 0.15 {}
L 7 -140 -10 -120 -10 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=VSS dir=inout}
T {VSS} -115 -16 0 0 0.15 0.15 {}
L 7 -140 10 -120 10 {}
B 5 -142.5 7.5 -137.5 12.5 {name=clk dir=in}
T {clk} -115 4 0 0 0.15 0.15 {}
L 7 -140 30 -120 30 {}
B 5 -142.5 27.5 -137.5 32.5 {name=start dir=in}
T {start} -115 24 0 0 0.15 0.15 {}
L 7 140 -30 120 -30 {}
B 5 137.5 -32.5 142.5 -27.5 {name=t dir=out}
T {t} 115 -36 0 1 0.15 0.15 {}
L 7 140 -10 120 -10 {}
B 5 137.5 -12.5 142.5 -7.5 {name=tb dir=out}
T {tb} 115 -16 0 1 0.15 0.15 {}
