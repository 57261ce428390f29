v {xschem version=3.4.4 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vdd dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=nbias dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=pbias dir=out}
B 5 97.5 17.5 102.5 22.5 {name=ibias dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=bias_en dir=in}
T {vdd} -75 -26 0 0 0.2 0.2 {}
T {vss} -75 14 0 0 0.2 0.2 {}
T {bias_en} -75 -6 0 0 0.2 0.2 {}
T {nbias} 75 -26 0 1 0.2 0.2 {}
T {pbias} 75 -6 0 1 0.2 0.2 {}
T {ibias} 75 14 0 1 0.2 0.2 {}
T {@symname} -40 -80 0 0 0.25 0.25 {}
T {@name} -40 65 0 0 0.25 0.25 {}
