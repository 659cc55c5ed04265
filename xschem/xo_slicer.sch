v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
xo_slicer.sch    Current-starved slicer from X1 to CLK_XO
------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=IN}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=IBIAS_SL}
C {opin.sym} -400 -480 0 0 {name=p5 lab=CLK_XO}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=VREP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBIAS_SL}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=IBIAS_SL}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {input diode, 5 nA} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=10u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 380 0 0 1 {name=l6 lab=BSL}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {tail 10 nA, the only current into O1} 340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=DA}
C {lab_pin.sym} 780 0 0 1 {name=l10 lab=VREP}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {pair, X1 against its mean at VREP} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=O1}
C {lab_pin.sym} 1180 0 0 1 {name=l14 lab=IN}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M5 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1580 0 0 1 {name=l18 lab=DA}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=DA}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VDD}
T {mirror load} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M6 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1980 0 0 1 {name=l22 lab=DA}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=O1}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M7 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=VPS}
C {lab_pin.sym} -20 360 0 1 {name=l26 lab=BSL}
C {lab_pin.sym} 20 390 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 360 0 0 {name=l28 lab=VSS}
T {feeds the PMOS diode} -60 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 360 0 0 {name=M8 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 380 360 0 1 {name=l30 lab=VPS}
C {lab_pin.sym} 420 390 0 0 {name=l31 lab=VPS}
C {lab_pin.sym} 420 360 0 0 {name=l32 lab=VDD}
T {PMOS diode, 5 nA} 340 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 360 0 0 {name=M9 l=10u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 780 360 0 1 {name=l34 lab=VPS}
C {lab_pin.sym} 820 390 0 0 {name=l35 lab=P2}
C {lab_pin.sym} 820 360 0 0 {name=l36 lab=VDD}
T {starved inverter, 40 nA each side, drawn only while O1 crosses} 740 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 360 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l37 lab=P2}
C {lab_pin.sym} 1180 360 0 1 {name=l38 lab=O1}
C {lab_pin.sym} 1220 390 0 0 {name=l39 lab=O2}
C {lab_pin.sym} 1220 360 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 360 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l41 lab=O2}
C {lab_pin.sym} 1580 360 0 1 {name=l42 lab=O1}
C {lab_pin.sym} 1620 390 0 0 {name=l43 lab=N2}
C {lab_pin.sym} 1620 360 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 360 0 0 {name=M12 l=10u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l45 lab=N2}
C {lab_pin.sym} 1980 360 0 1 {name=l46 lab=BSL}
C {lab_pin.sym} 2020 390 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2020 360 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} -20 720 0 1 {name=l50 lab=O2}
C {lab_pin.sym} 20 750 0 0 {name=l51 lab=O3}
C {lab_pin.sym} 20 720 0 0 {name=l52 lab=VDD}
T {minimum inverters} -60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 720 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 690 0 0 {name=l53 lab=O3}
C {lab_pin.sym} 380 720 0 1 {name=l54 lab=O2}
C {lab_pin.sym} 420 750 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 420 720 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 720 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 690 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 780 720 0 1 {name=l58 lab=O3}
C {lab_pin.sym} 820 750 0 0 {name=l59 lab=CLK_XO}
C {lab_pin.sym} 820 720 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l61 lab=CLK_XO}
C {lab_pin.sym} 1180 720 0 1 {name=l62 lab=O3}
C {lab_pin.sym} 1220 750 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 720 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 720 0 0 {name=R1 w=0.5u l=3890u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 690 0 0 {name=l65 lab=IBIAS_SL}
C {lab_pin.sym} 1600 750 0 0 {name=l66 lab=BSL}
T {2 MOhm, keeps drain kicks of the mirrors out of bias_npn} 1540 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 720 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 690 0 0 {name=l67 lab=IBIAS_SL}
C {lab_pin.sym} 2000 750 0 0 {name=l68 lab=VSS}
T {1 pF} 1940 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1080 0 0 {name=C3 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1050 0 0 {name=l69 lab=BSL}
C {lab_pin.sym} 0 1110 0 0 {name=l70 lab=VSS}
T {1 pF} -60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1080 0 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1050 0 0 {name=l71 lab=VPS}
C {lab_pin.sym} 400 1110 0 0 {name=l72 lab=VDD}
T {1 pF, the same for M9} 340 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1080 0 0 {name=C4 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1050 0 0 {name=lc4p lab=P2}
C {lab_pin.sym} 800 1110 0 0 {name=lc4m lab=VDD}
T {100 fF rail reservoir} 740 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1080 0 0 {name=C5 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1050 0 0 {name=lc5p lab=N2}
C {lab_pin.sym} 1200 1110 0 0 {name=lc5m lab=VSS}
T {100 fF rail reservoir} 1140 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1080 0 0 {name=C6 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1050 0 0 {name=lc6p lab=O2}
C {lab_pin.sym} 1600 1110 0 0 {name=lc6m lab=VSS}
T {20 fF edge load} 1540 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1080 0 0 {name=C7 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1050 0 0 {name=lc7p lab=O3}
C {lab_pin.sym} 2000 1110 0 0 {name=lc7m lab=VSS}
T {20 fF edge load} 1940 1140 0 0 0.2 0.2 {}
T {The reservoirs and edge loads keep every edge of the chain over several
time steps. With only a few fF on these nets the PSP103 iterate went to
NaN within one step and the transient stopped.} 1540 1170 0 0 0.2 0.2 {}
C {capa.sym} 0 1440 0 0 {name=C8 m=1 value=5f}
C {lab_pin.sym} 0 1410 0 0 {name=lc8p lab=O1}
C {lab_pin.sym} 0 1470 0 0 {name=lc8m lab=VSS}
T {5 fF, drains and two gates} -60 1500 0 0 0.2 0.2 {}
C {capa.sym} 400 1440 0 0 {name=C9 m=1 value=10f}
C {lab_pin.sym} 400 1410 0 0 {name=lc9p lab=P2}
C {lab_pin.sym} 400 1470 0 0 {name=lc9m lab=VSS}
T {10 fF, eight drain fingers} 340 1500 0 0 0.2 0.2 {}
C {capa.sym} 800 1440 0 0 {name=C10 m=1 value=10f}
C {lab_pin.sym} 800 1410 0 0 {name=lc10p lab=N2}
C {lab_pin.sym} 800 1470 0 0 {name=lc10m lab=VSS}
T {10 fF, eight drain fingers} 740 1500 0 0 0.2 0.2 {}
C {capa.sym} 1200 1440 0 0 {name=C11 m=1 value=5f}
C {lab_pin.sym} 1200 1410 0 0 {name=lc11p lab=O2}
C {lab_pin.sym} 1200 1470 0 0 {name=lc11m lab=VSS}
T {5 fF, local wire and gates} 1140 1500 0 0 0.2 0.2 {}
C {capa.sym} 1600 1440 0 0 {name=C12 m=1 value=5f}
C {lab_pin.sym} 1600 1410 0 0 {name=lc12p lab=O3}
C {lab_pin.sym} 1600 1470 0 0 {name=lc12m lab=VSS}
T {5 fF, local wire and gates} 1540 1500 0 0 0.2 0.2 {}
C {capa.sym} 2000 1440 0 0 {name=C13 m=1 value=20f}
C {lab_pin.sym} 2000 1410 0 0 {name=lc13p lab=CLK_XO}
C {lab_pin.sym} 2000 1470 0 0 {name=lc13m lab=VSS}
T {20 fF, route to the logic} 1940 1500 0 0 0.2 0.2 {}
