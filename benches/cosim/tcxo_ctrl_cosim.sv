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

    logic [7:0]  timing_logic;
    logic [25:0] steer_logic, steer_b_logic, dump_logic;

    tcxo_ctrl control (
        .clk_xo       (din[25]),
        .rst_n        (din[24]),
        .d_dsm        (din[23]),
        .a_code       (din[22:13]),
        .b_code       (din[12:0]),
        .ph1          (timing_logic[7]),
        .ph1d         (timing_logic[6]),
        .rst_int      (timing_logic[5]),
        .clk_cmp      (timing_logic[4]),
        .cl1a_on      (timing_logic[3]),
        .cl1b_on      (timing_logic[2]),
        .bit_out      (timing_logic[1]),
        .window_start (timing_logic[0]),
        .a_p          (steer_logic[25:20]),
        .a_n          (steer_logic[19:14]),
        .b_p          (steer_logic[13:8]),
        .b_n          (steer_logic[7:2]),
        .fb_p         (steer_logic[1]),
        .fb_n         (steer_logic[0]),
        .a_pb         (steer_b_logic[25:20]),
        .a_nb         (steer_b_logic[19:14]),
        .b_pb         (steer_b_logic[13:8]),
        .b_nb         (steer_b_logic[7:2]),
        .fb_pb        (steer_b_logic[1]),
        .fb_nb        (steer_b_logic[0]),
        .a_d          (dump_logic[25:20]),
        .b_d          (dump_logic[19:14]),
        .fb_d         (dump_logic[13]),
        .a_db         (dump_logic[12:7]),
        .b_db         (dump_logic[6:1]),
        .fb_db        (dump_logic[0])
    );

    // ========================================================================
    // Outputs held low until the first clock edge
    // ========================================================================

    // The shim sends only the outputs that changed since its last call, and
    // it keeps that record across ngspice's reset while the bridges restart
    // low. An output that is high from the first evaluation, such as every
    // PMOS switch gate, would then never reach the circuit in a second
    // transient of the same deck. Holding the outputs low until the first
    // clock edge makes every transient send them all afresh.
    logic started = 1'b0;

    always_ff @(posedge din[25])
        started <= 1'b1;

    assign timing  = started ? timing_logic  : '0;
    assign steer   = started ? steer_logic   : '0;
    assign steer_b = started ? steer_b_logic : '0;
    assign dump    = started ? dump_logic    : '0;

endmodule
