`timescale 1ns/1ps

module search_tb;

    localparam real PERIOD = 25.0;
    localparam int SYNC = 2;       // rising edges of the release synchroniser
`ifdef CAL_SETTLE
    localparam int SETTLE = `CAL_SETTLE;
`else
    localparam int SETTLE = 8;
`endif
    localparam int START = SYNC + SETTLE;
    localparam int SPARE_CYCLES = 16;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       EN = 1'b0;
    logic       TRIPA = 1'b0;
    logic       TRIPB = 1'b0;
    logic [4:0] TRIMA, TRIMB;
    logic       CLR, CAL_DONE, CAL_ERR;

    // CAL_PARAMETERS overrides the calibrator's parameters, and CAL_SETTLE must then give its SETTLE.
`ifdef CAL_PARAMETERS
    calibrator #(`CAL_PARAMETERS) dut (.*);
`else
    calibrator dut (.*);
`endif

    always #(PERIOD / 2) CLK = ~CLK;

    string decisions_a, decisions_b;
    int reads_a, reads_b;
    bit enabled = 1'b0;     // EN has risen
    int rises = 0;          // posedges since EN rose
    int done_cycle = -1;
    int unstable = 0;
    int early_clr = 0;      // edges at which CLR is low while CAL_DONE is still low
    realtime last_rise = -1.0, last_fall = -1.0;

    // A latch whose check has finished ignores its TRIP, so TRIP is unknown once the recorded
    // decisions run out.
    function automatic logic decision(input string decisions, input int k);
        if (k >= decisions.len())
            return 1'bx;
        return decisions[k] == "1";
    endfunction

    // READS AND DECISIONS
    // The synchroniser releases at posedge SYNC after EN rises and the settle count is reached at
    // posedge START = SYNC + SETTLE, so latch A's read k is the falling edge after posedge START + k
    // and latch B's read k is posedge START + 1 + k. A decision is applied 2 ns after the other
    // edge, where the latch decides.
    always @(posedge CLK) begin
        int k;
        last_rise = $realtime;
        if (enabled) begin
            rises++;
            k = rises - START - 1;
            if (k >= 0 && k < reads_b)
                $display("READ B %0d code=%0d trip=%b", k, TRIMB, TRIPB);
            k = rises - START;
            if (k >= 0)
                TRIPA <= #2 decision(decisions_a, k);
        end
    end

    always @(negedge CLK) begin
        int k;
        last_fall = $realtime;
        if (enabled) begin
            k = rises - START;
            if (k >= 0 && k < reads_a)
                $display("READ A %0d code=%0d trip=%b", k, TRIMA, TRIPA);
            if (k >= 0)
                TRIPB <= #2 decision(decisions_b, k);
        end
    end

    // CODE CHANGES AWAY FROM THE READ EDGES
    always @(TRIMA) if (enabled && $realtime != last_fall) unstable++;
    always @(TRIMB) if (enabled && $realtime != last_rise) unstable++;

    always @(posedge CAL_DONE) if (enabled && done_cycle < 0) done_cycle = rises;

    // CLR must fall with CAL_DONE and never before it.
    always @(CLK) begin
        #1;
        if (CLR !== 1'b1 && CAL_DONE !== 1'b1) early_clr++;
    end

    function automatic string outputs();
        return $sformatf("CAL_DONE=%b CAL_ERR=%b TRIMA=%0d TRIMB=%0d CLR=%b",
                         CAL_DONE, CAL_ERR, TRIMA, TRIMB, CLR);
    endfunction

    initial begin
        int limit;

        if (!$value$plusargs("A=%s", decisions_a) || !$value$plusargs("B=%s", decisions_b))
            $fatal(1, "usage: vvp search_tb.vvp +A=<decisions> +B=<decisions>, one 0 or 1 a read");
        // Icarus cannot run foreach over a string.
        for (int i = 0; i < decisions_a.len(); i++)
            if (decisions_a[i] != "0" && decisions_a[i] != "1") $fatal(1, "+A holds %s", decisions_a);
        for (int i = 0; i < decisions_b.len(); i++)
            if (decisions_b[i] != "0" && decisions_b[i] != "1") $fatal(1, "+B holds %s", decisions_b);
        reads_a = decisions_a.len();
        reads_b = decisions_b.len();
        limit = START + 1 + (reads_a > reads_b ? reads_a : reads_b) + SPARE_CYCLES;

        // Reset with the clock running, release, then EN high, each away from the clock edges.
        repeat (4) @(posedge CLK);
        #5 RST_N = 1'b1;
        repeat (2) @(posedge CLK);
        #5 EN = 1'b1;
        enabled = 1'b1;

        while (CAL_DONE !== 1'b1 && rises < limit)
            @(posedge CLK);
        #1 $display("DONE cycle=%0d %s", done_cycle, outputs());
        repeat (8) @(posedge CLK);
        #1 $display("HOLD %s", outputs());
        $display("UNSTABLE %0d", unstable);
        $display("EARLY_CLR %0d", early_clr);
        $finish;
    end

endmodule
