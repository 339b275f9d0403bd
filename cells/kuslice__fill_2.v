// kuslice__fill_2 behavioural model

`timescale 1ns/1ps
`celldefine
`default_nettype none

module kuslice__fill_2 (
`ifdef USE_POWER_PINS
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);

endmodule

`default_nettype wire
`endcelldefine
