`timescale 1ns / 1ps

module header_bench;
    reg sleep = 1'b1;
    wire ground = 1'b0;
    wire power = 1'b1;
    wire virtual_power;

    aon33__header_single dut (
        .SLEEP(sleep), .VGND(ground), .VNB(ground), .VPB(power), .VPWR(power), .VVPWR(virtual_power)
    );

    initial begin
        #1 $display("SLEEP %b VVPWR %b", sleep, virtual_power);
        sleep = 1'b0;
        #1 $display("SLEEP %b VVPWR %b", sleep, virtual_power);
        sleep = 1'bx;
        #1 $display("SLEEP %b VVPWR %b", sleep, virtual_power);
        $finish;
    end
endmodule
