`default_nettype none

module chain (
    input  wire a,
    output wire y
);
    wire inverted, buffered;
    supply0 ground;
    supply1 power;

    aon33__inv_1 u1 (.A(a), .Y(inverted), .VGND(ground), .VNB(ground), .VPB(power), .VPWR(power));
    aon33__buf_2 u2 (.A(inverted), .X(buffered), .VGND(ground), .VNB(ground), .VPB(power), .VPWR(power));
    aon33__inv_1 u3 (.A(buffered), .Y(y), .VGND(ground), .VNB(ground), .VPB(power), .VPWR(power));
endmodule

`default_nettype wire
