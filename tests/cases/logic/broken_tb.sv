// Bench that does not compile

`timescale 1ns / 1ps

module broken_tb;
    initial begin
        $display("plan 1 cases")
    end
endmodule
