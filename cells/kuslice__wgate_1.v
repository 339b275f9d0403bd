// kuslice__wgate_1 behavioural model

`timescale 1ns/1ps
`celldefine
`default_nettype none

module kuslice__wgate_1 (
    output GCLK,
    input  GATE,
    input  CLK
`ifdef USE_POWER_PINS
   ,inout  VPWR
   ,inout  VGND
   ,inout  VPB
   ,inout  VNB
`endif
);

    reg enable;

    // Latch GATE while CLK is low
    always @*
        if (!CLK)
            enable <= GATE;

    assign GCLK = CLK & enable;

    // make views writes these delays from views/kuslice__tt_025C_1v80.lib,
    // each the table entry at input slew 0.05313 ns and the fourth load
    // and each timing check the middle entry of its table (both slews 0.1225 ns), the larger of rise and fall
    specify
        (CLK => GCLK) = (0.162, 0.186);
        $width(negedge CLK, 0.705);
        $setuphold(posedge CLK, GATE, 0.297, -0.071);
    endspecify

endmodule

`default_nettype wire
`endcelldefine
