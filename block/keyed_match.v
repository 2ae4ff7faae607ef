`default_nettype none

// KEY[n] is the personality of gate n + 1: 0 for AND, 1 for OR
module keyed_match #(
    parameter [7:0] KEY = 8'b0000_0000
) (
    input  wire clk,
    input  wire enable,
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire d,
    output wire y
);

    // clock
    wire gclk, clk_n;
    pavise_clock_gate_4 clock_gate (.CLK(clk), .GATE(enable), .GCLK(gclk));
    pavise_inv_8 clock_inverter (.A(clk), .Y(clk_n));

    // input latches, open while the network precharges. They take the inverted block clock, not the
    // inverted gated clock: an inverter after the clock gate would close them after the network starts
    // to evaluate, and a late input could then fall in evaluate
    wire a_q, b_q, c_q, d_q;
    pavise_latch_high_1 latch_a (.D(a), .GATE(clk_n), .Q(a_q));
    pavise_latch_high_1 latch_b (.D(b), .GATE(clk_n), .Q(b_q));
    pavise_latch_high_1 latch_c (.D(c), .GATE(clk_n), .Q(c_q));
    pavise_latch_high_1 latch_d (.D(d), .GATE(clk_n), .Q(d_q));

    // complements, which switch only in precharge
    wire a_n, b_n, d_n;
    pavise_inv_8 complement_a (.A(a_q), .Y(a_n));
    pavise_inv_8 complement_b (.A(b_q), .Y(b_n));
    pavise_inv_8 complement_d (.A(d_q), .Y(d_n));

    // domino network, four stages
    wire g1, g2, g3, g4, g5, g6, g7, g8;
    camouflaged #(.PERSONALITY(KEY[0])) gate_1 (.A(a_q), .B(b_q), .CLK(gclk), .Y(g1));
    camouflaged #(.PERSONALITY(KEY[1])) gate_2 (.A(b_n), .B(c_q), .CLK(gclk), .Y(g2));
    camouflaged #(.PERSONALITY(KEY[2])) gate_3 (.A(c_q), .B(d_n), .CLK(gclk), .Y(g3));
    camouflaged #(.PERSONALITY(KEY[3])) gate_4 (.A(a_n), .B(d_q), .CLK(gclk), .Y(g4));
    camouflaged #(.PERSONALITY(KEY[4])) gate_5 (.A(g1), .B(g2), .CLK(gclk), .Y(g5));
    camouflaged #(.PERSONALITY(KEY[5])) gate_6 (.A(g3), .B(g4), .CLK(gclk), .Y(g6));
    camouflaged #(.PERSONALITY(KEY[6])) gate_7 (.A(g5), .B(g6), .CLK(gclk), .Y(g7));
    camouflaged #(.PERSONALITY(KEY[7])) gate_8 (.A(g7), .B(c_q), .CLK(gclk), .Y(g8));

    // output latch, open while the network evaluates
    pavise_latch_high_1 latch_y (.D(g8), .GATE(gclk), .Q(y));

endmodule

// one camouflaged gate in the personality the key gives it
module camouflaged #(
    parameter PERSONALITY = 0
) (
    input  wire A,
    input  wire B,
    input  wire CLK,
    output wire Y
);

    generate
        if (PERSONALITY) begin : personality
            pavise_camo_or2_1 gate (.A(A), .B(B), .CLK(CLK), .Y(Y));
        end else begin : personality
            pavise_camo_and2_1 gate (.A(A), .B(B), .CLK(CLK), .Y(Y));
        end
    endgenerate

endmodule

`default_nettype wire
