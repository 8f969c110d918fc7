`timescale 1ns/1ps

module calibrator_tb;

    localparam real PERIOD = 25.0;
    localparam int LIMIT_CYCLES = 64;
    localparam int SYNC = 2;
    localparam int SETTLE = 8;
    localparam int GUARD = 9;
    localparam int CHECK = 3;
    localparam int NEVER = -1;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       EN = 1'b1;
    logic       TRIPA = 1'b0;
    logic       TRIPB = 1'b0;
    logic [4:0] TRIMA, TRIMB;
    logic       CLR, CAL_DONE, CAL_ERR;

    int failures = 0;
    int cycles = 0;
    bit reset_seen = 1'b0;

    calibrator dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    // LATCH MODELS
    // A latch trips when its code is at or below its trip code. A strike adds false
    // trips to the first decisions made at the strike code. A latch may also be quiet at
    // one code (quiet_code), or trip at one code once it has been below it (late_code).
    int trip_code_a = NEVER, trip_code_b = NEVER;
    int strike_code_a = NEVER, strike_code_b = NEVER;
    int strike_length_a = 0, strike_length_b = 0;  // decisions
    int quiet_code_a = NEVER, quiet_code_b = NEVER;
    int late_code_a = NEVER, late_code_b = NEVER;
    bit below_late_a = 1'b0, below_late_b = 1'b0;
    logic decision_a, decision_b;

    always @(posedge CLK) begin
        if (EN) begin
            decision_a = (int'(TRIMA) <= trip_code_a) && int'(TRIMA) != quiet_code_a;
            if (int'(TRIMA) == strike_code_a && strike_length_a > 0) begin
                decision_a = 1'b1;
                strike_length_a--;
            end
            if (late_code_a != NEVER && int'(TRIMA) < late_code_a - GUARD)
                below_late_a = 1'b1;
            if (int'(TRIMA) == late_code_a && below_late_a)
                decision_a = 1'b1;
            TRIPA <= #2 decision_a;
        end
    end

    always @(negedge CLK) begin
        if (EN) begin
            decision_b = (int'(TRIMB) <= trip_code_b) && int'(TRIMB) != quiet_code_b;
            if (int'(TRIMB) == strike_code_b && strike_length_b > 0) begin
                decision_b = 1'b1;
                strike_length_b--;
            end
            if (late_code_b != NEVER && int'(TRIMB) < late_code_b - GUARD)
                below_late_b = 1'b1;
            if (int'(TRIMB) == late_code_b && below_late_b)
                decision_b = 1'b1;
            TRIPB <= #2 decision_b;
        end
    end

    // ALARM
    // The channel's reset-dominant alarm latch, set by a held trip of either latch while CLR is low.
    logic alarm = 1'b0;

    always @(CLR, TRIPA, TRIPB) begin
        if (CLR !== 1'b0)
            alarm = 1'b0;
        else if (TRIPA === 1'b1 || TRIPB === 1'b1)
            alarm = 1'b1;
    end

    // MONITORS
    // Outputs must be known once both clock edges have passed in reset, and CLR must stay
    // high until CAL_DONE. RST_N starts low with no edge, so the falling-edge flops wait for
    // their first clock.
    always @(negedge CLK) if (!RST_N) reset_seen = 1'b1;

    always @(CLK) begin
        #1;
        // Icarus gets $isunknown wrong inside a condition, so the X test is an XOR reduction.
        if (reset_seen && (^{TRIMA, TRIMB, CLR, CAL_DONE, CAL_ERR}) === 1'bx) begin
            $display("X on outputs at %0t: TRIMA=%b TRIMB=%b CLR=%b CAL_DONE=%b CAL_ERR=%b",
                     $time, TRIMA, TRIMB, CLR, CAL_DONE, CAL_ERR);
            failures++;
        end
        if (RST_N && !CAL_DONE && !CLR) begin
            $display("CLR low before CAL_DONE at %0t", $time);
            failures++;
        end
    end

    // Every code change during calibration is one step down (the search), or one of the final
    // check's steps (GUARD up from c, GUARD + 1 down to c - 1 and up again, GUARD both ways after a
    // trip at code 0), or a bounding code of an error (31, or GUARD after code 0).
    int bad_steps = 0;
    logic [4:0] last_a = 5'd31, last_b = 5'd31;

    function automatic bit good_step(logic [4:0] last, logic [4:0] now);
        return now == last - 5'd1 || now == 5'd31 || int'(now) == int'(last) + GUARD
            || int'(now) == int'(last) - GUARD - 1 || int'(now) == int'(last) + GUARD + 1
            || (last == 5'(GUARD) && now == 5'd0);
    endfunction

    always @(TRIMA) begin
        if (RST_N && EN && !CAL_DONE && !good_step(last_a, TRIMA))
            bad_steps++;
        last_a = TRIMA;
    end

    always @(TRIMB) begin
        if (RST_N && EN && !CAL_DONE && !good_step(last_b, TRIMB))
            bad_steps++;
        last_b = TRIMB;
    end

    always @(posedge CLK) cycles++;

    // HELPERS
    task automatic check(input string name, input bit ok, input string detail);
        $display("%-16s %s  %s", name, ok ? "pass" : "FAIL", detail);
        if (!ok)
            failures++;
    endtask

    function automatic string outputs();
        return $sformatf("TRIMA=%0d TRIMB=%0d CLR=%b CAL_DONE=%b CAL_ERR=%b ALARM=%b cycles=%0d",
                         TRIMA, TRIMB, CLR, CAL_DONE, CAL_ERR, alarm, cycles);
    endfunction

    // Reset for four cycles, then release away from the clock edges.
    task automatic reset_and_release();
        @(posedge CLK);
        #3 RST_N = 1'b0;
        repeat (4) @(posedge CLK);
        #5 RST_N = 1'b1;
        cycles = 0;
        bad_steps = 0;
        last_a = 5'd31;
        last_b = 5'd31;
    endtask

    int done_cycles = 0;

    task automatic wait_done();
        while (!CAL_DONE && cycles < 100)
            @(posedge CLK);
        #1;
        done_cycles = cycles;
    endtask

    // Waits until a latch's code is the given one, within a limit of cycles.
    task automatic wait_code(input bit on_a, input int code);
        int waited = 0;
        while ((on_a ? int'(TRIMA) : int'(TRIMB)) != code && waited < 100) begin
            @(CLK);
            waited++;
        end
    endtask

    task automatic set_latches(input int trip_a, input int trip_b);
        trip_code_a = trip_a;
        trip_code_b = trip_b;
        strike_code_a = NEVER;
        strike_code_b = NEVER;
        strike_length_a = 0;
        strike_length_b = 0;
        quiet_code_a = NEVER;
        quiet_code_b = NEVER;
        late_code_a = NEVER;
        late_code_b = NEVER;
        below_late_a = 1'b0;
        below_late_b = 1'b0;
    endtask

    task automatic set_strike_on(input bit on_a, input int code, input int length);
        if (on_a) begin
            strike_code_a = code;
            strike_length_a = length;
        end else begin
            strike_code_b = code;
            strike_length_b = length;
        end
    endtask

    task automatic set_strike(input int code, input int length);
        strike_code_a = code;
        strike_code_b = code;
        strike_length_a = length;
        strike_length_b = length;
    endtask

    // A calibration without error must leave the alarm low: the check's trip at c - 1 is
    // cleared by the quiet reads before CLR falls.
    task automatic expect_result(input string name, input int code_a, input int code_b,
                                 input bit error);
        repeat (4) @(posedge CLK);
        #1;
        check(name,
              CAL_DONE && !CLR && TRIMA == code_a && TRIMB == code_b && CAL_ERR == error
              && (error || !alarm) && cycles <= LIMIT_CYCLES + 4 && done_cycles <= LIMIT_CYCLES
              && bad_steps == 0,
              $sformatf("%s done_cycles=%0d bad_steps=%0d", outputs(), done_cycles, bad_steps));
    endtask

    // CASES
    initial begin
        int clr_cycles;
        logic [4:0] kept_a, kept_b;
        bit kept;

        // Normal search
        set_latches(12, 9);
        reset_and_release();
        wait_done();
        expect_result("normal", 12 + GUARD, 9 + GUARD, 1'b0);

        // One false trip on each latch during the search
        set_latches(12, 9);
        set_strike(22, 1);
        reset_and_release();
        wait_done();
        expect_result("false_trip", 12 + GUARD, 9 + GUARD, 1'b0);

        // A strike over four decisions ends before the confirming read
        set_latches(12, 9);
        set_strike(22, 4);
        reset_and_release();
        wait_done();
        expect_result("long_strike", 12 + GUARD, 9 + GUARD, 1'b0);

        // No trip down to code 0
        set_latches(NEVER, 9);
        reset_and_release();
        wait_done();
        expect_result("no_trip", GUARD, 9 + GUARD, 1'b1);

        // Trip above the guard limit
        set_latches(12, 26);
        reset_and_release();
        wait_done();
        expect_result("trip_high", 12 + GUARD, 31, 1'b1);

        // Last code that fits the guard, and the first that does not
        set_latches(31 - GUARD, 32 - GUARD);
        reset_and_release();
        wait_done();
        expect_result("guard_limit", 31, 31, 1'b1);
        set_latches(31 - GUARD, 31 - GUARD);
        reset_and_release();
        wait_done();
        expect_result("guard_fit", 31, 31, 1'b0);

        // Longest search, both latches trip only at code 0
        set_latches(0, 0);
        reset_and_release();
        wait_done();
        expect_result("longest", GUARD, GUARD, 1'b0);

        // FINAL CHECK
        // Both orders of stopping, each check passing
        set_latches(20, 7);
        reset_and_release();
        wait_done();
        expect_result("a_first", 20 + GUARD, 7 + GUARD, 1'b0);
        set_latches(7, 20);
        reset_and_release();
        wait_done();
        expect_result("b_first", 7 + GUARD, 20 + GUARD, 1'b0);

        // A strike long enough to pass the confirm, one code above the trip (passes the check)
        // and two codes above it (fails at c - 1)
        set_latches(12, 9);
        set_strike_on(1'b1, 13, 5);
        reset_and_release();
        wait_done();
        expect_result("strike_one_a", 13 + GUARD, 9 + GUARD, 1'b0);
        set_latches(12, 9);
        set_strike_on(1'b1, 14, 5);
        reset_and_release();
        wait_done();
        expect_result("strike_two_a", 14 + GUARD, 9 + GUARD, 1'b1);
        set_latches(12, 9);
        set_strike_on(1'b0, 11, 5);
        reset_and_release();
        wait_done();
        expect_result("strike_two_b", 12 + GUARD, 11 + GUARD, 1'b1);

        // A latch that does not trip at c - 1
        set_latches(12, 9);
        quiet_code_a = 11;
        reset_and_release();
        wait_done();
        expect_result("check_quiet_a", 12 + GUARD, 9 + GUARD, 1'b1);
        set_latches(12, 9);
        quiet_code_b = 8;
        reset_and_release();
        wait_done();
        expect_result("check_quiet_b", 12 + GUARD, 9 + GUARD, 1'b1);

        // A latch that trips at c + G during the quiet reads
        set_latches(12, 9);
        late_code_a = 12 + GUARD;
        reset_and_release();
        wait_done();
        expect_result("late_trip_a", 12 + GUARD, 9 + GUARD, 1'b1);
        set_latches(12, 9);
        late_code_b = 9 + GUARD;
        reset_and_release();
        wait_done();
        expect_result("late_trip_b", 12 + GUARD, 9 + GUARD, 1'b1);

        // A latch in error keeps its bounding code while the other is checked
        set_latches(NEVER, 26);
        reset_and_release();
        wait_done();
        expect_result("both_errors", GUARD, 31, 1'b1);

        // EN cycled low and high after calibration
        set_latches(12, 9);
        reset_and_release();
        wait_done();
        kept_a = TRIMA;
        kept_b = TRIMB;
        @(negedge CLK);
        #4 EN = 1'b0;
        #1 kept = CLR && CAL_DONE;
        repeat (5) @(posedge CLK);
        kept = kept && CLR && CAL_DONE && TRIMA == kept_a && TRIMB == kept_b;
        #4 EN = 1'b1;
        clr_cycles = 0;
        while (CLR && clr_cycles < 40) begin
            @(posedge CLK);
            #1;
            clr_cycles++;
            kept = kept && TRIMA == kept_a && TRIMB == kept_b && CAL_DONE;
        end
        check("en_cycle", kept && !CLR && !alarm && clr_cycles >= SYNC + SETTLE && clr_cycles <= SYNC + SETTLE + 1,
              $sformatf("%s clr_cycles=%0d", outputs(), clr_cycles));

        // EN dropped during the search restarts it from code 31
        set_latches(12, 9);
        reset_and_release();
        repeat (25) @(posedge CLK);
        #4 EN = 1'b0;
        repeat (2) @(posedge CLK);
        #1 kept = CLR && !CAL_DONE && TRIMA == 31 && TRIMB == 31;
        repeat (2) @(posedge CLK);
        #4 EN = 1'b1;
        cycles = 0;
        bad_steps = 0;
        wait_done();
        check("en_restart", kept && CAL_DONE && !CLR && TRIMA == 12 + GUARD && TRIMB == 9 + GUARD && !CAL_ERR
              && cycles <= LIMIT_CYCLES, outputs());

        // Reset during the search
        set_latches(12, 9);
        reset_and_release();
        repeat (25) @(posedge CLK);
        #4 RST_N = 1'b0;
        #1 kept = TRIMA == 31 && TRIMB == 31 && CLR && !CAL_DONE && !CAL_ERR;
        repeat (4) @(posedge CLK);
        #5 RST_N = 1'b1;
        cycles = 0;
        bad_steps = 0;
        wait_done();
        check("reset_mid", kept && CAL_DONE && !CLR && TRIMA == 12 + GUARD && TRIMB == 9 + GUARD && !CAL_ERR
              && cycles <= LIMIT_CYCLES, outputs());

        // EN dropped during the final check restarts the search, with CLR high at once
        set_latches(12, 9);
        reset_and_release();
        wait_code(1'b1, 11);
        @(posedge CLK);
        #4 EN = 1'b0;
        #1 kept = CLR && !CAL_DONE && TRIMA == 11;
        repeat (2) @(posedge CLK);
        #1 kept = kept && CLR && !CAL_DONE && TRIMA == 31 && TRIMB == 31;
        #4 EN = 1'b1;
        cycles = 0;
        bad_steps = 0;
        wait_done();
        repeat (4) @(posedge CLK);
        #1;
        check("en_mid_check", kept && CAL_DONE && !CLR && TRIMA == 12 + GUARD && TRIMB == 9 + GUARD && !CAL_ERR
              && !alarm && done_cycles <= LIMIT_CYCLES, outputs());

        // Reset during the final check, in latch B's quiet reads
        set_latches(12, 9);
        reset_and_release();
        wait_code(1'b0, 8);
        wait_code(1'b0, 9 + GUARD);
        @(negedge CLK);
        #4 RST_N = 1'b0;
        #1 kept = TRIMA == 31 && TRIMB == 31 && CLR && !CAL_DONE && !CAL_ERR;
        repeat (4) @(posedge CLK);
        #5 RST_N = 1'b1;
        cycles = 0;
        bad_steps = 0;
        wait_done();
        repeat (4) @(posedge CLK);
        #1;
        check("reset_mid_check", kept && CAL_DONE && !CLR && TRIMA == 12 + GUARD && TRIMB == 9 + GUARD && !CAL_ERR
              && !alarm && done_cycles <= LIMIT_CYCLES, outputs());

        // RST_N released between clock edges is seen two rising edges later: the codes stay at 31
        // and CLR high through the synchroniser and the settle count.
        set_latches(12, 9);
        @(posedge CLK);
        #3 RST_N = 1'b0;
        repeat (4) @(posedge CLK);
        #5 RST_N = 1'b1;
        cycles = 0;
        kept = 1'b1;
        repeat (SYNC + SETTLE) begin
            @(CLK);
            #1 kept = kept && TRIMA == 31 && TRIMB == 31 && CLR && !CAL_DONE;
            @(CLK);
            #1 kept = kept && TRIMA == 31 && TRIMB == 31 && CLR && !CAL_DONE;
        end
        wait_done();
        check("sync_release", kept && CAL_DONE && TRIMA == 12 + GUARD && TRIMB == 9 + GUARD, outputs());

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
