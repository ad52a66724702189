`timescale 1ns / 1ps
`default_nettype none

module aon33__inv_1 (
    output wire Y,
    input  wire A,
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR
);
    assign Y = ~A;
endmodule

`default_nettype wire
