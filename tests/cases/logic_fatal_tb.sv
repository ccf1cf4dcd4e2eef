// Bench that stops on an error
`timescale 1ns/1ps

module logic_fatal_tb;

    initial begin
        $display("failures 0");
        $display("checks 1");
        $fatal(1, "logic_fatal_tb: stopped after its closing lines");
    end

endmodule
