// ------------------------------------------------------------------------------
// asterpad__buf_2.v   functional model with Liberty path delays
// ------------------------------------------------------------------------------

// Written by asterpad-characterise; rebuild with make views.

// Path delays are the Liberty tables' entries of asterpad__tt_025C_3v30
// at input slew 0.2 ns and load 0.012 pF (row 4, column 6).

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module asterpad__buf_2 (
`ifdef USE_POWER_PINS
    input  wire VPWR,
    input  wire VGND,
    input  wire VPB,
    input  wire VNB,
`endif
    input  wire A,
    output wire X
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    assign X = A;

    specify
        (A => X) = (0.23853, 0.25551);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
