// Minimum detected current of the channel model, worst and best over the strike's phase.
`timescale 1ns/1ps

module mdc_tb;

    localparam real PERIOD = 25.0;
    localparam real FIRST_EDGE = 2.0;      // first rising clock edge, as in the transistor benches
    localparam int CALIBRATION_LIMIT = 200;

    `include "harness.svh"

    real alarm_time = -1.0;
    always @(posedge ALARM) alarm_time = $realtime;

    // SETTINGS
    real width_ns = 10.0;
    real window_ns = 2.0 * PERIOD;  // a detection counts only within this time of the pulse start
    real high_ua = 200.0;
    real resolution_ua = 0.01;
    int phases = 100;
    int refine = 40;               // phases at a twentieth of the grid around the coarse worst

    // One strike at a phase of the period after a falling edge, from the rest state.
    function automatic bit detects_at(input real start);
        return alarm_time > start && alarm_time <= start + window_ns;
    endfunction

    task automatic trial(input real phase, input real amp, output bit detected);
        real start;

        dut.channel.rest();
        @(posedge CLK);
        @(negedge CLK);
        dut.channel.rest();
        alarm_time = -1.0;
        start = $realtime + phase * PERIOD;
        dut.channel.strike(amp * 1.0e-6, start, width_ns);
        #(phase * PERIOD + window_ns + 0.01);
        detected = detects_at(start);
    endtask

    // Bisection from a guessed bracket around the last phase's result, widened when it is wrong.
    task automatic threshold(input real phase, input real guess, output real amp);
        real low, high, middle;
        bit detected;

        low = 0.0;
        high = high_ua;
        if (guess > 0.0) begin
            high = (1.1 * guess < high_ua) ? 1.1 * guess : high_ua;
            trial(phase, high, detected);
            if (!detected) begin
                low = high;
                high = high_ua;
            end else begin
                low = guess / 1.1;
                trial(phase, low, detected);
                if (detected) begin
                    high = low;
                    low = 0.0;
                end
            end
        end
        trial(phase, high, detected);
        if (!detected) begin
            amp = -1.0;
            return;
        end
        while (high - low > resolution_ua) begin
            middle = 0.5 * (low + high);
            trial(phase, middle, detected);
            if (detected)
                high = middle;
            else
                low = middle;
        end
        amp = high;
    endtask

    initial begin
        real amp, worst, best, worst_phase, best_phase, phase, centre;
        int cycles;

        void'($value$plusargs("width_ns=%f", width_ns));
        void'($value$plusargs("window_ns=%f", window_ns));
        void'($value$plusargs("high_ua=%f", high_ua));
        void'($value$plusargs("resolution_ua=%f", resolution_ua));
        void'($value$plusargs("phases=%d", phases));
        void'($value$plusargs("refine=%d", refine));

        // CALIBRATION
        cycles = 0;
        amp = -1.0;
        repeat (4) @(posedge CLK);
        #5 RST_N = 1'b1;
        while (!CAL_DONE && cycles < CALIBRATION_LIMIT) begin
            @(posedge CLK);
            cycles++;
        end
        if (!CAL_DONE)
            $fatal(1, "model calibration did not end within %0d cycles", CALIBRATION_LIMIT);
        repeat (4) @(posedge CLK);
        $display("code_a = %0d", TRIMA);
        $display("code_b = %0d", TRIMB);
        $display("cal_err = %0d", CAL_ERR);
        $display("cal_cycles = %0d", cycles);
        $display("threshold_a_mv = %.4f", (dut.channel.trip_level_v(dut.channel.trip_a_mv[TRIMA],
                 dut.channel.neighbour_a_mv, dut.channel.offset_a_mv, TRIMA, TRIMB)
                 - dut.channel.follower_offset_v) / dut.channel.follower_gain * 1.0e3);
        $display("threshold_b_mv = %.4f", (dut.channel.trip_level_v(dut.channel.trip_b_mv[TRIMB],
                 dut.channel.neighbour_b_mv, dut.channel.offset_b_mv, TRIMB, TRIMA)
                 - dut.channel.follower_offset_v) / dut.channel.follower_gain * 1.0e3);

        // PHASE SWEEP
        worst = -1.0;
        best = 1.0e9;
        for (int index = 0; index < phases + refine; index++) begin
            if (index < phases) begin
                phase = real'(index) / phases;
            end else begin
                if (index == phases)
                    centre = worst_phase;
                phase = centre + (real'(index - phases) - refine / 2.0) / (20.0 * phases);
                phase = phase - $floor(phase);
            end
            threshold(phase, amp, amp);
            if (amp < 0.0) begin
                $display("no detection at phase %.5f up to %.3f uA", phase, high_ua);
                $display("model_mdc_ua = %.4f", high_ua);
                $fatal(1, "the model misses at its upper bound");
            end
            if (amp > worst) begin
                worst = amp;
                worst_phase = phase;
            end
            if (amp < best) begin
                best = amp;
                best_phase = phase;
            end
        end
        $display("width_ns = %.6g", width_ns);
        $display("worst_phase = %.5f", worst_phase);
        $display("model_mdc_ua = %.4f", worst);
        $display("best_phase = %.5f", best_phase);
        $display("best_mdc_ua = %.4f", best);
        $finish;
    end

endmodule
