`timescale 1ns / 1ps
`default_nettype none

`celldefine
module pavise_latch_high_1 (
    input  wire D,
    input  wire GATE,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
`endif
    output reg  Q
);

    always @(D or GATE)
        if (GATE)
            Q = D;

    // specify block written by make liberty from the tt tables
    specify
        (D => Q) = (0.225, 0.385);
        (posedge GATE => (Q +: D)) = (0.210, 0.320);
        $setuphold(negedge GATE, posedge D, 0.213, -0.170);
        $setuphold(negedge GATE, negedge D, 0.307, -0.217);
        $width(posedge GATE, 0.209);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
