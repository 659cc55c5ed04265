* ----------------------------------------------------------------------------
* tcxo_core.spice    Elmtick analog core: oscillator, bias and modulator
* ----------------------------------------------------------------------------

* The bias lines are ports for the benches' unit-current replicas.
.subckt tcxo_core VDD VSS X1 X2 CLK_XO D_DSM IA_P IA_N IB_P IB_N VCP VCN
+ PH1 PH1D PH2 PH2D RST CLK_CMP CL1A_ON CL1B_ON
+ A_P5 A_P4 A_P3 A_P2 A_P1 A_P0 A_N5 A_N4 A_N3 A_N2 A_N1 A_N0
+ B_P5 B_P4 B_P3 B_P2 B_P1 B_P0 B_N5 B_N4 B_N3 B_N2 B_N1 B_N0
+ FB_P FB_N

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

xmod VDD VSS IA_P IA_N IB_P IB_N VCP VCN IBIAS_OTA
+ PH1 PH1D PH2 PH2D RST CLK_CMP
+ A_P5 A_P4 A_P3 A_P2 A_P1 A_P0 A_N5 A_N4 A_N3 A_N2 A_N1 A_N0
+ B_P5 B_P4 B_P3 B_P2 B_P1 B_P0 B_N5 B_N4 B_N3 B_N2 B_N1 B_N0
+ FB_P FB_N D_DSM modulator_core

* wiring estimate of the long bias lines
cw_ia_p IA_P VSS 50f
cw_ia_n IA_N VSS 50f
cw_ib_p IB_P VSS 50f
cw_ib_n IB_N VSS 50f
cw_vrep VREP VSS 30f
.ends tcxo_core
