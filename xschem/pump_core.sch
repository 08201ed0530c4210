v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vout}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=p1}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=p2}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=vss}
T {stage 1} -60 -340 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -260 0 0 {name=M1
l=0.45u
w=16.0u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l1 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l2 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l4 sig_type=std_logic lab=vin}
T {16/0.45, packet settles before strobe} -60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -260 0 0 {name=M2
l=0.45u
w=40.0u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -290 0 1 {name=l5 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 180 -260 0 0 {name=l6 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l7 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l8 sig_type=std_logic lab=v1}
T {40/0.45, weak hv pmos, limits drain-well forward} 140 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -260 0 0 {name=M3
l=0.45u
w=16.0u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l9 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l10 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l11 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l12 sig_type=std_logic lab=vin}
T {matches path a} 340 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -260 0 0 {name=M4
l=0.45u
w=40.0u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -290 0 1 {name=l13 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 580 -260 0 0 {name=l14 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l15 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 620 -260 0 1 {name=l16 sig_type=std_logic lab=v1}
T {matches path a} 540 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 -260 0 0 {name=CW11 model=cparasitic C=200f spiceprefix=X}
C {devices/lab_pin.sym} 800 -290 0 1 {name=lw11 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 800 -230 0 1 {name=lw12 sig_type=std_logic lab=v1}
T {p-well to isolation, 20 x 14 um box, estimate} 740 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -260 0 0 {name=CW12 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 900 -290 0 1 {name=lw13 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 900 -230 0 1 {name=lw14 sig_type=std_logic lab=vss}
T {isolation to substrate, estimate} 840 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -260 0 0 {name=C1
model=cap_cmim
w=42.4e-6
l=42.4e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000 -290 0 1 {name=l20 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1000 -230 0 1 {name=l21 sig_type=std_logic lab=p1}
T {2.7 pF, drive-limited packet at slow_cold} 940 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -260 0 0 {name=C2
model=cap_cmim
w=42.4e-6
l=42.4e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200 -290 0 1 {name=l22 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1200 -230 0 1 {name=l23 sig_type=std_logic lab=p2}
T {2.7 pF, matches path a} 1140 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 -260 0 0 {name=C3
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 1400 -290 0 1 {name=l24 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1400 -230 0 1 {name=l25 sig_type=std_logic lab=vss}
T {metal5 plate to substrate, 1800 um2, estimate} 1340 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1570 -260 0 0 {name=C4
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 1570 -290 0 1 {name=l26 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1570 -230 0 1 {name=l27 sig_type=std_logic lab=vss}
T {metal5 plate to substrate, estimate} 1510 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1740 -260 0 0 {name=C5
model=cparasitic
C=8f
spiceprefix=X}
C {devices/lab_pin.sym} 1740 -290 0 1 {name=l28 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1740 -230 0 1 {name=l29 sig_type=std_logic lab=vss}
T {plate to switches, 40 um, estimate} 1680 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1910 -260 0 0 {name=C6
model=cparasitic
C=8f
spiceprefix=X}
C {devices/lab_pin.sym} 1910 -290 0 1 {name=l30 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1910 -230 0 1 {name=l31 sig_type=std_logic lab=vss}
T {plate to switches, 40 um, estimate} 1850 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2080 -260 0 0 {name=C7
model=cparasitic
C=50f
spiceprefix=X}
C {devices/lab_pin.sym} 2080 -290 0 1 {name=l32 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 2080 -230 0 1 {name=l33 sig_type=std_logic lab=vss}
T {wire and pmos n-well to substrate, estimate} 2020 -210 0 0 0.2 0.2 {}
T {stage 2} -60 20 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M5
l=0.45u
w=16.0u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 1 {name=l34 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} -20 100 0 0 {name=l35 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 20 130 0 1 {name=l36 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 20 100 0 1 {name=l37 sig_type=std_logic lab=v1}
T {16/0.45, packet settles before strobe} -60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=M6
l=0.45u
w=40.0u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 70 0 1 {name=l38 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 180 100 0 0 {name=l39 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 220 130 0 1 {name=l40 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 220 100 0 1 {name=l41 sig_type=std_logic lab=v2}
T {40/0.45, weak hv pmos, limits drain-well forward} 140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M7
l=0.45u
w=16.0u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 70 0 1 {name=l42 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 380 100 0 0 {name=l43 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 420 130 0 1 {name=l44 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 420 100 0 1 {name=l45 sig_type=std_logic lab=v1}
T {matches path a} 340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=M8
l=0.45u
w=40.0u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 70 0 1 {name=l46 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 580 100 0 0 {name=l47 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 620 130 0 1 {name=l48 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 620 100 0 1 {name=l49 sig_type=std_logic lab=v2}
T {matches path a} 540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 100 0 0 {name=CW21 model=cparasitic C=200f spiceprefix=X}
C {devices/lab_pin.sym} 800 70 0 1 {name=lw21 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 800 130 0 1 {name=lw22 sig_type=std_logic lab=v2}
T {p-well to isolation, 20 x 14 um box, estimate} 740 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 100 0 0 {name=CW22 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 900 70 0 1 {name=lw23 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 900 130 0 1 {name=lw24 sig_type=std_logic lab=vss}
T {isolation to substrate, estimate} 840 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=C8
model=cap_cmim
w=42.4e-6
l=42.4e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 1 {name=l53 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l54 sig_type=std_logic lab=p2}
T {2.7 pF, drive-limited packet at slow_cold} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 100 0 0 {name=C9
model=cap_cmim
w=42.4e-6
l=42.4e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200 70 0 1 {name=l55 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1200 130 0 1 {name=l56 sig_type=std_logic lab=p1}
T {2.7 pF, matches path a} 1140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 100 0 0 {name=C10
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 1400 70 0 1 {name=l57 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l58 sig_type=std_logic lab=vss}
T {metal5 plate to substrate, 1800 um2, estimate} 1340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1570 100 0 0 {name=C11
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 1570 70 0 1 {name=l59 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1570 130 0 1 {name=l60 sig_type=std_logic lab=vss}
T {metal5 plate to substrate, estimate} 1510 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1740 100 0 0 {name=C12
model=cparasitic
C=8f
spiceprefix=X}
C {devices/lab_pin.sym} 1740 70 0 1 {name=l61 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1740 130 0 1 {name=l62 sig_type=std_logic lab=vss}
T {plate to switches, 40 um, estimate} 1680 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1910 100 0 0 {name=C13
model=cparasitic
C=8f
spiceprefix=X}
C {devices/lab_pin.sym} 1910 70 0 1 {name=l63 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1910 130 0 1 {name=l64 sig_type=std_logic lab=vss}
T {plate to switches, 40 um, estimate} 1850 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2080 100 0 0 {name=C14
model=cparasitic
C=50f
spiceprefix=X}
C {devices/lab_pin.sym} 2080 70 0 1 {name=l65 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 2080 130 0 1 {name=l66 sig_type=std_logic lab=vss}
T {wire and pmos n-well to substrate, estimate} 2020 150 0 0 0.2 0.2 {}
T {stage 3} -60 380 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 460 0 0 {name=M9
l=0.45u
w=16.0u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 430 0 1 {name=l67 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} -20 460 0 0 {name=l68 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 20 490 0 1 {name=l69 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 20 460 0 1 {name=l70 sig_type=std_logic lab=v2}
T {16/0.45, packet settles before strobe} -60 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 460 0 0 {name=M10
l=0.45u
w=40.0u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 430 0 1 {name=l71 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 180 460 0 0 {name=l72 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 220 490 0 1 {name=l73 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 220 460 0 1 {name=l74 sig_type=std_logic lab=vout}
T {40/0.45, weak hv pmos, limits drain-well forward} 140 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 460 0 0 {name=M11
l=0.45u
w=16.0u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 430 0 1 {name=l75 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 380 460 0 0 {name=l76 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 420 490 0 1 {name=l77 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 420 460 0 1 {name=l78 sig_type=std_logic lab=v2}
T {matches path a} 340 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 460 0 0 {name=M12
l=0.45u
w=40.0u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 430 0 1 {name=l79 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 580 460 0 0 {name=l80 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 620 490 0 1 {name=l81 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 620 460 0 1 {name=l82 sig_type=std_logic lab=vout}
T {matches path a} 540 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 460 0 0 {name=CW31 model=cparasitic C=200f spiceprefix=X}
C {devices/lab_pin.sym} 800 430 0 1 {name=lw31 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 800 490 0 1 {name=lw32 sig_type=std_logic lab=vout}
T {p-well to isolation, 20 x 14 um box, estimate} 740 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 460 0 0 {name=CW32 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 900 430 0 1 {name=lw33 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 900 490 0 1 {name=lw34 sig_type=std_logic lab=vss}
T {isolation to substrate, estimate} 840 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 460 0 0 {name=C15
model=cap_cmim
w=42.4e-6
l=42.4e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l86 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1000 490 0 1 {name=l87 sig_type=std_logic lab=p1}
T {2.7 pF, drive-limited packet at slow_cold} 940 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 460 0 0 {name=C16
model=cap_cmim
w=42.4e-6
l=42.4e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200 430 0 1 {name=l88 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1200 490 0 1 {name=l89 sig_type=std_logic lab=p2}
T {2.7 pF, matches path a} 1140 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 460 0 0 {name=C17
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 1400 430 0 1 {name=l90 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1400 490 0 1 {name=l91 sig_type=std_logic lab=vss}
T {metal5 plate to substrate, 1800 um2, estimate} 1340 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1570 460 0 0 {name=C18
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 1570 430 0 1 {name=l92 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1570 490 0 1 {name=l93 sig_type=std_logic lab=vss}
T {metal5 plate to substrate, estimate} 1510 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1740 460 0 0 {name=C19
model=cparasitic
C=8f
spiceprefix=X}
C {devices/lab_pin.sym} 1740 430 0 1 {name=l94 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1740 490 0 1 {name=l95 sig_type=std_logic lab=vss}
T {plate to switches, 40 um, estimate} 1680 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1910 460 0 0 {name=C20
model=cparasitic
C=8f
spiceprefix=X}
C {devices/lab_pin.sym} 1910 430 0 1 {name=l96 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1910 490 0 1 {name=l97 sig_type=std_logic lab=vss}
T {plate to switches, 40 um, estimate} 1850 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2080 460 0 0 {name=C21
model=cparasitic
C=50f
spiceprefix=X}
C {devices/lab_pin.sym} 2080 430 0 1 {name=l98 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 2080 490 0 1 {name=l99 sig_type=std_logic lab=vss}
T {wire and pmos n-well to substrate, estimate} 2020 510 0 0 0.2 0.2 {}
