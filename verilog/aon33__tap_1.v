`timescale 1ns / 1ps
`default_nettype none

module aon33__tap_1 (
    inout wire VGND,
    inout wire VNB,
    inout wire VPB,
    inout wire VPWR
);
endmodule

`default_nettype wire
