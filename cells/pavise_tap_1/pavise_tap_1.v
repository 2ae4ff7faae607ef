`timescale 1ns / 1ps
`default_nettype none

`celldefine
module pavise_tap_1 (
`ifdef USE_POWER_PINS
    input wire VGND,
    input wire VPWR
`endif
);
endmodule
`endcelldefine

`default_nettype wire
