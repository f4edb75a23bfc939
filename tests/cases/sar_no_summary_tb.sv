// bench that stops before its summary
`timescale 1ns / 1ps

module sar_cal_tb;

    initial begin
        $display("case 1: stop before the summary");
        #10 $fatal(1, "stopped");
    end

endmodule
