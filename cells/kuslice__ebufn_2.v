// kuslice__ebufn_2 behavioural model

`timescale 1ns/1ps
`celldefine
`default_nettype none

module kuslice__ebufn_2 (
    output Z,
    input  A,
    input  TE_B
`ifdef USE_POWER_PINS
   ,inout  VPWR
   ,inout  VGND
   ,inout  VPB
   ,inout  VNB
`endif
);

    assign Z = TE_B ? 1'bz : A;

    // make views writes these delays from views/kuslice__tt_025C_1v80.lib,
    // each the table entry at input slew 0.05313 ns and the fourth load
    // (for three-state disable, whose table has no load, the entry at that slew)
    specify
        (A => Z) = (0.202, 0.236);
        (TE_B => Z) = (0.108, 0.155, 0.046, 0.108, 0.003, 0.155);
    endspecify

endmodule

`default_nettype wire
`endcelldefine
