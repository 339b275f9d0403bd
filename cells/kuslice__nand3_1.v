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

    // Zero delays until make views writes them from the typical Liberty
    specify
        (A => Y) = (0:0:0, 0:0:0);
        (B => Y) = (0:0:0, 0:0:0);
        (C => Y) = (0:0:0, 0:0:0);
    endspecify

endmodule

`default_nettype wire
`endcelldefine
