// Self-checking calibration bench: the calibrator in the loop with the channel model.
`timescale 1ns/1ps

module logic_tb;

    localparam real PERIOD = 25.0;
    localparam real FIRST_EDGE = 2.0;
    localparam int GUARD = 9;
    localparam int LIMIT_CYCLES = 64;
    localparam int STRIKE_LIMIT_CYCLES = 200;   // a disturbed search must still end
    localparam int IDLE_CYCLES = 100;
    localparam real STRIKE_AMP = 80.0e-6;       // trips either latch at any code
    localparam real STRIKE_DELAY = 5.0;         // ns after the rising edge of the strike's cycle
    localparam int NEVER = -1;

    `include "harness.svh"

    int failures = 0;
    int cases = 0;
    int cycles = 0;
    int alarms = 0;

    always @(posedge CLK) cycles++;
    always @(posedge ALARM) alarms++;

    // HELPERS
    task automatic check(input string name, input bit ok, input string detail);
        cases++;
        if (!ok)
            failures++;
        $display("%-28s %s  %s", name, ok ? "pass" : "FAIL", detail);
    endtask

    function automatic string outputs();
        return $sformatf("TRIMA=%0d TRIMB=%0d CAL_DONE=%b CAL_ERR=%b cycles=%0d", TRIMA, TRIMB, CAL_DONE,
                         CAL_ERR, cycles);
    endfunction

    task automatic set_offsets(input real offset_a_mv, input real offset_b_mv);
        dut.channel.offset_a_mv = offset_a_mv;
        dut.channel.offset_b_mv = offset_b_mv;
    endtask

    // Reset for four cycles with the well at rest, then release away from the clock edges.
    task automatic reset_and_release();
        @(posedge CLK);
        #3 RST_N = 1'b0;
        EN = 1'b1;
        dut.channel.rest();
        repeat (4) @(posedge CLK);
        #5 RST_N = 1'b1;
        cycles = 0;
    endtask

    task automatic wait_done(input int limit);
        while (!CAL_DONE && cycles < limit)
            @(posedge CLK);
        #1;
    endtask

    // Highest code at which a latch trips with the well at rest, the other latch at the same code.
    function automatic int trip_code(input bit latch_b);
        int found = NEVER;
        real level;

        for (int code = 0; code < 32; code++) begin
            if (latch_b)
                level = dut.channel.trip_level_v(dut.channel.trip_b_mv[code], dut.channel.neighbour_b_mv,
                                                 dut.channel.offset_b_mv, code, code);
            else
                level = dut.channel.trip_level_v(dut.channel.trip_a_mv[code], dut.channel.neighbour_a_mv,
                                                 dut.channel.offset_a_mv, code, code);
            if (dut.channel.follower_offset_v > level)
                found = code;
        end
        return found;
    endfunction

    // Final code and error of one latch: a code that never trips or trips above 31 - GUARD is bounded.
    function automatic int final_code(input int trip);
        if (trip == NEVER)
            return GUARD;
        if (trip > 31 - GUARD)
            return 31;
        return trip + GUARD;
    endfunction

    function automatic bit bounded(input int trip);
        return trip == NEVER || trip > 31 - GUARD;
    endfunction

    // One calibration from reset with the given offsets, checked against the static trip codes.
    task automatic calibration(input string name, input real offset_a_mv, input real offset_b_mv);
        int trip_a, trip_b, idle_alarms;
        bit error, ok;
        string result;

        set_offsets(offset_a_mv, offset_b_mv);
        trip_a = trip_code(1'b0);
        trip_b = trip_code(1'b1);
        error = bounded(trip_a) || bounded(trip_b);
        reset_and_release();
        wait_done(LIMIT_CYCLES + 40);
        ok = CAL_DONE && !CLR && TRIMA == final_code(trip_a) && TRIMB == final_code(trip_b)
             && CAL_ERR == error && cycles <= LIMIT_CYCLES;
        result = outputs();
        idle_alarms = 0;
        if (!error) begin
            alarms = 0;
            repeat (IDLE_CYCLES) @(posedge CLK);
            idle_alarms = alarms;
            ok = ok && idle_alarms == 0;
        end
        check(name, ok, $sformatf("%s expected %0d/%0d error=%b idle_alarms=%0d", result,
                                  final_code(trip_a), final_code(trip_b), error, idle_alarms));
    endtask

    // CASES
    real offsets_mv [5] = '{-45.0, -20.0, 0.0, 20.0, 45.0};
    real widths_ns [7] = '{10.0, 20.0, 50.0, 100.0, 200.0, 500.0, 1000.0};
    int drop_cycles [2] = '{12, 25};

    initial begin
        int undisturbed_a, undisturbed_b, undisturbed_cycles, drop_cycle;
        logic [4:0] kept_a, kept_b;
        bit ok, kept;

        // NORMAL CALIBRATION
        foreach (offsets_mv[index]) begin
            calibration($sformatf("normal_a_%0.0fmv", offsets_mv[index]), offsets_mv[index], 0.0);
            if (offsets_mv[index] != 0.0)
                calibration($sformatf("normal_b_%0.0fmv", offsets_mv[index]), 0.0, offsets_mv[index]);
        end

        // LATCHES THAT TRIP AT ONCE OR NEVER
        calibration("trips_at_31_a", -130.0, 0.0);
        calibration("trips_at_31_b", 0.0, -130.0);
        calibration("never_trips_a", 90.0, 0.0);
        calibration("never_trips_b", 0.0, 90.0);

        // UNDISTURBED REFERENCE
        set_offsets(0.0, 0.0);
        reset_and_release();
        wait_done(LIMIT_CYCLES);
        undisturbed_a = TRIMA;
        undisturbed_b = TRIMB;
        undisturbed_cycles = cycles;
        check("undisturbed", CAL_DONE && !CAL_ERR, outputs());

        // RESET AND EN DROPPED MID-SEARCH
        foreach (drop_cycles[index]) begin
            drop_cycle = drop_cycles[index];
            reset_and_release();
            repeat (drop_cycle) @(posedge CLK);
            #4 RST_N = 1'b0;
            #1 kept = TRIMA == 31 && TRIMB == 31 && CLR && !CAL_DONE && !CAL_ERR;
            repeat (4) @(posedge CLK);
            #5 RST_N = 1'b1;
            cycles = 0;
            wait_done(LIMIT_CYCLES);
            check($sformatf("reset_at_cycle_%0d", drop_cycle),
                  kept && CAL_DONE && !CLR && !CAL_ERR && TRIMA == undisturbed_a && TRIMB == undisturbed_b,
                  outputs());

            reset_and_release();
            repeat (drop_cycle) @(posedge CLK);
            #4 EN = 1'b0;
            repeat (3) @(posedge CLK);
            #1 kept = CLR && !CAL_DONE;
            #3 EN = 1'b1;
            cycles = 0;
            wait_done(LIMIT_CYCLES);
            check($sformatf("en_low_at_cycle_%0d", drop_cycle),
                  kept && CAL_DONE && !CLR && !CAL_ERR && TRIMA == undisturbed_a && TRIMB == undisturbed_b,
                  outputs());
        end

        // ONE STRIKE DURING THE SEARCH
        // Every width starts at every cycle of the undisturbed search. A case passes if it ends
        // within one code of the undisturbed codes, or with CAL_ERR.
        foreach (widths_ns[width]) begin
            for (int start = 0; start < undisturbed_cycles; start++) begin
                reset_and_release();
                while (cycles < start)
                    @(posedge CLK);
                #(STRIKE_DELAY) dut.channel.strike(STRIKE_AMP, $realtime, widths_ns[width]);
                wait_done(STRIKE_LIMIT_CYCLES);
                kept_a = TRIMA;
                kept_b = TRIMB;
                ok = CAL_DONE && (CAL_ERR || (kept_a <= undisturbed_a + 1 && kept_a + 1 >= undisturbed_a
                                              && kept_b <= undisturbed_b + 1 && kept_b + 1 >= undisturbed_b));
                check($sformatf("strike_%0.0fns_cycle_%0d", widths_ns[width], start), ok,
                      $sformatf("%s undisturbed %0d/%0d", outputs(), undisturbed_a, undisturbed_b));
            end
        end

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
