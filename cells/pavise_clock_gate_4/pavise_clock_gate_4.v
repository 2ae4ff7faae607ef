`timescale 1ns / 1ps
`default_nettype none

`celldefine
module pavise_clock_gate_4 (
    input  wire CLK,
    input  wire GATE,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
`endif
    output wire GCLK
);

    // latch transparent while CLK is low
    reg enable;

    always @(CLK or GATE)
        if (!CLK)
            enable = GATE;

    assign GCLK = CLK & enable;

endmodule
`endcelldefine

`default_nettype wire
