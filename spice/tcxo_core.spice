* ----------------------------------------------------------------------------
* tcxo_core.spice    Elmtick analog core: oscillator, bias and modulator
* ----------------------------------------------------------------------------

* The bias lines are ports for the benches' unit-current replicas.
.subckt tcxo_core VDD VSS X1 X2 CLK_XO D_DSM IA_P IA_N IB_P IB_N VCP VCN PH1
+ PH1D RST CLK_CMP CL1A_ON CL1B_ON A_P5 A_P4 A_P3 A_P2 A_P1 A_P0 A_N5 A_N4
+ A_N3 A_N2 A_N1 A_N0 B_P5 B_P4 B_P3 B_P2 B_P1 B_P0 B_N5 B_N4 B_N3 B_N2 B_N1
+ B_N0 FB_P FB_N A_D5 A_D4 A_D3 A_D2 A_D1 A_D0 A_PB5 A_PB4 A_PB3 A_PB2 A_PB1
+ A_PB0 A_NB5 A_NB4 A_NB3 A_NB2 A_NB1 A_NB0 A_DB5 A_DB4 A_DB3 A_DB2 A_DB1
+ A_DB0 B_D5 B_D4 B_D3 B_D2 B_D1 B_D0 B_PB5 B_PB4 B_PB3 B_PB2 B_PB1 B_PB0
+ B_NB5 B_NB4 B_NB3 B_NB2 B_NB1 B_NB0 B_DB5 B_DB4 B_DB3 B_DB2 B_DB1 B_DB0 FB_D
+ FB_PB FB_NB FB_DB

* ============================================================================
* Bias
* ============================================================================

xbias VDD VSS IA_P IA_N IB_P IB_N VCP VCN IBIAS_ALC IBIAS_OTA IBIAS_SL bias_npn

* ============================================================================
* Oscillator
* ============================================================================

xpierce VDD VSS X1 X2 IBIAS_XO VREP xo_pierce
xalc    VDD VSS X1 IBIAS_ALC IBIAS_XO VREP xo_alc
xslicer VDD VSS X1 IBIAS_SL CLK_XO VREP xo_slicer
xcl1    VDD VSS X1 X2 VREP CL1A_ON CL1B_ON cl1_switch

* ============================================================================
* Modulator
* ============================================================================

xmod VDD VSS IA_P IA_N IB_P IB_N VCP VCN IBIAS_OTA PH1 PH1D RST CLK_CMP D_DSM
+ A_P5 A_P4 A_P3 A_P2 A_P1 A_P0 A_N5 A_N4 A_N3 A_N2 A_N1 A_N0 B_P5 B_P4 B_P3
+ B_P2 B_P1 B_P0 B_N5 B_N4 B_N3 B_N2 B_N1 B_N0 FB_P FB_N A_D5 A_D4 A_D3 A_D2
+ A_D1 A_D0 A_PB5 A_PB4 A_PB3 A_PB2 A_PB1 A_PB0 A_NB5 A_NB4 A_NB3 A_NB2 A_NB1
+ A_NB0 A_DB5 A_DB4 A_DB3 A_DB2 A_DB1 A_DB0 B_D5 B_D4 B_D3 B_D2 B_D1 B_D0
+ B_PB5 B_PB4 B_PB3 B_PB2 B_PB1 B_PB0 B_NB5 B_NB4 B_NB3 B_NB2 B_NB1 B_NB0
+ B_DB5 B_DB4 B_DB3 B_DB2 B_DB1 B_DB0 FB_D FB_PB FB_NB FB_DB modulator_core

* wiring estimate of the long bias lines
cw_ia_p IA_P VSS 50f
cw_ia_n IA_N VSS 50f
cw_ib_p IB_P VSS 50f
cw_ib_n IB_N VSS 50f
cw_vrep VREP VSS 30f
.ends tcxo_core
