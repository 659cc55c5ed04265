// ----------------------------------------------------------------------------
// tcxo_ctrl_cosim.sv    tcxo_ctrl wrapped for ngspice's d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The Verilator shim shifts a 32-bit int, so no port may be wider than 32
// bits, and it orders ports as Verilator's header does. The Makefile checks
// that order.
// din, highest first: clk_xo rst_n d_dsm a_code[9:0] b_code[12:0]
// timing, highest first: ph1 ph1d rst_int clk_cmp cl1a_on cl1b_on bit_out
// window_start
// steer, highest first: a_p[5:0] a_n[5:0] b_p[5:0] b_n[5:0] fb_p fb_n
// steer_b: a_pb a_nb b_pb b_nb fb_pb fb_nb, in the same order
// dump: a_d[5:0] b_d[5:0] fb_d a_db[5:0] b_db[5:0] fb_db
module tcxo_ctrl_cosim (
    input  logic [25:0] din,
    output logic [7:0]  timing,
    output logic [25:0] steer,
    output logic [25:0] steer_b,
    output logic [25:0] dump
);

    tcxo_ctrl control (
        .clk_xo       (din[25]),
        .rst_n        (din[24]),
        .d_dsm        (din[23]),
        .a_code       (din[22:13]),
        .b_code       (din[12:0]),
        .ph1          (timing[7]),
        .ph1d         (timing[6]),
        .rst_int      (timing[5]),
        .clk_cmp      (timing[4]),
        .cl1a_on      (timing[3]),
        .cl1b_on      (timing[2]),
        .bit_out      (timing[1]),
        .window_start (timing[0]),
        .a_p          (steer[25:20]),
        .a_n          (steer[19:14]),
        .b_p          (steer[13:8]),
        .b_n          (steer[7:2]),
        .fb_p         (steer[1]),
        .fb_n         (steer[0]),
        .a_pb         (steer_b[25:20]),
        .a_nb         (steer_b[19:14]),
        .b_pb         (steer_b[13:8]),
        .b_nb         (steer_b[7:2]),
        .fb_pb        (steer_b[1]),
        .fb_nb        (steer_b[0]),
        .a_d          (dump[25:20]),
        .b_d          (dump[19:14]),
        .fb_d         (dump[13]),
        .a_db         (dump[12:7]),
        .b_db         (dump[6:1]),
        .fb_db        (dump[0])
    );

endmodule
