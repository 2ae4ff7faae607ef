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

    // specify block written by make liberty from the tt tables
    specify
        (CLK => GCLK) = (0.203, 0.229);
        $setuphold(posedge CLK, posedge GATE, 0.266, -0.112);
        $setuphold(posedge CLK, negedge GATE, 0.316, -0.315);
        $width(posedge CLK, 0.185);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
