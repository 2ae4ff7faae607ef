`timescale 1ns / 1ps
`default_nettype none

`celldefine
module pavise_inv_8 (
    input  wire A,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
`endif
    output wire Y
);

    assign Y = !A;

    // specify block written by make liberty from the tt tables
    specify
        (A => Y) = (0.097, 0.049);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
