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

    // Zero delays until make views writes them from the typical Liberty
    specify
        (A => Z) = (0:0:0, 0:0:0);
        (TE_B => Z) = (0:0:0, 0:0:0);
    endspecify

endmodule

`default_nettype wire
`endcelldefine
