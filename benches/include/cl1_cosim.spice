* ----------------------------------------------------------------------------
* cl1_cosim.spice    tcxo_ctrl under d_cosim driving only C_L1
* ----------------------------------------------------------------------------
* The clock comes from the slicer and the decisions from a bench pattern.
* Only CL1A_ON and CL1B_ON reach the analog blocks, through sg13g2 buffers.

.subckt cl1_cosim VDD VSS CLK_XO RST_N D_DSM CL1A_ON CL1B_ON

* inputs
aadc [CLK_XO RST_N D_DSM VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS]
+ [d_clk d_rst_n d_d_dsm d_zero0 d_zero1 d_zero2 d_zero3 d_zero4 d_zero5 d_zero6 d_zero7 d_zero8 d_zero9 d_zero10 d_zero11 d_zero12 d_zero13 d_zero14 d_zero15 d_zero16 d_zero17 d_zero18 d_zero19 d_zero20 d_zero21 d_zero22] cl1_in
.model cl1_in adc_bridge in_low={vdd/2} in_high={vdd/2}

alogic [d_clk d_rst_n d_d_dsm d_zero0 d_zero1 d_zero2 d_zero3 d_zero4 d_zero5
+ d_zero6 d_zero7 d_zero8 d_zero9 d_zero10 d_zero11 d_zero12 d_zero13 d_zero14
+ d_zero15 d_zero16 d_zero17 d_zero18 d_zero19 d_zero20 d_zero21 d_zero22]
+ [q_ph1 q_ph1d q_rst q_clk_cmp q_cl1a_on q_cl1b_on q_bit q_win q_a_p5 q_a_p4
+ q_a_p3 q_a_p2 q_a_p1 q_a_p0 q_a_n5 q_a_n4 q_a_n3 q_a_n2 q_a_n1 q_a_n0 q_b_p5
+ q_b_p4 q_b_p3 q_b_p2 q_b_p1 q_b_p0 q_b_n5 q_b_n4 q_b_n3 q_b_n2 q_b_n1 q_b_n0
+ q_fb_p q_fb_n q_a_pb5 q_a_pb4 q_a_pb3 q_a_pb2 q_a_pb1 q_a_pb0 q_a_nb5
+ q_a_nb4 q_a_nb3 q_a_nb2 q_a_nb1 q_a_nb0 q_b_pb5 q_b_pb4 q_b_pb3 q_b_pb2
+ q_b_pb1 q_b_pb0 q_b_nb5 q_b_nb4 q_b_nb3 q_b_nb2 q_b_nb1 q_b_nb0 q_fb_pb
+ q_fb_nb q_a_d5 q_a_d4 q_a_d3 q_a_d2 q_a_d1 q_a_d0 q_b_d5 q_b_d4 q_b_d3
+ q_b_d2 q_b_d1 q_b_d0 q_fb_d q_a_db5 q_a_db4 q_a_db3 q_a_db2 q_a_db1 q_a_db0
+ q_b_db5 q_b_db4 q_b_db3 q_b_db2 q_b_db1 q_b_db0 q_fb_db] cl1_logic
.model cl1_logic d_cosim simulation="$ROOT/build/cosim/tcxo_ctrl_cosim.so"

* outputs
adac [q_cl1a_on q_cl1b_on] [u_cl1a_on u_cl1b_on] cl1_out
.model cl1_out dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p
xbuf_cl1a_on CL1A_ON u_cl1a_on VDD VSS sg13g2_buf_1
xbuf_cl1b_on CL1B_ON u_cl1b_on VDD VSS sg13g2_buf_1

* input pins are standard-cell inputs
xload_clk   load_clk   CLK_XO VDD VSS sg13g2_buf_1
xload_rst_n load_rst_n RST_N  VDD VSS sg13g2_buf_1
xload_d_dsm load_d_dsm D_DSM  VDD VSS sg13g2_buf_1
.ends cl1_cosim
