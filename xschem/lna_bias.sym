v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 77.5 -2.5 82.5 2.5 {name=ibias dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {ibias} 55 -5 0 1 0.2 0.2 {}
T {vdd} 5 -35 0 0 0.2 0.2 {}
T {vss} 5 22 0 0 0.2 0.2 {}
T {@symname} -55 -15 0 0 0.25 0.25 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
