v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -440 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -440 -560 0 0 {name=p2 lab=inn}
C {ipin.sym} -440 -520 0 0 {name=p3 lab=strobe}
C {opin.sym} -440 -480 0 0 {name=p4 lab=out}
C {iopin.sym} -440 -440 0 0 {name=p5 lab=vdd}
C {iopin.sym} -440 -400 0 0 {name=p6 lab=vss}
T {input filter} -200 -660 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} -200 -540 0 0 {name=R1 w=0.5e-6 l=42.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -570 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -200 -510 0 0 {name=l2 lab=gp}
T {22 kohm, 6.6 ns with c1} -260 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -60 -540 0 0 {name=R2 w=0.5e-6 l=42.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 -570 0 0 {name=l3 lab=inn}
C {lab_pin.sym} -60 -510 0 0 {name=l4 lab=gn}
T {matches r1} -120 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 80 -540 0 0 {name=C1 model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 80 -570 0 0 {name=l5 lab=gp}
C {lab_pin.sym} 80 -510 0 0 {name=l6 lab=vss}
T {kickback stays common mode} 20 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 -540 0 0 {name=C2 model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -570 0 0 {name=l7 lab=gn}
C {lab_pin.sym} 220 -510 0 0 {name=l8 lab=vss}
T {matches c1} 160 -495 0 0 0.2 0.2 {}
T {input pair and clock switches} -200 -400 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -300 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l9 lab=dp}
C {lab_pin.sym} -180 -270 0 1 {name=l10 lab=sp}
C {lab_pin.sym} -220 -300 0 0 {name=l11 lab=strobe}
C {lab_pin.sym} -180 -300 0 1 {name=l12 lab=vss}
T {strong, keeps m5 share low} -260 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -300 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -330 0 1 {name=l13 lab=dn}
C {lab_pin.sym} -40 -270 0 1 {name=l14 lab=sn}
C {lab_pin.sym} -80 -300 0 0 {name=l15 lab=strobe}
C {lab_pin.sym} -40 -300 0 1 {name=l16 lab=vss}
T {matches m1} -120 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -300 0 0 {name=M3 l=1.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -330 0 1 {name=l17 lab=sp}
C {lab_pin.sym} 100 -270 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 60 -300 0 0 {name=l19 lab=gp}
C {lab_pin.sym} 100 -300 0 1 {name=l20 lab=vss}
T {3 um2, 3.2 mv pair sigma} 20 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -300 0 0 {name=M4 l=1.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -330 0 1 {name=l21 lab=sn}
C {lab_pin.sym} 240 -270 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 200 -300 0 0 {name=l23 lab=gn}
C {lab_pin.sym} 240 -300 0 1 {name=l24 lab=vss}
T {matches m3} 160 -255 0 0 0.2 0.2 {}
T {regeneration} -200 -200 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=M5 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l25 lab=lp}
C {lab_pin.sym} -180 -70 0 1 {name=l26 lab=dp}
C {lab_pin.sym} -220 -100 0 0 {name=l27 lab=ln}
C {lab_pin.sym} -180 -100 0 1 {name=l28 lab=vss}
T {1.5 um2, 2.4 mv share} -260 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -100 0 0 {name=M6 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -130 0 1 {name=l29 lab=ln}
C {lab_pin.sym} -40 -70 0 1 {name=l30 lab=dn}
C {lab_pin.sym} -80 -100 0 0 {name=l31 lab=lp}
C {lab_pin.sym} -40 -100 0 1 {name=l32 lab=vss}
T {matches m5} -120 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -100 0 0 {name=M7 l=0.75u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -130 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 100 -70 0 1 {name=l34 lab=lp}
C {lab_pin.sym} 60 -100 0 0 {name=l35 lab=ln}
C {lab_pin.sym} 100 -100 0 1 {name=l36 lab=vdd}
T {holds common mode over 0.4 v} 20 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -100 0 0 {name=M8 l=0.75u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -130 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 240 -70 0 1 {name=l38 lab=ln}
C {lab_pin.sym} 200 -100 0 0 {name=l39 lab=lp}
C {lab_pin.sym} 240 -100 0 1 {name=l40 lab=vdd}
T {matches m7} 160 -55 0 0 0.2 0.2 {}
T {precharge and equalising} -200 0 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 100 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -180 130 0 1 {name=l42 lab=lp}
C {lab_pin.sym} -220 100 0 0 {name=l43 lab=strobe}
C {lab_pin.sym} -180 100 0 1 {name=l44 lab=vdd}
T {fast enough, small} -260 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 100 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 70 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -40 130 0 1 {name=l46 lab=ln}
C {lab_pin.sym} -80 100 0 0 {name=l47 lab=strobe}
C {lab_pin.sym} -40 100 0 1 {name=l48 lab=vdd}
T {matches m9} -120 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 100 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 70 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 100 130 0 1 {name=l50 lab=dp}
C {lab_pin.sym} 60 100 0 0 {name=l51 lab=strobe}
C {lab_pin.sym} 100 100 0 1 {name=l52 lab=vdd}
T {fast enough, small} 20 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 100 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 70 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 240 130 0 1 {name=l54 lab=dn}
C {lab_pin.sym} 200 100 0 0 {name=l55 lab=strobe}
C {lab_pin.sym} 240 100 0 1 {name=l56 lab=vdd}
T {matches m11} 160 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 100 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 1 {name=l57 lab=dn}
C {lab_pin.sym} 380 130 0 1 {name=l58 lab=dp}
C {lab_pin.sym} 340 100 0 0 {name=l59 lab=strobe}
C {lab_pin.sym} 380 100 0 1 {name=l60 lab=vdd}
T {same precharge either way} 300 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l61 lab=ln}
C {lab_pin.sym} 520 130 0 1 {name=l62 lab=lp}
C {lab_pin.sym} 480 100 0 0 {name=l63 lab=strobe}
C {lab_pin.sym} 520 100 0 1 {name=l64 lab=vdd}
T {same precharge either way} 440 145 0 0 0.2 0.2 {}
T {low-threshold buffers} -200 200 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 300 0 0 {name=M15 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 270 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -180 330 0 1 {name=l66 lab=set}
C {lab_pin.sym} -220 300 0 0 {name=l67 lab=lp}
C {lab_pin.sym} -180 300 0 1 {name=l68 lab=vdd}
T {weak, trips near 0.3 v} -260 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 400 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 370 0 1 {name=l69 lab=set}
C {lab_pin.sym} -180 430 0 1 {name=l70 lab=vss}
C {lab_pin.sym} -220 400 0 0 {name=l71 lab=lp}
C {lab_pin.sym} -180 400 0 1 {name=l72 lab=vss}
T {strong} -260 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 300 0 0 {name=M17 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 270 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -40 330 0 1 {name=l74 lab=reset}
C {lab_pin.sym} -80 300 0 0 {name=l75 lab=ln}
C {lab_pin.sym} -40 300 0 1 {name=l76 lab=vdd}
T {matches m15} -120 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 400 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 370 0 1 {name=l77 lab=reset}
C {lab_pin.sym} -40 430 0 1 {name=l78 lab=vss}
C {lab_pin.sym} -80 400 0 0 {name=l79 lab=ln}
C {lab_pin.sym} -40 400 0 1 {name=l80 lab=vss}
T {matches m16} -120 445 0 0 0.2 0.2 {}
T {nor latch} 80 200 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 260 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 230 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 100 290 0 1 {name=l82 lab=na}
C {lab_pin.sym} 60 260 0 0 {name=l83 lab=reset}
C {lab_pin.sym} 100 260 0 1 {name=l84 lab=vdd}
T {stacked pull-up} 20 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 340 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 310 0 1 {name=l85 lab=na}
C {lab_pin.sym} 100 370 0 1 {name=l86 lab=q}
C {lab_pin.sym} 60 340 0 0 {name=l87 lab=qb}
C {lab_pin.sym} 100 340 0 1 {name=l88 lab=vdd}
T {stacked pull-up} 20 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 440 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 410 0 1 {name=l89 lab=q}
C {lab_pin.sym} 100 470 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 60 440 0 0 {name=l91 lab=reset}
C {lab_pin.sym} 100 440 0 1 {name=l92 lab=vss}
T {small} 20 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 520 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 490 0 1 {name=l93 lab=q}
C {lab_pin.sym} 100 550 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 60 520 0 0 {name=l95 lab=qb}
C {lab_pin.sym} 100 520 0 1 {name=l96 lab=vss}
T {small} 20 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 260 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 230 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 240 290 0 1 {name=l98 lab=nb}
C {lab_pin.sym} 200 260 0 0 {name=l99 lab=set}
C {lab_pin.sym} 240 260 0 1 {name=l100 lab=vdd}
T {stacked pull-up} 160 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 340 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 310 0 1 {name=l101 lab=nb}
C {lab_pin.sym} 240 370 0 1 {name=l102 lab=qb}
C {lab_pin.sym} 200 340 0 0 {name=l103 lab=q}
C {lab_pin.sym} 240 340 0 1 {name=l104 lab=vdd}
T {stacked pull-up} 160 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 440 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 410 0 1 {name=l105 lab=qb}
C {lab_pin.sym} 240 470 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 200 440 0 0 {name=l107 lab=set}
C {lab_pin.sym} 240 440 0 1 {name=l108 lab=vss}
T {small} 160 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 520 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 490 0 1 {name=l109 lab=qb}
C {lab_pin.sym} 240 550 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 200 520 0 0 {name=l111 lab=q}
C {lab_pin.sym} 240 520 0 1 {name=l112 lab=vss}
T {small} 160 565 0 0 0.2 0.2 {}
T {output} 360 200 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 300 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 270 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 380 330 0 1 {name=l114 lab=out}
C {lab_pin.sym} 340 300 0 0 {name=l115 lab=qb}
C {lab_pin.sym} 380 300 0 1 {name=l116 lab=vdd}
T {10 ff load and wire} 300 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 400 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 370 0 1 {name=l117 lab=out}
C {lab_pin.sym} 380 430 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 340 400 0 0 {name=l119 lab=qb}
C {lab_pin.sym} 380 400 0 1 {name=l120 lab=vss}
T {10 ff load and wire} 300 445 0 0 0.2 0.2 {}
T {wire loads, estimates} 500 -660 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cpara.sym} 500 -540 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 -570 0 0 {name=l121 lab=strobe}
C {lab_pin.sym} 500 -510 0 0 {name=l122 lab=vss}
T {strobe route} 440 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 -540 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 -570 0 0 {name=l123 lab=out}
C {lab_pin.sym} 640 -510 0 0 {name=l124 lab=vss}
T {route to the controller} 580 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 -340 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 -370 0 0 {name=l125 lab=inp}
C {lab_pin.sym} 500 -310 0 0 {name=l126 lab=vss}
T {route from the tap} 440 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 -340 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 -370 0 0 {name=l127 lab=inn}
C {lab_pin.sym} 640 -310 0 0 {name=l128 lab=vss}
T {route from vref} 580 -295 0 0 0.2 0.2 {}
