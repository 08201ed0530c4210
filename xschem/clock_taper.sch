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
N 120 90 120 200 {lab=drive1}
N 120 200 120 310 {lab=drive1}
N 120 0 120 30 {lab=vdd}
N 120 370 120 400 {lab=vss}
N 80 60 80 200 {lab=in}
N 80 200 80 340 {lab=in}
N 0 200 80 200 {lab=in}
N 320 60 340 60 {lab=vdd}
N 340 30 340 60 {lab=vdd}
N 320 30 340 30 {lab=vdd}
N 320 340 340 340 {lab=vss}
N 340 340 340 370 {lab=vss}
N 320 370 340 370 {lab=vss}
N 320 90 320 200 {lab=drive2}
N 320 200 320 310 {lab=drive2}
N 320 0 320 30 {lab=vdd}
N 320 370 320 400 {lab=vss}
N 280 60 280 200 {lab=drive1}
N 280 200 280 340 {lab=drive1}
N 120 200 150 200 {lab=drive1}
N 150 200 280 200 {lab=drive1}
N 520 60 540 60 {lab=vdd}
N 540 30 540 60 {lab=vdd}
N 520 30 540 30 {lab=vdd}
N 520 340 540 340 {lab=vss}
N 540 340 540 370 {lab=vss}
N 520 370 540 370 {lab=vss}
N 520 90 520 200 {lab=drive3}
N 520 200 520 310 {lab=drive3}
N 520 0 520 30 {lab=vdd}
N 520 370 520 400 {lab=vss}
N 480 60 480 200 {lab=drive2}
N 480 200 480 340 {lab=drive2}
N 320 200 350 200 {lab=drive2}
N 350 200 480 200 {lab=drive2}
N 720 60 740 60 {lab=vdd}
N 740 30 740 60 {lab=vdd}
N 720 30 740 30 {lab=vdd}
N 720 340 740 340 {lab=vss}
N 740 340 740 370 {lab=vss}
N 720 370 740 370 {lab=vss}
N 720 90 720 200 {lab=out}
N 720 200 720 310 {lab=out}
N 720 0 720 30 {lab=vdd}
N 720 370 720 400 {lab=vss}
N 680 60 680 200 {lab=drive3}
N 680 200 680 340 {lab=drive3}
N 520 200 550 200 {lab=drive3}
N 550 200 680 200 {lab=drive3}
N 720 200 920 200 {lab=out}
N 920 200 920 270 {lab=out}
N 920 330 920 400 {lab=vss}
N 920 200 1000 200 {lab=out}
N -40 0 120 0 {lab=vdd}
N 120 0 320 0 {lab=vdd}
N 320 0 520 0 {lab=vdd}
N 520 0 720 0 {lab=vdd}
N 720 0 960 0 {lab=vdd}
N -40 400 120 400 {lab=vss}
N 120 400 320 400 {lab=vss}
N 320 400 520 400 {lab=vss}
N 520 400 720 400 {lab=vss}
N 720 400 920 400 {lab=vss}
N 920 400 960 400 {lab=vss}
C {devices/ipin.sym} 0 200 0 0 {name=p1 lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 60 0 0 {name=M1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {taper 2 to 2.5} 125 68 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 340 0 0 {name=M2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {taper 2 to 2.5} 125 348 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 60 0 0 {name=M3
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {taper 2 to 2.5} 325 68 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 340 0 0 {name=M4
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {taper 2 to 2.5} 325 348 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 150 200 0 1 {name=l1 sig_type=std_logic lab=drive1}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 60 0 0 {name=M5
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {weak on purpose, ramps the falling phase edge} 525 68 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 340 0 0 {name=M6
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {weak, slows the phase rise for the last stage n-well} 525 348 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 350 200 0 1 {name=l2 sig_type=std_logic lab=drive2}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 60 0 0 {name=M7
l=0.13u
w=12.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {weak on purpose, 3 ns rise limits well forward bias} 725 68 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 340 0 0 {name=M8
l=0.13u
w=6.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {weak on purpose, 3 ns rise limits well forward bias} 725 348 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 550 200 0 1 {name=l3 sig_type=std_logic lab=drive3}
C {sg13g2_pr/cap_cpara.sym} 920 300 0 0 {name=C1
model=cparasitic
C=40f
spiceprefix=X}
T {phase wire to three plates, estimate} 935 320 0 0 0.15 0.15 {}
C {devices/opin.sym} 1000 200 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -40 0 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -40 400 0 1 {name=p4 lab=vss}
