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
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vdd dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=nbias dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=tstart dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=tmo dir=out}
T {vdd} -75 -46 0 0 0.2 0.2 {}
T {vss} -75 -26 0 0 0.2 0.2 {}
T {nbias} -75 -6 0 0 0.2 0.2 {}
T {tstart} -75 14 0 0 0.2 0.2 {}
T {tmo} 75 -6 0 1 0.2 0.2 {}
T {@symname} -40 -80 0 0 0.25 0.25 {}
T {@name} -40 65 0 0 0.25 0.25 {}
