v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=clk dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=pd dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=state_b dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=state_r dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=ck dir=out}
B 5 97.5 37.5 102.5 42.5 {name=ck_b dir=out}
B 5 97.5 77.5 102.5 82.5 {name=pd_b dir=out}
B 5 -42.5 -142.5 -37.5 -137.5 {name=vdd dir=inout}
B 5 -42.5 137.5 -37.5 142.5 {name=vss dir=inout}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
L 4 -100 -80 -80 -80 {}
T {clk} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {pd} -75 -46 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {en} -75 -6 0 0 0.2 0.2 {}
L 4 80 -80 100 -80 {}
T {state_b} 75 -86 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
T {state_r} 75 -46 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
T {ck} 75 -6 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {ck_b} 75 34 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
T {pd_b} 75 74 0 1 0.2 0.2 {}
L 4 -40 -120 -40 -140 {}
T {vdd} -36 -126 0 0 0.2 0.2 {}
L 4 -40 120 -40 140 {}
T {vss} -36 102 0 0 0.2 0.2 {}
T {@symname} 80 125 0 1 0.25 0.25 {}
T {@name} 80 -140 0 1 0.2 0.2 {}
