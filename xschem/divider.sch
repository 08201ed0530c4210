v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -80 -500 20 -500 {lab=vout}
N 20 -500 20 -470 {lab=vout}
N 20 -440 40 -440 {lab=vout}
N 40 -440 40 -470 {lab=vout}
N 40 -470 20 -470 {lab=vout}
N -80 -440 -20 -440 {lab=on_b}
N 20 -410 20 -350 {lab=top}
N 20 -350 240 -350 {lab=top}
N 240 -350 520 -350 {lab=top}
N 520 -350 700 -350 {lab=top}
N 20 -290 20 -230 {lab=tap}
N 240 -290 240 -230 {lab=tap}
N 20 -260 240 -260 {lab=tap}
N 240 -260 400 -260 {lab=tap}
N 400 -260 400 -230 {lab=tap}
N 20 -170 20 -120 {lab=vss}
N 240 -170 240 -120 {lab=vss}
N 20 -260 -80 -260 {lab=tap}
N -40 -200 -40 -120 {lab=vss}
N 200 -420 460 -420 {lab=pd}
N 460 -420 460 -320 {lab=pd}
N 460 -320 480 -320 {lab=pd}
N 360 -200 340 -200 {lab=pd}
N 520 -290 520 -120 {lab=vss}
N 520 -320 540 -320 {lab=vss}
N 540 -320 540 -290 {lab=vss}
N 540 -290 520 -290 {lab=vss}
N 400 -170 400 -120 {lab=vss}
N 400 -200 420 -200 {lab=vss}
N 420 -200 420 -170 {lab=vss}
N 420 -170 400 -170 {lab=vss}
N 600 -290 600 -120 {lab=vss}
N 700 -290 700 -120 {lab=vss}
N -80 -120 700 -120 {lab=vss}
T {top switch, 8u: under 1 kohm on, so the tap follows a packet within 1 ns} 60 -480 0 0 0.2 0.2 {}
T {36 segments, 7.03 mohm} -330 -350 0 0 0.2 0.2 {}
T {segments 1.4% shorter than the lower} -330 -330 0 0 0.2 0.2 {}
T {leg's: trip 2.378 v, 22 mv under the loop's average} -330 -315 0 0 0.2 0.2 {}
T {12 segments, 2.38 mohm} -330 -205 0 0 0.2 0.2 {}
T {1 pf sets the tap step at release} 250 -390 0 0 0.2 0.2 {}
T {rc equal to the upper leg, less 0.5 pf on the tap:} 250 -150 0 0 0.2 0.2 {}
T {rhigh bodies, wire, comparator input filter} 250 -135 0 0 0.2 0.2 {}
T {power-down discharge, 1u: empties the mims in tens of ns} 560 -420 0 0 0.2 0.2 {}
T {mim bottom plate} 590 -270 0 0 0.2 0.2 {}
T {top node route} 690 -255 0 0 0.2 0.2 {}
T {tap route} -120 -235 0 0 0.2 0.2 {}
C {iopin.sym} -80 -500 0 1 {name=p1 lab=vout}
C {ipin.sym} -80 -440 0 0 {name=p2 lab=on_b}
C {ipin.sym} 200 -420 0 0 {name=p3 lab=pd}
C {opin.sym} -80 -260 0 1 {name=p4 lab=tap}
C {iopin.sym} -80 -120 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -440 0 0 {name=M1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 20 -320 0 0 {name=R1 w=0.5e-6 l=59.65e-6 model=rhigh body=vss spiceprefix=X b=35 m=1}
C {sg13g2_pr/rhigh.sym} 20 -200 0 0 {name=R2 w=0.5e-6 l=60.48e-6 model=rhigh body=vss spiceprefix=X b=11 m=1}
C {sg13g2_pr/cap_cmim.sym} 240 -320 2 0 {name=C1 model=cap_cmim w=25.90e-6 l=25.90e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 240 -200 0 0 {name=C2 model=cap_cmim w=40.66e-6 l=40.66e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -200 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -320 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 -320 0 0 {name=C3 model=cparasitic C=8f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 700 -320 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -40 -230 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 360 -350 0 1 {name=l1 sig_type=std_logic lab=top}
C {lab_pin.sym} 340 -200 0 0 {name=l2 sig_type=std_logic lab=pd}
