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

    // Zero delays until make views writes them from the typical Liberty
    specify
        (CLK => GCLK) = (0:0:0, 0:0:0);
        $setuphold(posedge CLK, GATE, 0, 0);
    endspecify

endmodule

`default_nettype wire
`endcelldefine
