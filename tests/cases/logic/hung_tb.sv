// Bench that never finishes

`timescale 1ns / 1ps

module hung_tb;
    initial begin
        $display("plan 1 cases");
        forever #10;
    end
endmodule
