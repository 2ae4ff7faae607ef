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

endmodule
`endcelldefine

`default_nettype wire
