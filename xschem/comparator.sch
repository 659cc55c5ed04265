v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
comparator.sch    Double-tail latch comparator with SR output
------------------------------------------------------------} -400 -600 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -375 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -350 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -325 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=CLK}
C {opin.sym} -400 -275 0 0 {name=p6 lab=Q}
T {Input stage} -60 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=XI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {latch tail drive} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=XI1P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MT1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=TAILX}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {weak tail, slow DI ramp lets the latch follow} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MT1B l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=TAILX}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {input pair, L for matching} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=DIP}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1820 30 0 1 {name=l27 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 1820 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {precharge, logic PMOS at L 0.5 for ff_hot leakage} 1740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l30 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2120 30 0 1 {name=l31 sig_type=std_logic lab=DIP}
C {lab_pin.sym} 2120 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=CDN model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 220 0 1 {name=l33 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 0 280 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {50 fF, sets the DI ramp} -60 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 250 0 0 {name=CDP model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 220 0 1 {name=l35 sig_type=std_logic lab=DIP}
C {lab_pin.sym} 300 280 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {Latch} -60 390 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MT2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l38 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 20 530 0 1 {name=l39 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 20 500 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {starved tail, regeneration over tens of ns} -60 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l41 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 280 500 0 0 {name=l42 sig_type=std_logic lab=LN}
C {lab_pin.sym} 320 530 0 1 {name=l43 sig_type=std_logic lab=LP}
C {lab_pin.sym} 320 500 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {latch pair, minimum L} 240 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l45 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 580 500 0 0 {name=l46 sig_type=std_logic lab=LP}
C {lab_pin.sym} 620 530 0 1 {name=l47 sig_type=std_logic lab=LN}
C {lab_pin.sym} 620 500 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l49 sig_type=std_logic lab=LP}
C {lab_pin.sym} 880 500 0 0 {name=l50 sig_type=std_logic lab=LN}
C {lab_pin.sym} 920 530 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 500 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {latch pair} 840 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l53 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1180 500 0 0 {name=l54 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1220 530 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 500 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l57 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1480 500 0 0 {name=l58 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 1520 530 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 500 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {holds LP low until DIN falls} 1440 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l61 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1780 500 0 0 {name=l62 sig_type=std_logic lab=DIP}
C {lab_pin.sym} 1820 530 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 500 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2100 500 0 0 {name=CLP model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 470 0 1 {name=l65 sig_type=std_logic lab=LP}
C {lab_pin.sym} 2100 530 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {50 fF, slows the latch} 2040 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=CLN model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 1 {name=l67 sig_type=std_logic lab=LN}
C {lab_pin.sym} 0 780 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {Set-reset output} -60 890 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPS1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l70 sig_type=std_logic lab=LP}
C {lab_pin.sym} 20 1030 0 1 {name=l71 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 20 1000 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {CLK gating blocks the reset glitch of the latch} -60 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MPS2 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1000 0 0 {name=l74 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 320 1030 0 1 {name=l75 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 320 1000 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l77 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 580 1000 0 0 {name=l78 sig_type=std_logic lab=LP}
C {lab_pin.sym} 620 1030 0 1 {name=l79 sig_type=std_logic lab=SX}
C {lab_pin.sym} 620 1000 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MNS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l81 sig_type=std_logic lab=SX}
C {lab_pin.sym} 880 1000 0 0 {name=l82 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 920 1030 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1000 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MPR1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1000 0 0 {name=l86 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1220 1030 0 1 {name=l87 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1220 1000 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MPR2 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 1000 0 0 {name=l90 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1520 1030 0 1 {name=l91 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1520 1000 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MNR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l93 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1780 1000 0 0 {name=l94 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1820 1030 0 1 {name=l95 sig_type=std_logic lab=RX}
C {lab_pin.sym} 1820 1000 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=MNR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l97 sig_type=std_logic lab=RX}
C {lab_pin.sym} 2080 1000 0 0 {name=l98 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2120 1030 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1000 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=MPQ1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1250 0 0 {name=l102 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 20 1280 0 1 {name=l103 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 1250 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {NAND latch holds Q between decisions} -60 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1250 0 0 {name=MPQ2 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1250 0 0 {name=l106 sig_type=std_logic lab=QB}
C {lab_pin.sym} 320 1280 0 1 {name=l107 sig_type=std_logic lab=Q}
C {lab_pin.sym} 320 1250 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1250 0 0 {name=MNQ1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1220 0 1 {name=l109 sig_type=std_logic lab=Q}
C {lab_pin.sym} 580 1250 0 0 {name=l110 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 620 1280 0 1 {name=l111 sig_type=std_logic lab=QX}
C {lab_pin.sym} 620 1250 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1250 0 0 {name=MNQ2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1220 0 1 {name=l113 sig_type=std_logic lab=QX}
C {lab_pin.sym} 880 1250 0 0 {name=l114 sig_type=std_logic lab=QB}
C {lab_pin.sym} 920 1280 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1250 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1250 0 0 {name=MPQ3 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1250 0 0 {name=l118 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1220 1280 0 1 {name=l119 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1220 1250 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1250 0 0 {name=MPQ4 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 1250 0 0 {name=l122 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1520 1280 0 1 {name=l123 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1520 1250 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1250 0 0 {name=MNQ3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1220 0 1 {name=l125 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1780 1250 0 0 {name=l126 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1820 1280 0 1 {name=l127 sig_type=std_logic lab=QBX}
C {lab_pin.sym} 1820 1250 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1250 0 0 {name=MNQ4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1220 0 1 {name=l129 sig_type=std_logic lab=QBX}
C {lab_pin.sym} 2080 1250 0 0 {name=l130 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2120 1280 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1250 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {Wire loads and set-reset capacitors} -60 1545 0 0 0.4 0.4 {}
C {capa.sym} 0 1655 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1625 0 0 {name=lw1 lab=CLKB}
C {lab_pin.sym} 0 1685 0 0 {name=lw2 lab=VSS}
T {clock line to tails} -60 1715 0 0 0.2 0.2 {}
C {capa.sym} 300 1655 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 1625 0 0 {name=lw3 lab=TAIL2}
C {lab_pin.sym} 300 1685 0 0 {name=lw4 lab=VSS}
T {latch tail} 240 1715 0 0 0.2 0.2 {}
C {capa.sym} 600 1655 0 0 {name=CW3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1625 0 0 {name=lw5 lab=TAIL1}
C {lab_pin.sym} 600 1685 0 0 {name=lw6 lab=VSS}
T {input tail} 540 1715 0 0 0.2 0.2 {}
C {capa.sym} 900 1655 0 0 {name=CW4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 1625 0 0 {name=lw7 lab=TAILX}
C {lab_pin.sym} 900 1685 0 0 {name=lw8 lab=VSS}
T {stack node, 10 fF} 840 1715 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1655 0 0 {name=CSR1 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1625 0 0 {name=lw9 lab=SETB}
C {lab_pin.sym} 1200 1685 0 0 {name=lw10 lab=VSS}
T {50 fF, slows the set-reset edges} 1140 1715 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1655 0 0 {name=CSR2 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1625 0 0 {name=lw11 lab=RSTB}
C {lab_pin.sym} 1500 1685 0 0 {name=lw12 lab=VSS}
T {50 fF, slows the set-reset edges} 1440 1715 0 0 0.2 0.2 {}
C {capa.sym} 1800 1655 0 0 {name=CW7 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1625 0 0 {name=lw13 lab=SX}
C {lab_pin.sym} 1800 1685 0 0 {name=lw14 lab=VSS}
T {stack node, 10 fF} 1740 1715 0 0 0.2 0.2 {}
C {capa.sym} 2100 1655 0 0 {name=CW8 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 1625 0 0 {name=lw15 lab=RX}
C {lab_pin.sym} 2100 1685 0 0 {name=lw16 lab=VSS}
T {stack node, 10 fF} 2040 1715 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1655 0 0 {name=CSR3 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1625 0 0 {name=lw17 lab=Q}
C {lab_pin.sym} 2400 1685 0 0 {name=lw18 lab=VSS}
T {50 fF, slows the set-reset edges} 2340 1715 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 1655 0 0 {name=CSR4 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 1625 0 0 {name=lw19 lab=QB}
C {lab_pin.sym} 2700 1685 0 0 {name=lw20 lab=VSS}
T {50 fF, slows the set-reset edges} 2640 1715 0 0 0.2 0.2 {}
C {capa.sym} 3000 1655 0 0 {name=CW11 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 1625 0 0 {name=lw21 lab=QX}
C {lab_pin.sym} 3000 1685 0 0 {name=lw22 lab=VSS}
T {stack node, 10 fF} 2940 1715 0 0 0.2 0.2 {}
C {capa.sym} 3300 1655 0 0 {name=CW12 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3300 1625 0 0 {name=lw23 lab=QBX}
C {lab_pin.sym} 3300 1685 0 0 {name=lw24 lab=VSS}
T {stack node, 10 fF} 3240 1715 0 0 0.2 0.2 {}
