v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -60 -70 -60 70 {}
L 4 -60 -70 60 0 {}
L 4 -60 70 60 0 {}
L 4 0 -100 0 -35 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
T {VDD} 5 -60 0 0 0.15 0.15 {}
L 4 0 100 0 35 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {VSS} 5 50 0 0 0.15 0.15 {}
L 4 -100 -40 -60 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
T {inp +} -55 -47 0 0 0.15 0.15 {}
L 4 -100 -20 -60 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
T {inn -} -55 -27 0 0 0.15 0.15 {}
L 4 60 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
T {out} 65 -14 0 0 0.15 0.15 {}
L 4 -100 20 -60 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vbp dir=in}
T {vbp} -55 13 0 0 0.15 0.15 {}
L 4 -100 40 -60 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vbpc dir=in}
T {vbpc} -55 33 0 0 0.15 0.15 {}
T {@symname} -100 -100 0 0 0.25 0.25 {}
T {@name} -60 75 0 0 0.2 0.2 {}
