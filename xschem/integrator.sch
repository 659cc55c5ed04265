v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
integrator.sch    Auto-zeroed switched-capacitor integrator
------------------------------------------------------------} -400 -600 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -375 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -350 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -325 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -300 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -275 0 0 {name=p6 lab=OUTN}
C {opin.sym} -400 -250 0 0 {name=p7 lab=VCM}
C {ipin.sym} -400 -225 0 0 {name=p8 lab=IBIAS_OTA}
C {ipin.sym} -400 -200 0 0 {name=p9 lab=PH1}
C {ipin.sym} -400 -175 0 0 {name=p10 lab=PH1D}
C {ipin.sym} -400 -100 0 0 {name=p13 lab=RST}
T {OTA with CMFB and common-mode buffer} -60 -110 0 0 0.4 0.4 {}
C {integrator_ota.sym} 0 0 0 0 {name=XOTA}
C {lab_pin.sym} -120 -100 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 -80 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 -60 0 0 {name=l3 sig_type=std_logic lab=GP}
C {lab_pin.sym} -120 -40 0 0 {name=l4 sig_type=std_logic lab=GN}
C {lab_pin.sym} 120 -100 0 1 {name=l5 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 120 -80 0 1 {name=l6 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 120 -60 0 1 {name=l7 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -120 -20 0 0 {name=l8 sig_type=std_logic lab=IBIAS_OTA}
C {lab_pin.sym} 120 -40 0 1 {name=l9 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} -120 0 0 0 {name=l10 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} -120 20 0 0 {name=l11 sig_type=std_logic lab=AZ}
C {lab_pin.sym} -120 40 0 0 {name=l12 sig_type=std_logic lab=SH}
C {lab_pin.sym} -120 60 0 0 {name=l13 sig_type=std_logic lab=RST}
T {CMFB refreshes in SH, shares in AZ} -60 100 0 0 0.2 0.2 {}
T {Phase decoding} -60 140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MPG1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 250 0 0 {name=l15 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 20 280 0 1 {name=l16 sig_type=std_logic lab=NOR1}
C {lab_pin.sym} 20 250 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {SH opens C_INT first, closes last} -60 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=MPG2 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l18 sig_type=std_logic lab=NOR1}
C {lab_pin.sym} 280 250 0 0 {name=l19 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} 320 280 0 1 {name=l20 sig_type=std_logic lab=SH}
C {lab_pin.sym} 320 250 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MNG1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l22 sig_type=std_logic lab=SH}
C {lab_pin.sym} 580 250 0 0 {name=l23 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 620 280 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 250 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MNG2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l26 sig_type=std_logic lab=SH}
C {lab_pin.sym} 880 250 0 0 {name=l27 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} 920 280 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 250 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=XI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l30 sig_type=std_logic lab=SHB}
C {lab_pin.sym} 1180 250 0 0 {name=l31 sig_type=std_logic lab=SH}
C {lab_pin.sym} 1220 280 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {complements for the switches} 1140 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=XI1P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 250 0 0 {name=l35 sig_type=std_logic lab=SH}
C {lab_pin.sym} 1520 280 0 1 {name=l36 sig_type=std_logic lab=SHB}
C {lab_pin.sym} 1520 250 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 250 0 0 {name=MPG3 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 250 0 0 {name=l39 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1820 280 0 1 {name=l40 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 1820 250 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {AZ only while both are high} 1740 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 250 0 0 {name=MPG4 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 220 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 250 0 0 {name=l43 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} 2120 280 0 1 {name=l44 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 2120 250 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MNG3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l46 sig_type=std_logic lab=AZB}
C {lab_pin.sym} -20 500 0 0 {name=l47 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 20 530 0 1 {name=l48 sig_type=std_logic lab=NAND1}
C {lab_pin.sym} 20 500 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MNG4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l50 sig_type=std_logic lab=NAND1}
C {lab_pin.sym} 280 500 0 0 {name=l51 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} 320 530 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 500 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=XI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l54 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 580 500 0 0 {name=l55 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 620 530 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 500 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=XI2P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 500 0 0 {name=l59 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 920 530 0 1 {name=l60 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 920 500 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=XI3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l62 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1180 500 0 0 {name=l63 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1220 530 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 500 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=XI3P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 500 0 0 {name=l67 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1520 530 0 1 {name=l68 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1520 500 0 1 {name=l69 sig_type=std_logic lab=VDD}
T {Integration capacitors} -60 640 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=CINTP model=cap_cmim w=115.5e-6 l=115.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 1 {name=l70 sig_type=std_logic lab=LP}
C {lab_pin.sym} 0 780 0 1 {name=l71 sig_type=std_logic lab=RP}
T {20 pF, 3.5 pC in 0.18 V} -60 795 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 750 0 0 {name=CINTN model=cap_cmim w=115.5e-6 l=115.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 720 0 1 {name=l72 sig_type=std_logic lab=LN}
C {lab_pin.sym} 300 780 0 1 {name=l73 sig_type=std_logic lab=RN}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=SLPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l74 sig_type=std_logic lab=INP}
C {lab_pin.sym} 580 750 0 0 {name=l75 sig_type=std_logic lab=SH}
C {lab_pin.sym} 620 780 0 1 {name=l76 sig_type=std_logic lab=LP}
C {lab_pin.sym} 620 750 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {C_INT in during SH} 540 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 750 0 0 {name=SLPP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l78 sig_type=std_logic lab=INP}
C {lab_pin.sym} 880 750 0 0 {name=l79 sig_type=std_logic lab=SHB}
C {lab_pin.sym} 920 780 0 1 {name=l80 sig_type=std_logic lab=LP}
C {lab_pin.sym} 920 750 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=SRPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l82 sig_type=std_logic lab=RP}
C {lab_pin.sym} 1180 750 0 0 {name=l83 sig_type=std_logic lab=SH}
C {lab_pin.sym} 1220 780 0 1 {name=l84 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1220 750 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {minimum switches, nA currents} 1140 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 750 0 0 {name=SRPP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 1 {name=l86 sig_type=std_logic lab=RP}
C {lab_pin.sym} 1480 750 0 0 {name=l87 sig_type=std_logic lab=SHB}
C {lab_pin.sym} 1520 780 0 1 {name=l88 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1520 750 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 750 0 0 {name=SLNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 720 0 1 {name=l90 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1780 750 0 0 {name=l91 sig_type=std_logic lab=SH}
C {lab_pin.sym} 1820 780 0 1 {name=l92 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1820 750 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 750 0 0 {name=SLNP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 720 0 1 {name=l94 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2080 750 0 0 {name=l95 sig_type=std_logic lab=SHB}
C {lab_pin.sym} 2120 780 0 1 {name=l96 sig_type=std_logic lab=LN}
C {lab_pin.sym} 2120 750 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=SRNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l98 sig_type=std_logic lab=RN}
C {lab_pin.sym} -20 1000 0 0 {name=l99 sig_type=std_logic lab=SH}
C {lab_pin.sym} 20 1030 0 1 {name=l100 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 1000 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=SRNP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l102 sig_type=std_logic lab=RN}
C {lab_pin.sym} 280 1000 0 0 {name=l103 sig_type=std_logic lab=SHB}
C {lab_pin.sym} 320 1030 0 1 {name=l104 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 320 1000 0 1 {name=l105 sig_type=std_logic lab=VDD}
T {Common-mode clear and reset of C_INT} -60 1140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=SXPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l106 sig_type=std_logic lab=LP}
C {lab_pin.sym} -20 1250 0 0 {name=l107 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 20 1280 0 1 {name=l108 sig_type=std_logic lab=RN}
C {lab_pin.sym} 20 1250 0 1 {name=l109 sig_type=std_logic lab=VSS}
T {ring keeps only differential charge} -60 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1250 0 0 {name=SXPP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 1 {name=l110 sig_type=std_logic lab=LP}
C {lab_pin.sym} 280 1250 0 0 {name=l111 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 320 1280 0 1 {name=l112 sig_type=std_logic lab=RN}
C {lab_pin.sym} 320 1250 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1250 0 0 {name=SXNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1220 0 1 {name=l114 sig_type=std_logic lab=LN}
C {lab_pin.sym} 580 1250 0 0 {name=l115 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 620 1280 0 1 {name=l116 sig_type=std_logic lab=RP}
C {lab_pin.sym} 620 1250 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1250 0 0 {name=SXNP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1220 0 1 {name=l118 sig_type=std_logic lab=LN}
C {lab_pin.sym} 880 1250 0 0 {name=l119 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 920 1280 0 1 {name=l120 sig_type=std_logic lab=RP}
C {lab_pin.sym} 920 1250 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1250 0 0 {name=STIEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 1 {name=l122 sig_type=std_logic lab=RP}
C {lab_pin.sym} 1180 1250 0 0 {name=l123 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 1220 1280 0 1 {name=l124 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 1250 0 1 {name=l125 sig_type=std_logic lab=VSS}
T {ring node to VCM} 1140 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1250 0 0 {name=STIEP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 1 {name=l126 sig_type=std_logic lab=RP}
C {lab_pin.sym} 1480 1250 0 0 {name=l127 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 1520 1280 0 1 {name=l128 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1520 1250 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1250 0 0 {name=SRSTPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1220 0 1 {name=l130 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1780 1250 0 0 {name=l131 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1820 1280 0 1 {name=l132 sig_type=std_logic lab=RP}
C {lab_pin.sym} 1820 1250 0 1 {name=l133 sig_type=std_logic lab=VSS}
T {RST empties C_INT} 1740 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1250 0 0 {name=SRSTPP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1220 0 1 {name=l134 sig_type=std_logic lab=LP}
C {lab_pin.sym} 2080 1250 0 0 {name=l135 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 2120 1280 0 1 {name=l136 sig_type=std_logic lab=RP}
C {lab_pin.sym} 2120 1250 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=SRSTNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l138 sig_type=std_logic lab=LN}
C {lab_pin.sym} -20 1500 0 0 {name=l139 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 1530 0 1 {name=l140 sig_type=std_logic lab=RN}
C {lab_pin.sym} 20 1500 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=SRSTNP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l142 sig_type=std_logic lab=LN}
C {lab_pin.sym} 280 1500 0 0 {name=l143 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 320 1530 0 1 {name=l144 sig_type=std_logic lab=RN}
C {lab_pin.sym} 320 1500 0 1 {name=l145 sig_type=std_logic lab=VDD}
T {Auto-zero} -60 1640 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 1750 0 0 {name=CAP model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1720 0 1 {name=l146 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 1780 0 1 {name=l147 sig_type=std_logic lab=GP}
T {1 pF offset store} -60 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1750 0 0 {name=CAN model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1720 0 1 {name=l148 sig_type=std_logic lab=INN}
C {lab_pin.sym} 300 1780 0 1 {name=l149 sig_type=std_logic lab=GN}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1750 0 0 {name=SAZPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1720 0 1 {name=l150 sig_type=std_logic lab=GP}
C {lab_pin.sym} 580 1750 0 0 {name=l151 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 620 1780 0 1 {name=l152 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 620 1750 0 1 {name=l153 sig_type=std_logic lab=VSS}
T {opens first, on AZ} 540 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1750 0 0 {name=SAZPP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1720 0 1 {name=l154 sig_type=std_logic lab=GP}
C {lab_pin.sym} 880 1750 0 0 {name=l155 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 920 1780 0 1 {name=l156 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 920 1750 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1750 0 0 {name=SAZNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1720 0 1 {name=l158 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1180 1750 0 0 {name=l159 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 1220 1780 0 1 {name=l160 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1220 1750 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1750 0 0 {name=SAZNP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1720 0 1 {name=l162 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1480 1750 0 0 {name=l163 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 1520 1780 0 1 {name=l164 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1520 1750 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1750 0 0 {name=SVPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1720 0 1 {name=l166 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1780 1750 0 0 {name=l167 sig_type=std_logic lab=SHB}
C {lab_pin.sym} 1820 1780 0 1 {name=l168 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1820 1750 0 1 {name=l169 sig_type=std_logic lab=VSS}
T {inputs to VCM, opens last} 1740 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1750 0 0 {name=SVPP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1720 0 1 {name=l170 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2080 1750 0 0 {name=l171 sig_type=std_logic lab=SH}
C {lab_pin.sym} 2120 1780 0 1 {name=l172 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2120 1750 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=SVNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l174 sig_type=std_logic lab=INN}
C {lab_pin.sym} -20 2000 0 0 {name=l175 sig_type=std_logic lab=SHB}
C {lab_pin.sym} 20 2030 0 1 {name=l176 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 2000 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2000 0 0 {name=SVNP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1970 0 1 {name=l178 sig_type=std_logic lab=INN}
C {lab_pin.sym} 280 2000 0 0 {name=l179 sig_type=std_logic lab=SH}
C {lab_pin.sym} 320 2030 0 1 {name=l180 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 2000 0 1 {name=l181 sig_type=std_logic lab=VDD}
T {Wire loads} -60 2280 0 0 0.4 0.4 {}
C {capa.sym} 0 2390 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2360 0 0 {name=lw1 lab=SH}
C {lab_pin.sym} 0 2420 0 0 {name=lw2 lab=VSS}
T {switch gate line} -60 2450 0 0 0.2 0.2 {}
C {capa.sym} 300 2390 0 0 {name=CW2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 2360 0 0 {name=lw3 lab=SHB}
C {lab_pin.sym} 300 2420 0 0 {name=lw4 lab=VSS}
T {switch gate line} 240 2450 0 0 0.2 0.2 {}
C {capa.sym} 600 2390 0 0 {name=CW3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 2360 0 0 {name=lw5 lab=AZ}
C {lab_pin.sym} 600 2420 0 0 {name=lw6 lab=VSS}
T {switch gate line} 540 2450 0 0 0.2 0.2 {}
C {capa.sym} 900 2390 0 0 {name=CW4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 2360 0 0 {name=lw7 lab=AZB}
C {lab_pin.sym} 900 2420 0 0 {name=lw8 lab=VSS}
T {switch gate line} 840 2450 0 0 0.2 0.2 {}
C {capa.sym} 1200 2390 0 0 {name=CW5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 2360 0 0 {name=lw9 lab=RSTB}
C {lab_pin.sym} 1200 2420 0 0 {name=lw10 lab=VSS}
T {switch gate line} 1140 2450 0 0 0.2 0.2 {}
C {capa.sym} 1500 2390 0 0 {name=CW6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 2360 0 0 {name=lw11 lab=NOR1}
C {lab_pin.sym} 1500 2420 0 0 {name=lw12 lab=VSS}
T {stack node, 10 fF} 1440 2450 0 0 0.2 0.2 {}
C {capa.sym} 1800 2390 0 0 {name=CW7 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 2360 0 0 {name=lw13 lab=NAND1}
C {lab_pin.sym} 1800 2420 0 0 {name=lw14 lab=VSS}
T {stack node, 10 fF} 1740 2450 0 0 0.2 0.2 {}
