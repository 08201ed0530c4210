v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 100 280 100 {lab=q_b}
N 120 160 280 160 {lab=d}
N 120 320 280 320 {lab=q}
N 120 260 280 260 {lab=d}
N 40 100 120 100 {lab=q_b}
N 40 320 120 320 {lab=q}
N 280 160 280 170 {lab=d}
N 280 170 280 220 {lab=d}
N 280 220 280 260 {lab=d}
N 420 170 580 170 {lab=d}
N 420 230 580 230 {lab=m}
N 280 170 420 170 {lab=d}
N 720 60 740 60 {lab=vdd}
N 740 30 740 60 {lab=vdd}
N 720 30 740 30 {lab=vdd}
N 720 340 740 340 {lab=vss}
N 740 340 740 370 {lab=vss}
N 720 370 740 370 {lab=vss}
N 720 90 720 170 {lab=mb}
N 720 170 720 230 {lab=mb}
N 720 290 720 300 {lab=m_stack}
N 720 300 720 310 {lab=m_stack}
N 720 0 720 30 {lab=vdd}
N 720 370 720 400 {lab=vss}
N 840 60 860 60 {lab=vdd}
N 860 30 860 60 {lab=vdd}
N 840 30 860 30 {lab=vdd}
N 840 0 840 30 {lab=vdd}
N 580 230 610 230 {lab=m}
N 610 230 640 230 {lab=m}
N 640 230 680 230 {lab=m}
N 680 60 680 230 {lab=m}
N 680 230 680 260 {lab=m}
N 840 90 840 170 {lab=mb}
N 720 170 820 170 {lab=mb}
N 820 170 840 170 {lab=mb}
N 980 170 1140 170 {lab=mb}
N 980 230 1140 230 {lab=s}
N 840 170 900 170 {lab=mb}
N 900 170 980 170 {lab=mb}
N 1340 60 1360 60 {lab=vdd}
N 1360 30 1360 60 {lab=vdd}
N 1340 30 1360 30 {lab=vdd}
N 1340 340 1360 340 {lab=vss}
N 1360 340 1360 370 {lab=vss}
N 1340 370 1360 370 {lab=vss}
N 1340 90 1340 100 {lab=stack}
N 1340 100 1340 110 {lab=stack}
N 1340 170 1340 200 {lab=q}
N 1340 200 1340 310 {lab=q}
N 1340 0 1340 30 {lab=vdd}
N 1340 370 1340 400 {lab=vss}
N 1460 340 1480 340 {lab=vss}
N 1480 340 1480 370 {lab=vss}
N 1460 370 1480 370 {lab=vss}
N 1460 370 1460 400 {lab=vss}
N 1260 60 1300 60 {lab=s}
N 1260 60 1260 230 {lab=s}
N 1260 230 1260 340 {lab=s}
N 1260 340 1300 340 {lab=s}
N 1140 230 1180 230 {lab=s}
N 1180 230 1210 230 {lab=s}
N 1210 230 1260 230 {lab=s}
N 1340 200 1390 200 {lab=q}
N 1390 200 1460 200 {lab=q}
N 1460 200 1460 310 {lab=q}
N 1620 60 1640 60 {lab=vdd}
N 1640 30 1640 60 {lab=vdd}
N 1620 30 1640 30 {lab=vdd}
N 1620 340 1640 340 {lab=vss}
N 1640 340 1640 370 {lab=vss}
N 1620 370 1640 370 {lab=vss}
N 1620 90 1620 200 {lab=q_b}
N 1620 200 1620 310 {lab=q_b}
N 1620 0 1620 30 {lab=vdd}
N 1620 370 1620 400 {lab=vss}
N 1580 60 1580 200 {lab=q}
N 1580 200 1580 340 {lab=q}
N 1460 200 1520 200 {lab=q}
N 1520 200 1580 200 {lab=q}
N 1520 200 1520 260 {lab=q}
N 1620 200 1700 200 {lab=q_b}
N 680 460 700 460 {lab=vss}
N 680 430 680 460 {lab=vss}
N 680 430 700 430 {lab=vss}
N 680 740 700 740 {lab=vdd}
N 680 740 680 770 {lab=vdd}
N 680 770 700 770 {lab=vdd}
N 700 490 700 500 {lab=m_bottom}
N 700 500 700 510 {lab=m_bottom}
N 700 570 700 600 {lab=m}
N 700 600 700 630 {lab=m}
N 700 690 700 700 {lab=m_top}
N 700 700 700 710 {lab=m_top}
N 700 400 700 430 {lab=vss}
N 700 770 700 800 {lab=vdd}
N 740 460 820 460 {lab=mb}
N 740 740 820 740 {lab=mb}
N 820 170 820 460 {lab=mb}
N 820 460 820 740 {lab=mb}
N 640 600 700 600 {lab=m}
N 640 230 640 600 {lab=m}
N 1250 460 1270 460 {lab=vss}
N 1250 430 1250 460 {lab=vss}
N 1250 430 1270 430 {lab=vss}
N 1250 740 1270 740 {lab=vdd}
N 1250 740 1250 770 {lab=vdd}
N 1250 770 1270 770 {lab=vdd}
N 1270 490 1270 500 {lab=s_bottom}
N 1270 500 1270 510 {lab=s_bottom}
N 1270 570 1270 600 {lab=s}
N 1270 600 1270 630 {lab=s}
N 1270 690 1270 700 {lab=s_top}
N 1270 700 1270 710 {lab=s_top}
N 1270 400 1270 430 {lab=vss}
N 1270 770 1270 800 {lab=vdd}
N 1310 460 1390 460 {lab=q}
N 1310 740 1390 740 {lab=q}
N 1390 200 1390 460 {lab=q}
N 1390 460 1390 740 {lab=q}
N 1210 600 1270 600 {lab=s}
N 1210 230 1210 600 {lab=s}
N -80 0 720 0 {lab=vdd}
N 720 0 840 0 {lab=vdd}
N 840 0 1340 0 {lab=vdd}
N 1340 0 1620 0 {lab=vdd}
N 1620 0 1760 0 {lab=vdd}
N 1760 0 1760 800 {lab=vdd}
N 600 800 700 800 {lab=vdd}
N 700 800 1270 800 {lab=vdd}
N 1270 800 1760 800 {lab=vdd}
N -80 400 700 400 {lab=vss}
N 700 400 720 400 {lab=vss}
N 720 400 1270 400 {lab=vss}
N 1270 400 1340 400 {lab=vss}
N 1340 400 1460 400 {lab=vss}
N 1460 400 1620 400 {lab=vss}
N 1620 400 1720 400 {lab=vss}
C {devices/ipin.sym} -140 -160 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -140 -130 0 0 {name=p2 lab=en_b}
C {devices/ipin.sym} -140 -100 0 0 {name=p3 lab=open}
C {devices/ipin.sym} -140 -70 0 0 {name=p4 lab=open_b}
C {devices/ipin.sym} -140 -40 0 0 {name=p5 lab=pd}
C {devices/ipin.sym} -140 -10 0 0 {name=p6 lab=pd_b}
T {next state} 40 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 130 0 0 {name=M1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {toggle path, min size} 125 138 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 130 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 130 0 0 {name=l2 sig_type=std_logic lab=en_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 130 2 1 {name=M2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {toggle path, min size} 285 138 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 130 0 0 {name=l4 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 290 2 1 {name=M3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {hold path, min size} 125 298 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 290 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 290 0 0 {name=l6 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 290 0 0 {name=M4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {hold path, min size} 285 298 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 290 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 290 0 0 {name=l8 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 40 100 0 0 {name=l9 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 40 320 0 0 {name=l10 sig_type=std_logic lab=q}
T {master} 380 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {master input, min size} 425 208 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 200 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 200 0 0 {name=l12 sig_type=std_logic lab=open_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 2 1 {name=M6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {master input, min size} 585 208 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 200 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 200 0 0 {name=l14 sig_type=std_logic lab=open}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 60 0 0 {name=M7
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {master, reset by pd, min size} 725 68 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 260 0 0 {name=M8
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {master, reset by pd, min size} 725 268 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 260 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 340 0 0 {name=M9
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {master, reset by pd, min size} 725 348 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 680 340 0 0 {name=l16 sig_type=std_logic lab=pd_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 60 0 0 {name=M10
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {master, reset by pd, min size} 845 68 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 60 0 0 {name=l17 sig_type=std_logic lab=pd_b}
T {slave} 940 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=M11
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {slave input, min size} 985 208 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 200 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 200 0 0 {name=l19 sig_type=std_logic lab=open}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 200 2 1 {name=M12
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {slave input, min size} 1145 208 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1140 200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l21 sig_type=std_logic lab=open_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 60 0 0 {name=M13
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {slave, reset by pd, min size} 1345 68 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 140 0 0 {name=M14
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {slave, reset by pd, min size} 1345 148 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1340 140 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 140 0 0 {name=l23 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 340 0 0 {name=M15
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {slave, reset by pd, min size} 1345 348 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 340 0 0 {name=M16
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {slave, reset by pd, min size} 1465 348 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 340 0 0 {name=l24 sig_type=std_logic lab=pd}
T {output} 1560 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 60 0 0 {name=M17
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {min size} 1625 68 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 340 0 0 {name=M18
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {min size} 1625 348 0 0 0.15 0.15 {}
C {devices/opin.sym} 1520 260 0 0 {name=p7 lab=q}
C {devices/opin.sym} 1700 200 0 0 {name=p8 lab=q_b}
T {master keeper} 640 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 460 2 0 {name=M19
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {master keeper, min size} 635 468 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 540 2 0 {name=M20
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {master keeper, min size} 635 548 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 700 540 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 540 0 1 {name=l26 sig_type=std_logic lab=open_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 660 2 0 {name=M21
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {master keeper, min size} 635 668 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 700 660 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 660 0 1 {name=l28 sig_type=std_logic lab=open}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 740 2 0 {name=M22
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {master keeper, min size} 635 748 0 0 0.15 0.15 {}
T {slave keeper} 1210 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 460 2 0 {name=M23
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {slave keeper, min size} 1205 468 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 540 2 0 {name=M24
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {slave keeper, min size} 1205 548 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1270 540 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1310 540 0 1 {name=l30 sig_type=std_logic lab=open}
C {sg13g2_pr/sg13_lv_pmos.sym} 1290 660 2 0 {name=M25
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {slave keeper, min size} 1205 668 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1270 660 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1310 660 0 1 {name=l32 sig_type=std_logic lab=open_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1290 740 2 0 {name=M26
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {slave keeper, min size} 1205 748 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 280 220 0 1 {name=l33 sig_type=std_logic lab=d}
C {devices/lab_wire.sym} 610 230 0 1 {name=l34 sig_type=std_logic lab=m}
C {devices/lab_wire.sym} 900 170 0 1 {name=l35 sig_type=std_logic lab=mb}
C {devices/lab_wire.sym} 1180 230 0 1 {name=l36 sig_type=std_logic lab=s}
C {devices/lab_wire.sym} 720 300 0 1 {name=l37 sig_type=std_logic lab=m_stack}
C {devices/lab_wire.sym} 1340 100 0 1 {name=l38 sig_type=std_logic lab=stack}
C {devices/lab_wire.sym} 700 700 0 0 {name=l39 sig_type=std_logic lab=m_top}
C {devices/lab_wire.sym} 700 500 0 0 {name=l40 sig_type=std_logic lab=m_bottom}
C {devices/lab_wire.sym} 1270 700 0 0 {name=l41 sig_type=std_logic lab=s_top}
C {devices/lab_wire.sym} 1270 500 0 0 {name=l42 sig_type=std_logic lab=s_bottom}
C {devices/iopin.sym} -80 0 0 1 {name=p9 lab=vdd}
C {devices/iopin.sym} -80 400 0 1 {name=p10 lab=vss}
