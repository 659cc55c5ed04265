* ----------------------------------------------------------------------------
* ctrl_cosim.spice    tcxo_ctrl under d_cosim, outputs buffered by sg13g2 cells
* ----------------------------------------------------------------------------
* The RTL runs in Verilator through ngspice's d_cosim. Every output reaches
* the analog blocks through an sg13g2_buf_1 at transistor level, and the
* bridges have the edges of the real cells. CLK is a digital node: benches
* bring it from the slicer through an adc_bridge, or from a digital clock.

.subckt ctrl_cosim VDD VSS
+ CLK RST_N D_DSM A9 A8 A7 A6 A5 A4 A3 A2 A1 A0 B12 B11 B10 B9 B8 B7 B6 B5
+ B4 B3 B2 B1 B0
+ PH1 PH1D PH2 PH2D RST CLK_CMP CL1A_ON CL1B_ON BIT WIN A_P5 A_P4 A_P3 A_P2
+ A_P1 A_P0 A_N5 A_N4 A_N3 A_N2 A_N1 A_N0 B_P5 B_P4 B_P3 B_P2 B_P1 B_P0 B_N5
+ B_N4 B_N3 B_N2 B_N1 B_N0 FB_P FB_N

* inputs
aadc [RST_N D_DSM A9 A8 A7 A6 A5 A4 A3 A2 A1 A0 B12 B11 B10 B9 B8 B7 B6 B5 B4 B3 B2 B1 B0]
+ [d_rst_n d_d_dsm d_a9 d_a8 d_a7 d_a6 d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_b12 d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* logic: timing outputs first, then steering
alogic [CLK d_rst_n d_d_dsm d_a9 d_a8 d_a7 d_a6 d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_b12 d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0]
+ [q_ph1 q_ph1d q_ph2 q_ph2d q_rst q_clk_cmp q_cl1a_on q_cl1b_on q_bit q_win
+ q_a_p5 q_a_p4 q_a_p3 q_a_p2 q_a_p1 q_a_p0 q_a_n5 q_a_n4 q_a_n3 q_a_n2 q_a_n1 q_a_n0 q_b_p5 q_b_p4 q_b_p3 q_b_p2 q_b_p1 q_b_p0 q_b_n5 q_b_n4 q_b_n3 q_b_n2 q_b_n1 q_b_n0 q_fb_p q_fb_n] ctrl_logic
.model ctrl_logic d_cosim simulation="$ROOT/build/cosim/tcxo_ctrl_cosim.so"

* outputs
adac [q_ph1 q_ph1d q_ph2 q_ph2d q_rst q_clk_cmp q_cl1a_on q_cl1b_on q_bit q_win q_a_p5 q_a_p4 q_a_p3 q_a_p2 q_a_p1 q_a_p0 q_a_n5 q_a_n4 q_a_n3 q_a_n2 q_a_n1 q_a_n0 q_b_p5 q_b_p4 q_b_p3 q_b_p2 q_b_p1 q_b_p0 q_b_n5 q_b_n4 q_b_n3 q_b_n2 q_b_n1 q_b_n0 q_fb_p q_fb_n]
+ [u_ph1 u_ph1d u_ph2 u_ph2d u_rst u_clk_cmp u_cl1a_on u_cl1b_on u_bit u_win u_a_p5 u_a_p4 u_a_p3 u_a_p2 u_a_p1 u_a_p0 u_a_n5 u_a_n4 u_a_n3 u_a_n2 u_a_n1 u_a_n0 u_b_p5 u_b_p4 u_b_p3 u_b_p2 u_b_p1 u_b_p0 u_b_n5 u_b_n4 u_b_n3 u_b_n2 u_b_n1 u_b_n0 u_fb_p u_fb_n] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p

xbuf_ph1 PH1 u_ph1 VDD VSS sg13g2_buf_1
xbuf_ph1d PH1D u_ph1d VDD VSS sg13g2_buf_1
xbuf_ph2 PH2 u_ph2 VDD VSS sg13g2_buf_1
xbuf_ph2d PH2D u_ph2d VDD VSS sg13g2_buf_1
xbuf_rst RST u_rst VDD VSS sg13g2_buf_1
xbuf_clk_cmp CLK_CMP u_clk_cmp VDD VSS sg13g2_buf_1
xbuf_cl1a_on CL1A_ON u_cl1a_on VDD VSS sg13g2_buf_1
xbuf_cl1b_on CL1B_ON u_cl1b_on VDD VSS sg13g2_buf_1
xbuf_bit BIT u_bit VDD VSS sg13g2_buf_1
xbuf_win WIN u_win VDD VSS sg13g2_buf_1
xbuf_a_p5 A_P5 u_a_p5 VDD VSS sg13g2_buf_1
xbuf_a_p4 A_P4 u_a_p4 VDD VSS sg13g2_buf_1
xbuf_a_p3 A_P3 u_a_p3 VDD VSS sg13g2_buf_1
xbuf_a_p2 A_P2 u_a_p2 VDD VSS sg13g2_buf_1
xbuf_a_p1 A_P1 u_a_p1 VDD VSS sg13g2_buf_1
xbuf_a_p0 A_P0 u_a_p0 VDD VSS sg13g2_buf_1
xbuf_a_n5 A_N5 u_a_n5 VDD VSS sg13g2_buf_1
xbuf_a_n4 A_N4 u_a_n4 VDD VSS sg13g2_buf_1
xbuf_a_n3 A_N3 u_a_n3 VDD VSS sg13g2_buf_1
xbuf_a_n2 A_N2 u_a_n2 VDD VSS sg13g2_buf_1
xbuf_a_n1 A_N1 u_a_n1 VDD VSS sg13g2_buf_1
xbuf_a_n0 A_N0 u_a_n0 VDD VSS sg13g2_buf_1
xbuf_b_p5 B_P5 u_b_p5 VDD VSS sg13g2_buf_1
xbuf_b_p4 B_P4 u_b_p4 VDD VSS sg13g2_buf_1
xbuf_b_p3 B_P3 u_b_p3 VDD VSS sg13g2_buf_1
xbuf_b_p2 B_P2 u_b_p2 VDD VSS sg13g2_buf_1
xbuf_b_p1 B_P1 u_b_p1 VDD VSS sg13g2_buf_1
xbuf_b_p0 B_P0 u_b_p0 VDD VSS sg13g2_buf_1
xbuf_b_n5 B_N5 u_b_n5 VDD VSS sg13g2_buf_1
xbuf_b_n4 B_N4 u_b_n4 VDD VSS sg13g2_buf_1
xbuf_b_n3 B_N3 u_b_n3 VDD VSS sg13g2_buf_1
xbuf_b_n2 B_N2 u_b_n2 VDD VSS sg13g2_buf_1
xbuf_b_n1 B_N1 u_b_n1 VDD VSS sg13g2_buf_1
xbuf_b_n0 B_N0 u_b_n0 VDD VSS sg13g2_buf_1
xbuf_fb_p FB_P u_fb_p VDD VSS sg13g2_buf_1
xbuf_fb_n FB_N u_fb_n VDD VSS sg13g2_buf_1

* input pins are standard-cell inputs
xload_rst_n load_rst_n RST_N VDD VSS sg13g2_buf_1
xload_d_dsm load_d_dsm D_DSM VDD VSS sg13g2_buf_1
.ends ctrl_cosim
