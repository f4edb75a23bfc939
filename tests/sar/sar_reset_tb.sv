// sar_cal reset test
`timescale 1ns / 1ps

module sar_reset_tb;

    localparam real PERIOD = 100.0;
    localparam int DONE_EDGE = 21;

    // Both copies power up with en high and every flop unknown. One sees no clock until
    // after its reset, the other a running clock throughout.
    logic       clk_still = 1'b0;
    logic       clk_run = 1'b0;
    logic       en_still = 1'b1;
    logic       en_run = 1'b1;
    logic       cmp_still = 1'b0;
    logic       cmp_run = 1'b0;
    wire [10:0] still;
    wire [10:0] run;

    bit still_clock_on = 1'b0;
    bit run_clock_on = 1'b1;
    bit still_finished = 1'b0;
    bit run_finished = 1'b0;
    int samples = 0;
    int unknown_outputs = 0;

    sar_cal dut_still (
        .clk(clk_still), .en(en_still), .cmp(cmp_still),
        .code(still[10:5]), .half(still[4]), .swap(still[3]), .fast(still[2]), .clk_cmp(still[1]), .done(still[0])
    );

    sar_cal dut_run (
        .clk(clk_run), .en(en_run), .cmp(cmp_run),
        .code(run[10:5]), .half(run[4]), .swap(run[3]), .fast(run[2]), .clk_cmp(run[1]), .done(run[0])
    );

    // Run the clocks
    always begin
        wait (still_clock_on);
        #(PERIOD / 2);
        if (still_clock_on) clk_still = ~clk_still;
    end

    always begin
        wait (run_clock_on);
        #(PERIOD / 2);
        if (run_clock_on) clk_run = ~clk_run;
    end

    // Flip the comparator on every decision
    always @(posedge still[1]) cmp_still <= ~cmp_still;
    always @(posedge run[1]) cmp_run <= ~cmp_run;

    // Count the unknown outputs of one copy
    // Test plain part-selects, since Icarus 13 can flag a known concatenation as unknown.
    task automatic sample(logic [10:0] outputs, string what);
        int unknown = 0;
        string names = "";
        samples++;
        if ($isunknown(outputs[10:5])) begin unknown++; names = {names, " code"}; end
        if ($isunknown(outputs[4])) begin unknown++; names = {names, " half"}; end
        if ($isunknown(outputs[3])) begin unknown++; names = {names, " swap"}; end
        if ($isunknown(outputs[2])) begin unknown++; names = {names, " fast"}; end
        if ($isunknown(outputs[1])) begin unknown++; names = {names, " clk_cmp"}; end
        if ($isunknown(outputs[0])) begin unknown++; names = {names, " done"}; end
        if (unknown != 0) begin
            unknown_outputs += unknown;
            $display("  FAIL at %t: %s: unknown%s (outputs %b)", $realtime, what, names, outputs);
        end
    endtask

    // Sample a copy after each edge of its clock
    task automatic follow_still(int edges, string what);
        for (int e = 1; e <= edges; e++) begin
            @(posedge clk_still) #1 sample(still, $sformatf("%s, after rising edge %0d", what, e));
            @(negedge clk_still) #1 sample(still, $sformatf("%s, after falling edge %0d", what, e));
        end
    endtask

    task automatic follow_run(int edges, string what);
        for (int e = 1; e <= edges; e++) begin
            @(posedge clk_run) #1 sample(run, $sformatf("%s, after rising edge %0d", what, e));
            @(negedge clk_run) #1 sample(run, $sformatf("%s, after falling edge %0d", what, e));
        end
    endtask

    // Test the copy without a clock
    initial begin
        $timeformat(-9, 1, " ns", 0);
        #100;
        $display("reset: en falls with no clock");
        en_still = 1'b0;
        #0.1 sample(still, "no clock, en just low");
        #500 sample(still, "no clock, en low 500 ns");

        $display("reset: en rises with no clock");
        en_still = 1'b1;
        #1 sample(still, "no clock, en just high");
        #1000 sample(still, "no clock, en high 1 us");

        $display("reset: clock starts, release and calibration");
        still_clock_on = 1'b1;
        follow_still(DONE_EDGE + 3, "released after a reset without clock");

        $display("reset: en falls with the clock stopped low mid-search");
        en_still = 1'b0;
        #20 en_still = 1'b1;
        follow_still(10, "restarted");
        still_clock_on = 1'b0;
        #(PERIOD);
        en_still = 1'b0;
        #0.1 sample(still, "clock stopped low, en just low");
        #500 sample(still, "clock stopped low, en low 500 ns");
        still_finished = 1'b1;
    end

    // Test the copy with a running clock
    initial begin
        #1030;
        $display("reset: en falls with the clock running");
        en_run = 1'b0;
        #0.1 sample(run, "clock running, en just low");
        follow_run(5, "clock running, en low");

        $display("reset: release with the clock running");
        @(negedge clk_run) #30 en_run = 1'b1;
        #1 sample(run, "clock running, en just high");
        follow_run(DONE_EDGE + 3, "released with the clock running");

        $display("reset: en falls mid-search with the clock running");
        en_run = 1'b0;
        #30 en_run = 1'b1;
        follow_run(12, "restarted");
        #10 en_run = 1'b0;
        #0.1 sample(run, "mid-search, clock high, en just low");
        follow_run(3, "mid-search, en low");

        $display("reset: en falls with the clock stopped high");
        en_run = 1'b1;
        follow_run(14, "restarted again");
        @(posedge clk_run) run_clock_on = 1'b0;
        #(PERIOD);
        en_run = 1'b0;
        #0.1 sample(run, "clock stopped high, en just low");
        #500 sample(run, "clock stopped high, en low 500 ns");
        en_run = 1'b1;
        #1 sample(run, "clock stopped high, en just high");
        run_clock_on = 1'b1;
        follow_run(DONE_EDGE + 3, "released after the clock stopped high");
        run_finished = 1'b1;
    end

    // Close the test
    // A sequence that hangs ends the test without its summary line.
    initial begin
        fork
            wait (still_finished && run_finished);
            #100000 $fatal(1, "sar_cal reset test hung");
        join_any
        $display("sar_reset_tb: %0d samples, %0d unknown outputs", samples, unknown_outputs);
        if (unknown_outputs != 0) $fatal(1, "sar_cal reset test failed");
        $finish;
    end

endmodule
