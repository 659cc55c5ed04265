* ----------------------------------------------------------------------------
* modulator_core.spice    DAC, integrator and comparator of the modulator
* ----------------------------------------------------------------------------

.subckt modulator_core VDD VSS IA_P IA_N IB_P IB_N VCP VCN IBIAS_OTA
+ PH1 PH1D PH2 PH2D RST CLK_CMP
+ A_P5 A_P4 A_P3 A_P2 A_P1 A_P0 A_N5 A_N4 A_N3 A_N2 A_N1 A_N0
+ B_P5 B_P4 B_P3 B_P2 B_P1 B_P0 B_N5 B_N4 B_N3 B_N2 B_N1 B_N0
+ FB_P FB_N D_DSM

* DUMP sits at the integrator's input common mode
xdac VDD VSS IA_P IA_N IB_P IB_N VCP VCN SUMP SUMN VCM
+ A_P5 A_P4 A_P3 A_P2 A_P1 A_P0 A_N5 A_N4 A_N3 A_N2 A_N1 A_N0
+ B_P5 B_P4 B_P3 B_P2 B_P1 B_P0 B_N5 B_N4 B_N3 B_N2 B_N1 B_N0
+ FB_P FB_N dac_array

xint VDD VSS SUMP SUMN OUTP OUTN VCM IBIAS_OTA PH1 PH1D PH2 PH2D RST integrator

xcmp VDD VSS OUTP OUTN CLK_CMP D_DSM comparator

* wiring estimate
cw_sump SUMP VSS 20f
cw_sumn SUMN VSS 20f
cw_outp OUTP VSS 20f
cw_outn OUTN VSS 20f
.ends modulator_core
