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

    // make views writes these delays from views/kuslice__tt_025C_1v80.lib,
    // each the table entry at input slew 0.05313 ns and the fourth load
    // and each timing check the middle entry of its table (both slews 0.1225 ns), the larger of rise and fall
    specify
        (D => Q) = (0.173, 0.282);
        (posedge GATE => (Q +: D)) = (0.173, 0.323);
        $setuphold(negedge GATE, D, 0.138, -0.074);
        $width(posedge GATE, 0.205);
    endspecify

endmodule

`default_nettype wire
`endcelldefine
