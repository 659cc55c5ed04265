v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
xo_pierce.sch    Pierce amplifier, current-source load, bias line
------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=X1}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=X2}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=IBIAS_XO}
C {opin.sym} -400 -450 0 0 {name=p6 lab=VREP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=X2}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=X1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {0.45/0.13, the halo threshold keeps X1 near 0.3 V, 5.5 uS at 225 nA} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 380 0 0 1 {name=l6 lab=IBIAS_XO}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=IBIAS_XO}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
T {diode, takes IBIAS_XO} 340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=8u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 780 0 0 1 {name=l10 lab=IBIAS_XO}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=X2}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
T {load, 4 x diode in equal fingers, long L for low output conductance} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=X1}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=VSS}
T {C_X1, 5.4 pF, about 6 pF with devices} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C2 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l15 lab=X2}
C {lab_pin.sym} 1600 30 0 0 {name=l16 lab=VSS}
T {C_X2, 5.4 pF, about 6 pF with devices} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R1 w=0.5u l=2430u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l17 lab=X2}
C {lab_pin.sym} 2000 30 0 0 {name=l18 lab=N1}
T {16 x 1.25 MOhm, minimum width for low end loss, VREP at the centre} 1940 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 360 0 0 {name=R2 w=0.5u l=2430u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 330 0 0 {name=l19 lab=N1}
C {lab_pin.sym} 0 390 0 0 {name=l20 lab=N2}
C {sg13g2_pr/rppd.sym} 400 360 0 0 {name=R3 w=0.5u l=2430u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 330 0 0 {name=l21 lab=N2}
C {lab_pin.sym} 400 390 0 0 {name=l22 lab=N3}
C {sg13g2_pr/rppd.sym} 800 360 0 0 {name=R4 w=0.5u l=2430u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 330 0 0 {name=l23 lab=N3}
C {lab_pin.sym} 800 390 0 0 {name=l24 lab=N4}
C {sg13g2_pr/rppd.sym} 1200 360 0 0 {name=R5 w=0.5u l=2430u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 330 0 0 {name=l25 lab=N4}
C {lab_pin.sym} 1200 390 0 0 {name=l26 lab=N5}
C {sg13g2_pr/rppd.sym} 1600 360 0 0 {name=R6 w=0.5u l=2430u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 330 0 0 {name=l27 lab=N5}
C {lab_pin.sym} 1600 390 0 0 {name=l28 lab=N6}
C {sg13g2_pr/rppd.sym} 2000 360 0 0 {name=R7 w=0.5u l=2430u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 330 0 0 {name=l29 lab=N6}
C {lab_pin.sym} 2000 390 0 0 {name=l30 lab=N7}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=R8 w=0.5u l=2430u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 690 0 0 {name=l31 lab=N7}
C {lab_pin.sym} 0 750 0 0 {name=l32 lab=VREP}
C {sg13g2_pr/rppd.sym} 400 720 0 0 {name=R9 w=0.5u l=2430u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 690 0 0 {name=l33 lab=VREP}
C {lab_pin.sym} 400 750 0 0 {name=l34 lab=N9}
C {sg13g2_pr/rppd.sym} 800 720 0 0 {name=R10 w=0.5u l=2430u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 690 0 0 {name=l35 lab=N9}
C {lab_pin.sym} 800 750 0 0 {name=l36 lab=N10}
C {sg13g2_pr/rppd.sym} 1200 720 0 0 {name=R11 w=0.5u l=2430u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 690 0 0 {name=l37 lab=N10}
C {lab_pin.sym} 1200 750 0 0 {name=l38 lab=N11}
C {sg13g2_pr/rppd.sym} 1600 720 0 0 {name=R12 w=0.5u l=2430u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 690 0 0 {name=l39 lab=N11}
C {lab_pin.sym} 1600 750 0 0 {name=l40 lab=N12}
C {sg13g2_pr/rppd.sym} 2000 720 0 0 {name=R13 w=0.5u l=2430u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 690 0 0 {name=l41 lab=N12}
C {lab_pin.sym} 2000 750 0 0 {name=l42 lab=N13}
C {sg13g2_pr/rppd.sym} 0 1080 0 0 {name=R14 w=0.5u l=2430u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1050 0 0 {name=l43 lab=N13}
C {lab_pin.sym} 0 1110 0 0 {name=l44 lab=N14}
C {sg13g2_pr/rppd.sym} 400 1080 0 0 {name=R15 w=0.5u l=2430u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1050 0 0 {name=l45 lab=N14}
C {lab_pin.sym} 400 1110 0 0 {name=l46 lab=N15}
C {sg13g2_pr/rppd.sym} 800 1080 0 0 {name=R16 w=0.5u l=2430u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1050 0 0 {name=l47 lab=N15}
C {lab_pin.sym} 800 1110 0 0 {name=l48 lab=X1}
