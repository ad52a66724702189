module inv_1_bench;
    reg a = 1'b0;
    wire y;
    supply0 ground;
    supply1 power;
    real start, rise, fall;

    aon33__inv_1 dut (.Y(y), .A(a), .VGND(ground), .VNB(ground), .VPB(power), .VPWR(power));

    // rising input, then falling input, each after the output has settled
    initial begin
        #(`NS * 5);
        start = $realtime;
        a = 1'b1;
        @(negedge y) fall = ($realtime - start) / `NS;
        #(`NS * 5);
        start = $realtime;
        a = 1'b0;
        @(posedge y) rise = ($realtime - start) / `NS;
        $display("delay rise %0.3f fall %0.3f", rise, fall);
        $finish;
    end
endmodule
