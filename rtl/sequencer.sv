// Steps the loop through start-up, band search, lock and trim, and restarts it when lock is lost.
`timescale 1ns / 1ps

module sequencer #(
    parameter int unsigned WAIT_CYCLES         = 1200,    // 12 us regulator and bias start-up
    parameter int unsigned LOCK_TIMEOUT_CYCLES = 10000    // 100 us from release
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       restart,           // one cycle
    input  logic       band_override,
    input  logic       trim_override,
    input  logic       word_done,         // one cycle, new word in the modulator
    input  logic       search_done,       // one cycle
    input  logic       search_failed,     // valid with search_done
    input  logic       lock,
    input  logic       trim_done,         // one cycle
    output logic [3:0] state,
    output logic       en,
    output logic       preset,
    output logic       searching,         // band_search owns the bank code
    output logic       search_start,      // one cycle
    output logic       lock_clear,        // one cycle
    output logic       trim_start,        // one cycle
    output logic       trim_abort,
    output logic       search_fail
);

    localparam logic [3:0] IDLE    = 4'd0;
    localparam logic [3:0] WAIT    = 4'd1;
    localparam logic [3:0] SEARCH  = 4'd2;
    localparam logic [3:0] LOCKING = 4'd3;
    localparam logic [3:0] TRIM    = 4'd4;
    localparam logic [3:0] TRACK   = 4'd5;
    localparam logic [3:0] FAILED  = 4'd6;

    logic [15:0] timer;
    logic        retried;                 // one lock timeout already spent

    // NEXT STATE
    logic [3:0] next;
    logic       new_search, timer_clear, fail_set, fail_clear, retry_set, retry_clear;
    logic       wait_over, lock_timeout;

    assign wait_over    = (timer >= 16'(WAIT_CYCLES - 1));
    assign lock_timeout = (timer >= 16'(LOCK_TIMEOUT_CYCLES - 1));

    always_comb begin
        next        = state;
        new_search  = 1'b0;
        timer_clear = 1'b0;
        fail_set    = 1'b0;
        fail_clear  = 1'b0;
        retry_set   = 1'b0;
        retry_clear = 1'b0;

        case (state)
            IDLE:
                if (enable) begin
                    next        = WAIT;
                    timer_clear = 1'b1;
                end

            WAIT:
                if (wait_over)
                    new_search = 1'b1;

            SEARCH:
                if (search_done) begin
                    next        = search_failed ? FAILED : LOCKING;
                    fail_set    = search_failed;
                    timer_clear = 1'b1;
                end

            LOCKING:
                if (lock) begin
                    next        = trim_override ? TRACK : TRIM;
                    retry_clear = 1'b1;
                end else if (lock_timeout) begin
                    if (retried) begin
                        next     = FAILED;
                        fail_set = 1'b1;
                    end else begin
                        new_search = 1'b1;
                        retry_set  = 1'b1;
                    end
                end

            TRIM:
                if (!lock)
                    new_search = 1'b1;
                else if (trim_done)
                    next = TRACK;

            TRACK:
                if (!lock)
                    new_search = 1'b1;

            FAILED: ;

            default: next = IDLE;
        endcase

        // RESTARTS
        // A restart or a new word clears the failure and the spent timeout. During
        // the start-up wait a new word needs nothing, because the search has not run.
        if ((restart || word_done) && state != IDLE && state != WAIT) begin
            new_search  = 1'b1;
            fail_clear  = 1'b1;
            retry_clear = 1'b1;
        end

        if (new_search) begin
            next        = band_override ? LOCKING : SEARCH;
            timer_clear = 1'b1;
        end

        if (!enable) begin
            next       = IDLE;
            new_search = 1'b0;
            fail_clear = 1'b1;
        end
    end

    // REGISTERS
    logic released;

    assign released = (next == LOCKING) || (next == TRIM) || (next == TRACK);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            timer        <= '0;
            retried      <= 1'b0;
            en           <= 1'b0;
            preset       <= 1'b1;
            search_fail  <= 1'b0;
        end else begin
            state        <= next;
            timer        <= timer_clear ? '0 : (timer == '1 ? timer : timer + 1'b1);
            en           <= released;
            preset       <= !released;

            if (retry_clear)
                retried <= 1'b0;
            else if (retry_set)
                retried <= 1'b1;

            if (fail_clear)
                search_fail <= 1'b0;
            else if (fail_set)
                search_fail <= 1'b1;
        end
    end

    // The starts leave with the state change, so a done from a search that is
    // being restarted can never be taken as the new search's result. With the band
    // overridden en stays high through a new search, so lock_clear restarts the
    // lock detector instead.
    assign searching    = (state == SEARCH);
    assign search_start = new_search && !band_override;
    assign lock_clear   = new_search;
    assign trim_start   = (state == LOCKING) && (next == TRIM);
    assign trim_abort   = new_search || !enable;

endmodule
