// bench that does not compile
module sar_cal_tb;

    initial begin
        $display("unterminated")
    end

endmodule
