v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 -100 40 -80 40 {}
L 4 80 20 100 20 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vdd dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vref dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=nbias dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=pbias dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=pd dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=rst dir=in}
B 5 97.5 17.5 102.5 22.5 {name=req dir=out}
T {vdd} -75 -66 0 0 0.2 0.2 {}
T {vss} -75 -46 0 0 0.2 0.2 {}
T {vref} -75 -26 0 0 0.2 0.2 {}
T {nbias} -75 -6 0 0 0.2 0.2 {}
T {pbias} -75 14 0 0 0.2 0.2 {}
T {pd} 75 -26 0 1 0.2 0.2 {}
T {rst} -75 34 0 0 0.2 0.2 {}
T {req} 75 14 0 1 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} -40 85 0 0 0.25 0.25 {}
