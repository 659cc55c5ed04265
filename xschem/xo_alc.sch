v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
xo_alc.sch    Amplitude regulator of the Pierce bias
------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=X1}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=IBIAS_ALC}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=IBIAS_XO}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=VREP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=20u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBIAS_ALC}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=IBIAS_ALC}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {input diode, IBIAS_ALC less the steal} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=20u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=IBIAS_XO}
C {lab_pin.sym} 380 0 0 1 {name=l6 lab=IBIAS_ALC}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {output, 9/4 of the diode, 56 nA at zero amplitude} 340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 780 0 0 1 {name=l10 lab=PD}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=PD}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
T {detector current mirror} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 0 0 1 {name=l14 lab=PD}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=VFILT}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=VFILT}
C {lab_pin.sym} 1580 0 0 1 {name=l18 lab=VFILT}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=SF}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
T {takes the excess, stacked so the steal leaks little at zero amplitude} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=SF}
C {lab_pin.sym} 1980 0 0 1 {name=l22 lab=VFILT}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M6 l=0.13u w=3u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=IBIAS_ALC}
C {lab_pin.sym} -20 360 0 1 {name=l26 lab=VFILT}
C {lab_pin.sym} 20 390 0 0 {name=l27 lab=SS}
C {lab_pin.sym} 20 360 0 0 {name=l28 lab=VSS}
T {steal, 20 x M5, gentle so A1 does not trade against gm} -60 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 360 0 0 {name=M8 l=0.13u w=3u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l29 lab=SS}
C {lab_pin.sym} 380 360 0 1 {name=l30 lab=VFILT}
C {lab_pin.sym} 420 390 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 360 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 360 0 0 {name=C1 model=cap_cmim w=258u l=258u m=1 spiceprefix=X}
C {lab_pin.sym} 800 330 0 0 {name=l33 lab=VFILT}
C {lab_pin.sym} 800 390 0 0 {name=l34 lab=VSS}
T {loop filter, 100 pF, pole near 20 Hz} 740 420 0 0 0.2 0.2 {}
T {The filter is kept slow against the 0.5 ms bit. The ALC reference sits
on VREP, so a faster filter joined the X2 to X1 bias loop and rang
for about 30 periods after each C_L1 switch.} 740 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=MD1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l35 lab=PD}
C {lab_pin.sym} 1180 360 0 1 {name=l36 lab=X1}
C {lab_pin.sym} 1220 390 0 0 {name=l37 lab=SD1}
C {lab_pin.sym} 1220 360 0 0 {name=l38 lab=VSS}
T {detector, 8 in series, mean current I0(A1/nUT) x reference} 1140 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 360 0 0 {name=MD2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l39 lab=SD1}
C {lab_pin.sym} 1580 360 0 1 {name=l40 lab=X1}
C {lab_pin.sym} 1620 390 0 0 {name=l41 lab=SD2}
C {lab_pin.sym} 1620 360 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 360 0 0 {name=MD3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l43 lab=SD2}
C {lab_pin.sym} 1980 360 0 1 {name=l44 lab=X1}
C {lab_pin.sym} 2020 390 0 0 {name=l45 lab=SD3}
C {lab_pin.sym} 2020 360 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MD4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l47 lab=SD3}
C {lab_pin.sym} -20 720 0 1 {name=l48 lab=X1}
C {lab_pin.sym} 20 750 0 0 {name=l49 lab=SD4}
C {lab_pin.sym} 20 720 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 720 0 0 {name=MD5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 690 0 0 {name=l51 lab=SD4}
C {lab_pin.sym} 380 720 0 1 {name=l52 lab=X1}
C {lab_pin.sym} 420 750 0 0 {name=l53 lab=SD5}
C {lab_pin.sym} 420 720 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 720 0 0 {name=MD6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 690 0 0 {name=l55 lab=SD5}
C {lab_pin.sym} 780 720 0 1 {name=l56 lab=X1}
C {lab_pin.sym} 820 750 0 0 {name=l57 lab=SD6}
C {lab_pin.sym} 820 720 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=MD7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l59 lab=SD6}
C {lab_pin.sym} 1180 720 0 1 {name=l60 lab=X1}
C {lab_pin.sym} 1220 750 0 0 {name=l61 lab=SD7}
C {lab_pin.sym} 1220 720 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 720 0 0 {name=MD8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 690 0 0 {name=l63 lab=SD7}
C {lab_pin.sym} 1580 720 0 1 {name=l64 lab=X1}
C {lab_pin.sym} 1620 750 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1620 720 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 720 0 0 {name=MR1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 690 0 0 {name=l67 lab=VFILT}
C {lab_pin.sym} 1980 720 0 1 {name=l68 lab=VREP}
C {lab_pin.sym} 2020 750 0 0 {name=l69 lab=SR1}
C {lab_pin.sym} 2020 720 0 0 {name=l70 lab=VSS}
T {reference, 6 in series, 1.3 x detector at X1 mean} 1940 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=MR2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 0 {name=l71 lab=SR1}
C {lab_pin.sym} -20 1080 0 1 {name=l72 lab=VREP}
C {lab_pin.sym} 20 1110 0 0 {name=l73 lab=SR2}
C {lab_pin.sym} 20 1080 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1080 0 0 {name=MR3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1050 0 0 {name=l75 lab=SR2}
C {lab_pin.sym} 380 1080 0 1 {name=l76 lab=VREP}
C {lab_pin.sym} 420 1110 0 0 {name=l77 lab=SR3}
C {lab_pin.sym} 420 1080 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1080 0 0 {name=MR4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1050 0 0 {name=l79 lab=SR3}
C {lab_pin.sym} 780 1080 0 1 {name=l80 lab=VREP}
C {lab_pin.sym} 820 1110 0 0 {name=l81 lab=SR4}
C {lab_pin.sym} 820 1080 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1080 0 0 {name=MR5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1050 0 0 {name=l83 lab=SR4}
C {lab_pin.sym} 1180 1080 0 1 {name=l84 lab=VREP}
C {lab_pin.sym} 1220 1110 0 0 {name=l85 lab=SR5}
C {lab_pin.sym} 1220 1080 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1080 0 0 {name=MR6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1050 0 0 {name=l87 lab=SR5}
C {lab_pin.sym} 1580 1080 0 1 {name=l88 lab=VREP}
C {lab_pin.sym} 1620 1110 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1620 1080 0 0 {name=l90 lab=VSS}
