// ----------------------------------------------------------------------------
// tcxo_ctrl.sv    Runtime control of the modulator and C_L1
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tcxo_ctrl #(
    parameter int WINDOW = 256
) (
    input  logic        clk_xo,
    input  logic        rst_n,
    input  logic        d_dsm,
    input  logic [9:0]  a_code,
    input  logic [12:0] b_code,
    output logic        ph1,
    output logic        ph1d,
    output logic        rst_int,
    output logic        clk_cmp,
    output logic        cl1a_on,
    output logic        cl1b_on,
    output logic [5:0]  a_p,
    output logic [5:0]  a_n,
    output logic [5:0]  a_d,
    output logic [5:0]  a_pb,
    output logic [5:0]  a_nb,
    output logic [5:0]  a_db,
    output logic [5:0]  b_p,
    output logic [5:0]  b_n,
    output logic [5:0]  b_d,
    output logic [5:0]  b_pb,
    output logic [5:0]  b_nb,
    output logic [5:0]  b_db,
    output logic        fb_p,
    output logic        fb_n,
    output logic        fb_d,
    output logic        fb_pb,
    output logic        fb_nb,
    output logic        fb_db,
    output logic        bit_out,
    output logic        window_start
);

    // ========================================================================
    // Modulator period and counted window
    // ========================================================================

    localparam logic [3:0] LAST     = 4'd15;
    localparam logic [7:0] LAST_WIN = 8'(WINDOW - 1);

    logic [3:0] phase, next_phase;
    logic [7:0] window, next_window;

    assign next_phase  = phase + 4'd1;
    assign next_window = (phase != LAST) ? window :
                         (window == LAST_WIN) ? 8'd0 : window + 8'd1;

    always_ff @(posedge clk_xo or negedge rst_n)
        if (!rst_n) begin
            phase  <= LAST;
            window <= LAST_WIN;
        end else begin
            phase  <= next_phase;
            window <= next_window;
        end

    assign window_start = (window == 8'd0);

    // ========================================================================
    // Phases on rising edges
    // ========================================================================

    // Reset holds the integrator in reset and auto-zero, so its common-mode
    // feedback is charged when the first window starts. Each flop takes the
    // decode of the phase that its edge starts. The comparator is clocked at
    // the rising edge after the steering ends, so the DAC's turn-off
    // transient settles for half an XO period before the decision.
    logic ph1_early, steer_early;

    always_ff @(posedge clk_xo or negedge rst_n)
        if (!rst_n) begin
            ph1         <= 1'b1;
            rst_int     <= 1'b1;
            clk_cmp     <= 1'b0;
            ph1_early   <= 1'b1;
            steer_early <= 1'b0;
        end else begin
            ph1         <= next_phase <= 4'd4;
            rst_int     <= next_phase <= 4'd3 && next_window == 8'd0;
            clk_cmp     <= next_phase == 4'd15;
            ph1_early   <= next_phase <= 4'd4;
            steer_early <= next_phase >= 4'd6 && next_phase <= 4'd13;
        end

    // ========================================================================
    // Half-period delays on falling edges
    // ========================================================================

    logic steer;

    always_ff @(negedge clk_xo or negedge rst_n)
        if (!rst_n) begin
            ph1d  <= 1'b1;
            steer <= 1'b0;
        end else begin
            ph1d  <= ph1_early;
            steer <= steer_early;
        end

    // ========================================================================
    // Decision and fraction accumulators
    // ========================================================================

    // The feedback of a window's first period is fixed, so every window
    // starts from one state; bit_out keeps every decision for counting.
    logic       feedback;
    logic [3:0] a_acc;
    logic [6:0] b_acc;
    logic       a_dither, b_dither;

    always_ff @(posedge clk_xo or negedge rst_n)
        if (!rst_n) begin
            bit_out  <= 1'b0;
            feedback <= 1'b0;
            a_acc    <= '0;
            b_acc    <= '0;
            a_dither <= 1'b0;
            b_dither <= 1'b0;
        end else if (phase == LAST) begin
            bit_out  <= d_dsm;
            feedback <= (next_window == 8'd0) ? 1'b0 : d_dsm;
            if (next_window == 8'd0) begin
                {a_dither, a_acc} <= {1'b0, a_code[3:0]};
                {b_dither, b_acc} <= {1'b0, b_code[6:0]};
            end else begin
                {a_dither, a_acc} <= {1'b0, a_acc} + {1'b0, a_code[3:0]};
                {b_dither, b_acc} <= {1'b0, b_acc} + {1'b0, b_code[6:0]};
            end
        end

    // ========================================================================
    // DAC steering
    // ========================================================================

    logic [5:0] a_units, b_units;

    assign a_units = {a_dither, a_code[8:4]};
    assign b_units = {b_dither, b_code[11:7]};

    assign a_p  = (steer && !a_code[9])  ? a_units : 6'd0;
    assign a_n  = (steer &&  a_code[9])  ? a_units : 6'd0;
    assign b_p  = (steer && !b_code[12]) ? b_units : 6'd0;
    assign b_n  = (steer &&  b_code[12]) ? b_units : 6'd0;
    assign fb_p = steer && !feedback;
    assign fb_n = steer &&  feedback;

    // Switch gates of each unit group, NMOS sink switches active high and
    // PMOS source switches active low. A unit not steered goes to DUMP.
    assign a_d  = ~(a_p | a_n);
    assign a_pb = ~a_p;
    assign a_nb = ~a_n;
    assign a_db = a_p | a_n;
    assign b_d  = ~(b_p | b_n);
    assign b_pb = ~b_p;
    assign b_nb = ~b_n;
    assign b_db = b_p | b_n;
    assign fb_d  = ~(fb_p | fb_n);
    assign fb_pb = ~fb_p;
    assign fb_nb = ~fb_n;
    assign fb_db = fb_p | fb_n;

    // ========================================================================
    // C_L1 timing
    // ========================================================================

    // C_L1A leaves at a falling edge and C_L1B half a period later, so the
    // two turn-off errors cancel. Both join at one falling edge.
    logic cl1b_hold;

    always_ff @(negedge clk_xo or negedge rst_n)
        if (!rst_n)
            cl1a_on <= 1'b0;
        else
            cl1a_on <= bit_out;

    always_ff @(posedge clk_xo or negedge rst_n)
        if (!rst_n)
            cl1b_hold <= 1'b0;
        else
            cl1b_hold <= cl1a_on;

    assign cl1b_on = cl1a_on | cl1b_hold;

endmodule
