v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=vss dir=inout}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 0 -60 0 {}
T {in} -55 -6 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
T {out} 55 -6 0 1 0.2 0.2 {}
L 4 -20 -40 -20 -60 {}
T {vdd} -16 -46 0 0 0.2 0.2 {}
L 4 -20 40 -20 60 {}
T {vss} -16 22 0 0 0.2 0.2 {}
T {@symname} 60 45 0 1 0.25 0.25 {}
T {@name} 60 -60 0 1 0.2 0.2 {}
