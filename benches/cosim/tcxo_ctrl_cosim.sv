// ----------------------------------------------------------------------------
// tcxo_ctrl_cosim.sv    tcxo_ctrl wrapped for ngspice's d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The Verilator shim shifts a 32-bit int, so no port may be wider than 32
// bits, and it orders ports as Verilator's header does. The Makefile checks
// that the header lists timing before steer.
// din, highest first: clk_xo rst_n d_dsm a_code[9:0] b_code[12:0]
// timing, highest first: ph1 ph1d ph2 ph2d rst_int clk_cmp cl1a_on cl1b_on
// bit_out window_start
// steer, highest first: a_p[5:0] a_n[5:0] b_p[5:0] b_n[5:0] fb_p fb_n
module tcxo_ctrl_cosim (
    input  logic [25:0] din,
    output logic [9:0]  timing,
    output logic [25:0] steer
);

    tcxo_ctrl control (
        .clk_xo       (din[25]),
        .rst_n        (din[24]),
        .d_dsm        (din[23]),
        .a_code       (din[22:13]),
        .b_code       (din[12:0]),
        .ph1          (timing[9]),
        .ph1d         (timing[8]),
        .ph2          (timing[7]),
        .ph2d         (timing[6]),
        .rst_int      (timing[5]),
        .clk_cmp      (timing[4]),
        .cl1a_on      (timing[3]),
        .cl1b_on      (timing[2]),
        .a_p          (steer[25:20]),
        .a_n          (steer[19:14]),
        .b_p          (steer[13:8]),
        .b_n          (steer[7:2]),
        .fb_p         (steer[1]),
        .fb_n         (steer[0]),
        .bit_out      (timing[1]),
        .window_start (timing[0])
    );

endmodule
