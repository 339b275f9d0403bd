// kuslice__inv_1 behavioural model

`timescale 1ns/1ps
`celldefine
`default_nettype none

module kuslice__inv_1 (
    output Y,
    input  A
`ifdef USE_POWER_PINS
   ,inout  VPWR
   ,inout  VGND
   ,inout  VPB
   ,inout  VNB
`endif
);

    assign Y = ~A;

    // Zero delays until make views writes them from the typical Liberty
    specify
        (A => Y) = (0:0:0, 0:0:0);
    endspecify

endmodule

`default_nettype wire
`endcelldefine
