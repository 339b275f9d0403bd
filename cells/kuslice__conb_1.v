// kuslice__conb_1 behavioural model

`timescale 1ns/1ps
`celldefine
`default_nettype none

module kuslice__conb_1 (
    output HI,
    output LO
`ifdef USE_POWER_PINS
   ,inout  VPWR
   ,inout  VGND
   ,inout  VPB
   ,inout  VNB
`endif
);

    assign HI = 1'b1;
    assign LO = 1'b0;

endmodule

`default_nettype wire
`endcelldefine
