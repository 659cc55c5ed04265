v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
integrator_ota.sch    Folded-cascode OTA with switched-capacitor CMFB
------------------------------------------------------------} -400 -600 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -375 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -350 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -325 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -300 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -275 0 0 {name=p6 lab=OUTN}
C {opin.sym} -400 -250 0 0 {name=p7 lab=VCM}
C {ipin.sym} -400 -225 0 0 {name=p8 lab=IBIAS}
C {opin.sym} -400 -200 0 0 {name=p9 lab=CMFB_OUT}
C {ipin.sym} -400 -175 0 0 {name=p10 lab=CMFB_IN}
C {ipin.sym} -400 -150 0 0 {name=p11 lab=SHARE}
C {ipin.sym} -400 -125 0 0 {name=p12 lab=CHARGE}
C {ipin.sym} -400 -100 0 0 {name=p13 lab=RESET}
T {Bias} -60 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNB l=8u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {diode for IBIAS, long L for Vgs} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CB model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 300 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {0.5 pF, bias line quiet at clock edges} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNB1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l7 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 620 30 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {leg for VBP} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPB l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l12 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 30 0 1 {name=l13 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 0 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {diode, the sources are 8 fingers of it} 840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNB2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 1180 0 0 0 {name=l16 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1220 30 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {leg for VCASP} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPCB l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l20 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 1520 30 0 1 {name=l21 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 1520 0 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {weak diode, about 150 mV on sources} 1440 45 0 0 0.2 0.2 {}
T {Input pair and tail} -60 140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNT l=8u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l23 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 250 0 0 {name=l24 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 280 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {60 nA tail, ratio trimmed for DIBL} -60 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=MN1 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l27 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 280 250 0 0 {name=l28 sig_type=std_logic lab=INP}
C {lab_pin.sym} 320 280 0 1 {name=l29 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 250 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {weak inversion pair, L 2 for ro} 240 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MN2 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l31 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 580 250 0 0 {name=l32 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 280 0 1 {name=l33 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 250 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {Folded cascode} -60 390 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPS1 l=4u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l36 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 530 0 1 {name=l37 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 20 500 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {60 nA, pair plus output branch} -60 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MPS2 l=4u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 500 0 0 {name=l40 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 530 0 1 {name=l41 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 320 500 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MPC1 l=3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l43 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 580 500 0 0 {name=l44 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 620 530 0 1 {name=l45 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 620 500 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {L 3, PMOS ro sets most of the gain} 540 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MPC2 l=3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l47 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 880 500 0 0 {name=l48 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 920 530 0 1 {name=l49 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 920 500 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MNC1 l=3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l51 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1180 500 0 0 {name=l52 sig_type=std_logic lab=GBN}
C {lab_pin.sym} 1220 530 0 1 {name=l53 sig_type=std_logic lab=SINKN}
C {lab_pin.sym} 1220 500 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {gate from booster} 1140 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MNC2 l=3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l55 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1480 500 0 0 {name=l56 sig_type=std_logic lab=GBP}
C {lab_pin.sym} 1520 530 0 1 {name=l57 sig_type=std_logic lab=SINKP}
C {lab_pin.sym} 1520 500 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=MNS1 l=8u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l59 sig_type=std_logic lab=SINKN}
C {lab_pin.sym} 1780 500 0 0 {name=l60 sig_type=std_logic lab=CMFB_IN}
C {lab_pin.sym} 1820 530 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 500 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {30 nA, gate from CMFB} 1740 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=MNS2 l=8u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l63 sig_type=std_logic lab=SINKP}
C {lab_pin.sym} 2080 500 0 0 {name=l64 sig_type=std_logic lab=CMFB_IN}
C {lab_pin.sym} 2120 530 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 500 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {Cascode boosters} -60 640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MNA1 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l67 sig_type=std_logic lab=GBN}
C {lab_pin.sym} -20 750 0 0 {name=l68 sig_type=std_logic lab=SINKN}
C {lab_pin.sym} 20 780 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 750 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {Vgs sets sink Vds, NMOS ro is low} -60 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 750 0 0 {name=MPA1 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 750 0 0 {name=l72 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 780 0 1 {name=l73 sig_type=std_logic lab=GBN}
C {lab_pin.sym} 320 750 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {about 4 nA load} 240 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=MNA2 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l75 sig_type=std_logic lab=GBP}
C {lab_pin.sym} 580 750 0 0 {name=l76 sig_type=std_logic lab=SINKP}
C {lab_pin.sym} 620 780 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 750 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 750 0 0 {name=MPA2 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 750 0 0 {name=l80 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 780 0 1 {name=l81 sig_type=std_logic lab=GBP}
C {lab_pin.sym} 920 750 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {Switched-capacitor CMFB} -60 890 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=XISN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l83 sig_type=std_logic lab=SHAREB}
C {lab_pin.sym} -20 1000 0 0 {name=l84 sig_type=std_logic lab=SHARE}
C {lab_pin.sym} 20 1030 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=XISP l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1000 0 0 {name=l88 sig_type=std_logic lab=SHARE}
C {lab_pin.sym} 320 1030 0 1 {name=l89 sig_type=std_logic lab=SHAREB}
C {lab_pin.sym} 320 1000 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=XICN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l91 sig_type=std_logic lab=CHARGEB}
C {lab_pin.sym} 580 1000 0 0 {name=l92 sig_type=std_logic lab=CHARGE}
C {lab_pin.sym} 620 1030 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1000 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=XICP l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 1000 0 0 {name=l96 sig_type=std_logic lab=CHARGE}
C {lab_pin.sym} 920 1030 0 1 {name=l97 sig_type=std_logic lab=CHARGEB}
C {lab_pin.sym} 920 1000 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=CC1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 1 {name=l99 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1200 1030 0 1 {name=l100 sig_type=std_logic lab=CMFB_OUT}
T {1 pF sense} 1140 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 0 0 {name=CC2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 1 {name=l101 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1500 1030 0 1 {name=l102 sig_type=std_logic lab=CMFB_OUT}
C {sg13g2_pr/cap_cmim.sym} 1800 1000 0 0 {name=CS1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 970 0 1 {name=l103 sig_type=std_logic lab=CSP1}
C {lab_pin.sym} 1800 1030 0 1 {name=l104 sig_type=std_logic lab=CSM1}
T {1 pF refresh, stiff against switch leakage at ff_hot} 1740 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1000 0 0 {name=CS2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 970 0 1 {name=l105 sig_type=std_logic lab=CSP2}
C {lab_pin.sym} 2100 1030 0 1 {name=l106 sig_type=std_logic lab=CSM2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=SW1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l107 sig_type=std_logic lab=CSP1}
C {lab_pin.sym} -20 1250 0 0 {name=l108 sig_type=std_logic lab=SHARE}
C {lab_pin.sym} 20 1280 0 1 {name=l109 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 1250 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {minimum switches, nA currents} -60 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1250 0 0 {name=SW1P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 1 {name=l111 sig_type=std_logic lab=CSP1}
C {lab_pin.sym} 280 1250 0 0 {name=l112 sig_type=std_logic lab=SHAREB}
C {lab_pin.sym} 320 1280 0 1 {name=l113 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 320 1250 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1250 0 0 {name=SW2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1220 0 1 {name=l115 sig_type=std_logic lab=CSM1}
C {lab_pin.sym} 580 1250 0 0 {name=l116 sig_type=std_logic lab=SHARE}
C {lab_pin.sym} 620 1280 0 1 {name=l117 sig_type=std_logic lab=CMFB_OUT}
C {lab_pin.sym} 620 1250 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {NMOS alone near VSS, small for gate leakage} 540 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1250 0 0 {name=SW3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1220 0 1 {name=l119 sig_type=std_logic lab=CSP2}
C {lab_pin.sym} 880 1250 0 0 {name=l120 sig_type=std_logic lab=SHARE}
C {lab_pin.sym} 920 1280 0 1 {name=l121 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 920 1250 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1250 0 0 {name=SW3P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 1 {name=l123 sig_type=std_logic lab=CSP2}
C {lab_pin.sym} 1180 1250 0 0 {name=l124 sig_type=std_logic lab=SHAREB}
C {lab_pin.sym} 1220 1280 0 1 {name=l125 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1220 1250 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1250 0 0 {name=SW4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 1 {name=l127 sig_type=std_logic lab=CSM2}
C {lab_pin.sym} 1480 1250 0 0 {name=l128 sig_type=std_logic lab=SHARE}
C {lab_pin.sym} 1520 1280 0 1 {name=l129 sig_type=std_logic lab=CMFB_OUT}
C {lab_pin.sym} 1520 1250 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1250 0 0 {name=SW5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1220 0 1 {name=l131 sig_type=std_logic lab=CSP1}
C {lab_pin.sym} 1780 1250 0 0 {name=l132 sig_type=std_logic lab=CHARGE}
C {lab_pin.sym} 1820 1280 0 1 {name=l133 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1820 1250 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1250 0 0 {name=SW5P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1220 0 1 {name=l135 sig_type=std_logic lab=CSP1}
C {lab_pin.sym} 2080 1250 0 0 {name=l136 sig_type=std_logic lab=CHARGEB}
C {lab_pin.sym} 2120 1280 0 1 {name=l137 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2120 1250 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=SW6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l139 sig_type=std_logic lab=CSM1}
C {lab_pin.sym} -20 1500 0 0 {name=l140 sig_type=std_logic lab=CHARGE}
C {lab_pin.sym} 20 1530 0 1 {name=l141 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 1500 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=SW7N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l143 sig_type=std_logic lab=CSP2}
C {lab_pin.sym} 280 1500 0 0 {name=l144 sig_type=std_logic lab=CHARGE}
C {lab_pin.sym} 320 1530 0 1 {name=l145 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 1500 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=SW7P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l147 sig_type=std_logic lab=CSP2}
C {lab_pin.sym} 580 1500 0 0 {name=l148 sig_type=std_logic lab=CHARGEB}
C {lab_pin.sym} 620 1530 0 1 {name=l149 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 620 1500 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=SW8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l151 sig_type=std_logic lab=CSM2}
C {lab_pin.sym} 880 1500 0 0 {name=l152 sig_type=std_logic lab=CHARGE}
C {lab_pin.sym} 920 1530 0 1 {name=l153 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 1500 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MNR l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l155 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1180 1500 0 0 {name=l156 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 1530 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1500 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {sink reference, one finger} 1140 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=MPR l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 1500 0 0 {name=l160 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1520 1530 0 1 {name=l161 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 1500 0 1 {name=l162 sig_type=std_logic lab=VDD}
T {Start state on RESET} -60 1640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1750 0 0 {name=XIRN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1720 0 1 {name=l163 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} -20 1750 0 0 {name=l164 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 20 1780 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1750 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1750 0 0 {name=XIRP l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1720 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1750 0 0 {name=l168 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 320 1780 0 1 {name=l169 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 320 1750 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1750 0 0 {name=SW9N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1720 0 1 {name=l171 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 580 1750 0 0 {name=l172 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 620 1780 0 1 {name=l173 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 620 1750 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {outputs to VCM and CMFB to VBN} 540 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1750 0 0 {name=SW9P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1720 0 1 {name=l175 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 880 1750 0 0 {name=l176 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 920 1780 0 1 {name=l177 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 920 1750 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1750 0 0 {name=SW10N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1720 0 1 {name=l179 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1180 1750 0 0 {name=l180 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 1220 1780 0 1 {name=l181 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 1750 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1750 0 0 {name=SW10P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1720 0 1 {name=l183 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1480 1750 0 0 {name=l184 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 1520 1780 0 1 {name=l185 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1520 1750 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1750 0 0 {name=SW11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1720 0 1 {name=l187 sig_type=std_logic lab=CMFB_OUT}
C {lab_pin.sym} 1780 1750 0 0 {name=l188 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 1820 1780 0 1 {name=l189 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1820 1750 0 1 {name=l190 sig_type=std_logic lab=VSS}
T {Common-mode reference and buffer} -60 1890 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPD1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2000 0 0 {name=l192 sig_type=std_logic lab=VD1}
C {lab_pin.sym} 20 2030 0 1 {name=l193 sig_type=std_logic lab=VD1}
C {lab_pin.sym} 20 2000 0 1 {name=l194 sig_type=std_logic lab=VDD}
T {four equal diodes, VDD/2} -60 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2000 0 0 {name=MPD2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1970 0 1 {name=l195 sig_type=std_logic lab=VD1}
C {lab_pin.sym} 280 2000 0 0 {name=l196 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 320 2030 0 1 {name=l197 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 320 2000 0 1 {name=l198 sig_type=std_logic lab=VD1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2000 0 0 {name=MPD3 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l199 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 580 2000 0 0 {name=l200 sig_type=std_logic lab=VD3}
C {lab_pin.sym} 620 2030 0 1 {name=l201 sig_type=std_logic lab=VD3}
C {lab_pin.sym} 620 2000 0 1 {name=l202 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2000 0 0 {name=MPD4 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1970 0 1 {name=l203 sig_type=std_logic lab=VD3}
C {lab_pin.sym} 880 2000 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 2030 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 2000 0 1 {name=l206 sig_type=std_logic lab=VD3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MNVT l=8u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l207 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 1180 2000 0 0 {name=l208 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1220 2030 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2000 0 1 {name=l210 sig_type=std_logic lab=VSS}
T {about 25 nA, sinks or sources the DUMP mismatch} 1140 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2000 0 0 {name=MNV1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 1 {name=l211 sig_type=std_logic lab=VMIR}
C {lab_pin.sym} 1480 2000 0 0 {name=l212 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1520 2030 0 1 {name=l213 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 1520 2000 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2000 0 0 {name=MNV2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 1 {name=l215 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1780 2000 0 0 {name=l216 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1820 2030 0 1 {name=l217 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 1820 2000 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2000 0 0 {name=MPV1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1970 0 1 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 2000 0 0 {name=l220 sig_type=std_logic lab=VMIR}
C {lab_pin.sym} 2120 2030 0 1 {name=l221 sig_type=std_logic lab=VMIR}
C {lab_pin.sym} 2120 2000 0 1 {name=l222 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2250 0 0 {name=MPV2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2220 0 1 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2250 0 0 {name=l224 sig_type=std_logic lab=VMIR}
C {lab_pin.sym} 20 2280 0 1 {name=l225 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 2250 0 1 {name=l226 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 300 2250 0 0 {name=CVCM model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2220 0 1 {name=l227 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 300 2280 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {2 pF hold for switch charge} 240 2295 0 0 0.2 0.2 {}
