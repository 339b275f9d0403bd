// kuslice__nand3_1 behavioural model

`timescale 1ns/1ps
`celldefine
`default_nettype none

module kuslice__nand3_1 (
    output Y,
    input  A,
    input  B,
    input  C
`ifdef USE_POWER_PINS
   ,inout  VPWR
   ,inout  VGND
   ,inout  VPB
   ,inout  VNB
`endif
);

    assign Y = ~(A & B & C);

    // make views writes these delays from views/kuslice__tt_025C_1v80.lib,
    // each the table entry at input slew 0.05313 ns and the fourth load
    specify
        (A => Y) = (0.100, 0.118);
        (B => Y) = (0.107, 0.126);
        (C => Y) = (0.113, 0.128);
    endspecify

endmodule

`default_nettype wire
`endcelldefine
