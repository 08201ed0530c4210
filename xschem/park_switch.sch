v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {park switch} 120 -480 0 0 0.3 0.3 {}
T {24u: 1 kohm at 1.08 v, slow and cold} 260 -430 0 0 0.2 0.2 {}
T {level shifter on vout} 120 -300 0 0 0.3 0.3 {}
T {0.5/2: a quarter of the pull-down
current at 2.7 v, slow_cold} 500 -260 0 0 0.2 0.2 {}
T {2u: 58 ua at 1.08 v, slow_cold} 500 -130 0 0 0.2 0.2 {}
T {pd inverter} 760 -300 0 0 0.3 0.3 {}
T {minimum lv} 900 -170 0 0 0.2 0.2 {}
T {on_b route to the divider, estimate} 1100 -170 0 0 0.2 0.2 {}
C {ipin.sym} 20 -460 0 0 {name=p1 lab=pd}
C {iopin.sym} 20 -420 0 0 {name=p2 lab=vout}
C {iopin.sym} 20 -380 0 0 {name=p3 lab=vdd}
C {opin.sym} 20 -340 0 0 {name=p4 lab=on_b}
C {iopin.sym} 20 -300 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -420 0 0 {name=M1
l=0.45u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -450 2 0 {name=p6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -420 0 0 {name=p7 sig_type=std_logic lab=park_gate}
C {lab_pin.sym} 220 -420 2 0 {name=p8 sig_type=std_logic lab=vout}
C {lab_pin.sym} 220 -390 2 0 {name=p9 sig_type=std_logic lab=vout}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -220 0 0 {name=M2
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -250 2 0 {name=p10 sig_type=std_logic lab=vout}
C {lab_pin.sym} 180 -220 0 0 {name=p11 sig_type=std_logic lab=on_b}
C {lab_pin.sym} 220 -220 2 0 {name=p12 sig_type=std_logic lab=vout}
C {lab_pin.sym} 220 -190 2 0 {name=p13 sig_type=std_logic lab=park_gate}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -220 0 0 {name=M3
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 400 -250 2 0 {name=p14 sig_type=std_logic lab=vout}
C {lab_pin.sym} 360 -220 0 0 {name=p15 sig_type=std_logic lab=park_gate}
C {lab_pin.sym} 400 -220 2 0 {name=p16 sig_type=std_logic lab=vout}
C {lab_pin.sym} 400 -190 2 0 {name=p17 sig_type=std_logic lab=on_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=M4
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -130 2 0 {name=p18 sig_type=std_logic lab=park_gate}
C {lab_pin.sym} 180 -100 0 0 {name=p19 sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 -100 2 0 {name=p20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -70 2 0 {name=p21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -100 0 0 {name=M5
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 400 -130 2 0 {name=p22 sig_type=std_logic lab=on_b}
C {lab_pin.sym} 360 -100 0 0 {name=p23 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 400 -100 2 0 {name=p24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -70 2 0 {name=p25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -220 0 0 {name=M6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 840 -250 2 0 {name=p26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -220 0 0 {name=p27 sig_type=std_logic lab=pd}
C {lab_pin.sym} 840 -220 2 0 {name=p28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 -190 2 0 {name=p29 sig_type=std_logic lab=pd_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -100 0 0 {name=M7
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 840 -130 2 0 {name=p30 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 800 -100 0 0 {name=p31 sig_type=std_logic lab=pd}
C {lab_pin.sym} 840 -100 2 0 {name=p32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -70 2 0 {name=p33 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1060 -160 0 0 {name=C1
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 1060 -190 2 0 {name=p34 sig_type=std_logic lab=on_b}
C {lab_pin.sym} 1060 -130 2 0 {name=p35 sig_type=std_logic lab=vss}
