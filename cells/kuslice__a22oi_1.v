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

    // make views writes these delays from views/kuslice__tt_025C_1v80.lib,
    // each the table entry at input slew 0.05313 ns and the fourth load
    specify
        (A1 => Y) = (0.180, 0.096);
        (A2 => Y) = (0.196, 0.099);
        (B1 => Y) = (0.144, 0.071);
        (B2 => Y) = (0.162, 0.075);
    endspecify

endmodule

`default_nettype wire
`endcelldefine
