v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 60 240 60 {lab=vdd}
N 240 30 240 60 {lab=vdd}
N 220 30 240 30 {lab=vdd}
N 220 340 240 340 {lab=vss}
N 240 340 240 370 {lab=vss}
N 220 370 240 370 {lab=vss}
N 220 90 220 100 {lab=p1_set_stack}
N 220 100 220 110 {lab=p1_set_stack}
N 220 170 220 200 {lab=p1_set}
N 220 200 220 310 {lab=p1_set}
N 220 0 220 30 {lab=vdd}
N 220 370 220 400 {lab=vss}
N 340 340 360 340 {lab=vss}
N 360 340 360 370 {lab=vss}
N 340 370 360 370 {lab=vss}
N 340 370 340 400 {lab=vss}
N 140 60 180 60 {lab=state_b}
N 140 60 140 200 {lab=state_b}
N 140 200 140 340 {lab=state_b}
N 140 340 180 340 {lab=state_b}
N 60 200 140 200 {lab=state_b}
N 220 200 340 200 {lab=p1_set}
N 340 200 340 310 {lab=p1_set}
N 340 200 440 200 {lab=p1_set}
N 600 40 600 70 {lab=p1}
N 520 40 600 40 {lab=p1}
N 600 130 600 180 {lab=p1_late}
N 600 180 600 230 {lab=p1_late}
N 600 290 600 400 {lab=vss}
N -20 0 220 0 {lab=vdd}
N 220 0 680 0 {lab=vdd}
N 0 400 220 400 {lab=vss}
N 220 400 340 400 {lab=vss}
N 340 400 600 400 {lab=vss}
N 600 400 680 400 {lab=vss}
N 220 560 240 560 {lab=vdd}
N 240 530 240 560 {lab=vdd}
N 220 530 240 530 {lab=vdd}
N 220 840 240 840 {lab=vss}
N 240 840 240 870 {lab=vss}
N 220 870 240 870 {lab=vss}
N 220 590 220 600 {lab=p2_set_stack}
N 220 600 220 610 {lab=p2_set_stack}
N 220 670 220 700 {lab=p2_set}
N 220 700 220 810 {lab=p2_set}
N 220 500 220 530 {lab=vdd}
N 220 870 220 900 {lab=vss}
N 340 840 360 840 {lab=vss}
N 360 840 360 870 {lab=vss}
N 340 870 360 870 {lab=vss}
N 340 870 340 900 {lab=vss}
N 140 560 180 560 {lab=state_r}
N 140 560 140 700 {lab=state_r}
N 140 700 140 840 {lab=state_r}
N 140 840 180 840 {lab=state_r}
N 60 700 140 700 {lab=state_r}
N 220 700 340 700 {lab=p2_set}
N 340 700 340 810 {lab=p2_set}
N 340 700 440 700 {lab=p2_set}
N 600 540 600 570 {lab=p2}
N 520 540 600 540 {lab=p2}
N 600 630 600 680 {lab=p2_late}
N 600 680 600 730 {lab=p2_late}
N 600 790 600 900 {lab=vss}
N -20 500 220 500 {lab=vdd}
N 220 500 680 500 {lab=vdd}
N 0 900 220 900 {lab=vss}
N 220 900 340 900 {lab=vss}
N 340 900 600 900 {lab=vss}
N 600 900 680 900 {lab=vss}
N -20 0 -20 500 {lab=vdd}
N 700 400 700 900 {lab=vss}
N 680 400 700 400 {lab=vss}
N 680 900 700 900 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=M1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {strong pull-up, quick rising phase} 225 68 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 140 0 0 {name=M2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {strong pull-up, quick rising phase} 225 148 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 140 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 140 0 0 {name=l2 sig_type=std_logic lab=p2_late}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 340 0 0 {name=M3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {drives first buffer} 225 348 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 340 0 0 {name=M4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {weak, with the ramped falling edge} 345 348 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 300 340 0 0 {name=l3 sig_type=std_logic lab=p2_late}
C {devices/ipin.sym} 60 200 0 0 {name=p1 lab=state_b}
C {devices/opin.sym} 440 200 0 0 {name=p2 lab=p1_set}
C {devices/lab_wire.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=p1_set_stack}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=R1
w=0.5e-6
l=4.0e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {short gap rc} 615 85 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 260 0 0 {name=C1
model=cap_cmim
w=2.0e-6
l=2.0e-6
m=1
spiceprefix=X}
T {short gap rc} 615 255 0 0 0.15 0.15 {}
C {devices/ipin.sym} 520 40 0 0 {name=p3 lab=p1}
C {devices/lab_pin.sym} 600 180 0 1 {name=l5 sig_type=std_logic lab=p1_late}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 560 0 0 {name=M5
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {strong pull-up, quick rising phase} 225 568 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 640 0 0 {name=M6
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {strong pull-up, quick rising phase} 225 648 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 640 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 640 0 0 {name=l7 sig_type=std_logic lab=p1_late}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 840 0 0 {name=M7
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {drives first buffer} 225 848 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 840 0 0 {name=M8
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {weak, with the ramped falling edge} 345 848 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 300 840 0 0 {name=l8 sig_type=std_logic lab=p1_late}
C {devices/ipin.sym} 60 700 0 0 {name=p4 lab=state_r}
C {devices/opin.sym} 440 700 0 0 {name=p5 lab=p2_set}
C {devices/lab_wire.sym} 220 600 0 1 {name=l9 sig_type=std_logic lab=p2_set_stack}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R2
w=0.5e-6
l=4.0e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {short gap rc} 615 585 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 760 0 0 {name=C2
model=cap_cmim
w=2.0e-6
l=2.0e-6
m=1
spiceprefix=X}
T {short gap rc} 615 755 0 0 0.15 0.15 {}
C {devices/ipin.sym} 520 540 0 0 {name=p6 lab=p2}
C {devices/lab_pin.sym} 600 680 0 1 {name=l10 sig_type=std_logic lab=p2_late}
T {p1 set} 120 -60 0 0 0.3 0.3 {}
T {p2 set} 120 440 0 0 0.3 0.3 {}
C {devices/iopin.sym} -20 0 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} 700 900 0 0 {name=p8 lab=vss}
