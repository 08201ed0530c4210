v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 80 -640 80 -590 {lab=vdd}
N 80 -530 80 -450 {lab=lp}
N 80 -390 80 -330 {lab=dp}
N 80 -270 80 -210 {lab=sp}
N 80 -150 80 -60 {lab=vss}
N 320 -640 320 -590 {lab=vdd}
N 320 -530 320 -450 {lab=ln}
N 320 -390 320 -330 {lab=dn}
N 320 -270 320 -210 {lab=sn}
N 320 -150 320 -60 {lab=vss}
N 80 -560 60 -560 {lab=vdd}
N 60 -560 60 -590 {lab=vdd}
N 60 -590 80 -590 {lab=vdd}
N 320 -560 340 -560 {lab=vdd}
N 340 -560 340 -590 {lab=vdd}
N 340 -590 320 -590 {lab=vdd}
N 80 -180 100 -180 {lab=vss}
N 100 -180 100 -150 {lab=vss}
N 100 -150 80 -150 {lab=vss}
N 320 -180 300 -180 {lab=vss}
N 300 -180 300 -150 {lab=vss}
N 300 -150 320 -150 {lab=vss}
N 80 -420 60 -420 {lab=vss}
N 320 -420 340 -420 {lab=vss}
N 80 -300 100 -300 {lab=vss}
N 320 -300 300 -300 {lab=vss}
N 120 -560 150 -560 {lab=ln}
N 150 -560 150 -420 {lab=ln}
N 150 -420 120 -420 {lab=ln}
N 280 -560 250 -560 {lab=lp}
N 250 -560 250 -420 {lab=lp}
N 250 -420 280 -420 {lab=lp}
N 80 -490 250 -490 {lab=lp}
N 150 -470 320 -470 {lab=ln}
N -20 -640 -20 -570 {lab=vdd}
N -20 -540 0 -540 {lab=vdd}
N 0 -540 0 -570 {lab=vdd}
N 0 -570 -20 -570 {lab=vdd}
N 420 -640 420 -570 {lab=vdd}
N 420 -540 400 -540 {lab=vdd}
N 400 -540 400 -570 {lab=vdd}
N 400 -570 420 -570 {lab=vdd}
N -20 -510 80 -510 {lab=lp}
N 420 -510 320 -510 {lab=ln}
N -140 -640 -140 -420 {lab=vdd}
N -140 -390 -120 -390 {lab=vdd}
N -120 -390 -120 -420 {lab=vdd}
N -120 -420 -140 -420 {lab=vdd}
N 540 -640 540 -420 {lab=vdd}
N 540 -390 520 -390 {lab=vdd}
N 520 -390 520 -420 {lab=vdd}
N 520 -420 540 -420 {lab=vdd}
N -140 -360 80 -360 {lab=dp}
N 540 -360 320 -360 {lab=dn}
N 80 -350 170 -350 {lab=dp}
N 230 -350 320 -350 {lab=dn}
N 200 -350 200 -330 {lab=vdd}
N 150 -560 150 -600 {lab=ln}
N 150 -600 170 -600 {lab=ln}
N 230 -600 250 -600 {lab=lp}
N 250 -600 250 -560 {lab=lp}
N 200 -600 200 -640 {lab=vdd}
N 200 -560 200 -545 {lab=evaluate}
N 200 -390 200 -400 {lab=evaluate}
N -60 -540 -80 -540 {lab=evaluate}
N -180 -390 -200 -390 {lab=evaluate}
N 40 -300 20 -300 {lab=evaluate}
N 460 -540 480 -540 {lab=evaluate}
N 580 -390 600 -390 {lab=evaluate}
N 360 -300 380 -300 {lab=evaluate}
N -200 -180 -90 -180 {lab=inp}
N -30 -180 40 -180 {lab=gp}
N 600 -180 490 -180 {lab=inn}
N 430 -180 360 -180 {lab=gn}
N 780 -640 780 -590 {lab=vdd}
N 780 -560 800 -560 {lab=vdd}
N 800 -560 800 -590 {lab=vdd}
N 800 -590 780 -590 {lab=vdd}
N 780 -150 780 -60 {lab=vss}
N 780 -180 800 -180 {lab=vss}
N 800 -180 800 -150 {lab=vss}
N 800 -150 780 -150 {lab=vss}
N 780 -530 780 -210 {lab=set}
N 740 -560 720 -560 {lab=lp}
N 720 -560 720 -180 {lab=lp}
N 720 -180 740 -180 {lab=lp}
N 720 -370 700 -370 {lab=lp}
N 780 -370 820 -370 {lab=set}
N 960 -640 960 -590 {lab=vdd}
N 960 -560 980 -560 {lab=vdd}
N 980 -560 980 -590 {lab=vdd}
N 980 -590 960 -590 {lab=vdd}
N 960 -150 960 -60 {lab=vss}
N 960 -180 980 -180 {lab=vss}
N 980 -180 980 -150 {lab=vss}
N 980 -150 960 -150 {lab=vss}
N 960 -530 960 -210 {lab=reset}
N 920 -560 900 -560 {lab=ln}
N 900 -560 900 -180 {lab=ln}
N 900 -180 920 -180 {lab=ln}
N 900 -370 880 -370 {lab=ln}
N 960 -370 1000 -370 {lab=reset}
N 1180 -640 1180 -590 {lab=vdd}
N 1180 -530 1180 -490 {lab=na}
N 1180 -430 1180 -210 {lab=q}
N 1180 -250 1300 -250 {lab=q}
N 1300 -250 1300 -210 {lab=q}
N 1180 -150 1180 -60 {lab=vss}
N 1300 -150 1300 -60 {lab=vss}
N 1180 -560 1200 -560 {lab=vdd}
N 1200 -560 1200 -590 {lab=vdd}
N 1200 -590 1180 -590 {lab=vdd}
N 1180 -460 1160 -460 {lab=vdd}
N 1180 -180 1200 -180 {lab=vss}
N 1200 -180 1200 -150 {lab=vss}
N 1200 -150 1180 -150 {lab=vss}
N 1300 -180 1320 -180 {lab=vss}
N 1320 -180 1320 -150 {lab=vss}
N 1320 -150 1300 -150 {lab=vss}
N 1140 -560 1120 -560 {lab=reset}
N 1120 -560 1120 -180 {lab=reset}
N 1120 -180 1140 -180 {lab=reset}
N 1120 -370 1100 -370 {lab=reset}
N 1220 -460 1240 -460 {lab=qb}
N 1260 -180 1240 -180 {lab=qb}
N 1180 -370 1220 -370 {lab=q}
N 1440 -640 1440 -590 {lab=vdd}
N 1440 -530 1440 -490 {lab=nb}
N 1440 -430 1440 -210 {lab=qb}
N 1440 -250 1560 -250 {lab=qb}
N 1560 -250 1560 -210 {lab=qb}
N 1440 -150 1440 -60 {lab=vss}
N 1560 -150 1560 -60 {lab=vss}
N 1440 -560 1460 -560 {lab=vdd}
N 1460 -560 1460 -590 {lab=vdd}
N 1460 -590 1440 -590 {lab=vdd}
N 1440 -460 1420 -460 {lab=vdd}
N 1440 -180 1460 -180 {lab=vss}
N 1460 -180 1460 -150 {lab=vss}
N 1460 -150 1440 -150 {lab=vss}
N 1560 -180 1580 -180 {lab=vss}
N 1580 -180 1580 -150 {lab=vss}
N 1580 -150 1560 -150 {lab=vss}
N 1400 -560 1380 -560 {lab=set}
N 1380 -560 1380 -180 {lab=set}
N 1380 -180 1400 -180 {lab=set}
N 1380 -370 1360 -370 {lab=set}
N 1480 -460 1500 -460 {lab=q}
N 1520 -180 1500 -180 {lab=q}
N 1440 -370 1480 -370 {lab=qb}
N 1720 -640 1720 -590 {lab=vdd}
N 1720 -560 1740 -560 {lab=vdd}
N 1740 -560 1740 -590 {lab=vdd}
N 1740 -590 1720 -590 {lab=vdd}
N 1720 -150 1720 -60 {lab=vss}
N 1720 -180 1740 -180 {lab=vss}
N 1740 -180 1740 -150 {lab=vss}
N 1740 -150 1720 -150 {lab=vss}
N 1720 -530 1720 -210 {lab=out}
N 1680 -560 1660 -560 {lab=qb}
N 1660 -560 1660 -180 {lab=qb}
N 1660 -180 1680 -180 {lab=qb}
N 1660 -370 1640 -370 {lab=qb}
N 1720 -370 1820 -370 {lab=out}
N 1780 -310 1780 -60 {lab=vss}
N -300 -640 1820 -640 {lab=vdd}
N -300 -60 1820 -60 {lab=vss}
N -680 -640 -540 -640 {lab=vdd}
N -540 -640 -420 -640 {lab=vdd}
N -420 -640 -300 -640 {lab=vdd}
N -680 -60 -640 -60 {lab=vss}
N -640 -60 -540 -60 {lab=vss}
N -540 -60 -420 -60 {lab=vss}
N -420 -60 -300 -60 {lab=vss}
N -680 -370 -640 -370 {lab=strobe}
N -640 -370 -600 -370 {lab=strobe}
N -640 -310 -640 -60 {lab=vss}
N -580 -540 -600 -540 {lab=strobe}
N -600 -540 -600 -370 {lab=strobe}
N -600 -370 -600 -180 {lab=strobe}
N -600 -180 -580 -180 {lab=strobe}
N -540 -640 -540 -570 {lab=vdd}
N -540 -540 -520 -540 {lab=vdd}
N -520 -540 -520 -570 {lab=vdd}
N -520 -570 -540 -570 {lab=vdd}
N -540 -510 -540 -370 {lab=strobe_b}
N -540 -370 -540 -210 {lab=strobe_b}
N -540 -150 -540 -60 {lab=vss}
N -540 -180 -520 -180 {lab=vss}
N -520 -180 -520 -150 {lab=vss}
N -520 -150 -540 -150 {lab=vss}
N -540 -370 -480 -370 {lab=strobe_b}
N -460 -540 -480 -540 {lab=strobe_b}
N -480 -540 -480 -370 {lab=strobe_b}
N -480 -370 -480 -180 {lab=strobe_b}
N -480 -180 -460 -180 {lab=strobe_b}
N -420 -640 -420 -570 {lab=vdd}
N -420 -540 -400 -540 {lab=vdd}
N -400 -540 -400 -570 {lab=vdd}
N -400 -570 -420 -570 {lab=vdd}
N -420 -510 -420 -370 {lab=evaluate}
N -420 -370 -420 -210 {lab=evaluate}
N -420 -370 -360 -370 {lab=evaluate}
N -420 -150 -420 -60 {lab=vss}
N -420 -180 -400 -180 {lab=vss}
N -400 -180 -400 -150 {lab=vss}
N -400 -150 -420 -150 {lab=vss}
T {input pair m3, m4: 3 um2, 3.2 mv pair sigma. a larger pair shares more triode channel charge onto dp at each strobe, so the latch share grows} -250 -40 0 0 0.2 0.2 {}
T {latch nmos m5, m6: 1.5 um2, input-referred about 0.45 of its mismatch. latch pmos m7, m8: 0.375 um2, about 0.1} -250 -25 0 0 0.2 0.2 {}
T {precharge, fast enough and small} -300 -470 0 0 0.2 0.2 {}
T {strong, keeps the latch share low} -60 -330 0 0 0.2 0.2 {}
T {5.2 kohm and 0.3 pf, 1.6 ns: the strobe sees the whole packet} -250 -225 0 0 0.2 0.2 {}
T {weak pull-up, trips near 0.3 v} 700 -620 0 0 0.2 0.2 {}
T {nor latch} 1100 -620 0 0 0.2 0.2 {}
T {10 ff load and wire} 1620 -620 0 0 0.2 0.2 {}
T {strobe route} -720 -330 0 0 0.2 0.2 {}
T {strobe buffer, 0.11 ns edge. over the driver's 1.3 ns} -700 -620 0 0 0.2 0.2 {}
T {edge the switch and precharge thresholds skewed the} -700 -605 0 0 0.2 0.2 {}
T {two sides and doubled the offset in the loop} -700 -590 0 0 0.2 0.2 {}
T {evaluate route} -350 -330 0 0 0.2 0.2 {}
T {routes from the tap and vref} 560 -110 0 0 0.2 0.2 {}
T {latch wire, so the step shortens at the flip} 1860 -430 0 0 0.2 0.2 {}
C {ipin.sym} -200 -180 0 0 {name=p1 lab=inp}
C {ipin.sym} 600 -180 0 1 {name=p2 lab=inn}
C {ipin.sym} -680 -370 0 0 {name=p3 lab=strobe}
C {opin.sym} 1820 -370 0 0 {name=p4 lab=out}
C {iopin.sym} -300 -640 0 1 {name=p5 lab=vdd}
C {iopin.sym} -300 -60 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -560 0 1 {name=M7 l=0.75u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -560 0 0 {name=M8 l=0.75u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -420 0 1 {name=M5 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -420 0 0 {name=M6 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -300 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -300 0 1 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -180 0 0 {name=M3 l=1.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -180 0 1 {name=M4 l=1.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -540 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -540 0 1 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -390 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -390 0 1 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -370 1 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -580 3 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -420 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -420 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -300 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -300 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -330 1 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -545 3 0 {name=l6 sig_type=std_logic lab=evaluate}
C {lab_pin.sym} 200 -400 3 0 {name=l7 sig_type=std_logic lab=evaluate}
C {lab_pin.sym} -80 -540 0 0 {name=l8 sig_type=std_logic lab=evaluate}
C {lab_pin.sym} -200 -390 0 0 {name=l9 sig_type=std_logic lab=evaluate}
C {lab_pin.sym} 20 -300 0 0 {name=l10 sig_type=std_logic lab=evaluate}
C {lab_pin.sym} 480 -540 0 1 {name=l11 sig_type=std_logic lab=evaluate}
C {lab_pin.sym} 600 -390 0 1 {name=l12 sig_type=std_logic lab=evaluate}
C {lab_pin.sym} 380 -300 0 1 {name=l13 sig_type=std_logic lab=evaluate}
C {lab_pin.sym} 80 -510 0 1 {name=l14 sig_type=std_logic lab=lp}
C {lab_pin.sym} 320 -510 0 0 {name=l15 sig_type=std_logic lab=ln}
C {lab_pin.sym} 80 -360 0 1 {name=l16 sig_type=std_logic lab=dp}
C {lab_pin.sym} 320 -360 0 0 {name=l17 sig_type=std_logic lab=dn}
C {lab_pin.sym} 80 -240 0 1 {name=l18 sig_type=std_logic lab=sp}
C {lab_pin.sym} 320 -240 0 0 {name=l19 sig_type=std_logic lab=sn}
C {sg13g2_pr/rppd.sym} -60 -180 3 0 {name=R1 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=C1 model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -140 -150 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 -120 1 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -120 1 0 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 460 -180 1 0 {name=R2 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 400 -150 0 0 {name=C2 model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 540 -150 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 -120 1 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -120 1 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -180 3 0 {name=l24 sig_type=std_logic lab=gp}
C {lab_pin.sym} 380 -180 3 0 {name=l25 sig_type=std_logic lab=gn}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -560 0 0 {name=M15 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -180 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -370 0 0 {name=l26 sig_type=std_logic lab=lp}
C {lab_pin.sym} 820 -370 0 1 {name=l27 sig_type=std_logic lab=set}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -560 0 0 {name=M17 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -180 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -370 0 0 {name=l28 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1000 -370 0 1 {name=l29 sig_type=std_logic lab=reset}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -560 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -460 0 1 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -180 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -180 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -510 0 1 {name=l30 sig_type=std_logic lab=na}
C {lab_pin.sym} 1160 -460 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 -370 0 0 {name=l32 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1240 -460 0 1 {name=l33 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1240 -180 0 0 {name=l34 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 -370 0 1 {name=l35 sig_type=std_logic lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -560 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -460 0 1 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -180 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -180 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 -510 0 1 {name=l36 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1420 -460 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 -370 0 0 {name=l38 sig_type=std_logic lab=set}
C {lab_pin.sym} 1500 -460 0 1 {name=l39 sig_type=std_logic lab=q}
C {lab_pin.sym} 1500 -180 0 0 {name=l40 sig_type=std_logic lab=q}
C {lab_pin.sym} 1480 -370 0 1 {name=l41 sig_type=std_logic lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -560 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -180 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -370 0 0 {name=l42 sig_type=std_logic lab=qb}
C {sg13g2_pr/cap_cpara.sym} 1780 -340 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -640 -340 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -540 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -180 0 0 {name=M30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -540 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 -180 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -360 -370 0 1 {name=l43 sig_type=std_logic lab=evaluate}
C {sg13g2_pr/cap_cpara.sym} -360 -340 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -360 -310 1 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 -370 0 1 {name=l45 sig_type=std_logic lab=strobe_b}
C {sg13g2_pr/cap_cpara.sym} 1900 -340 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1900 -370 0 1 {name=l46 sig_type=std_logic lab=q}
C {lab_pin.sym} 1900 -310 1 0 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 -340 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 -370 0 1 {name=l48 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2000 -310 1 0 {name=l49 sig_type=std_logic lab=vss}
