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
N 120 90 120 120 {lab=bias_p}
N 120 120 120 200 {lab=bias_p}
N 120 200 120 310 {lab=bias_p}
N 120 0 120 30 {lab=vdd}
N 120 370 120 400 {lab=vss}
N 80 60 80 120 {lab=bias_p}
N 80 120 120 120 {lab=bias_p}
N 280 60 300 60 {lab=vdd}
N 300 30 300 60 {lab=vdd}
N 280 30 300 30 {lab=vdd}
N 280 340 300 340 {lab=vss}
N 300 340 300 370 {lab=vss}
N 280 370 300 370 {lab=vss}
N 280 90 280 200 {lab=bias_n}
N 280 200 280 280 {lab=bias_n}
N 280 280 280 310 {lab=bias_n}
N 280 0 280 30 {lab=vdd}
N 280 370 280 400 {lab=vss}
N 240 280 240 340 {lab=bias_n}
N 240 280 280 280 {lab=bias_n}
N 480 60 500 60 {lab=vdd}
N 500 30 500 60 {lab=vdd}
N 480 30 500 30 {lab=vdd}
N 480 340 500 340 {lab=vss}
N 500 340 500 370 {lab=vss}
N 480 370 500 370 {lab=vss}
N 480 90 480 100 {lab=delay1_top}
N 480 100 480 110 {lab=delay1_top}
N 480 170 480 200 {lab=delay1}
N 480 200 480 230 {lab=delay1}
N 480 290 480 300 {lab=delay1_bottom}
N 480 300 480 310 {lab=delay1_bottom}
N 480 0 480 30 {lab=vdd}
N 480 370 480 400 {lab=vss}
N 440 140 440 200 {lab=ck}
N 440 200 440 260 {lab=ck}
N 340 200 440 200 {lab=ck}
N 660 60 680 60 {lab=vdd}
N 680 30 680 60 {lab=vdd}
N 660 30 680 30 {lab=vdd}
N 660 340 680 340 {lab=vss}
N 680 340 680 370 {lab=vss}
N 660 370 680 370 {lab=vss}
N 660 90 660 100 {lab=delay2_top}
N 660 100 660 110 {lab=delay2_top}
N 660 170 660 200 {lab=delay2}
N 660 200 660 230 {lab=delay2}
N 660 290 660 300 {lab=delay2_bottom}
N 660 300 660 310 {lab=delay2_bottom}
N 660 0 660 30 {lab=vdd}
N 660 370 660 400 {lab=vss}
N 620 140 620 200 {lab=delay1}
N 620 200 620 260 {lab=delay1}
N 480 200 510 200 {lab=delay1}
N 510 200 620 200 {lab=delay1}
N 840 60 860 60 {lab=vdd}
N 860 30 860 60 {lab=vdd}
N 840 30 860 30 {lab=vdd}
N 840 340 860 340 {lab=vss}
N 860 340 860 370 {lab=vss}
N 840 370 860 370 {lab=vss}
N 840 90 840 100 {lab=delay3_top}
N 840 100 840 110 {lab=delay3_top}
N 840 170 840 200 {lab=delay3}
N 840 200 840 230 {lab=delay3}
N 840 290 840 300 {lab=delay3_bottom}
N 840 300 840 310 {lab=delay3_bottom}
N 840 0 840 30 {lab=vdd}
N 840 370 840 400 {lab=vss}
N 800 140 800 200 {lab=delay2}
N 800 200 800 260 {lab=delay2}
N 660 200 690 200 {lab=delay2}
N 690 200 800 200 {lab=delay2}
N 1020 60 1040 60 {lab=vdd}
N 1040 30 1040 60 {lab=vdd}
N 1020 30 1040 30 {lab=vdd}
N 1020 340 1040 340 {lab=vss}
N 1040 340 1040 370 {lab=vss}
N 1020 370 1040 370 {lab=vss}
N 1020 90 1020 100 {lab=delay4_top}
N 1020 100 1020 110 {lab=delay4_top}
N 1020 170 1020 200 {lab=delay4}
N 1020 200 1020 230 {lab=delay4}
N 1020 290 1020 300 {lab=delay4_bottom}
N 1020 300 1020 310 {lab=delay4_bottom}
N 1020 0 1020 30 {lab=vdd}
N 1020 370 1020 400 {lab=vss}
N 980 140 980 200 {lab=delay3}
N 980 200 980 260 {lab=delay3}
N 840 200 870 200 {lab=delay3}
N 870 200 980 200 {lab=delay3}
N 80 45 80 60 {lab=bias_p}
N 240 45 240 60 {lab=bias_p}
N 440 45 440 60 {lab=bias_p}
N 620 45 620 60 {lab=bias_p}
N 800 45 800 60 {lab=bias_p}
N 980 45 980 60 {lab=bias_p}
N 80 45 240 45 {lab=bias_p}
N 240 45 440 45 {lab=bias_p}
N 440 45 620 45 {lab=bias_p}
N 620 45 800 45 {lab=bias_p}
N 800 45 980 45 {lab=bias_p}
N 240 340 240 355 {lab=bias_n}
N 440 340 440 355 {lab=bias_n}
N 620 340 620 355 {lab=bias_n}
N 800 340 800 355 {lab=bias_n}
N 980 340 980 355 {lab=bias_n}
N 240 355 440 355 {lab=bias_n}
N 440 355 620 355 {lab=bias_n}
N 620 355 800 355 {lab=bias_n}
N 800 355 980 355 {lab=bias_n}
N 1260 60 1280 60 {lab=vdd}
N 1280 30 1280 60 {lab=vdd}
N 1260 30 1280 30 {lab=vdd}
N 1260 340 1280 340 {lab=vss}
N 1280 340 1280 370 {lab=vss}
N 1260 370 1280 370 {lab=vss}
N 1260 90 1260 100 {lab=late_stack}
N 1260 100 1260 110 {lab=late_stack}
N 1260 170 1260 200 {lab=late}
N 1260 200 1260 310 {lab=late}
N 1260 0 1260 30 {lab=vdd}
N 1260 370 1260 400 {lab=vss}
N 1380 340 1400 340 {lab=vss}
N 1400 340 1400 370 {lab=vss}
N 1380 370 1400 370 {lab=vss}
N 1380 370 1380 400 {lab=vss}
N 1180 60 1220 60 {lab=delay4}
N 1180 60 1180 200 {lab=delay4}
N 1180 200 1180 340 {lab=delay4}
N 1180 340 1220 340 {lab=delay4}
N 1020 200 1050 200 {lab=delay4}
N 1050 200 1180 200 {lab=delay4}
N 1260 200 1380 200 {lab=late}
N 1380 200 1380 310 {lab=late}
N 1540 60 1560 60 {lab=vdd}
N 1560 30 1560 60 {lab=vdd}
N 1540 30 1560 30 {lab=vdd}
N 1540 340 1560 340 {lab=vss}
N 1560 340 1560 370 {lab=vss}
N 1540 370 1560 370 {lab=vss}
N 1540 90 1540 200 {lab=late_b}
N 1540 200 1540 310 {lab=late_b}
N 1540 0 1540 30 {lab=vdd}
N 1540 370 1540 400 {lab=vss}
N 1500 60 1500 200 {lab=late}
N 1500 200 1500 340 {lab=late}
N 1380 200 1440 200 {lab=late}
N 1440 200 1500 200 {lab=late}
N 1540 200 1600 200 {lab=late_b}
N 1740 60 1760 60 {lab=vdd}
N 1760 30 1760 60 {lab=vdd}
N 1740 30 1760 30 {lab=vdd}
N 1740 340 1760 340 {lab=vss}
N 1760 340 1760 370 {lab=vss}
N 1740 370 1760 370 {lab=vss}
N 1740 90 1740 100 {lab=strobe_pa}
N 1740 100 1740 110 {lab=strobe_pa}
N 1740 170 1740 200 {lab=strobe}
N 1740 200 1740 230 {lab=strobe}
N 1740 290 1740 300 {lab=strobe_na}
N 1740 300 1740 310 {lab=strobe_na}
N 1740 0 1740 30 {lab=vdd}
N 1740 370 1740 400 {lab=vss}
N 1920 60 1940 60 {lab=vdd}
N 1940 30 1940 60 {lab=vdd}
N 1920 30 1940 30 {lab=vdd}
N 1920 340 1940 340 {lab=vss}
N 1940 340 1940 370 {lab=vss}
N 1920 370 1940 370 {lab=vss}
N 1920 90 1920 100 {lab=strobe_pb}
N 1920 100 1920 110 {lab=strobe_pb}
N 1920 170 1920 200 {lab=strobe}
N 1920 200 1920 230 {lab=strobe}
N 1920 290 1920 300 {lab=strobe_nb}
N 1920 300 1920 310 {lab=strobe_nb}
N 1920 0 1920 30 {lab=vdd}
N 1920 370 1920 400 {lab=vss}
N 1740 200 1920 200 {lab=strobe}
N 1920 200 2080 200 {lab=strobe}
N 2080 200 2080 270 {lab=strobe}
N 2080 330 2080 400 {lab=vss}
N 2080 200 2160 200 {lab=strobe}
N -60 0 120 0 {lab=vdd}
N 120 0 280 0 {lab=vdd}
N 280 0 480 0 {lab=vdd}
N 480 0 660 0 {lab=vdd}
N 660 0 840 0 {lab=vdd}
N 840 0 1020 0 {lab=vdd}
N 1020 0 1260 0 {lab=vdd}
N 1260 0 1540 0 {lab=vdd}
N 1540 0 1740 0 {lab=vdd}
N 1740 0 1920 0 {lab=vdd}
N 1920 0 2120 0 {lab=vdd}
N -60 400 120 400 {lab=vss}
N 120 400 280 400 {lab=vss}
N 280 400 480 400 {lab=vss}
N 480 400 660 400 {lab=vss}
N 660 400 840 400 {lab=vss}
N 840 400 1020 400 {lab=vss}
N 1020 400 1260 400 {lab=vss}
N 1260 400 1380 400 {lab=vss}
N 1380 400 1540 400 {lab=vss}
N 1540 400 1740 400 {lab=vss}
N 1740 400 1920 400 {lab=vss}
N 1920 400 2080 400 {lab=vss}
N 2080 400 2120 400 {lab=vss}
C {devices/ipin.sym} -60 -150 0 0 {name=p1 lab=pd}
C {devices/ipin.sym} -60 -120 0 0 {name=p2 lab=pd_b}
C {devices/ipin.sym} -60 -90 0 0 {name=p3 lab=ck_b}
T {bias} 40 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 60 0 0 {name=M1
l=1u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {diode, sets the pmos starve current} 125 68 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 340 0 0 {name=M2
l=115u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {reference, long gate keeps the delay flat over corners. 115u: strobe 13 ns after the edge at slow_cold, once the packet has landed, and under 18 ns hot, so a decision still beats the next edge} 125 348 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 80 340 0 0 {name=l1 sig_type=std_logic lab=pd_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 60 0 0 {name=M3
l=1u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {mirror, equal to the reference} 285 68 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 340 0 0 {name=M4
l=1u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {diode, sets the nmos starve current} 285 348 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 120 200 0 1 {name=l2 sig_type=std_logic lab=bias_p}
C {devices/lab_wire.sym} 280 200 0 1 {name=l3 sig_type=std_logic lab=bias_n}
T {starved delay} 400 -60 0 0 0.3 0.3 {}
C {devices/ipin.sym} 340 200 0 0 {name=p4 lab=ck}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 60 0 0 {name=M5
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {starve, two thirds of the reference} 485 68 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 140 0 0 {name=M6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {min size} 485 148 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 140 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 260 0 0 {name=M7
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {min size} 485 268 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 260 0 1 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 340 0 0 {name=M8
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {starve, two thirds of the reference} 485 348 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 480 100 0 0 {name=l6 sig_type=std_logic lab=delay1_top}
C {devices/lab_wire.sym} 480 300 0 0 {name=l7 sig_type=std_logic lab=delay1_bottom}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 60 0 0 {name=M9
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {starve, two thirds of the reference} 665 68 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 140 0 0 {name=M10
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {min size} 665 148 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 140 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=M11
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {min size} 665 268 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 260 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 340 0 0 {name=M12
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {starve, two thirds of the reference} 665 348 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 510 200 0 1 {name=l10 sig_type=std_logic lab=delay1}
C {devices/lab_wire.sym} 660 100 0 0 {name=l11 sig_type=std_logic lab=delay2_top}
C {devices/lab_wire.sym} 660 300 0 0 {name=l12 sig_type=std_logic lab=delay2_bottom}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 60 0 0 {name=M13
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {starve, two thirds of the reference} 845 68 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 140 0 0 {name=M14
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {min size} 845 148 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 840 140 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 260 0 0 {name=M15
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {min size} 845 268 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 840 260 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 340 0 0 {name=M16
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {starve, two thirds of the reference} 845 348 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 690 200 0 1 {name=l15 sig_type=std_logic lab=delay2}
C {devices/lab_wire.sym} 840 100 0 0 {name=l16 sig_type=std_logic lab=delay3_top}
C {devices/lab_wire.sym} 840 300 0 0 {name=l17 sig_type=std_logic lab=delay3_bottom}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 60 0 0 {name=M17
l=1u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {starve, last stage four times faster} 1025 68 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 140 0 0 {name=M18
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {min size} 1025 148 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 140 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 260 0 0 {name=M19
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {min size} 1025 268 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 260 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 340 0 0 {name=M20
l=1u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {starve, last stage four times faster} 1025 348 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 870 200 0 1 {name=l20 sig_type=std_logic lab=delay3}
C {devices/lab_wire.sym} 1020 100 0 0 {name=l21 sig_type=std_logic lab=delay4_top}
C {devices/lab_wire.sym} 1020 300 0 0 {name=l22 sig_type=std_logic lab=delay4_bottom}
T {late} 1140 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 60 0 0 {name=M21
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {min size} 1265 68 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 140 0 0 {name=M22
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {min size} 1265 148 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1260 140 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 140 0 0 {name=l24 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 340 0 0 {name=M23
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {min size} 1265 348 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 340 0 0 {name=M24
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {min size} 1385 348 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1340 340 0 0 {name=l25 sig_type=std_logic lab=pd}
C {devices/lab_wire.sym} 1050 200 0 1 {name=l26 sig_type=std_logic lab=delay4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 60 0 0 {name=M25
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {min size} 1545 68 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 340 0 0 {name=M26
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {min size} 1545 348 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 1440 200 0 1 {name=l27 sig_type=std_logic lab=late}
C {devices/lab_wire.sym} 1600 200 0 1 {name=l28 sig_type=std_logic lab=late_b}
C {devices/lab_wire.sym} 1260 100 0 1 {name=l29 sig_type=std_logic lab=late_stack}
T {strobe} 1680 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 60 0 0 {name=M27
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {drives the comparator clock} 1745 68 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 60 0 0 {name=l30 sig_type=std_logic lab=ck}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 140 0 0 {name=M28
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {drives the comparator clock} 1745 148 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1740 140 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 140 0 0 {name=l32 sig_type=std_logic lab=late_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 260 0 0 {name=M29
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {drives the comparator clock} 1745 268 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1740 260 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 260 0 0 {name=l34 sig_type=std_logic lab=ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 340 0 0 {name=M30
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {drives the comparator clock} 1745 348 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 340 0 0 {name=l35 sig_type=std_logic lab=late}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 60 0 0 {name=M31
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {drives the comparator clock} 1925 68 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1880 60 0 0 {name=l36 sig_type=std_logic lab=ck_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 140 0 0 {name=M32
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {drives the comparator clock} 1925 148 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1920 140 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 140 0 0 {name=l38 sig_type=std_logic lab=late}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 260 0 0 {name=M33
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {drives the comparator clock} 1925 268 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1920 260 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 260 0 0 {name=l40 sig_type=std_logic lab=ck_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 340 0 0 {name=M34
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {drives the comparator clock} 1925 348 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1880 340 0 0 {name=l41 sig_type=std_logic lab=late_b}
C {devices/lab_wire.sym} 1740 100 0 0 {name=l42 sig_type=std_logic lab=strobe_pa}
C {devices/lab_wire.sym} 1740 300 0 0 {name=l43 sig_type=std_logic lab=strobe_na}
C {devices/lab_wire.sym} 1920 100 0 0 {name=l44 sig_type=std_logic lab=strobe_pb}
C {devices/lab_wire.sym} 1920 300 0 0 {name=l45 sig_type=std_logic lab=strobe_nb}
C {sg13g2_pr/cap_cpara.sym} 2080 300 0 0 {name=C1
model=cparasitic
C=5f
spiceprefix=X}
T {strobe wire to comparator, estimate} 2095 320 0 0 0.15 0.15 {}
C {devices/opin.sym} 2160 200 0 0 {name=p5 lab=strobe}
C {devices/iopin.sym} -60 0 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -60 400 0 1 {name=p7 lab=vss}
