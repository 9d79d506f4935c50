v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
B 4 -120 -280 120 280 {}
T {@symname} -120 -310 0 0 0.3 0.3 {}
T {@name} -120 285 0 0 0.2 0.2 {}
L 7 -140 -260 -120 -260 {}
B 5 -142.5 -262.5 -137.5 -257.5 {name=VDD dir=inout}
T {VDD} -115 -266 0 0 0.15 0.15 {}
L 7 -140 -240 -120 -240 {}
B 5 -142.5 -242.5 -137.5 -237.5 {name=VSS dir=inout}
T {VSS} -115 -246 0 0 0.15 0.15 {}
L 7 -140 -220 -120 -220 {}
B 5 -142.5 -222.5 -137.5 -217.5 {name=clk dir=in}
T {clk} -115 -226 0 0 0.15 0.15 {}
L 7 -140 -200 -120 -200 {}
B 5 -142.5 -202.5 -137.5 -197.5 {name=start dir=in}
T {start} -115 -206 0 0 0.15 0.15 {}
L 7 140 -260 120 -260 {}
B 5 137.5 -262.5 142.5 -257.5 {name=m1b1 dir=out}
T {m1b1} 115 -266 0 1 0.15 0.15 {}
L 7 140 -240 120 -240 {}
B 5 137.5 -242.5 142.5 -237.5 {name=m1b2 dir=out}
T {m1b2} 115 -246 0 1 0.15 0.15 {}
L 7 140 -220 120 -220 {}
B 5 137.5 -222.5 142.5 -217.5 {name=m1b3 dir=out}
T {m1b3} 115 -226 0 1 0.15 0.15 {}
L 7 140 -200 120 -200 {}
B 5 137.5 -202.5 142.5 -197.5 {name=m1b4 dir=out}
T {m1b4} 115 -206 0 1 0.15 0.15 {}
L 7 140 -180 120 -180 {}
B 5 137.5 -182.5 142.5 -177.5 {name=m1b5 dir=out}
T {m1b5} 115 -186 0 1 0.15 0.15 {}
L 7 140 -160 120 -160 {}
B 5 137.5 -162.5 142.5 -157.5 {name=m1b6 dir=out}
T {m1b6} 115 -166 0 1 0.15 0.15 {}
L 7 140 -140 120 -140 {}
B 5 137.5 -142.5 142.5 -137.5 {name=m1b7 dir=out}
T {m1b7} 115 -146 0 1 0.15 0.15 {}
L 7 140 -120 120 -120 {}
B 5 137.5 -122.5 142.5 -117.5 {name=m1b8 dir=out}
T {m1b8} 115 -126 0 1 0.15 0.15 {}
L 7 140 -100 120 -100 {}
B 5 137.5 -102.5 142.5 -97.5 {name=m1b9 dir=out}
T {m1b9} 115 -106 0 1 0.15 0.15 {}
L 7 140 -80 120 -80 {}
B 5 137.5 -82.5 142.5 -77.5 {name=m2b1 dir=out}
T {m2b1} 115 -86 0 1 0.15 0.15 {}
L 7 140 -60 120 -60 {}
B 5 137.5 -62.5 142.5 -57.5 {name=m2b2 dir=out}
T {m2b2} 115 -66 0 1 0.15 0.15 {}
L 7 140 -40 120 -40 {}
B 5 137.5 -42.5 142.5 -37.5 {name=m2b3 dir=out}
T {m2b3} 115 -46 0 1 0.15 0.15 {}
L 7 140 -20 120 -20 {}
B 5 137.5 -22.5 142.5 -17.5 {name=m2b4 dir=out}
T {m2b4} 115 -26 0 1 0.15 0.15 {}
L 7 140 0 120 0 {}
B 5 137.5 -2.5 142.5 2.5 {name=m2b5 dir=out}
T {m2b5} 115 -6 0 1 0.15 0.15 {}
L 7 140 20 120 20 {}
B 5 137.5 17.5 142.5 22.5 {name=m2b6 dir=out}
T {m2b6} 115 14 0 1 0.15 0.15 {}
L 7 140 40 120 40 {}
B 5 137.5 37.5 142.5 42.5 {name=m2b7 dir=out}
T {m2b7} 115 34 0 1 0.15 0.15 {}
L 7 140 60 120 60 {}
B 5 137.5 57.5 142.5 62.5 {name=m2b8 dir=out}
T {m2b8} 115 54 0 1 0.15 0.15 {}
L 7 140 80 120 80 {}
B 5 137.5 77.5 142.5 82.5 {name=m2b9 dir=out}
T {m2b9} 115 74 0 1 0.15 0.15 {}
L 7 140 100 120 100 {}
B 5 137.5 97.5 142.5 102.5 {name=cpb1 dir=out}
T {cpb1} 115 94 0 1 0.15 0.15 {}
L 7 140 120 120 120 {}
B 5 137.5 117.5 142.5 122.5 {name=cpb2 dir=out}
T {cpb2} 115 114 0 1 0.15 0.15 {}
L 7 140 140 120 140 {}
B 5 137.5 137.5 142.5 142.5 {name=cpb3 dir=out}
T {cpb3} 115 134 0 1 0.15 0.15 {}
L 7 140 160 120 160 {}
B 5 137.5 157.5 142.5 162.5 {name=cpb4 dir=out}
T {cpb4} 115 154 0 1 0.15 0.15 {}
L 7 140 180 120 180 {}
B 5 137.5 177.5 142.5 182.5 {name=cpb5 dir=out}
T {cpb5} 115 174 0 1 0.15 0.15 {}
L 7 140 200 120 200 {}
B 5 137.5 197.5 142.5 202.5 {name=cpb6 dir=out}
T {cpb6} 115 194 0 1 0.15 0.15 {}
L 7 140 220 120 220 {}
B 5 137.5 217.5 142.5 222.5 {name=cpb7 dir=out}
T {cpb7} 115 214 0 1 0.15 0.15 {}
L 7 140 240 120 240 {}
B 5 137.5 237.5 142.5 242.5 {name=cpb8 dir=out}
T {cpb8} 115 234 0 1 0.15 0.15 {}
L 7 140 260 120 260 {}
B 5 137.5 257.5 142.5 262.5 {name=cpb9 dir=out}
T {cpb9} 115 254 0 1 0.15 0.15 {}
