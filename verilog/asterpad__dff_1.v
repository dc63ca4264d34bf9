// ------------------------------------------------------------------------------
// asterpad__dff_1.v   functional model with Liberty path delays
// ------------------------------------------------------------------------------

// Written by asterpad-characterise; rebuild with make views.

// Delays and limits are the Liberty tables' entries of asterpad__tt_025C_3v30: clock-to-Q
// at clock slew 0.2 ns and load 0.012 pF, setup and hold at clock and data
// slews of 0.2 ns, and pulse widths at clock slew 0.2 ns.

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module asterpad__dff_1 (
`ifdef USE_POWER_PINS
    input  wire VPWR,
    input  wire VGND,
    input  wire VPB,
    input  wire VNB,
`endif
    input  wire CLK,
    input  wire D,
    output wire Q
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    reg IQ;

    always @(posedge CLK)
        IQ <= D;

    assign Q = IQ;

    specify
        (posedge CLK => (Q : D)) = (0.63714, 0.71262);
        $setuphold(posedge CLK, posedge D, 0.12473, -0.06465);
        $setuphold(posedge CLK, negedge D, 0.02741, 0.05341);
        $width(posedge CLK, 0.32353);
        $width(negedge CLK, 0.33504);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
