v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
bias_npn.sch    PTAT and VBE/R unit currents with start-up
----------------------------------------------------------------} -800 -1400 0 0 0.3 0.3 {}
C {iopin.sym} -800 -1200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 -1170 0 0 {name=p2 lab=VSS}
C {opin.sym} -800 -1140 0 0 {name=p3 lab=IA_P}
C {opin.sym} -800 -1110 0 0 {name=p4 lab=IA_N}
C {opin.sym} -800 -1080 0 0 {name=p5 lab=IB_P}
C {opin.sym} -800 -1050 0 0 {name=p6 lab=IB_N}
C {opin.sym} -800 -1020 0 0 {name=p7 lab=VCP}
C {opin.sym} -800 -990 0 0 {name=p8 lab=VCN}
C {opin.sym} -800 -960 0 0 {name=p9 lab=IBIAS_ALC}
C {opin.sym} -800 -930 0 0 {name=p10 lab=IBIAS_OTA}
C {opin.sym} -800 -900 0 0 {name=p11 lab=IBIAS_SL}
T {PTAT core} -460 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=M1 l=45u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -420 0 0 0 {name=l2 lab=IA_P}
C {lab_pin.sym} -380 30 0 0 {name=l3 lab=VBE1}
C {lab_pin.sym} -380 0 0 0 {name=l4 lab=VDD}
T {four DAC source units, 16 nA} -250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 0 0 0 {name=M2 l=45u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 0 0 0 0 {name=l6 lab=IA_P}
C {lab_pin.sym} 40 30 0 0 {name=l7 lab=IA_P}
C {lab_pin.sym} 40 0 0 0 {name=l8 lab=VDD}
T {four units as diode, drives IA_P} 170 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -400 260 0 0 {name=Q1 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} -380 230 0 0 {name=l9 lab=VBE1}
C {lab_pin.sym} -420 260 0 0 {name=l10 lab=VBE1}
C {lab_pin.sym} -380 290 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -380 260 0 0 {name=l12 lab=VSS}
T {unit emitter, selft=0 as self-heating stalls at nA} -250 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 20 260 0 0 {name=Q2 model="npn13G2 selft=0" spiceprefix=X Nx=8}
C {lab_pin.sym} 40 230 0 0 {name=l13 lab=IA_P}
C {lab_pin.sym} 0 260 0 0 {name=l14 lab=VBE1}
C {lab_pin.sym} 40 290 0 0 {name=l15 lab=PTAT_EMITTER}
C {lab_pin.sym} 40 260 0 0 {name=l16 lab=VSS}
T {8 emitters, dVBE = VT ln 8, selft=0} 170 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 260 0 0 {name=R1 w=0.5e-6 l=1675e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 230 0 0 {name=l17 lab=PTAT_EMITTER}
C {lab_pin.sym} 440 290 0 0 {name=l18 lab=PTAT_R1}
C {sg13g2_pr/rppd.sym} 560 260 0 0 {name=R2 w=0.5e-6 l=1675e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 230 0 0 {name=l19 lab=PTAT_R1}
C {lab_pin.sym} 560 290 0 0 {name=l20 lab=PTAT_R2}
C {sg13g2_pr/rppd.sym} 680 260 0 0 {name=R3 w=0.5e-6 l=1675e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 230 0 0 {name=l21 lab=PTAT_R2}
C {lab_pin.sym} 680 290 0 0 {name=l22 lab=PTAT_R3}
C {sg13g2_pr/rppd.sym} 800 260 0 0 {name=R4 w=0.5e-6 l=1675e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 230 0 0 {name=l23 lab=PTAT_R3}
C {lab_pin.sym} 800 290 0 0 {name=l24 lab=VSS}
T {R1-R4 3.4 MOhm in four segments, sets Ia} 440 320 0 0 0.2 0.2 {}
T {Gate leakage of the DAC sources on IA_P is taken from the core current
ahead of M3, so the NMOS units still copy the PMOS units. The sink
and IB_P references run at four units to divide their own error by four.} -400 -320 0 0 0.2 0.2 {}
T {Ia sink reference} -460 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 520 0 0 {name=M3 l=45u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 490 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -420 520 0 0 {name=l26 lab=IA_P}
C {lab_pin.sym} -380 550 0 0 {name=l27 lab=IA_SOURCE}
C {lab_pin.sym} -380 520 0 0 {name=l28 lab=VDD}
T {four DAC source units} -250 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 780 0 0 {name=M4 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 750 0 0 {name=l29 lab=IA_SOURCE}
C {lab_pin.sym} -420 780 0 0 {name=l30 lab=VCP}
C {lab_pin.sym} -380 810 0 0 {name=l31 lab=VCN}
C {lab_pin.sym} -380 780 0 0 {name=l32 lab=VDD}
T {four DAC cascodes} -250 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1040 0 0 {name=M5 l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1010 0 0 {name=l33 lab=VCN}
C {lab_pin.sym} -420 1040 0 0 {name=l34 lab=VCN}
C {lab_pin.sym} -380 1070 0 0 {name=l35 lab=IA_N}
C {lab_pin.sym} -380 1040 0 0 {name=l36 lab=VSS}
T {four cascode replicas, set VCN} -250 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1300 0 0 {name=M6 l=90u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1270 0 0 {name=l37 lab=IA_N}
C {lab_pin.sym} -420 1300 0 0 {name=l38 lab=IA_N}
C {lab_pin.sym} -380 1330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} -380 1300 0 0 {name=l40 lab=VSS}
T {four sink units as diode, cuts the gate-leakage error by four} -250 1340 0 0 0.2 0.2 {}
T {VCP generator} -40 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 520 0 0 {name=M7 l=45u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 490 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 0 520 0 0 {name=l42 lab=VCP_UNIT}
C {lab_pin.sym} 40 550 0 0 {name=l43 lab=VCP_UNIT}
C {lab_pin.sym} 40 520 0 0 {name=l44 lab=VDD}
T {unit source as diode} 170 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 780 0 0 {name=M8 l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 750 0 0 {name=l45 lab=VCP_UNIT}
C {lab_pin.sym} 0 780 0 0 {name=l46 lab=VCP}
C {lab_pin.sym} 40 810 0 0 {name=l47 lab=VCP}
C {lab_pin.sym} 40 780 0 0 {name=l48 lab=VDD}
T {two DAC cascodes, unit VSD 25 mV below VSG} 170 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 1040 0 0 {name=M9 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 1010 0 0 {name=l49 lab=VCP}
C {lab_pin.sym} 0 1040 0 0 {name=l50 lab=VCN}
C {lab_pin.sym} 40 1070 0 0 {name=l51 lab=VCP_SINK}
C {lab_pin.sym} 40 1040 0 0 {name=l52 lab=VSS}
T {DAC cascode} 170 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 1300 0 0 {name=M10 l=90u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 1270 0 0 {name=l53 lab=VCP_SINK}
C {lab_pin.sym} 0 1300 0 0 {name=l54 lab=IA_N}
C {lab_pin.sym} 40 1330 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 40 1300 0 0 {name=l56 lab=VSS}
T {DAC sink unit} 170 1340 0 0 0.2 0.2 {}
T {VBE/R core} 800 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 0 0 0 {name=M11 l=5u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -30 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 840 0 0 0 {name=l58 lab=VBE_GATE}
C {lab_pin.sym} 880 30 0 0 {name=l59 lab=VBE3}
C {lab_pin.sym} 880 0 0 0 {name=l60 lab=VDD}
T {8 Ib units into the R5 string, short L keeps VBE_GATE fast} 1010 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M12 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1260 0 0 0 {name=l62 lab=IA_P}
C {lab_pin.sym} 1300 30 0 0 {name=l63 lab=IB_N}
C {lab_pin.sym} 1300 0 0 0 {name=l64 lab=VDD}
T {1.5 nA PTAT collector load, well above the gate leakage on IB_N} 1430 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M13 l=5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1680 0 0 0 {name=l66 lab=VBE_GATE}
C {lab_pin.sym} 1720 30 0 0 {name=l67 lab=VBE_GATE}
C {lab_pin.sym} 1720 0 0 0 {name=l68 lab=VDD}
T {mirror diode, 4 nA} 1850 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1280 260 0 0 {name=Q3 model="npn13G2 selft=0" spiceprefix=X Nx=4}
C {lab_pin.sym} 1300 230 0 0 {name=l69 lab=IB_N}
C {lab_pin.sym} 1260 260 0 0 {name=l70 lab=VBE3}
C {lab_pin.sym} 1300 290 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1300 260 0 0 {name=l72 lab=VSS}
T {senses VBE, 4 emitters widen r over temperature, selft=0} 1430 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 260 0 0 {name=M14 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 230 0 0 {name=l73 lab=VBE_GATE}
C {lab_pin.sym} 1680 260 0 0 {name=l74 lab=VCN}
C {lab_pin.sym} 1720 290 0 0 {name=l75 lab=IB_SENSE}
C {lab_pin.sym} 1720 260 0 0 {name=l76 lab=VSS}
T {DAC cascode} 1850 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 520 0 0 {name=M15 l=90u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 490 0 0 {name=l77 lab=IB_SENSE}
C {lab_pin.sym} 1680 520 0 0 {name=l78 lab=IB_N}
C {lab_pin.sym} 1720 550 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1720 520 0 0 {name=l80 lab=VSS}
T {DAC sink unit in the loop} 1850 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2120 260 0 0 {name=C1 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l81 lab=IB_N}
C {lab_pin.sym} 2120 290 0 0 {name=l82 lab=VSS}
T {dominant pole with the DAC gates} 2270 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 860 780 0 0 {name=R5 w=0.5e-6 l=1576e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 750 0 0 {name=l83 lab=VBE3}
C {lab_pin.sym} 860 810 0 0 {name=l84 lab=VBE_R1}
C {sg13g2_pr/rppd.sym} 960 780 0 0 {name=R6 w=0.5e-6 l=1576e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 750 0 0 {name=l85 lab=VBE_R1}
C {lab_pin.sym} 960 810 0 0 {name=l86 lab=VBE_R2}
C {sg13g2_pr/rppd.sym} 1060 780 0 0 {name=R7 w=0.5e-6 l=1576e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 750 0 0 {name=l87 lab=VBE_R2}
C {lab_pin.sym} 1060 810 0 0 {name=l88 lab=VBE_R3}
C {sg13g2_pr/rppd.sym} 1160 780 0 0 {name=R8 w=0.5e-6 l=1576e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 750 0 0 {name=l89 lab=VBE_R3}
C {lab_pin.sym} 1160 810 0 0 {name=l90 lab=VBE_R4}
C {sg13g2_pr/rppd.sym} 1260 780 0 0 {name=R9 w=0.5e-6 l=1576e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 750 0 0 {name=l91 lab=VBE_R4}
C {lab_pin.sym} 1260 810 0 0 {name=l92 lab=VBE_R5}
C {sg13g2_pr/rppd.sym} 1360 780 0 0 {name=R10 w=0.5e-6 l=1576e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 750 0 0 {name=l93 lab=VBE_R5}
C {lab_pin.sym} 1360 810 0 0 {name=l94 lab=VBE_R6}
C {sg13g2_pr/rppd.sym} 860 920 0 0 {name=R11 w=0.5e-6 l=1576e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 890 0 0 {name=l95 lab=VBE_R6}
C {lab_pin.sym} 860 950 0 0 {name=l96 lab=VBE_R7}
C {sg13g2_pr/rppd.sym} 960 920 0 0 {name=R12 w=0.5e-6 l=1576e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 890 0 0 {name=l97 lab=VBE_R7}
C {lab_pin.sym} 960 950 0 0 {name=l98 lab=VBE_R8}
C {sg13g2_pr/rppd.sym} 1060 920 0 0 {name=R13 w=0.5e-6 l=1576e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 890 0 0 {name=l99 lab=VBE_R8}
C {lab_pin.sym} 1060 950 0 0 {name=l100 lab=VBE_R9}
C {sg13g2_pr/rppd.sym} 1160 920 0 0 {name=R14 w=0.5e-6 l=1576e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 890 0 0 {name=l101 lab=VBE_R9}
C {lab_pin.sym} 1160 950 0 0 {name=l102 lab=VBE_R10}
C {sg13g2_pr/rppd.sym} 1260 920 0 0 {name=R15 w=0.5e-6 l=1576e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 890 0 0 {name=l103 lab=VBE_R10}
C {lab_pin.sym} 1260 950 0 0 {name=l104 lab=VBE_R11}
C {sg13g2_pr/rppd.sym} 1360 920 0 0 {name=R16 w=0.5e-6 l=1576e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 890 0 0 {name=l105 lab=VBE_R11}
C {lab_pin.sym} 1360 950 0 0 {name=l106 lab=VBE_R12}
C {sg13g2_pr/rppd.sym} 860 1060 0 0 {name=R17 w=0.5e-6 l=1576e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 1030 0 0 {name=l107 lab=VBE_R12}
C {lab_pin.sym} 860 1090 0 0 {name=l108 lab=VBE_R13}
C {sg13g2_pr/rppd.sym} 960 1060 0 0 {name=R18 w=0.5e-6 l=1576e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1030 0 0 {name=l109 lab=VBE_R13}
C {lab_pin.sym} 960 1090 0 0 {name=l110 lab=VBE_R14}
C {sg13g2_pr/rppd.sym} 1060 1060 0 0 {name=R19 w=0.5e-6 l=1576e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 1030 0 0 {name=l111 lab=VBE_R14}
C {lab_pin.sym} 1060 1090 0 0 {name=l112 lab=VBE_R15}
C {sg13g2_pr/rppd.sym} 1160 1060 0 0 {name=R20 w=0.5e-6 l=1576e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 1030 0 0 {name=l113 lab=VBE_R15}
C {lab_pin.sym} 1160 1090 0 0 {name=l114 lab=VBE_R16}
C {sg13g2_pr/rppd.sym} 1260 1060 0 0 {name=R21 w=0.5e-6 l=1576e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1030 0 0 {name=l115 lab=VBE_R16}
C {lab_pin.sym} 1260 1090 0 0 {name=l116 lab=VBE_R17}
C {sg13g2_pr/rppd.sym} 1360 1060 0 0 {name=R22 w=0.5e-6 l=1576e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 1030 0 0 {name=l117 lab=VBE_R17}
C {lab_pin.sym} 1360 1090 0 0 {name=l118 lab=VSS}
T {R5-R22 14 MOhm in eighteen segments, sets Ib and r} 860 1320 0 0 0.2 0.2 {}
T {The PTAT current in M12 lifts IB_N whenever Q3 is off, which starts
the VBE/R loop once the PTAT core runs. M12 fed from VBE_GATE would
leave the loop a dead state of its own.} 2540 0 0 0 0.2 0.2 {}
T {Ib source reference} -460 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1820 0 0 {name=M16 l=45u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 1790 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} -420 1820 0 0 {name=l120 lab=IB_P}
C {lab_pin.sym} -380 1850 0 0 {name=l121 lab=IB_P}
C {lab_pin.sym} -380 1820 0 0 {name=l122 lab=VDD}
T {four units as diode, cuts the gate-leakage error by four} -250 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 2080 0 0 {name=M17 l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 2050 0 0 {name=l123 lab=IB_P}
C {lab_pin.sym} -420 2080 0 0 {name=l124 lab=VCN}
C {lab_pin.sym} -380 2110 0 0 {name=l125 lab=IB_N_REPLICA}
C {lab_pin.sym} -380 2080 0 0 {name=l126 lab=VSS}
T {four DAC cascodes} -250 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 2340 0 0 {name=M18 l=90u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 2310 0 0 {name=l127 lab=IB_N_REPLICA}
C {lab_pin.sym} -420 2340 0 0 {name=l128 lab=IB_N}
C {lab_pin.sym} -380 2370 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} -380 2340 0 0 {name=l130 lab=VSS}
T {four DAC sink units} -250 2380 0 0 0.2 0.2 {}
T {Bias outputs} 380 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1820 0 0 {name=M19 l=20u w=8.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1790 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 420 1820 0 0 {name=l132 lab=IA_P}
C {lab_pin.sym} 460 1850 0 0 {name=l133 lab=IBIAS_ALC}
C {lab_pin.sym} 460 1820 0 0 {name=l134 lab=VDD}
T {20 nA PTAT} 590 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1820 0 0 {name=M20 l=20u w=4.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1790 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 840 1820 0 0 {name=l136 lab=IA_P}
C {lab_pin.sym} 880 1850 0 0 {name=l137 lab=IBIAS_OTA}
C {lab_pin.sym} 880 1820 0 0 {name=l138 lab=VDD}
T {10 nA PTAT} 1010 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1820 0 0 {name=M21 l=20u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1790 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 1260 1820 0 0 {name=l140 lab=IA_P}
C {lab_pin.sym} 1300 1850 0 0 {name=l141 lab=IBIAS_SL}
C {lab_pin.sym} 1300 1820 0 0 {name=l142 lab=VDD}
T {5 nA PTAT} 1430 1860 0 0 0.2 0.2 {}
T {Start-up} 1640 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1820 0 0 {name=M22 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1790 0 0 {name=l143 lab=START}
C {lab_pin.sym} 1680 1820 0 0 {name=l144 lab=VSS}
C {lab_pin.sym} 1720 1850 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 1720 1820 0 0 {name=l146 lab=VSS}
T {leakage holds START low while off} 1850 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 1820 0 0 {name=M23 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 1790 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 2100 1820 0 0 {name=l148 lab=IA_P}
C {lab_pin.sym} 2140 1850 0 0 {name=l149 lab=START}
C {lab_pin.sym} 2140 1820 0 0 {name=l150 lab=VDD}
T {PTAT current pulls START high} 2270 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 1820 0 0 {name=M24 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2560 1790 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 2520 1820 0 0 {name=l152 lab=START}
C {lab_pin.sym} 2560 1850 0 0 {name=l153 lab=VBE1}
C {lab_pin.sym} 2560 1820 0 0 {name=l154 lab=VDD}
T {kick into the PTAT diode} 2690 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2960 1820 0 0 {name=C2 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2960 1790 0 0 {name=l155 lab=START}
C {lab_pin.sym} 2960 1850 0 0 {name=l156 lab=VSS}
T {holds START low on a supply ramp} 3110 1860 0 0 0.2 0.2 {}
