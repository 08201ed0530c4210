v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {top switch} 120 -420 0 0 0.3 0.3 {}
T {2u: under 4 kohm on, 0.04% of the divider} 260 -370 0 0 0.2 0.2 {}
T {rhigh legs} 120 -280 0 0 0.3 0.3 {}
T {35 segments, 7.08 mohm} 260 -230 0 0 0.2 0.2 {}
T {12 segments of the same length, 2.42 mohm} 260 -100 0 0 0.2 0.2 {}
T {mim across each leg} 500 -280 0 0 0.3 0.3 {}
T {1 pf sets the tap step at release} 620 -230 0 0 0.2 0.2 {}
T {rc equal to the upper leg, less 0.5 pf on the tap:
half of each rhigh body, wire, comparator input filter} 620 -100 0 0 0.2 0.2 {}
T {power-down discharge} 880 -280 0 0 0.3 0.3 {}
T {1u: empties 4 pf in tens of ns} 1000 -230 0 0 0.2 0.2 {}
T {1u: empties 4 pf in tens of ns} 1000 -100 0 0 0.2 0.2 {}
T {wire load estimates} 1260 -280 0 0 0.3 0.3 {}
T {mim bottom plate, metal5 to substrate} 1360 -250 0 0 0.2 0.2 {}
T {top node route} 1360 -170 0 0 0.2 0.2 {}
T {tap route to the comparator} 1360 -90 0 0 0.2 0.2 {}
C {iopin.sym} 20 -400 0 0 {name=p1 lab=vout}
C {ipin.sym} 20 -360 0 0 {name=p2 lab=on_b}
C {ipin.sym} 20 -320 0 0 {name=p3 lab=pd}
C {opin.sym} 20 -280 0 0 {name=p4 lab=tap}
C {iopin.sym} 20 -240 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -360 0 0 {name=M1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -390 2 0 {name=p6 sig_type=std_logic lab=vout}
C {lab_pin.sym} 180 -360 0 0 {name=p7 sig_type=std_logic lab=on_b}
C {lab_pin.sym} 220 -360 2 0 {name=p8 sig_type=std_logic lab=vout}
C {lab_pin.sym} 220 -330 2 0 {name=p9 sig_type=std_logic lab=top}
C {sg13g2_pr/rhigh.sym} 220 -220 0 0 {name=R1
w=0.5e-6
l=61.77e-6
model=rhigh
body=vss
spiceprefix=X
b=34
m=1
}
C {lab_pin.sym} 220 -250 2 0 {name=p10 sig_type=std_logic lab=top}
C {lab_pin.sym} 220 -190 2 0 {name=p11 sig_type=std_logic lab=tap}
C {sg13g2_pr/rhigh.sym} 220 -100 0 0 {name=R2
w=0.5e-6
l=61.77e-6
model=rhigh
body=vss
spiceprefix=X
b=11
m=1
}
C {lab_pin.sym} 220 -130 2 0 {name=p12 sig_type=std_logic lab=tap}
C {lab_pin.sym} 220 -70 2 0 {name=p13 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 -220 0 0 {name=C1
model=cap_cmim
w=25.77e-6
l=25.77e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 -250 2 0 {name=p14 sig_type=std_logic lab=tap}
C {lab_pin.sym} 600 -190 2 0 {name=p15 sig_type=std_logic lab=top}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=C2
model=cap_cmim
w=40.0e-6
l=40.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 -130 2 0 {name=p16 sig_type=std_logic lab=tap}
C {lab_pin.sym} 600 -70 2 0 {name=p17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -220 0 0 {name=M2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -250 2 0 {name=p18 sig_type=std_logic lab=top}
C {lab_pin.sym} 940 -220 0 0 {name=p19 sig_type=std_logic lab=pd}
C {lab_pin.sym} 980 -220 2 0 {name=p20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -190 2 0 {name=p21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -100 0 0 {name=M3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -130 2 0 {name=p22 sig_type=std_logic lab=tap}
C {lab_pin.sym} 940 -100 0 0 {name=p23 sig_type=std_logic lab=pd}
C {lab_pin.sym} 980 -100 2 0 {name=p24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -70 2 0 {name=p25 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -220 0 0 {name=C3
model=cparasitic
C=8f
spiceprefix=X
}
C {lab_pin.sym} 1300 -250 2 0 {name=p26 sig_type=std_logic lab=top}
C {lab_pin.sym} 1300 -190 2 0 {name=p27 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -140 0 0 {name=C4
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 1300 -170 2 0 {name=p28 sig_type=std_logic lab=top}
C {lab_pin.sym} 1300 -110 2 0 {name=p29 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -60 0 0 {name=C5
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 1300 -90 2 0 {name=p30 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1300 -30 2 0 {name=p31 sig_type=std_logic lab=vss}
