v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cl1_switch.sch    Switched load capacitors with precharge to VREP
------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=X1}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=X2}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=VREP}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=CL1A_ON}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=CL1B_ON}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=CL1A_ON}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=GAB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {gate drivers, minimum size for low leakage} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=GAB}
C {lab_pin.sym} 380 0 0 1 {name=l6 lab=CL1A_ON}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 780 0 0 1 {name=l10 lab=GAB}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=GA}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=GA}
C {lab_pin.sym} 1180 0 0 1 {name=l14 lab=GAB}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1580 0 0 1 {name=l18 lab=CL1B_ON}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=GBB}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=GBB}
C {lab_pin.sym} 1980 0 0 1 {name=l22 lab=CL1B_ON}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 360 0 1 {name=l26 lab=GBB}
C {lab_pin.sym} 20 390 0 0 {name=l27 lab=GB}
C {lab_pin.sym} 20 360 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 360 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l29 lab=GB}
C {lab_pin.sym} 380 360 0 1 {name=l30 lab=GBB}
C {lab_pin.sym} 420 390 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 360 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=M1 l=0.3u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l33 lab=X2}
C {lab_pin.sym} 780 360 0 1 {name=l34 lab=GA}
C {lab_pin.sym} 820 390 0 0 {name=l35 lab=TA}
C {lab_pin.sym} 820 360 0 0 {name=l36 lab=VSS}
T {C_L1A switch, L 0.3u for low threshold, 1.3 kOhm at ss_cold} 740 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l37 lab=TA}
C {lab_pin.sym} 1180 360 0 1 {name=l38 lab=GBB}
C {lab_pin.sym} 1220 390 0 0 {name=l39 lab=VREP}
C {lab_pin.sym} 1220 360 0 0 {name=l40 lab=VSS}
T {precharge to VREP, small so VREP sees little leakage} 1140 420 0 0 0.2 0.2 {}
T {Every precharge starts when C_L1B leaves, half a period after C_L1A,
because the charge it takes from VREP moves the slicer's threshold and at
the falling edge made CLK_XO pulse at once, so C_L1B left with C_L1A.} 1140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 360 0 0 {name=C1 model=cap_cmim w=134.2u l=134.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 330 0 0 {name=l41 lab=TA}
C {lab_pin.sym} 1600 390 0 0 {name=l42 lab=VSS}
T {C_L1A 27 pF, C_L1 stays 40 pF} 1540 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 360 0 0 {name=M3 l=0.3u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l43 lab=X2}
C {lab_pin.sym} 1980 360 0 1 {name=l44 lab=GB}
C {lab_pin.sym} 2020 390 0 0 {name=l45 lab=TB}
C {lab_pin.sym} 2020 360 0 0 {name=l46 lab=VSS}
T {C_L1B switch, 1.9 kOhm at ss_cold} 1940 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l47 lab=TB}
C {lab_pin.sym} -20 720 0 1 {name=l48 lab=GBB}
C {lab_pin.sym} 20 750 0 0 {name=l49 lab=VREP}
C {lab_pin.sym} 20 720 0 0 {name=l50 lab=VSS}
T {precharge to VREP} -60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 720 0 0 {name=C2 model=cap_cmim w=93.1u l=93.1u m=1 spiceprefix=X}
C {lab_pin.sym} 400 690 0 0 {name=l51 lab=TB}
C {lab_pin.sym} 400 750 0 0 {name=l52 lab=VSS}
T {C_L1B 13 pF} 340 780 0 0 0.2 0.2 {}
T {C_L1B is set by the turn-off step in the dc_step testbench, not by the
harmonic-mean rule. X2 carries C0 to an X1 in antiphase, line and device
capacitance and a drain-swing shift of the NMOS current, and 4.6 pF left
14 mV at tt.} 340 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 720 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 690 0 0 {name=l53 lab=X1}
C {lab_pin.sym} 780 720 0 1 {name=l54 lab=GA}
C {lab_pin.sym} 820 750 0 0 {name=l55 lab=TX}
C {lab_pin.sym} 820 720 0 0 {name=l56 lab=VSS}
T {C_LXA switch, small gate so its tunnelling current cannot shift VREP from the X1 mean} 740 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l57 lab=TX}
C {lab_pin.sym} 1180 720 0 1 {name=l58 lab=GBB}
C {lab_pin.sym} 1220 750 0 0 {name=l59 lab=VREP}
C {lab_pin.sym} 1220 720 0 0 {name=l60 lab=VSS}
T {precharge to VREP} 1140 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 720 0 0 {name=C3 model=cap_cmim w=18.25u l=18.25u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 690 0 0 {name=l61 lab=TX}
C {lab_pin.sym} 1600 750 0 0 {name=l62 lab=VSS}
T {C_LXA 0.5 pF, half of C_LX} 1540 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 720 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 690 0 0 {name=l63 lab=X1}
C {lab_pin.sym} 1980 720 0 1 {name=l64 lab=GB}
C {lab_pin.sym} 2020 750 0 0 {name=l65 lab=TY}
C {lab_pin.sym} 2020 720 0 0 {name=l66 lab=VSS}
T {C_LXB switch, as C_LXA} 1940 780 0 0 0.2 0.2 {}
T {C_LX leaves X1 in two halves on the two edges, so the X1 mean
keeps still whatever the slicer delay.} 1940 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 0 {name=l67 lab=TY}
C {lab_pin.sym} -20 1080 0 1 {name=l68 lab=GBB}
C {lab_pin.sym} 20 1110 0 0 {name=l69 lab=VREP}
C {lab_pin.sym} 20 1080 0 0 {name=l70 lab=VSS}
T {precharge to VREP} -60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1080 0 0 {name=C4 model=cap_cmim w=18.25u l=18.25u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1050 0 0 {name=l71 lab=TY}
C {lab_pin.sym} 400 1110 0 0 {name=l72 lab=VSS}
T {C_LXB 0.5 pF} 340 1140 0 0 0.2 0.2 {}
C {capa.sym} 800 1080 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 800 1050 0 0 {name=lc5p lab=GAB}
C {lab_pin.sym} 800 1110 0 0 {name=lc5m lab=VSS}
T {5 fF, local wire and gates} 740 1140 0 0 0.2 0.2 {}
C {capa.sym} 1200 1080 0 0 {name=C6 m=1 value=10f}
C {lab_pin.sym} 1200 1050 0 0 {name=lc6p lab=GA}
C {lab_pin.sym} 1200 1110 0 0 {name=lc6m lab=VSS}
T {10 fF, wire to two switches} 1140 1140 0 0 0.2 0.2 {}
C {capa.sym} 1600 1080 0 0 {name=C7 m=1 value=10f}
C {lab_pin.sym} 1600 1050 0 0 {name=lc7p lab=GBB}
C {lab_pin.sym} 1600 1110 0 0 {name=lc7m lab=VSS}
T {10 fF, wire to four precharges} 1540 1140 0 0 0.2 0.2 {}
C {capa.sym} 2000 1080 0 0 {name=C8 m=1 value=10f}
C {lab_pin.sym} 2000 1050 0 0 {name=lc8p lab=GB}
C {lab_pin.sym} 2000 1110 0 0 {name=lc8m lab=VSS}
T {10 fF, wire to two switches} 1940 1140 0 0 0.2 0.2 {}
C {capa.sym} 0 1440 0 0 {name=C9 m=1 value=20f}
C {lab_pin.sym} 0 1410 0 0 {name=lc9p lab=CL1A_ON}
C {lab_pin.sym} 0 1470 0 0 {name=lc9m lab=VSS}
T {20 fF, route from the logic} -60 1500 0 0 0.2 0.2 {}
C {capa.sym} 400 1440 0 0 {name=C10 m=1 value=20f}
C {lab_pin.sym} 400 1410 0 0 {name=lc10p lab=CL1B_ON}
C {lab_pin.sym} 400 1470 0 0 {name=lc10m lab=VSS}
T {20 fF, route from the logic} 340 1500 0 0 0.2 0.2 {}
