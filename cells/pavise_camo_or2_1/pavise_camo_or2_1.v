`timescale 1ns / 1ps
`default_nettype none

`celldefine
module pavise_camo_or2_1 (
    input  wire A,
    input  wire B,
    input  wire CLK,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
`endif
    output wire Y
);

    // node X has no pull-down during evaluate, so Y cannot follow a falling
    // input and is unknown until the next precharge
    reg fallen = 1'b0;

    always @(negedge A or negedge B)
        if (CLK !== 1'b0)
            fallen <= 1'b1;

    always @(CLK)
        if (CLK === 1'b0)
            fallen <= 1'b0;

    assign Y = !CLK ? 1'b0 : fallen ? 1'bx : A | B;

    // specify block written by make liberty from the tt tables
    specify
        (CLK => Y) = (1.369, 0.234);
        (A => Y) = 1.216;
        (B => Y) = 1.155;
        $setuphold(posedge CLK, negedge A, -0.778, 1.291);
        $setuphold(posedge CLK, negedge B, -0.821, 1.262);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
