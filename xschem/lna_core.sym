v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 -90 -80 -90 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=rf dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=src dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=drn dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=lg dir=inout}
B 5 -102.5 -92.5 -97.5 -87.5 {name=en dir=inout}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=ibias dir=inout}
T {rf} -75 -66 0 0 0.2 0.2 {}
T {src} -75 -26 0 0 0.2 0.2 {}
T {lg} -75 14 0 0 0.2 0.2 {}
T {en} -75 -96 0 0 0.2 0.2 {}
T {ibias} -75 54 0 0 0.2 0.2 {}
T {drn} 45 -66 0 0 0.2 0.2 {}
T {out} 50 -26 0 0 0.2 0.2 {}
T {vdd} -10 -96 0 0 0.2 0.2 {}
T {vss} -10 84 0 0 0.2 0.2 {}
T {@symname} -40 -135 0 0 0.25 0.25 {}
T {@name} 85 -120 0 0 0.25 0.25 {}
