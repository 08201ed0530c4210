v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 60 140 60 {lab=vdd}
N 140 30 140 60 {lab=vdd}
N 120 30 140 30 {lab=vdd}
N 120 340 140 340 {lab=vss}
N 140 340 140 370 {lab=vss}
N 120 370 140 370 {lab=vss}
N 120 90 120 200 {lab=pd_b}
N 120 200 120 310 {lab=pd_b}
N 120 0 120 30 {lab=vdd}
N 120 370 120 400 {lab=vss}
N 80 60 80 200 {lab=pd}
N 80 200 80 340 {lab=pd}
N 0 200 80 200 {lab=pd}
N 320 60 340 60 {lab=vdd}
N 340 30 340 60 {lab=vdd}
N 320 30 340 30 {lab=vdd}
N 320 340 340 340 {lab=vss}
N 340 340 340 370 {lab=vss}
N 320 370 340 370 {lab=vss}
N 320 90 320 200 {lab=ck_b}
N 320 200 320 230 {lab=ck_b}
N 320 290 320 300 {lab=ck_b_stack}
N 320 300 320 310 {lab=ck_b_stack}
N 320 0 320 30 {lab=vdd}
N 320 370 320 400 {lab=vss}
N 440 60 460 60 {lab=vdd}
N 460 30 460 60 {lab=vdd}
N 440 30 460 30 {lab=vdd}
N 440 0 440 30 {lab=vdd}
N 280 60 280 160 {lab=clk}
N 280 160 280 260 {lab=clk}
N 200 160 280 160 {lab=clk}
N 120 200 160 200 {lab=pd_b}
N 160 200 200 200 {lab=pd_b}
N 200 200 200 340 {lab=pd_b}
N 200 340 280 340 {lab=pd_b}
N 440 90 440 200 {lab=ck_b}
N 320 200 440 200 {lab=ck_b}
N 580 60 600 60 {lab=vdd}
N 600 30 600 60 {lab=vdd}
N 580 30 600 30 {lab=vdd}
N 580 340 600 340 {lab=vss}
N 600 340 600 370 {lab=vss}
N 580 370 600 370 {lab=vss}
N 580 90 580 200 {lab=ck}
N 580 200 580 310 {lab=ck}
N 580 0 580 30 {lab=vdd}
N 580 370 580 400 {lab=vss}
N 540 60 540 200 {lab=ck_b}
N 540 200 540 340 {lab=ck_b}
N 440 200 500 200 {lab=ck_b}
N 500 200 540 200 {lab=ck_b}
N 580 200 620 200 {lab=ck}
N 620 200 660 200 {lab=ck}
N 660 200 660 270 {lab=ck}
N 660 330 660 400 {lab=vss}
N 880 60 900 60 {lab=vdd}
N 900 30 900 60 {lab=vdd}
N 880 30 900 30 {lab=vdd}
N 880 340 900 340 {lab=vss}
N 900 340 900 370 {lab=vss}
N 880 370 900 370 {lab=vss}
N 880 90 880 200 {lab=en_b}
N 880 200 880 310 {lab=en_b}
N 880 0 880 30 {lab=vdd}
N 880 370 880 400 {lab=vss}
N 840 60 840 200 {lab=en}
N 840 200 840 340 {lab=en}
N 760 200 840 200 {lab=en}
N 880 200 940 200 {lab=en_b}
N 1120 0 1120 40 {lab=vdd}
N 1120 360 1120 400 {lab=vss}
N 1520 0 1520 40 {lab=vdd}
N 1520 360 1520 400 {lab=vss}
N 1920 100 2080 100 {lab=rise_b}
N 1920 160 2080 160 {lab=state}
N 1920 320 2080 320 {lab=rise}
N 1920 260 2080 260 {lab=state}
N 1840 100 1920 100 {lab=rise_b}
N 1840 320 1920 320 {lab=rise}
N 2080 160 2080 200 {lab=state}
N 2080 200 2080 260 {lab=state}
N 2220 60 2240 60 {lab=vdd}
N 2240 30 2240 60 {lab=vdd}
N 2220 30 2240 30 {lab=vdd}
N 2220 340 2240 340 {lab=vss}
N 2240 340 2240 370 {lab=vss}
N 2220 370 2240 370 {lab=vss}
N 2220 90 2220 200 {lab=state_b}
N 2220 200 2220 310 {lab=state_b}
N 2220 0 2220 30 {lab=vdd}
N 2220 370 2220 400 {lab=vss}
N 2180 60 2180 200 {lab=state}
N 2180 200 2180 340 {lab=state}
N 2080 200 2130 200 {lab=state}
N 2130 200 2180 200 {lab=state}
N 2380 60 2400 60 {lab=vdd}
N 2400 30 2400 60 {lab=vdd}
N 2380 30 2400 30 {lab=vdd}
N 2380 340 2400 340 {lab=vss}
N 2400 340 2400 370 {lab=vss}
N 2380 370 2400 370 {lab=vss}
N 2380 90 2380 200 {lab=state_r}
N 2380 200 2380 310 {lab=state_r}
N 2380 0 2380 30 {lab=vdd}
N 2380 370 2380 400 {lab=vss}
N 2340 60 2340 200 {lab=state_b}
N 2340 200 2340 340 {lab=state_b}
N 2220 200 2280 200 {lab=state_b}
N 2280 200 2340 200 {lab=state_b}
N 2280 200 2280 260 {lab=state_b}
N 2380 200 2460 200 {lab=state_r}
N -40 0 120 0 {lab=vdd}
N 120 0 320 0 {lab=vdd}
N 320 0 440 0 {lab=vdd}
N 440 0 580 0 {lab=vdd}
N 580 0 880 0 {lab=vdd}
N 880 0 1120 0 {lab=vdd}
N 1120 0 1520 0 {lab=vdd}
N 1520 0 2220 0 {lab=vdd}
N 2220 0 2380 0 {lab=vdd}
N 2380 0 2480 0 {lab=vdd}
N -40 400 120 400 {lab=vss}
N 120 400 320 400 {lab=vss}
N 320 400 580 400 {lab=vss}
N 580 400 660 400 {lab=vss}
N 660 400 880 400 {lab=vss}
N 880 400 1120 400 {lab=vss}
N 1120 400 1520 400 {lab=vss}
N 1520 400 2220 400 {lab=vss}
N 2220 400 2380 400 {lab=vss}
N 2380 400 2480 400 {lab=vss}
T {input gate} 60 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 60 0 0 {name=M1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {min size, static} 125 68 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 340 0 0 {name=M2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {min size, static} 125 348 0 0 0.15 0.15 {}
C {devices/ipin.sym} 200 160 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} 0 200 0 0 {name=p2 lab=pd}
C {devices/ipin.sym} 760 200 0 0 {name=p3 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 60 0 0 {name=M3
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {drives ck inverter and registers} 325 68 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=M4
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {drives ck inverter and registers} 325 268 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 260 0 1 {name=l1 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 340 0 0 {name=M5
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {drives ck inverter and registers} 325 348 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 60 0 0 {name=M6
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {drives ck inverter and registers} 445 68 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 60 0 0 {name=l2 sig_type=std_logic lab=pd_b}
C {devices/lab_wire.sym} 160 200 0 1 {name=l3 sig_type=std_logic lab=pd_b}
C {devices/lab_wire.sym} 320 300 0 0 {name=l4 sig_type=std_logic lab=ck_b_stack}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 60 0 0 {name=M7
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {20 fF controller load, 0.2 ns edge} 585 68 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 340 0 0 {name=M8
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {20 fF controller load, 0.2 ns edge} 585 348 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 500 200 0 1 {name=l5 sig_type=std_logic lab=ck_b}
C {sg13g2_pr/cap_cpara.sym} 660 300 0 0 {name=C1
model=cparasitic
C=10f
spiceprefix=X}
T {ck wire to controller, about 60 um, estimate} 675 320 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 620 200 0 1 {name=l6 sig_type=std_logic lab=ck}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 60 0 0 {name=M9
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {min size} 885 68 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 340 0 0 {name=M10
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {min size} 885 348 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 940 200 0 1 {name=l7 sig_type=std_logic lab=en_b}
T {edge registers} 1080 -60 0 0 0.3 0.3 {}
C {clock_latch.sym} 1160 200 0 0 {name=xrise}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l8 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1060 140 0 0 {name=l9 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1060 180 0 0 {name=l10 sig_type=std_logic lab=ck_b}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l11 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l12 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l13 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 1260 100 0 1 {name=l14 sig_type=std_logic lab=rise}
C {devices/lab_pin.sym} 1260 140 0 1 {name=l15 sig_type=std_logic lab=rise_b}
C {clock_latch.sym} 1560 200 0 0 {name=xfall}
C {devices/lab_pin.sym} 1460 100 0 0 {name=l16 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1460 140 0 0 {name=l17 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1460 180 0 0 {name=l18 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1460 220 0 0 {name=l19 sig_type=std_logic lab=ck_b}
C {devices/lab_pin.sym} 1460 260 0 0 {name=l20 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l21 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 1660 100 0 1 {name=l22 sig_type=std_logic lab=fall}
C {devices/lab_pin.sym} 1660 140 0 1 {name=l23 sig_type=std_logic lab=fall_b}
T {phase state} 1840 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 130 0 0 {name=M11
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {min size} 1925 138 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 130 0 0 {name=l25 sig_type=std_logic lab=fall_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 130 2 1 {name=M12
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {min size} 2085 138 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2080 130 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 130 0 0 {name=l27 sig_type=std_logic lab=fall}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 290 2 1 {name=M13
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {min size} 1925 298 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1920 290 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 290 0 0 {name=l29 sig_type=std_logic lab=fall}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 290 0 0 {name=M14
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {min size} 2085 298 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2080 290 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 290 0 0 {name=l31 sig_type=std_logic lab=fall_b}
C {devices/lab_pin.sym} 1840 100 0 0 {name=l32 sig_type=std_logic lab=rise_b}
C {devices/lab_pin.sym} 1840 320 0 0 {name=l33 sig_type=std_logic lab=rise}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 60 0 0 {name=M15
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {min size} 2225 68 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 340 0 0 {name=M16
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {min size} 2225 348 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 2130 200 0 1 {name=l34 sig_type=std_logic lab=state}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 60 0 0 {name=M17
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {min size} 2385 68 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 340 0 0 {name=M18
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {min size} 2385 348 0 0 0.15 0.15 {}
C {devices/opin.sym} 2280 260 0 0 {name=p4 lab=state_b}
C {devices/opin.sym} 2460 200 0 0 {name=p5 lab=state_r}
C {devices/opin.sym} 2400 -150 0 0 {name=p6 lab=ck}
C {devices/opin.sym} 2400 -120 0 0 {name=p7 lab=ck_b}
C {devices/opin.sym} 2400 -90 0 0 {name=p8 lab=pd_b}
C {devices/iopin.sym} -40 0 0 1 {name=p9 lab=vdd}
C {devices/iopin.sym} -40 400 0 1 {name=p10 lab=vss}
