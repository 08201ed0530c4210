v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=en dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=en_b dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=open dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=open_b dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=pd dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=pd_b dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=q dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=q_b dir=out}
B 5 -42.5 -162.5 -37.5 -157.5 {name=vdd dir=inout}
B 5 -42.5 157.5 -37.5 162.5 {name=vss dir=inout}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
L 4 -100 -100 -80 -100 {}
T {en} -75 -106 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
T {en_b} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {open} -75 -26 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {open_b} -75 14 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {pd} -75 54 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
T {pd_b} -75 94 0 0 0.2 0.2 {}
L 4 80 -100 100 -100 {}
T {q} 75 -106 0 1 0.2 0.2 {}
L 4 80 -60 100 -60 {}
T {q_b} 75 -66 0 1 0.2 0.2 {}
L 4 -40 -140 -40 -160 {}
T {vdd} -36 -146 0 0 0.2 0.2 {}
L 4 -40 140 -40 160 {}
T {vss} -36 122 0 0 0.2 0.2 {}
T {@symname} 80 145 0 1 0.25 0.25 {}
T {@name} 80 -160 0 1 0.2 0.2 {}
