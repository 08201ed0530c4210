v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=state_b dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=state_r dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=p1 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=p2 dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=p1_set dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=p2_set dir=out}
B 5 -42.5 -122.5 -37.5 -117.5 {name=vdd dir=inout}
B 5 -42.5 117.5 -37.5 122.5 {name=vss dir=inout}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 -100 -60 -80 -60 {}
T {state_b} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {state_r} -75 -26 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {p1} -75 14 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {p2} -75 54 0 0 0.2 0.2 {}
L 4 80 -60 100 -60 {}
T {p1_set} 75 -66 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {p2_set} 75 -26 0 1 0.2 0.2 {}
L 4 -40 -100 -40 -120 {}
T {vdd} -36 -106 0 0 0.2 0.2 {}
L 4 -40 100 -40 120 {}
T {vss} -36 82 0 0 0.2 0.2 {}
T {@symname} 80 105 0 1 0.25 0.25 {}
T {@name} 80 -120 0 1 0.2 0.2 {}
