// One calibration of the channel model with the calibrator in the loop, printed read by read.
`timescale 1ns/1ps

module trace_tb;

    localparam real PERIOD = 25.0;
    localparam real FIRST_EDGE = 2.0;
    localparam int LIMIT_CYCLES = 80;
    localparam int AFTER_DONE = 4;

    `include "harness.svh"

    int cycles = 0;

    always @(posedge CLK) cycles++;

    // READS
    // Each line holds the code in force and the decision at that edge, before the calibrator's
    // update; counted is the calibrator's own ready flag, so reads before it are not counted.
    always @(negedge CLK)
        if (RST_N)
            $display("read a time=%0.3f code=%0d trip=%0b counted=%0b clr=%0b done=%0b err=%0b", $realtime, TRIMA,
                     TRIPA, dut.calibrator.ready && !CAL_DONE, CLR, CAL_DONE, CAL_ERR);

    always @(posedge CLK)
        if (RST_N)
            $display("read b time=%0.3f code=%0d trip=%0b counted=%0b clr=%0b done=%0b err=%0b", $realtime, TRIMB,
                     TRIPB, dut.calibrator.ready && !CAL_DONE, CLR, CAL_DONE, CAL_ERR);

    initial begin
        real offset_a_mv, offset_b_mv;

        offset_a_mv = 0.0;
        offset_b_mv = 0.0;
        void'($value$plusargs("offset_a_mv=%f", offset_a_mv));
        void'($value$plusargs("offset_b_mv=%f", offset_b_mv));
        dut.channel.offset_a_mv = offset_a_mv;
        dut.channel.offset_b_mv = offset_b_mv;
        dut.channel.rest();
        repeat (4) @(posedge CLK);
        #5 RST_N = 1'b1;
        $display("release time=%0.3f", $realtime);
        cycles = 0;
        while (!CAL_DONE && cycles < LIMIT_CYCLES)
            @(posedge CLK);
        repeat (AFTER_DONE) @(posedge CLK);
        $display("final trima=%0d trimb=%0d done=%0b err=%0b cycles=%0d", TRIMA, TRIMB, CAL_DONE, CAL_ERR, cycles);
        $finish;
    end

endmodule
