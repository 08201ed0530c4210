v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -280 -260 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -280 -220 0 0 {name=p2 lab=vout}
C {devices/ipin.sym} -280 -180 0 0 {name=p3 lab=p1}
C {devices/ipin.sym} -280 -140 0 0 {name=p4 lab=p2}
C {devices/iopin.sym} -280 -100 0 0 {name=p5 lab=vss}
T {stage 1} 340 -300 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=M2
l=0.45u
w=80.0u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=M1
l=0.45u
w=32.0u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 1 {name=M4
l=0.45u
w=80.0u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 1 {name=M3
l=0.45u
w=32.0u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 320 -70 320 -50 {lab=a1}
N 320 -50 320 -20 {lab=a1}
N 320 -20 320 70 {lab=a1}
N 480 -70 480 -50 {lab=b1}
N 480 -50 480 20 {lab=b1}
N 480 20 480 70 {lab=b1}
N 280 -100 260 -100 {lab=b1}
N 280 100 260 100 {lab=b1}
N 260 -100 260 20 {lab=b1}
N 260 20 260 100 {lab=b1}
N 520 -100 540 -100 {lab=a1}
N 520 100 540 100 {lab=a1}
N 540 -100 540 -20 {lab=a1}
N 540 -20 540 100 {lab=a1}
N 320 -20 540 -20 {lab=a1}
N 480 20 260 20 {lab=b1}
N 320 -130 320 -220 {lab=v1}
N 480 -130 480 -220 {lab=v1}
N 320 -100 360 -100 {lab=v1}
N 360 -100 360 -220 {lab=v1}
N 480 -100 440 -100 {lab=v1}
N 440 -100 440 -220 {lab=v1}
N 320 130 320 220 {lab=vin}
N 480 130 480 220 {lab=vin}
N 320 100 360 100 {lab=w1}
N 480 100 440 100 {lab=w1}
N 320 -50 140 -50 {lab=a1}
N 140 -50 40 -50 {lab=a1}
C {sg13g2_pr/cap_cmim.sym} 140 -20 0 0 {name=C1
model=cap_cmim
w=42.4e-6
l=42.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 40 -20 0 0 {name=C5
model=cparasitic
C=8f
spiceprefix=X}
C {devices/lab_pin.sym} 40 -50 0 0 {name=l1 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 40 10 0 0 {name=l2 sig_type=std_logic lab=vss}
N 140 10 140 60 {lab=p1}
C {devices/lab_pin.sym} 140 60 0 0 {name=l3 sig_type=std_logic lab=p1}
C {sg13g2_pr/cap_cpara.sym} 140 90 0 0 {name=C3
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 140 120 0 0 {name=l4 sig_type=std_logic lab=vss}
N 480 -50 660 -50 {lab=b1}
N 660 -50 760 -50 {lab=b1}
C {sg13g2_pr/cap_cmim.sym} 660 -20 0 0 {name=C2
model=cap_cmim
w=42.4e-6
l=42.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 760 -20 0 0 {name=C6
model=cparasitic
C=8f
spiceprefix=X}
C {devices/lab_pin.sym} 760 -50 0 1 {name=l5 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 760 10 0 1 {name=l6 sig_type=std_logic lab=vss}
N 660 10 660 60 {lab=p2}
C {devices/lab_pin.sym} 660 60 0 1 {name=l7 sig_type=std_logic lab=p2}
C {sg13g2_pr/cap_cpara.sym} 660 90 0 0 {name=C4
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 660 120 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 860 0 2 0 {name=CW11 model=cparasitic C=200f spiceprefix=X}
N 860 -30 860 -220 {lab=v1}
C {sg13g2_pr/cap_cpara.sym} 940 -190 0 0 {name=CW12 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 940 -160 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1020 -190 0 0 {name=C7
model=cparasitic
C=50f
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -160 0 1 {name=l10 sig_type=std_logic lab=vss}
N 240 -220 320 -220 {lab=v1}
N 320 -220 360 -220 {lab=v1}
N 360 -220 440 -220 {lab=v1}
N 440 -220 480 -220 {lab=v1}
N 480 -220 860 -220 {lab=v1}
N 860 -220 940 -220 {lab=v1}
N 940 -220 1020 -220 {lab=v1}
N 240 220 320 220 {lab=vin}
N 320 220 360 220 {lab=vin}
N 360 220 440 220 {lab=vin}
N 440 220 480 220 {lab=vin}
C {devices/lab_pin.sym} 240 -220 0 0 {name=l11 sig_type=std_logic lab=v1}
T {pmos 80/0.45, n-well on the stage output} 240 -175 0 0 0.2 0.2 {}
T {nmos 32/0.45, packet settles before the strobe} 240 240 0 0 0.2 0.2 {}
T {2.7 pF, drive-limited packet at slow_cold} -40 -110 0 0 0.2 0.2 {}
T {node to switches, 40 um, estimate} -40 -85 0 0 0.2 0.2 {}
T {metal5 plate to substrate, estimate} 20 150 0 0 0.2 0.2 {}
T {p-well to isolation,} 880 30 0 0 0.2 0.2 {}
T {20 x 14 um box, estimate} 880 50 0 0 0.2 0.2 {}
T {isolation, wire and n-well} 900 -125 0 0 0.2 0.2 {}
T {to substrate, estimate} 900 -105 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 240 220 0 0 {name=l12 sig_type=std_logic lab=vin}
T {stage 2} 1440 -300 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -100 0 0 {name=M6
l=0.45u
w=80.0u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=M5
l=0.45u
w=32.0u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -100 0 1 {name=M8
l=0.45u
w=80.0u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 1 {name=M7
l=0.45u
w=32.0u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1420 -70 1420 -50 {lab=a2}
N 1420 -50 1420 -20 {lab=a2}
N 1420 -20 1420 70 {lab=a2}
N 1580 -70 1580 -50 {lab=b2}
N 1580 -50 1580 20 {lab=b2}
N 1580 20 1580 70 {lab=b2}
N 1380 -100 1360 -100 {lab=b2}
N 1380 100 1360 100 {lab=b2}
N 1360 -100 1360 20 {lab=b2}
N 1360 20 1360 100 {lab=b2}
N 1620 -100 1640 -100 {lab=a2}
N 1620 100 1640 100 {lab=a2}
N 1640 -100 1640 -20 {lab=a2}
N 1640 -20 1640 100 {lab=a2}
N 1420 -20 1640 -20 {lab=a2}
N 1580 20 1360 20 {lab=b2}
N 1420 -130 1420 -220 {lab=v2}
N 1580 -130 1580 -220 {lab=v2}
N 1420 -100 1460 -100 {lab=v2}
N 1460 -100 1460 -220 {lab=v2}
N 1580 -100 1540 -100 {lab=v2}
N 1540 -100 1540 -220 {lab=v2}
N 1420 130 1420 220 {lab=v1}
N 1580 130 1580 220 {lab=v1}
N 1420 100 1460 100 {lab=w2}
N 1580 100 1540 100 {lab=w2}
N 1420 -50 1240 -50 {lab=a2}
N 1240 -50 1140 -50 {lab=a2}
C {sg13g2_pr/cap_cmim.sym} 1240 -20 0 0 {name=C8
model=cap_cmim
w=42.4e-6
l=42.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1140 -20 0 0 {name=C12
model=cparasitic
C=8f
spiceprefix=X}
C {devices/lab_pin.sym} 1140 -50 0 0 {name=l13 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1140 10 0 0 {name=l14 sig_type=std_logic lab=vss}
N 1240 10 1240 60 {lab=p2}
C {devices/lab_pin.sym} 1240 60 0 0 {name=l15 sig_type=std_logic lab=p2}
C {sg13g2_pr/cap_cpara.sym} 1240 90 0 0 {name=C10
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 1240 120 0 0 {name=l16 sig_type=std_logic lab=vss}
N 1580 -50 1760 -50 {lab=b2}
N 1760 -50 1860 -50 {lab=b2}
C {sg13g2_pr/cap_cmim.sym} 1760 -20 0 0 {name=C9
model=cap_cmim
w=42.4e-6
l=42.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1860 -20 0 0 {name=C13
model=cparasitic
C=8f
spiceprefix=X}
C {devices/lab_pin.sym} 1860 -50 0 1 {name=l17 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1860 10 0 1 {name=l18 sig_type=std_logic lab=vss}
N 1760 10 1760 60 {lab=p1}
C {devices/lab_pin.sym} 1760 60 0 1 {name=l19 sig_type=std_logic lab=p1}
C {sg13g2_pr/cap_cpara.sym} 1760 90 0 0 {name=C11
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 1760 120 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1960 0 2 0 {name=CW21 model=cparasitic C=200f spiceprefix=X}
N 1960 -30 1960 -220 {lab=v2}
C {sg13g2_pr/cap_cpara.sym} 2040 -190 0 0 {name=CW22 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 2040 -160 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2120 -190 0 0 {name=C14
model=cparasitic
C=50f
spiceprefix=X}
C {devices/lab_pin.sym} 2120 -160 0 1 {name=l22 sig_type=std_logic lab=vss}
N 1340 -220 1420 -220 {lab=v2}
N 1420 -220 1460 -220 {lab=v2}
N 1460 -220 1540 -220 {lab=v2}
N 1540 -220 1580 -220 {lab=v2}
N 1580 -220 1960 -220 {lab=v2}
N 1960 -220 2040 -220 {lab=v2}
N 2040 -220 2120 -220 {lab=v2}
N 1340 220 1420 220 {lab=v1}
N 1420 220 1460 220 {lab=v1}
N 1460 220 1540 220 {lab=v1}
N 1540 220 1580 220 {lab=v1}
C {devices/lab_pin.sym} 1340 -220 0 0 {name=l23 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 1340 220 0 0 {name=l24 sig_type=std_logic lab=v1}
T {stage 3} 2540 -300 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -100 0 0 {name=M10
l=0.45u
w=140.0u
ng=14
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 100 0 0 {name=M9
l=0.45u
w=32.0u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -100 0 1 {name=M12
l=0.45u
w=140.0u
ng=14
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 100 0 1 {name=M11
l=0.45u
w=32.0u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2520 -70 2520 -50 {lab=a3}
N 2520 -50 2520 -20 {lab=a3}
N 2520 -20 2520 70 {lab=a3}
N 2680 -70 2680 -50 {lab=b3}
N 2680 -50 2680 20 {lab=b3}
N 2680 20 2680 70 {lab=b3}
N 2480 -100 2460 -100 {lab=b3}
N 2480 100 2460 100 {lab=b3}
N 2460 -100 2460 20 {lab=b3}
N 2460 20 2460 100 {lab=b3}
N 2720 -100 2740 -100 {lab=a3}
N 2720 100 2740 100 {lab=a3}
N 2740 -100 2740 -20 {lab=a3}
N 2740 -20 2740 100 {lab=a3}
N 2520 -20 2740 -20 {lab=a3}
N 2680 20 2460 20 {lab=b3}
N 2520 -130 2520 -220 {lab=vout}
N 2680 -130 2680 -220 {lab=vout}
N 2520 -100 2560 -100 {lab=vout}
N 2560 -100 2560 -220 {lab=vout}
N 2680 -100 2640 -100 {lab=vout}
N 2640 -100 2640 -220 {lab=vout}
N 2520 130 2520 220 {lab=v2}
N 2680 130 2680 220 {lab=v2}
N 2520 100 2560 100 {lab=w3}
N 2680 100 2640 100 {lab=w3}
N 2520 -50 2340 -50 {lab=a3}
N 2340 -50 2240 -50 {lab=a3}
C {sg13g2_pr/cap_cmim.sym} 2340 -20 0 0 {name=C15
model=cap_cmim
w=42.4e-6
l=42.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2240 -20 0 0 {name=C19
model=cparasitic
C=8f
spiceprefix=X}
C {devices/lab_pin.sym} 2240 -50 0 0 {name=l25 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 2240 10 0 0 {name=l26 sig_type=std_logic lab=vss}
N 2340 10 2340 60 {lab=p1}
C {devices/lab_pin.sym} 2340 60 0 0 {name=l27 sig_type=std_logic lab=p1}
C {sg13g2_pr/cap_cpara.sym} 2340 90 0 0 {name=C17
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 2340 120 0 0 {name=l28 sig_type=std_logic lab=vss}
N 2680 -50 2860 -50 {lab=b3}
N 2860 -50 2960 -50 {lab=b3}
C {sg13g2_pr/cap_cmim.sym} 2860 -20 0 0 {name=C16
model=cap_cmim
w=42.4e-6
l=42.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2960 -20 0 0 {name=C20
model=cparasitic
C=8f
spiceprefix=X}
C {devices/lab_pin.sym} 2960 -50 0 1 {name=l29 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2960 10 0 1 {name=l30 sig_type=std_logic lab=vss}
N 2860 10 2860 60 {lab=p2}
C {devices/lab_pin.sym} 2860 60 0 1 {name=l31 sig_type=std_logic lab=p2}
C {sg13g2_pr/cap_cpara.sym} 2860 90 0 0 {name=C18
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 2860 120 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3060 0 2 0 {name=CW31 model=cparasitic C=200f spiceprefix=X}
N 3060 -30 3060 -220 {lab=vout}
C {sg13g2_pr/cap_cpara.sym} 3140 -190 0 0 {name=CW32 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 3140 -160 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3220 -190 0 0 {name=C21
model=cparasitic
C=50f
spiceprefix=X}
C {devices/lab_pin.sym} 3220 -160 0 1 {name=l34 sig_type=std_logic lab=vss}
N 2440 -220 2520 -220 {lab=vout}
N 2520 -220 2560 -220 {lab=vout}
N 2560 -220 2640 -220 {lab=vout}
N 2640 -220 2680 -220 {lab=vout}
N 2680 -220 3060 -220 {lab=vout}
N 3060 -220 3140 -220 {lab=vout}
N 3140 -220 3220 -220 {lab=vout}
N 2440 220 2520 220 {lab=v2}
N 2520 220 2560 220 {lab=v2}
N 2560 220 2640 220 {lab=v2}
N 2640 220 2680 220 {lab=v2}
C {devices/lab_pin.sym} 2440 -220 0 0 {name=l35 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 2440 220 0 0 {name=l36 sig_type=std_logic lab=v2}
N 360 100 400 100 {lab=w1}
N 400 100 440 100 {lab=w1}
N 400 100 400 140 {lab=w1}
C {devices/lab_pin.sym} 400 140 0 0 {name=lw10 sig_type=std_logic lab=w1}
N 860 30 860 60 {lab=w1}
C {devices/lab_pin.sym} 860 60 0 1 {name=lw11 sig_type=std_logic lab=w1}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 380 0 0 {name=M13
l=0.45u
w=2.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 380 0 1 {name=M14
l=0.45u
w=2.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 240 330 320 330 {lab=w1}
N 320 330 340 330 {lab=w1}
N 340 330 460 330 {lab=w1}
N 460 330 480 330 {lab=w1}
N 320 330 320 350 {lab=w1}
N 480 330 480 350 {lab=w1}
N 320 380 340 380 {lab=w1}
N 340 380 340 330 {lab=w1}
N 480 380 460 380 {lab=w1}
N 460 380 460 330 {lab=w1}
C {devices/lab_pin.sym} 240 330 0 0 {name=lw12 sig_type=std_logic lab=w1}
N 280 380 240 380 {lab=b1}
C {devices/lab_pin.sym} 240 380 0 0 {name=lw13 sig_type=std_logic lab=b1}
N 520 380 560 380 {lab=a1}
C {devices/lab_pin.sym} 560 380 0 1 {name=lw14 sig_type=std_logic lab=a1}
N 320 410 320 440 {lab=a1}
C {devices/lab_pin.sym} 320 440 0 0 {name=lw15 sig_type=std_logic lab=a1}
N 480 410 480 440 {lab=b1}
C {devices/lab_pin.sym} 480 440 0 1 {name=lw16 sig_type=std_logic lab=b1}
T {nmos 2/0.45, well charge only} 580 420 0 0 0.2 0.2 {}
N 1460 100 1500 100 {lab=w2}
N 1500 100 1540 100 {lab=w2}
N 1500 100 1500 140 {lab=w2}
C {devices/lab_pin.sym} 1500 140 0 0 {name=lw20 sig_type=std_logic lab=w2}
N 1960 30 1960 60 {lab=w2}
C {devices/lab_pin.sym} 1960 60 0 1 {name=lw21 sig_type=std_logic lab=w2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 380 0 0 {name=M15
l=0.45u
w=2.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 380 0 1 {name=M16
l=0.45u
w=2.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1340 330 1420 330 {lab=w2}
N 1420 330 1440 330 {lab=w2}
N 1440 330 1560 330 {lab=w2}
N 1560 330 1580 330 {lab=w2}
N 1420 330 1420 350 {lab=w2}
N 1580 330 1580 350 {lab=w2}
N 1420 380 1440 380 {lab=w2}
N 1440 380 1440 330 {lab=w2}
N 1580 380 1560 380 {lab=w2}
N 1560 380 1560 330 {lab=w2}
C {devices/lab_pin.sym} 1340 330 0 0 {name=lw22 sig_type=std_logic lab=w2}
N 1380 380 1340 380 {lab=b2}
C {devices/lab_pin.sym} 1340 380 0 0 {name=lw23 sig_type=std_logic lab=b2}
N 1620 380 1660 380 {lab=a2}
C {devices/lab_pin.sym} 1660 380 0 1 {name=lw24 sig_type=std_logic lab=a2}
N 1420 410 1420 440 {lab=a2}
C {devices/lab_pin.sym} 1420 440 0 0 {name=lw25 sig_type=std_logic lab=a2}
N 1580 410 1580 440 {lab=b2}
C {devices/lab_pin.sym} 1580 440 0 1 {name=lw26 sig_type=std_logic lab=b2}
T {nmos 2/0.45, well charge only} 1680 420 0 0 0.2 0.2 {}
N 2560 100 2600 100 {lab=w3}
N 2600 100 2640 100 {lab=w3}
N 2600 100 2600 140 {lab=w3}
C {devices/lab_pin.sym} 2600 140 0 0 {name=lw30 sig_type=std_logic lab=w3}
N 3060 30 3060 60 {lab=w3}
C {devices/lab_pin.sym} 3060 60 0 1 {name=lw31 sig_type=std_logic lab=w3}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 380 0 0 {name=M17
l=0.45u
w=2.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 380 0 1 {name=M18
l=0.45u
w=2.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2440 330 2520 330 {lab=w3}
N 2520 330 2540 330 {lab=w3}
N 2540 330 2660 330 {lab=w3}
N 2660 330 2680 330 {lab=w3}
N 2520 330 2520 350 {lab=w3}
N 2680 330 2680 350 {lab=w3}
N 2520 380 2540 380 {lab=w3}
N 2540 380 2540 330 {lab=w3}
N 2680 380 2660 380 {lab=w3}
N 2660 380 2660 330 {lab=w3}
C {devices/lab_pin.sym} 2440 330 0 0 {name=lw32 sig_type=std_logic lab=w3}
N 2480 380 2440 380 {lab=b3}
C {devices/lab_pin.sym} 2440 380 0 0 {name=lw33 sig_type=std_logic lab=b3}
N 2720 380 2760 380 {lab=a3}
C {devices/lab_pin.sym} 2760 380 0 1 {name=lw34 sig_type=std_logic lab=a3}
N 2520 410 2520 440 {lab=a3}
C {devices/lab_pin.sym} 2520 440 0 0 {name=lw35 sig_type=std_logic lab=a3}
N 2680 410 2680 440 {lab=b3}
C {devices/lab_pin.sym} 2680 440 0 1 {name=lw36 sig_type=std_logic lab=b3}
T {nmos 2/0.45, well charge only} 2780 420 0 0 0.2 0.2 {}
T {body control: the p-well is switched to the lower flying node, so the} 240 480 0 0 0.2 0.2 {}
T {nmos drain that passes the packet is never forward biased against it} 240 500 0 0 0.2 0.2 {}
T {pmos 140/0.45, widened because its drop into the held} 2440 -175 0 0 0.2 0.2 {}
T {output sits on the n-well junction} 2440 -160 0 0 0.2 0.2 {}
