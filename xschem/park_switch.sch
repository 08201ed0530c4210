v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -180 -500 280 -500 {lab=vout}
N -80 -450 -80 -500 {lab=vout}
N -80 -420 -60 -420 {lab=vout}
N -60 -420 -60 -450 {lab=vout}
N -60 -450 -80 -450 {lab=vout}
N -80 -390 -80 -340 {lab=vdd}
N -80 -340 -180 -340 {lab=vdd}
N -120 -420 -140 -420 {lab=park_gate}
N -140 -420 -140 -300 {lab=park_gate}
N -140 -300 120 -300 {lab=park_gate}
N 120 -500 120 -450 {lab=vout}
N 280 -500 280 -450 {lab=vout}
N 120 -420 100 -420 {lab=vout}
N 100 -420 100 -450 {lab=vout}
N 100 -450 120 -450 {lab=vout}
N 280 -420 300 -420 {lab=vout}
N 300 -420 300 -450 {lab=vout}
N 300 -450 280 -450 {lab=vout}
N 120 -390 120 -260 {lab=park_gate}
N 280 -390 280 -260 {lab=on_b}
N 160 -420 180 -420 {lab=on_b}
N 180 -420 180 -340 {lab=on_b}
N 180 -340 280 -340 {lab=on_b}
N 240 -420 220 -420 {lab=park_gate}
N 220 -420 220 -360 {lab=park_gate}
N 220 -360 120 -360 {lab=park_gate}
N 120 -230 140 -230 {lab=vss}
N 140 -230 140 -200 {lab=vss}
N 140 -200 120 -200 {lab=vss}
N 280 -230 260 -230 {lab=vss}
N 260 -230 260 -200 {lab=vss}
N 260 -200 280 -200 {lab=vss}
N 120 -200 120 -120 {lab=vss}
N 280 -200 280 -120 {lab=vss}
N -180 -230 80 -230 {lab=pd}
N 200 -320 280 -320 {lab=on_b}
N 200 -260 200 -120 {lab=vss}
N 280 -390 280 -380 {lab=on_b}
N 280 -380 400 -380 {lab=on_b}
N 480 -360 480 -400 {lab=vdd}
N 480 -330 460 -330 {lab=vdd}
N 460 -330 460 -360 {lab=vdd}
N 460 -360 480 -360 {lab=vdd}
N 480 -230 460 -230 {lab=vss}
N 460 -230 460 -200 {lab=vss}
N 460 -200 480 -200 {lab=vss}
N 480 -300 480 -260 {lab=pd_b}
N 520 -330 540 -330 {lab=pd}
N 540 -330 540 -230 {lab=pd}
N 540 -230 520 -230 {lab=pd}
N 540 -280 580 -280 {lab=pd}
N 320 -230 380 -230 {lab=pd_b}
N 380 -230 380 -280 {lab=pd_b}
N 380 -280 480 -280 {lab=pd_b}
N 480 -200 480 -120 {lab=vss}
N -180 -120 480 -120 {lab=vss}
T {park switch, 24u: 1 kohm} -260 -290 0 0 0.2 0.2 {}
T {at 1.08 v, slow and cold} -260 -275 0 0 0.2 0.2 {}
T {level shifter on vout, 0.5/2: a quarter of the} 90 -560 0 0 0.2 0.2 {}
T {pull-down current at 2.7 v, slow_cold} 90 -545 0 0 0.2 0.2 {}
T {2u: 58 ua at 1.08 v, slow_cold} 60 -170 0 0 0.2 0.2 {}
T {pd inverter, minimum lv} 450 -440 0 0 0.2 0.2 {}
T {on_b route} 210 -270 0 0 0.2 0.2 {}
C {ipin.sym} -180 -230 0 0 {name=p1 lab=pd}
C {iopin.sym} -180 -500 0 1 {name=p2 lab=vout}
C {iopin.sym} -180 -340 0 1 {name=p3 lab=vdd}
C {opin.sym} 400 -380 0 0 {name=p4 lab=on_b}
C {iopin.sym} -180 -120 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -420 2 1 {name=M1 l=0.45u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -420 0 1 {name=M2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -420 0 0 {name=M3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -230 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -230 0 1 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -330 0 1 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -230 0 1 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 200 -290 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 -300 0 1 {name=l1 sig_type=std_logic lab=park_gate}
C {lab_pin.sym} 480 -400 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -280 0 1 {name=l3 sig_type=std_logic lab=pd}
C {lab_pin.sym} 430 -280 3 0 {name=l4 sig_type=std_logic lab=pd_b}
