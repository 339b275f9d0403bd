// kuslice__buf_4 behavioural model

`timescale 1ns/1ps
`celldefine
`default_nettype none

module kuslice__buf_4 (
    output X,
    input  A
`ifdef USE_POWER_PINS
   ,inout  VPWR
   ,inout  VGND
   ,inout  VPB
   ,inout  VNB
`endif
);

    assign X = A;

    // Zero delays until make views writes them from the typical Liberty
    specify
        (A => X) = (0:0:0, 0:0:0);
    endspecify

endmodule

`default_nettype wire
`endcelldefine
