// 4-word by 4-bit register file model

`timescale 1ns/1ps
`default_nettype none

module rf4x4_model (
    input  wire       CLK,
    input  wire       WE,
    input  wire [1:0] WA,
    input  wire [3:0] WD,
    input  wire [1:0] RA,
    output wire [3:0] RD
);

    reg [3:0] memory [0:3];

    always @(posedge CLK)
        if (WE)
            memory[WA] <= WD;

    assign RD = memory[RA];

endmodule

`default_nettype wire
