// ------------------------------------------------------------------------------
// asterpad__tap_1.v   functional model with Liberty path delays
// ------------------------------------------------------------------------------

// Written by asterpad-characterise; rebuild with make views.

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module asterpad__tap_1 (
`ifdef USE_POWER_PINS
    input  wire VPWR,
    input  wire VGND,
    input  wire VPB,
    input  wire VNB
`endif
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule
`endcelldefine

`default_nettype wire
