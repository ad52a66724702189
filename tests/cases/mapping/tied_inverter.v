module tied_inverter (
    input  wire a,
    output wire y,
    output wire one,
    output wire zero
);
    assign y = ~a;
    assign one = 1'b1;
    assign zero = 1'b0;
endmodule
