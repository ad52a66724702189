`timescale 1ns / 1ps
`default_nettype none

module aon33__buf_2 (
    output wire X,
    input  wire A,
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR
);
    assign X = A;
endmodule

`default_nettype wire
