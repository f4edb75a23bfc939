// sar_cal loop bench
`timescale 1ns / 1ps

module sar_cal_tb;

    localparam real PERIOD = 100.0;
    localparam int DONE_EDGE = 21;
    localparam int LAST_DECISION_EDGE = 19;
    localparam int HOLD_CYCLES = 2;
    localparam int COMPARATOR_CLOCKS = 12;
    localparam logic [5:0] RESET_CODE = 6'b100000;

    // Loop model values
    // The unit is 1 % of the replica target. The comparator offset is input-referred, in mV.
    localparam real TARGET_UA = 1250.0;
    localparam real UNIT_UA = 12.5;
    localparam real LOAD_OHM = 240.0;
    localparam real COMPARATOR_DELAY = 2.0;

    logic       clk = 1'b0;
    logic       en;
    logic       cmp = 1'b0;
    logic [5:0] code;
    logic       half, swap, fast, clk_cmp, done;
    wire [10:0] outputs = {code, half, swap, fast, clk_cmp, done};

    bit  clock_on = 1'b0;
    real base_ua = 0.0;
    real offset_mv = 0.0;

    int cases = 0;
    int checks = 0;
    int failures = 0;
    int case_failures = 0;
    int glitches = 0;
    int frozen_moves = 0;
    int clock_edges = 0;
    int last_pulse_edge = 0;
    int fast_fall_edge = 0;
    realtime fast_fall = 0.0;

    sar_cal dut (
        .clk(clk), .en(en), .cmp(cmp),
        .code(code), .half(half), .swap(swap), .fast(fast), .clk_cmp(clk_cmp), .done(done)
    );

    // Run the clock
    // Clearing clock_on stops the clock at whichever level it has, so a bench can stop it
    // high or low.
    always begin
        wait (clock_on);
        #(PERIOD / 2);
        if (clock_on) clk = ~clk;
    end

    // Model the replica and reference nodes
    function automatic real replica_ua(logic [5:0] c, logic h);
        return base_ua + UNIT_UA * ($itor(c) + (h ? 0.5 : 0.0));
    endfunction

    function automatic real replica_mv(logic [5:0] c, logic h);
        return -replica_ua(c, h) * LOAD_OHM / 1000.0;
    endfunction

    function automatic real reference_mv();
        return -TARGET_UA * LOAD_OHM / 1000.0;
    endfunction

    // Model the comparator
    // swap crosses the inputs ahead of the latch and selects qb behind it, so the latch's
    // offset changes sign while out keeps its meaning. It decides on the rising clk_cmp
    // edge and the SR latch holds out until the next one.
    function automatic logic comparator(logic [5:0] c, logic h, logic crossed);
        real plus = crossed ? reference_mv() : replica_mv(c, h);
        real minus = crossed ? replica_mv(c, h) : reference_mv();
        logic q = plus - minus > offset_mv;
        return crossed ? !q : q;
    endfunction

    always @(posedge clk_cmp)
        cmp <= #(COMPARATOR_DELAY) comparator(code, half, swap);

    // Watch the comparator clock, fast and the frozen code
    always @(posedge clk_cmp)
        if (clk !== 1'b0) glitches++;

    // Count rising edges
    // A pulse of clk_cmp follows the edge counted when it rises, and fast falls in the
    // nonblocking region after its edge has been counted.
    always @(posedge clk)
        clock_edges++;

    always @(posedge clk_cmp)
        last_pulse_edge = clock_edges;

    always @(negedge fast) begin
        fast_fall = $realtime;
        fast_fall_edge = clock_edges;
    end

    always @(code or half)
        if (done === 1'b1 && en === 1'b1) frozen_moves++;

    // Reference search
    // Count the codes whose current lies below the threshold that the comparator sees,
    // which is where a search of a monotonic DAC ends.
    function automatic int reference_search(real threshold_ua);
        int count = 0;
        for (int c = 1; c < 64; c++)
            if (base_ua + UNIT_UA * c < threshold_ua) count++;
        return count;
    endfunction

    function automatic real offset_ua();
        return offset_mv * 1000.0 / LOAD_OHM;
    endfunction

    function automatic int expected_a();
        return reference_search(TARGET_UA - offset_ua());
    endfunction

    function automatic int expected_b();
        return reference_search(TARGET_UA + offset_ua());
    endfunction

    // Place the target and the offset
    // position is the target's place on the code axis, in LSB above code 0.
    task automatic set_loop(real position, real offset_lsb);
        base_ua = TARGET_UA - position * UNIT_UA;
        offset_mv = offset_lsb * UNIT_UA * LOAD_OHM / 1000.0;
    endtask

    task automatic check(bit condition, string what);
        checks++;
        if (!condition) begin
            failures++;
            case_failures++;
            $display("  FAIL at %t: %s (code %b, half %b, swap %b, fast %b, clk_cmp %b, done %b)",
                     $realtime, what, code, half, swap, fast, clk_cmp, done);
        end
    endtask

    task automatic check_known(string what);
        // Test a plain vector, since Icarus 13 can flag a known concatenation as unknown.
        check(!$isunknown(outputs), {what, ": outputs known"});
    endtask

    task automatic check_reset(string what);
        check_known(what);
        check(code === RESET_CODE && half === 1'b0 && swap === 1'b0 && fast === 1'b0 &&
              clk_cmp === 1'b0 && done === 1'b0, {what, ": reset state"});
    endtask

    task automatic begin_case(string name);
        cases++;
        case_failures = 0;
        glitches = 0;
        frozen_moves = 0;
        $display("case %0d: %s", cases, name);
    endtask

    task automatic end_case(string name);
        check(glitches == 0, "clk_cmp rose while clk was high");
        check(frozen_moves == 0, "code or half moved after done");
        if (case_failures == 0) $display("  pass");
        else $display("  FAIL: %s (%0d failures)", name, case_failures);
    endtask

    // Wait for a point inside the low phase of the clock
    task automatic wait_low_phase(real delay);
        @(negedge clk);
        #(delay);
    endtask

    // Stop the clock at its present level, hold en high, and resume
    task automatic pause_clock(real duration, string what);
        logic [10:0] held;
        logic level;
        clock_on = 1'b0;
        held = outputs;
        level = clk;
        #(duration);
        check(clk === level, {what, ": clock stopped"});
        check(outputs === held, {what, ": outputs held while the clock is stopped"});
        if (level === 1'b1) check(clk_cmp === 1'b0, {what, ": no comparator clock while clk is high"});
        clock_on = 1'b1;
    endtask

    // Raise en and follow one calibration edge by edge
    // pause_edge stops the clock after that edge, in its high phase if pause_high is set.
    task automatic calibrate(string what, int pause_edge = 0, bit pause_high = 1'b0);
        realtime t_en, t_done;
        int edges = 0;
        int pulses = 0;
        int done_edge = 0;
        int a = expected_a();
        int b = expected_b();
        int sum = a + b;
        int first_edge;
        en = 1'b1;
        t_en = $realtime;
        #1 check_reset({what, ": right after en rises"});
        while (edges < DONE_EDGE + 3) begin
            @(posedge clk);
            edges++;
            #1;
            if (edges == 1) first_edge = clock_edges;
            check_known(what);
            check(fast === (edges >= 3 && edges < DONE_EDGE), $sformatf("%s: fast after edge %0d", what, edges));
            check(swap === (edges >= 13 && edges < LAST_DECISION_EDGE),
                  $sformatf("%s: swap after edge %0d", what, edges));
            check(done === (edges >= DONE_EDGE), $sformatf("%s: done after edge %0d", what, edges));
            if (edges <= 7 || edges == 13)
                check(code === RESET_CODE, $sformatf("%s: first trial code after edge %0d", what, edges));
            if (edges >= LAST_DECISION_EDGE)
                check({code, half} === 7'(sum),
                      $sformatf("%s: mean after edge %0d, want %0d.%0d", what, edges, sum / 2, 5 * (sum % 2)));
            if (edges < LAST_DECISION_EDGE)
                check(half === 1'b0, $sformatf("%s: half after edge %0d", what, edges));
            if (done === 1'b1 && done_edge == 0) begin
                done_edge = edges;
                t_done = $realtime - 1;
            end
            if (edges == pause_edge && pause_high)
                pause_clock(1000.0, $sformatf("%s: clock stopped high after edge %0d", what, edges));
            @(negedge clk);
            #1;
            check(clk_cmp === (edges >= 7 && edges < LAST_DECISION_EDGE),
                  $sformatf("%s: clk_cmp in low phase %0d", what, edges));
            if (clk_cmp === 1'b1) pulses++;
            if (edges == pause_edge && !pause_high)
                pause_clock(1000.0, $sformatf("%s: clock stopped low after edge %0d", what, edges));

            // Toggle cmp after done to show that the code is frozen
            if (edges >= DONE_EDGE) cmp = ~cmp;
        end

        // Check the hold cycles and the timing of done
        check(done_edge == DONE_EDGE, $sformatf("%s: done on edge %0d", what, done_edge));
        check(pulses == COMPARATOR_CLOCKS, $sformatf("%s: %0d comparator clocks", what, pulses));
        check(last_pulse_edge - first_edge + 2 == LAST_DECISION_EDGE,
              $sformatf("%s: last decision on edge %0d", what, last_pulse_edge - first_edge + 2));
        check(fast_fall_edge - last_pulse_edge - 1 == HOLD_CYCLES,
              $sformatf("%s: fast held %0d cycles after the last decision", what, fast_fall_edge - last_pulse_edge - 1));
        check(fast_fall == t_done, $sformatf("%s: fast falls with done", what));
        if (pause_edge == 0)
            check(t_done - t_en > (DONE_EDGE - 1) * PERIOD && t_done - t_en <= DONE_EDGE * PERIOD,
                  $sformatf("%s: en to done %.1f ns", what, t_done - t_en));
        $display("  base %.2f uA, offset %+.3f mV: A %0d B %0d, code %0d half %0d, done %.1f ns after en",
                 base_ua, offset_mv, a, b, code, half, t_done - t_en);
    endtask

    task automatic full_run(real position, real offset_lsb, real en_delay = 30.0,
                            int pause_edge = 0, bit pause_high = 1'b0);
        string name = $sformatf("target %.2f LSB, offset %+.2f LSB, en %.0f ns after clk falls",
                                position, offset_lsb, en_delay);
        int a, b;
        if (pause_edge != 0)
            name = $sformatf("%s, clock stopped %s after edge %0d", name, pause_high ? "high" : "low", pause_edge);
        begin_case(name);
        set_loop(position, offset_lsb);
        a = expected_a();
        b = expected_b();
        en = 1'b0;
        wait_low_phase(en_delay);
        check_reset({name, ": en low"});
        calibrate(name, pause_edge, pause_high);

        // Check the cancelled offset where neither search clips
        if (a > 0 && a < 63 && b > 0 && b < 63)
            check(($itor(a + b) / 2.0 - (position - 0.5)) <= 0.5 && ($itor(a + b) / 2.0 - (position - 0.5)) >= -0.5,
                  {name, ": mean within half an LSB of the target"});
        end_case(name);
    endtask

    // Drop en after a given edge, then recalibrate
    task automatic en_pulse(int edge_count, real start, real width);
        string name = $sformatf("en low %.0f ns, %.0f ns after edge %0d", width, start, edge_count);
        begin_case(name);
        set_loop(44.3, -1.85);
        en = 1'b0;
        wait_low_phase(30);
        en = 1'b1;
        repeat (edge_count) @(posedge clk);
        #(start);
        en = 1'b0;
        #0.1 check_reset({name, ": at once"});
        #(width / 2) check_reset({name, ": inside the pulse"});
        #(width / 2 - 1.0) check_reset({name, ": end of pulse"});
        #0.9;
        calibrate({name, ": restart"});
        end_case(name);
    endtask

    real positions[5] = '{0.5, 0.2, 0.8, 0.3, 0.7};
    real offsets[6] = '{0.25, 0.65, 1.15, 1.85, 2.55, 3.35};

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Reset with no clock edge
        // en leaves x only at 1 ns, so the reset is an en edge and not an initial value.
        begin_case("reset without clock");
        #1 en = 1'b0;
        #0.1 check_reset("en low, no clock");
        #500 check_reset("en low, 500 ns later");
        end_case("reset without clock");

        begin_case("en high without clock");
        en = 1'b1;
        #1 check_reset("en just high");
        #1000 check_reset("en high, 1 us later");
        en = 1'b0;
        #1 check_reset("en low again");
        end_case("en high without clock");

        clock_on = 1'b1;

        // Cover every target code with both offset signs
        for (int target = 2; target <= 61; target++) begin
            full_run(target + 0.5, 0.0);
            check(code === 6'(target) && half === 1'b0, $sformatf("no offset ends on target code %0d", target));
            full_run(target + positions[target % 5], offsets[target % 6]);
            full_run(target + positions[target % 5], -offsets[target % 6]);
        end

        // Clip the searches at the ends of the code range
        full_run(0.5, 0.0);
        full_run(0.2, 1.15);
        full_run(1.7, -2.55);
        full_run(63.5, 0.0);
        full_run(62.8, 1.85);
        full_run(61.3, -3.35);

        // Raise en at other points of the clock cycle
        full_run(27.4, 0.65, 1.0);
        full_run(27.4, -0.65, 55.0);
        full_run(27.4, 1.15, 99.0);

        // Stop the clock with en high in each phase
        for (int e = 1; e <= 22; e += 3) begin
            full_run(36.7, 1.15, 30.0, e, 1'b0);
            full_run(36.7, -1.15, 30.0, e, 1'b1);
        end

        // Drop en in every phase, shorter and longer than a cycle
        for (int e = 0; e <= 23; e++) begin
            en_pulse(e, 10.0, 30.0);
            en_pulse(e, 60.0, 30.0);
            en_pulse(e, 10.0, 250.0);
            en_pulse(e, 60.0, 250.0);
        end

        // Drop en with the clock stopped low mid-search
        begin_case("en low with the clock stopped");
        set_loop(32.5, 0.0);
        en = 1'b0;
        wait_low_phase(30);
        en = 1'b1;
        repeat (9) @(posedge clk);
        @(negedge clk);
        clock_on = 1'b0;
        #200 check(clk_cmp === 1'b1 && fast === 1'b1, "search running with the clock stopped low");
        en = 1'b0;
        #0.1 check_reset("en low, clock stopped");
        #500 check_reset("en low, clock stopped, 500 ns later");
        end_case("en low with the clock stopped");

        $display("sar_cal_tb: %0d cases, %0d checks, %0d failures", cases, checks, failures);
        if (failures != 0) $fatal(1, "sar_cal bench failed");
        $finish;
    end

endmodule
