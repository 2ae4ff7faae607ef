`timescale 1ns / 1ps
`default_nettype none

// KEY[n] is the personality of gate n + 1: 0 for AND, 1 for OR
module keyed_match_reference #(
    parameter [7:0] KEY = 8'b0000_0000
) (
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire d,
    output wire y
);

    function gate;
        input personality;
        input first;
        input second;
        gate = personality ? first | second : first & second;
    endfunction

    // inputs in true and complemented form
    wire g1 = gate(KEY[0], a, b);
    wire g2 = gate(KEY[1], !b, c);
    wire g3 = gate(KEY[2], c, !d);
    wire g4 = gate(KEY[3], !a, d);

    // stages two to four
    wire g5 = gate(KEY[4], g1, g2);
    wire g6 = gate(KEY[5], g3, g4);
    wire g7 = gate(KEY[6], g5, g6);
    // deliberately wrong: gate 8 takes c inverted
    assign y = gate(KEY[7], g7, !c);

endmodule

`default_nettype wire
