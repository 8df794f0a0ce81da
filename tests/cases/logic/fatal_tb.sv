// Bench that stops on a fatal error before its results

`timescale 1ns / 1ps

module fatal_tb;
    initial begin
        $display("plan 1 cases");
        #10;
        $fatal(1, "fatal_tb: stopped on purpose");
    end
endmodule
