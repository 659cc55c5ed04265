* ----------------------------------------------------------------------------
* ctrl_cosim.spice    tcxo_ctrl under d_cosim, outputs as cell edges
* ----------------------------------------------------------------------------
* The RTL runs in Verilator through ngspice's d_cosim. Each output reaches
* the analog blocks through a bridge with the edge of an sg13g2_buf_1 into
* about 35 fF, the mean of its Liberty rise and fall transitions. CLK is a
* digital node: benches bring it from the slicer through an adc_bridge, or
* from a digital clock. The logic cannot be backed up, so a bench must put
* an analog time point on each of its clock edges.

.subckt ctrl_cosim VDD VSS CLK RST_N D_DSM A9 A8 A7 A6 A5 A4 A3 A2 A1 A0 B12
+ B11 B10 B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 PH1 PH1D RST CLK_CMP CL1A_ON CL1B_ON
+ BIT WIN A_P5 A_P4 A_P3 A_P2 A_P1 A_P0 A_N5 A_N4 A_N3 A_N2 A_N1 A_N0 B_P5
+ B_P4 B_P3 B_P2 B_P1 B_P0 B_N5 B_N4 B_N3 B_N2 B_N1 B_N0 FB_P FB_N A_PB5 A_PB4
+ A_PB3 A_PB2 A_PB1 A_PB0 A_NB5 A_NB4 A_NB3 A_NB2 A_NB1 A_NB0 B_PB5 B_PB4
+ B_PB3 B_PB2 B_PB1 B_PB0 B_NB5 B_NB4 B_NB3 B_NB2 B_NB1 B_NB0 FB_PB FB_NB A_D5
+ A_D4 A_D3 A_D2 A_D1 A_D0 B_D5 B_D4 B_D3 B_D2 B_D1 B_D0 FB_D A_DB5 A_DB4
+ A_DB3 A_DB2 A_DB1 A_DB0 B_DB5 B_DB4 B_DB3 B_DB2 B_DB1 B_DB0 FB_DB

* inputs
aadc [RST_N D_DSM A9 A8 A7 A6 A5 A4 A3 A2 A1 A0 B12 B11 B10 B9 B8 B7 B6 B5 B4
+ B3 B2 B1 B0] [d_rst_n d_d_dsm d_a9 d_a8 d_a7 d_a6 d_a5 d_a4 d_a3 d_a2 d_a1
+ d_a0 d_b12 d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0]
+ ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* cell input and wire
cload_rst_n RST_N VSS 8f
cload_d_dsm D_DSM VSS 8f

* logic: timing, steering, complements, dump
alogic [CLK d_rst_n d_d_dsm d_a9 d_a8 d_a7 d_a6 d_a5 d_a4 d_a3 d_a2 d_a1 d_a0
+ d_b12 d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0] [q_ph1
+ q_ph1d q_rst q_clk_cmp q_cl1a_on q_cl1b_on q_bit q_win q_a_p5 q_a_p4 q_a_p3
+ q_a_p2 q_a_p1 q_a_p0 q_a_n5 q_a_n4 q_a_n3 q_a_n2 q_a_n1 q_a_n0 q_b_p5 q_b_p4
+ q_b_p3 q_b_p2 q_b_p1 q_b_p0 q_b_n5 q_b_n4 q_b_n3 q_b_n2 q_b_n1 q_b_n0 q_fb_p
+ q_fb_n q_a_pb5 q_a_pb4 q_a_pb3 q_a_pb2 q_a_pb1 q_a_pb0 q_a_nb5 q_a_nb4
+ q_a_nb3 q_a_nb2 q_a_nb1 q_a_nb0 q_b_pb5 q_b_pb4 q_b_pb3 q_b_pb2 q_b_pb1
+ q_b_pb0 q_b_nb5 q_b_nb4 q_b_nb3 q_b_nb2 q_b_nb1 q_b_nb0 q_fb_pb q_fb_nb
+ q_a_d5 q_a_d4 q_a_d3 q_a_d2 q_a_d1 q_a_d0 q_b_d5 q_b_d4 q_b_d3 q_b_d2 q_b_d1
+ q_b_d0 q_fb_d q_a_db5 q_a_db4 q_a_db3 q_a_db2 q_a_db1 q_a_db0 q_b_db5
+ q_b_db4 q_b_db3 q_b_db2 q_b_db1 q_b_db0 q_fb_db] ctrl_logic
.model ctrl_logic d_cosim simulation="$ROOT/build/cosim/tcxo_ctrl_cosim.so"

* outputs
adac [q_ph1 q_ph1d q_rst q_clk_cmp q_cl1a_on q_cl1b_on q_bit q_win q_a_p5
+ q_a_p4 q_a_p3 q_a_p2 q_a_p1 q_a_p0 q_a_n5 q_a_n4 q_a_n3 q_a_n2 q_a_n1 q_a_n0
+ q_b_p5 q_b_p4 q_b_p3 q_b_p2 q_b_p1 q_b_p0 q_b_n5 q_b_n4 q_b_n3 q_b_n2 q_b_n1
+ q_b_n0 q_fb_p q_fb_n q_a_pb5 q_a_pb4 q_a_pb3 q_a_pb2 q_a_pb1 q_a_pb0 q_a_nb5
+ q_a_nb4 q_a_nb3 q_a_nb2 q_a_nb1 q_a_nb0 q_b_pb5 q_b_pb4 q_b_pb3 q_b_pb2
+ q_b_pb1 q_b_pb0 q_b_nb5 q_b_nb4 q_b_nb3 q_b_nb2 q_b_nb1 q_b_nb0 q_fb_pb
+ q_fb_nb q_a_d5 q_a_d4 q_a_d3 q_a_d2 q_a_d1 q_a_d0 q_b_d5 q_b_d4 q_b_d3
+ q_b_d2 q_b_d1 q_b_d0 q_fb_d q_a_db5 q_a_db4 q_a_db3 q_a_db2 q_a_db1 q_a_db0
+ q_b_db5 q_b_db4 q_b_db3 q_b_db2 q_b_db1 q_b_db0 q_fb_db] [PH1 PH1D RST
+ CLK_CMP CL1A_ON CL1B_ON BIT WIN A_P5 A_P4 A_P3 A_P2 A_P1 A_P0 A_N5 A_N4 A_N3
+ A_N2 A_N1 A_N0 B_P5 B_P4 B_P3 B_P2 B_P1 B_P0 B_N5 B_N4 B_N3 B_N2 B_N1 B_N0
+ FB_P FB_N A_PB5 A_PB4 A_PB3 A_PB2 A_PB1 A_PB0 A_NB5 A_NB4 A_NB3 A_NB2 A_NB1
+ A_NB0 B_PB5 B_PB4 B_PB3 B_PB2 B_PB1 B_PB0 B_NB5 B_NB4 B_NB3 B_NB2 B_NB1
+ B_NB0 FB_PB FB_NB A_D5 A_D4 A_D3 A_D2 A_D1 A_D0 B_D5 B_D4 B_D3 B_D2 B_D1
+ B_D0 FB_D A_DB5 A_DB4 A_DB3 A_DB2 A_DB1 A_DB0 B_DB5 B_DB4 B_DB3 B_DB2 B_DB1
+ B_DB0 FB_DB] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p

.ends ctrl_cosim
