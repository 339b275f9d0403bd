// kuslice__latbit_1 behavioural model

`timescale 1ns/1ps
`celldefine
`default_nettype none

module kuslice__latbit_1 (
    output Q,
    input  D,
    input  GATE
`ifdef USE_POWER_PINS
   ,inout  VPWR
   ,inout  VGND
   ,inout  VPB
   ,inout  VNB
`endif
);

    reg stored;

    // Follow D while GATE is high
    always @*
        if (GATE)
            stored <= D;

    assign Q = stored;

    // Zero delays until make views writes them from the typical Liberty
    specify
        (D => Q) = (0:0:0, 0:0:0);
        (posedge GATE => (Q +: D)) = (0:0:0, 0:0:0);
        $setuphold(negedge GATE, D, 0, 0);
    endspecify

endmodule

`default_nettype wire
`endcelldefine
