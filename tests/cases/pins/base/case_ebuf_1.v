// case_ebuf_1 model

module case_ebuf_1 (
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
    /* three-state buffer */
    assign Z = TE_B ? 1'bz : A;
endmodule
