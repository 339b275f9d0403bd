// kuslice__a22oi_1 behavioural model

`timescale 1ns/1ps
`celldefine
`default_nettype none

module kuslice__a22oi_1 (
    output Y,
    input  A1,
    input  A2,
    input  B1,
    input  B2
`ifdef USE_POWER_PINS
   ,inout  VPWR
   ,inout  VGND
   ,inout  VPB
   ,inout  VNB
`endif
);

    assign Y = ~((A1 & A2) | (B1 & B2));

    // Zero delays until make views writes them from the typical Liberty
    specify
        (A1 => Y) = (0:0:0, 0:0:0);
        (A2 => Y) = (0:0:0, 0:0:0);
        (B1 => Y) = (0:0:0, 0:0:0);
        (B2 => Y) = (0:0:0, 0:0:0);
    endspecify

endmodule

`default_nettype wire
`endcelldefine
