`timescale 1ns/1ps

// Reset test of the calibrator: the clock runs from time 0, every other input starts unknown, and
// every output must be known from the moment RST_N is asserted. TRIPA and TRIPB stay unknown through
// reset, the synchroniser, the settle count and the discarded reads, as a latch's output may be
// before its first steady decision. Prints one UNKNOWN line for each unknown sample and a summary.
module reset_tb;

    localparam real PERIOD = 25.0;
    localparam int SYNC = 2;
    localparam int SETTLE = 8;
    localparam int DISCARD = 2;
    localparam int LIMIT_CYCLES = 100;

    logic       CLK = 1'b0;
    logic       RST_N = 1'bx;
    logic       EN = 1'bx;
    logic       TRIPA = 1'bx;
    logic       TRIPB = 1'bx;
    logic [4:0] TRIMA, TRIMB;
    logic       CLR, CAL_DONE, CAL_ERR;

    calibrator dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    // MONITOR
    // Once RST_N has been asserted, every output is sampled 1 ns after each clock edge and after
    // each change of an input, which leaves a routed netlist with unit delays time to settle.
    bit armed = 1'b0;
    int unknown = 0;
    int samples = 0;

    task automatic sample(input string where);
        samples++;
        if ((^{TRIMA, TRIMB, CLR, CAL_DONE, CAL_ERR}) === 1'bx) begin
            unknown++;
            $display("UNKNOWN %s at %0t: TRIMA=%b TRIMB=%b CLR=%b CAL_DONE=%b CAL_ERR=%b", where, $time,
                     TRIMA, TRIMB, CLR, CAL_DONE, CAL_ERR);
        end
    endtask

    always @(CLK) begin
        #1;
        if (armed) sample("clock");
    end

    always @(RST_N, EN, TRIPA, TRIPB) begin
        #1;
        if (armed) sample("input");
    end

    // LATCH MODELS
    // Known decisions once reads count: each latch trips at its code 12 and below.
    bit known_trips = 1'b0;

    always @(posedge CLK) TRIPA <= #2 known_trips ? (TRIMA <= 5'd12) : 1'bx;
    always @(negedge CLK) TRIPB <= #2 known_trips ? (TRIMB <= 5'd12) : 1'bx;

    // SEQUENCES
    task automatic assert_reset();
        #3 RST_N = 1'b0;
        armed = 1'b1;
        known_trips = 1'b0;
    endtask

    // Releases RST_N with EN high, and gives known decisions from the first counted read on.
    task automatic release_and_calibrate(output bit done);
        int cycles;
        cycles = 0;
        repeat (4) @(posedge CLK);
        #5 EN = 1'b1;
        #2 RST_N = 1'b1;
        // Known from the decision that the first counted read takes, between the edges.
        repeat (SYNC + SETTLE + DISCARD - 1) @(posedge CLK);
        #1 known_trips = 1'b1;
        while (CAL_DONE !== 1'b1 && cycles < LIMIT_CYCLES) begin
            @(posedge CLK);
            cycles++;
        end
        done = CAL_DONE === 1'b1 && CAL_ERR === 1'b0 && TRIMA === 5'd21 && TRIMB === 5'd21 && CLR === 1'b0;
    endtask

    initial begin
        bit done;
        int completed;

        completed = 0;

        // Power-up: RST_N, EN and both trips unknown for three cycles, then reset with EN still unknown.
        repeat (3) @(posedge CLK);
        assert_reset();
        repeat (3) @(posedge CLK);
        #4 EN = 1'b0;
        release_and_calibrate(done);
        completed += done;

        // Reset mid-search with the trips unknown again.
        repeat (3) @(negedge CLK);
        assert_reset();
        release_and_calibrate(done);
        repeat (20) @(posedge CLK);
        assert_reset();
        release_and_calibrate(done);
        completed += done;

        // EN low and high again after calibration, with the trips unknown while EN is low.
        @(posedge CLK);
        #4 EN = 1'b0;
        known_trips = 1'b0;
        repeat (5) @(posedge CLK);
        #4 EN = 1'b1;
        repeat (SYNC + SETTLE - 1) @(posedge CLK);
        #1 known_trips = 1'b1;
        repeat (4) @(posedge CLK);
        completed += (CLR === 1'b0 && CAL_DONE === 1'b1);

        // Reset asserted with EN low, released with EN low, then EN raised.
        @(posedge CLK);
        #4 EN = 1'b0;
        assert_reset();
        repeat (4) @(posedge CLK);
        #5 RST_N = 1'b1;
        repeat (4) @(posedge CLK);
        release_and_calibrate(done);
        completed += done;

        repeat (4) @(posedge CLK);
        $display("samples = %0d", samples);
        $display("completed = %0d of 4", completed);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
