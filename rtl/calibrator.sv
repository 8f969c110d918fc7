// Start-up trim search for the two skewed StrongARM latches of the Doowell channel.
module calibrator #(
    parameter int GUARD   = 9,  // codes added to a confirmed trip
    parameter int CONFIRM = 4,  // reads between a trip and its confirming read
    parameter int DISCARD = 2,  // reads dropped after the settle
    parameter int SETTLE  = 8   // cycles after EN rises before reads count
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

    localparam logic [4:0] TOP_CODE     = 5'd31;
    localparam logic [4:0] GUARD_CODES  = 5'(GUARD);
    localparam logic [2:0] CONFIRM_READ = 3'(CONFIRM);
    localparam logic [1:0] DISCARDS     = 2'(DISCARD);
    localparam logic [3:0] SETTLE_COUNT = 4'(SETTLE);

    // SEARCH STATE OF ONE LATCH
    typedef struct packed {
        logic [4:0] code;
        logic [1:0] discarded;
        logic [2:0] held;       // reads since an unconfirmed trip, 0 while stepping
        logic       stopped;
        logic [1:0] final_reads;
        logic       error;
    } search_t;

    localparam search_t SEARCH_START = {TOP_CODE, 2'd0, 3'd0, 1'b0, 2'd0, 1'b0};

    function automatic search_t step_down(search_t now);
        search_t next = now;

        next.held = '0;
        if (now.code == '0) begin
            next.code = GUARD_CODES;
            next.error = 1'b1;
            next.stopped = 1'b1;
        end else begin
            next.code = now.code - 5'd1;
        end
        return next;
    endfunction

    function automatic search_t confirm(search_t now);
        search_t next = now;

        next.held = '0;
        next.stopped = 1'b1;
        if (now.code > TOP_CODE - GUARD_CODES) begin
            next.code = TOP_CODE;
            next.error = 1'b1;
        end else begin
            next.code = now.code + GUARD_CODES;
        end
        return next;
    endfunction

    function automatic search_t next_search(search_t now, logic trip);
        search_t next = now;

        if (now.stopped) begin
            if (now.final_reads != 2'd2)
                next.final_reads = now.final_reads + 2'd1;
        end else if (now.discarded != DISCARDS) begin
            next.discarded = now.discarded + 2'd1;
        end else if (now.held == '0) begin
            if (trip)
                next.held = 3'd1;
            else
                next = step_down(now);
        end else if (now.held != CONFIRM_READ) begin
            next.held = now.held + 3'd1;
        end else begin
            next = trip ? confirm(now) : step_down(now);
        end
        return next;
    endfunction

    // SETTLE COUNTER
    // EN low acts like a reset on the counter and on CLR, so CLR rises at once when EN falls.
    logic       clear_n;
    logic [3:0] settle_count;
    logic       ready;

    assign clear_n = RST_N & EN;
    assign ready = (settle_count == SETTLE_COUNT);

    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n)
            settle_count <= '0;
        else if (!ready)
            settle_count <= settle_count + 4'd1;
    end

    // LATCH A, READ AT THE FALLING EDGE
    // Latch A decides at the rising edge, so the falling edge reads the decision made at the code in force.
    search_t search_a, search_b;

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N)
            search_a <= SEARCH_START;
        else if (!ready && !CAL_DONE)
            search_a <= SEARCH_START;
        else
            search_a <= next_search(search_a, TRIPA);
    end

    // LATCH B, READ AT THE RISING EDGE
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            search_b <= SEARCH_START;
        else if (!ready && !CAL_DONE)
            search_b <= SEARCH_START;
        else
            search_b <= next_search(search_b, TRIPB);
    end

    assign TRIMA = search_a.code;
    assign TRIMB = search_b.code;

    // COMPLETION
    logic both_final;

    assign both_final = search_a.stopped && search_a.final_reads == 2'd2
                     && search_b.stopped && search_b.final_reads == 2'd2;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            CAL_DONE <= 1'b0;
            CAL_ERR <= 1'b0;
        end else if (ready && both_final && !CAL_DONE) begin
            CAL_DONE <= 1'b1;
            CAL_ERR <= search_a.error | search_b.error;
        end
    end

    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n)
            CLR <= 1'b1;
        else
            CLR <= !(ready && (CAL_DONE || both_final));
    end

endmodule
