// Top of the PLL control logic: sequencer, band search, lock, trim, registers and the modulator.
`timescale 1ns / 1ps

// COLD START
// Reset release to lock in ref cycles: 2 for the reset synchroniser, 1 + 1200 of
// start-up wait, 4 x (8 + 256) for the binary search, 8 + 2 x 768 for the pair and
// 4 x 128 of lock windows, 4315 in all (43.2 us), which leaves 6.8 us for pull-in.
// A search count is off by at most 1.2 counts (one of quantisation and 0.17 of
// modulator phase at its two ends), 11.5 MHz at N = 24.6, under 0.6 of a 23 MHz
// step. Only the code nearest the target can then be misjudged, and it still ends
// in the compared pair. The pair's sum is off by at most 1.2 counts of 3.2 MHz, so
// the kept code lies within half a step plus 1.9 MHz (0.58 step) of the target.
module pll_ctrl #(
    parameter int unsigned WAIT_CYCLES         = 1200,
    parameter int unsigned SEARCH_CYCLES       = 256,
    parameter int unsigned COMPARE_CYCLES      = 768,
    parameter int unsigned LOCK_WINDOW_CYCLES  = 128,
    parameter int unsigned LOCK_WINDOWS        = 4,
    parameter int unsigned LOCK_TIMEOUT_CYCLES = 10000,
    parameter int unsigned TRIM_SETTLE_CYCLES  = 4000,
    parameter int unsigned TRIM_STEP_CYCLES    = 500
) (
    input  logic        \ref ,           // ref is a keyword in SystemVerilog, hence the escape
    input  logic        fb,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,

    input  logic        trip,
    output logic        en,
    output logic        preset,
    output logic [3:0]  band,
    output logic [3:0]  trim,
    output logic [1:0]  tap,
    output logic [3:0]  p,

    output logic        lock,
    output logic        cal_fail,
    output logic        search_fail
);

    localparam int unsigned COUNT_WIDTH = 12;
    localparam logic [24:0] WORD_RESET  = {5'd24, 20'h00000};

    logic clk;

    assign clk = \ref ;

    // RESET SYNCHRONISERS
    // fb has its own, so the modulator leaves reset on an fb edge. It stays in reset
    // until the divider runs.
    logic [1:0] ref_reset, fb_reset;
    logic       ref_rst_n, fb_rst_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) ref_reset <= '0;
        else        ref_reset <= {ref_reset[0], 1'b1};

    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n) fb_reset <= '0;
        else        fb_reset <= {fb_reset[0], 1'b1};

    assign ref_rst_n = ref_reset[1];
    assign fb_rst_n  = fb_reset[1];

    // REGISTERS
    logic        enable, dither, band_override, trim_override, restart;
    logic [3:0]  band_value, trim_value;
    logic [24:0] word;
    logic        word_written;
    logic [3:0]  state;
    logic        lock_lost;

    regs #(.WORD_RESET(WORD_RESET)) registers (
        .clk           (clk),
        .rst_n         (ref_rst_n),
        .psel          (psel),
        .penable       (penable),
        .pwrite        (pwrite),
        .paddr         (paddr),
        .pwdata        (pwdata),
        .prdata        (prdata),
        .enable        (enable),
        .dither        (dither),
        .band_override (band_override),
        .trim_override (trim_override),
        .restart       (restart),
        .band_value    (band_value),
        .trim_value    (trim_value),
        .word          (word),
        .word_written  (word_written),
        .state         (state),
        .band_in_use   (band),
        .trim_in_use   (trim),
        .lock          (lock),
        .cal_fail      (cal_fail),
        .search_fail   (search_fail),
        .lock_lost     (lock_lost)
    );

    // DIVIDE WORD CROSSING
    // word_hold changes only while request and acknowledge agree, and the fb side
    // copies it only while they differ, so the modulator never loads a word in the
    // middle of a change.
    logic [24:0] word_hold, word_fb;
    logic        pending, request;
    logic [1:0]  acknowledge_sync, request_sync;
    logic        acknowledge_seen, acknowledge_fb, word_done;
    logic [1:0]  dither_sync;

    always_ff @(posedge clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            word_hold        <= WORD_RESET;
            pending          <= 1'b0;
            request          <= 1'b0;
            acknowledge_sync <= '0;
            acknowledge_seen <= 1'b0;
        end else begin
            acknowledge_sync <= {acknowledge_sync[0], acknowledge_fb};
            acknowledge_seen <= acknowledge_sync[1];

            if (word_written)
                pending <= 1'b1;
            else if (pending && request == acknowledge_sync[1]) begin
                word_hold <= word;
                request   <= ~request;
                pending   <= 1'b0;
            end
        end
    end

    assign word_done = (acknowledge_sync[1] != acknowledge_seen);

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            request_sync   <= '0;
            acknowledge_fb <= 1'b0;
            word_fb        <= WORD_RESET;
            dither_sync    <= '0;
        end else begin
            request_sync <= {request_sync[0], request};
            dither_sync  <= {dither_sync[0], dither};
            if (request_sync[1] != acknowledge_fb) begin
                word_fb        <= word_hold;
                acknowledge_fb <= request_sync[1];
            end
        end
    end

    // MODULATOR
    mash111 modulator (
        .fb     (fb),
        .rst_n  (fb_rst_n),
        .nint   (word_fb[24:20]),
        .frac   (word_fb[19:0]),
        .dither (dither_sync[1]),
        .p      (p)
    );

    // FB COUNT
    logic [COUNT_WIDTH-1:0] fb_count;

    fb_counter #(.WIDTH(COUNT_WIDTH)) counter (
        .fb       (fb),
        .fb_rst_n (fb_rst_n),
        .clk      (clk),
        .rst_n    (ref_rst_n),
        .count    (fb_count)
    );

    // SEQUENCE
    logic       searching, search_start, search_done, search_failed, lock_clear;
    logic       trim_start, trim_abort, trim_done;
    logic [3:0] search_band, trim_code;

    sequencer #(
        .WAIT_CYCLES         (WAIT_CYCLES),
        .LOCK_TIMEOUT_CYCLES (LOCK_TIMEOUT_CYCLES)
    ) steps (
        .clk           (clk),
        .rst_n         (ref_rst_n),
        .enable        (enable),
        .restart       (restart),
        .band_override (band_override),
        .trim_override (trim_override),
        .word_done     (word_done),
        .search_done   (search_done),
        .search_failed (search_failed),
        .lock          (lock),
        .trim_done     (trim_done),
        .state         (state),
        .en            (en),
        .preset        (preset),
        .searching     (searching),
        .search_start  (search_start),
        .lock_clear    (lock_clear),
        .trim_start    (trim_start),
        .trim_abort    (trim_abort),
        .search_fail   (search_fail)
    );

    // The band output flop adds one cycle between the search's code and the bank.
    band_search #(
        .WIDTH          (COUNT_WIDTH),
        .SEARCH_CYCLES  (SEARCH_CYCLES),
        .COMPARE_CYCLES (COMPARE_CYCLES),
        .LATENCY        (4)
    ) search (
        .clk      (clk),
        .rst_n    (ref_rst_n),
        .start    (search_start),
        .fb_count (fb_count),
        .band     (search_band),
        .done     (search_done),
        .fail     (search_failed)
    );

    lock_detect #(
        .WIDTH         (COUNT_WIDTH),
        .WINDOW_CYCLES (LOCK_WINDOW_CYCLES),
        .WINDOWS       (LOCK_WINDOWS)
    ) detector (
        .clk      (clk),
        .rst_n    (ref_rst_n),
        .run      (en && !lock_clear),
        .fb_count (fb_count),
        .lock     (lock),
        .lost     (lock_lost)
    );

    offset_trim #(
        .SETTLE_CYCLES (TRIM_SETTLE_CYCLES),
        .STEP_CYCLES   (TRIM_STEP_CYCLES)
    ) trimmer (
        .clk      (clk),
        .rst_n    (ref_rst_n),
        .en       (en),
        .start    (trim_start),
        .abort    (trim_abort),
        .trip     (trip),
        .code     (trim_code),
        .tap      (tap),
        .done     (trim_done),
        .cal_fail (cal_fail)
    );

    // ANALOG CODES
    always_ff @(posedge clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            band <= 4'd8;
            trim <= 4'd8;
        end else begin
            band <= (band_override && !searching) ? band_value : search_band;
            trim <= trim_override ? trim_value : trim_code;
        end
    end

endmodule
