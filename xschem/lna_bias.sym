v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
L 4 -80 0 -60 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 77.5 -42.5 82.5 -37.5 {name=ibias dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=ibias2 dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=imix dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {ibias} 55 -45 0 1 0.2 0.2 {}
T {ibias2} 55 -5 0 1 0.2 0.2 {}
T {imix} 55 35 0 1 0.2 0.2 {}
T {en} -55 -5 0 0 0.2 0.2 {}
T {vdd} 5 -55 0 0 0.2 0.2 {}
T {vss} 5 42 0 0 0.2 0.2 {}
T {@symname} -55 -25 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
