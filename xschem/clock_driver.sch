v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 160 160 360 160 {lab=vdd}
N 360 160 760 160 {lab=vdd}
N 160 960 760 960 {lab=vss}
N 100 160 160 160 {lab=vdd}
N 100 160 100 640 {lab=vdd}
N 100 640 760 640 {lab=vdd}
N 120 960 160 960 {lab=vss}
N 120 560 120 960 {lab=vss}
N 120 560 360 560 {lab=vss}
N 360 560 760 560 {lab=vss}
N 360 160 360 260 {lab=vdd}
N 360 540 360 560 {lab=vss}
N 160 320 300 320 {lab=clk}
N 160 360 240 360 {lab=pd}
N 240 360 300 360 {lab=pd}
N 160 400 300 400 {lab=en}
N 760 160 760 260 {lab=vdd}
N 760 500 760 560 {lab=vss}
N 500 320 600 320 {lab=state_b}
N 600 320 700 320 {lab=state_b}
N 500 360 600 360 {lab=state_r}
N 600 360 700 360 {lab=state_r}
N 900 320 940 320 {lab=p1_set}
N 940 280 940 320 {lab=p1_set}
N 940 280 970 280 {lab=p1_set}
N 970 280 1020 280 {lab=p1_set}
N 900 360 960 360 {lab=p2_set}
N 960 360 960 420 {lab=p2_set}
N 960 420 960 480 {lab=p2_set}
N 960 480 1020 480 {lab=p2_set}
N 1180 280 1280 280 {lab=p1}
N 1280 280 1400 280 {lab=p1}
N 1180 480 1320 480 {lab=p2}
N 1320 480 1400 480 {lab=p2}
N 1280 280 1280 580 {lab=p1}
N 660 580 1280 580 {lab=p1}
N 660 400 660 580 {lab=p1}
N 660 400 700 400 {lab=p1}
N 1320 480 1320 600 {lab=p2}
N 620 600 1320 600 {lab=p2}
N 620 440 620 600 {lab=p2}
N 620 440 700 440 {lab=p2}
N 760 640 760 680 {lab=vdd}
N 760 920 760 960 {lab=vss}
N 240 360 240 740 {lab=pd}
N 240 740 700 740 {lab=pd}
N 500 480 540 480 {lab=pd_b}
N 540 480 540 700 {lab=pd_b}
N 540 700 540 780 {lab=pd_b}
N 540 780 700 780 {lab=pd_b}
N 500 400 580 400 {lab=ck}
N 580 400 580 820 {lab=ck}
N 580 820 700 820 {lab=ck}
N 500 440 560 440 {lab=ck_b}
N 560 440 560 700 {lab=ck_b}
N 560 700 560 860 {lab=ck_b}
N 560 860 700 860 {lab=ck_b}
N 580 820 580 900 {lab=ck}
N 580 900 1400 900 {lab=ck}
N 900 740 1400 740 {lab=strobe}
C {devices/ipin.sym} 160 320 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} 160 360 0 0 {name=p2 lab=pd}
C {devices/ipin.sym} 160 400 0 0 {name=p3 lab=en}
C {devices/opin.sym} 1400 900 0 0 {name=p4 lab=ck}
C {devices/opin.sym} 1400 740 0 0 {name=p5 lab=strobe}
C {devices/opin.sym} 1400 280 0 0 {name=p6 lab=p1}
C {devices/opin.sym} 1400 480 0 0 {name=p7 lab=p2}
C {devices/iopin.sym} 160 160 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} 160 960 0 1 {name=p9 lab=vss}
C {clock_register.sym} 400 400 0 0 {name=xregister}
C {clock_nonoverlap.sym} 800 380 0 0 {name=xnonoverlap}
C {clock_taper.sym} 1100 280 0 0 {name=xp1}
C {clock_taper.sym} 1100 480 0 0 {name=xp2}
C {devices/lab_pin.sym} 1080 220 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 340 3 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 420 1 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 540 3 0 {name=l4 sig_type=std_logic lab=vss}
C {clock_strobe.sym} 800 800 0 0 {name=xstrobe}
C {devices/lab_wire.sym} 600 320 0 1 {name=l5 sig_type=std_logic lab=state_b}
C {devices/lab_wire.sym} 600 360 0 1 {name=l6 sig_type=std_logic lab=state_r}
C {devices/lab_wire.sym} 970 280 0 1 {name=l7 sig_type=std_logic lab=p1_set}
C {devices/lab_wire.sym} 960 420 0 1 {name=l8 sig_type=std_logic lab=p2_set}
C {devices/lab_wire.sym} 560 700 0 1 {name=l9 sig_type=std_logic lab=ck_b}
C {devices/lab_wire.sym} 540 700 0 0 {name=l10 sig_type=std_logic lab=pd_b}
