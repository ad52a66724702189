`timescale 1ps / 1ps

module chain_bench;
    reg a = 1'b0;
    wire y;
    reg [8*1024-1:0] sdf;
    real start, rise, fall;

    chain dut (.a(a), .y(y));

    // annotate only when +sdf=FILE is given, so that the same build shows the specify delays
    initial if ($value$plusargs("sdf=%s", sdf)) $sdf_annotate(sdf, dut);

    // rising input, then falling input, each after the chain has settled
    initial begin
        #5000;
        start = $realtime;
        a = 1'b1;
        @(posedge y) rise = $realtime - start;
        #5000;
        start = $realtime;
        a = 1'b0;
        @(negedge y) fall = $realtime - start;
        $display("delay rise %0.1f fall %0.1f ps", rise, fall);
        $finish;
    end
endmodule
