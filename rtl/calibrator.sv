// Start-up trim search for the two skewed StrongARM latches of the Doowell channel.
module calibrator #(
    parameter int GUARD   = 9,  // codes added to a confirmed trip
    parameter int CONFIRM = 4,  // reads between a trip and its confirming read
    parameter int DISCARD = 2,  // reads dropped after the settle
    parameter int SETTLE  = 8,  // cycles after the synchronised release before reads count
    parameter int CHECK   = 3   // reads at c - 1 in the final check; the last of them must trip
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       TRIPA,
    input  logic       TRIPB,
    output logic [4:0] TRIMA,
    output logic [4:0] TRIMB,
    output logic       CLR,
    output logic       CAL_DONE,
    output logic       CAL_ERR
);

    // PARAMETERS
    // The final check's quiet reads at c + G clear the check's trip from the output latch.
    localparam int QUIET = 2;

    localparam bit PARAMETERS_OK = GUARD >= 1 && GUARD <= 31 && CONFIRM >= 1 && CONFIRM <= 15
                                && DISCARD >= 0 && DISCARD <= 15 && SETTLE >= 0 && SETTLE <= 255
                                && CHECK >= 1 && CHECK <= 7;

    // Icarus 13 and slang stop at the $error during elaboration. Icarus 12 skips elaboration tasks,
    // so the $fatal stops its run at time 0.
    if (!PARAMETERS_OK) begin : bad_parameters
        $error("calibrator: a parameter lies outside its range (GUARD 1 to 31, CONFIRM 1 to 15, DISCARD 0 to 15, SETTLE 0 to 255, CHECK 1 to 7)");
        initial $fatal(1, "calibrator: GUARD = %0d, CONFIRM = %0d, DISCARD = %0d, SETTLE = %0d, CHECK = %0d; allowed GUARD 1 to 31, CONFIRM 1 to 15, DISCARD 0 to 15, SETTLE 0 to 255, CHECK 1 to 7",
                       GUARD, CONFIRM, DISCARD, SETTLE, CHECK);
    end

    // Each counter holds 0 to its parameter, in one bit at least.
    localparam int HELD_BITS    = CONFIRM > 0 ? $clog2(CONFIRM + 1) : 1;
    localparam int DISCARD_BITS = DISCARD > 0 ? $clog2(DISCARD + 1) : 1;
    localparam int SETTLE_BITS  = SETTLE > 0 ? $clog2(SETTLE + 1) : 1;
    localparam int COUNT_BITS   = $clog2((CHECK > QUIET ? CHECK : QUIET) + 1);

    localparam logic [4:0]              TOP_CODE     = 5'd31;
    localparam logic [4:0]              GUARD_CODES  = 5'(GUARD);
    localparam logic [HELD_BITS-1:0]    CONFIRM_READ = HELD_BITS'(CONFIRM);
    localparam logic [DISCARD_BITS-1:0] DISCARDS     = DISCARD_BITS'(DISCARD);
    localparam logic [SETTLE_BITS-1:0]  SETTLE_COUNT = SETTLE_BITS'(SETTLE);
    localparam logic [COUNT_BITS-1:0]   LAST_CHECK   = COUNT_BITS'(CHECK - 1);
    localparam logic [COUNT_BITS-1:0]   LAST_QUIET   = COUNT_BITS'(QUIET - 1);

    // STATE OF ONE LATCH
    // SEARCHING steps the code down and confirms a trip. WAITING holds the trip code c (or the
    // bounding code of a latch in error) until both latches have stopped, because a guard step kicks
    // the other latch's next decision by up to 5 mV while it still searches. CHECK_HIGH holds c + G
    // for QUIET reads and CHECK_LOW c - 1 for CHECK reads, the last of which must trip, then
    // CHECK_QUIET holds c + G for QUIET reads again. Every read at c + G must be quiet. The first
    // quiet reads come before c - 1, so a strike that lasted through the confirm either trips them
    // or has decayed by the judged read at c - 1. FINISHED holds the code.
    localparam logic [2:0] SEARCHING   = 3'd0;
    localparam logic [2:0] WAITING     = 3'd1;
    localparam logic [2:0] CHECK_HIGH  = 3'd2;
    localparam logic [2:0] CHECK_LOW   = 3'd3;
    localparam logic [2:0] CHECK_QUIET = 3'd4;
    localparam logic [2:0] FINISHED    = 3'd5;

    typedef struct packed {
        logic [4:0]              code;       // code in force, on the latch's TRIM pins
        logic [4:0]              trip;       // confirmed trip code c
        logic [2:0]              phase;
        logic [DISCARD_BITS-1:0] discarded;
        logic [HELD_BITS-1:0]    held;       // reads since an unconfirmed trip, 0 while stepping
        logic [COUNT_BITS-1:0]   count;      // reads taken in CHECK_LOW or CHECK_QUIET
        logic                    error;
    } latch_t;

    localparam latch_t LATCH_START = {TOP_CODE, 5'd0, SEARCHING, DISCARD_BITS'(0), HELD_BITS'(0),
                                      COUNT_BITS'(0), 1'b0};

    function automatic latch_t step_down(latch_t now);
        latch_t next = now;

        next.held = '0;
        if (now.code == '0) begin
            next.code = GUARD_CODES;
            next.error = 1'b1;
            next.phase = WAITING;
        end else begin
            next.code = now.code - 5'd1;
        end
        return next;
    endfunction

    function automatic latch_t confirm(latch_t now);
        latch_t next = now;

        next.held = '0;
        next.trip = now.code;
        next.phase = WAITING;
        if (now.code > TOP_CODE - GUARD_CODES) begin
            next.code = TOP_CODE;
            next.error = 1'b1;
        end
        return next;
    endfunction

    // A trip at code 0 has no code below it, so its check is made at code 0.
    function automatic logic [4:0] check_code(logic [4:0] trip);
        return trip == '0 ? 5'd0 : trip - 5'd1;
    endfunction

    // One read of a latch: trip is its decision at the code in force, and other_stopped says
    // that the other latch has left SEARCHING.
    function automatic latch_t next_latch(latch_t now, logic trip, logic other_stopped);
        latch_t next = now;

        case (now.phase)
            SEARCHING:
                if (now.discarded != DISCARDS) begin
                    next.discarded = now.discarded + 1'b1;
                end else if (now.held == '0) begin
                    if (trip)
                        next.held = HELD_BITS'(1);
                    else
                        next = step_down(now);
                end else if (now.held != CONFIRM_READ) begin
                    next.held = now.held + 1'b1;
                end else begin
                    next = trip ? confirm(now) : step_down(now);
                end
            WAITING:
                if (other_stopped) begin
                    next.count = '0;
                    if (now.error) begin
                        next.phase = FINISHED;
                    end else begin
                        next.code = now.trip + GUARD_CODES;
                        next.phase = CHECK_HIGH;
                    end
                end
            CHECK_HIGH: begin
                next.error = now.error | trip;
                if (now.count != LAST_QUIET) begin
                    next.count = now.count + 1'b1;
                end else begin
                    next.code = check_code(now.trip);
                    next.count = '0;
                    next.phase = CHECK_LOW;
                end
            end
            CHECK_LOW:
                if (now.count != LAST_CHECK) begin
                    next.count = now.count + 1'b1;
                end else begin
                    next.error = now.error | !trip;
                    next.code = now.trip + GUARD_CODES;
                    next.count = '0;
                    next.phase = CHECK_QUIET;
                end
            CHECK_QUIET: begin
                next.error = now.error | trip;
                if (now.count != LAST_QUIET)
                    next.count = now.count + 1'b1;
                else
                    next.phase = FINISHED;
            end
            default:
                next = now;
        endcase
        return next;
    endfunction

    // RESET AND EN SYNCHRONISERS
    // RST_N and EN assert at once and release on the second rising edge. EN low acts as a reset on
    // the settle counter and on CLR, so CLR rises at once when EN falls.
    logic       clear_n;
    logic [1:0] reset_sync, run_sync;
    logic       reset_n, run_n;

    assign clear_n = RST_N & EN;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n)
            run_sync <= '0;
        else
            run_sync <= {run_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];
    assign run_n = run_sync[1];

    // SETTLE COUNTER
    logic [SETTLE_BITS-1:0] settle_count;
    logic                   ready;

    assign ready = (settle_count == SETTLE_COUNT);

    always_ff @(posedge CLK or negedge run_n) begin
        if (!run_n)
            settle_count <= '0;
        else if (!ready)
            settle_count <= settle_count + 1'b1;
    end

    // LATCH A, READ AT THE FALLING EDGE
    // Latch A decides at the rising edge, so the falling edge reads the decision made at the code in force.
    latch_t latch_a, latch_b;
    logic   stopped_a, stopped_b;

    assign stopped_a = latch_a.phase != SEARCHING;
    assign stopped_b = latch_b.phase != SEARCHING;

    always_ff @(negedge CLK or negedge reset_n) begin
        if (!reset_n)
            latch_a <= LATCH_START;
        else if (!ready && !CAL_DONE)
            latch_a <= LATCH_START;
        else
            latch_a <= next_latch(latch_a, TRIPA, stopped_b);
    end

    // LATCH B, READ AT THE RISING EDGE
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n)
            latch_b <= LATCH_START;
        else if (!ready && !CAL_DONE)
            latch_b <= LATCH_START;
        else
            latch_b <= next_latch(latch_b, TRIPB, stopped_a);
    end

    assign TRIMA = latch_a.code;
    assign TRIMB = latch_b.code;

    // COMPLETION
    // CLR falls and CAL_DONE rises together, once both checks have read their quiet decisions.
    logic both_finished;

    assign both_finished = latch_a.phase == FINISHED && latch_b.phase == FINISHED;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            CAL_DONE <= 1'b0;
            CAL_ERR <= 1'b0;
        end else if (ready && both_finished && !CAL_DONE) begin
            CAL_DONE <= 1'b1;
            CAL_ERR <= latch_a.error | latch_b.error;
        end
    end

    always_ff @(posedge CLK or negedge run_n) begin
        if (!run_n)
            CLR <= 1'b1;
        else
            CLR <= !(ready && (CAL_DONE || both_finished));
    end

endmodule
