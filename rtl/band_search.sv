// Picks the VCO bank code by counting fb edges against ref with the loop held open.
`timescale 1ns / 1ps

module band_search #(
    parameter int unsigned WIDTH          = 12,
    parameter int unsigned SETTLE_CYCLES  = 8,      // bank switching and the fb_counter latency
    parameter int unsigned SEARCH_CYCLES  = 256,    // one count is 9.6 MHz at N = 24.6
    parameter int unsigned COMPARE_CYCLES = 768,    // one count is 3.2 MHz at N = 24.6
    parameter int unsigned LATENCY        = 3       // ref cycles from a band change to fb_count
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,       // restarts a search in progress too
    input  logic [WIDTH-1:0] fb_count,
    output logic [3:0]       band,
    output logic             done,        // one cycle, with fail valid
    output logic             fail
);

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, PAIR_SETTLE, PAIR_COUNT} step_t;

    step_t            step;
    logic [15:0]      timer;
    logic [1:0]       bit_index;
    logic [3:0]       code;               // bits decided so far
    logic [WIDTH-1:0] mark;
    logic [WIDTH-1:0] count_low;          // higher frequency of the pair
    logic [WIDTH-1:0] count_high;
    logic [WIDTH-1:0] elapsed;
    logic [3:0]       pair_low;

    logic [3:0]       decided;

    assign elapsed = fb_count - mark;
    assign decided = (elapsed > WIDTH'(SEARCH_CYCLES)) ? band : code;

    // PAIR COMPARE
    // The pair is counted in two windows that share their middle sample, so their
    // sum carries the quantisation of one window only. The lower code of the pair
    // is nearer when its excess over the target is no more than the shortfall of
    // the upper code, which is count_low + count_high <= 2 COMPARE_CYCLES.
    // The second count is registered and judged one cycle later, because the
    // subtraction, the step and the end-code tests do not fit one slow-corner cycle.
    localparam int unsigned PAIR_TARGET = 2 * COMPARE_CYCLES;

    logic [WIDTH:0] pair_sum;
    logic           keep_low;

    assign pair_sum = {1'b0, count_low} + {1'b0, count_high};
    assign keep_low = (pair_sum <= (WIDTH+1)'(PAIR_TARGET));

    // An end code fails when its own count misses the target by more than 0.6 of
    // the step between the pair's counts. The coarse range covers that much on
    // either side of the preset, so a target inside it is still accepted.
    logic beyond_high, beyond_low;

    logic [WIDTH+3:0] step5;
    assign step5 = 5 * ({4'd0, count_low} - {4'd0, count_high});
    assign beyond_high = (pair_low == 4'd14) && !keep_low
                      && (count_high > WIDTH'(COMPARE_CYCLES))
                      && (8 * ({4'd0, count_high} - (WIDTH+4)'(COMPARE_CYCLES)) > step5);
    assign beyond_low  = (pair_low == 4'd0) && keep_low
                      && (count_low < WIDTH'(COMPARE_CYCLES))
                      && (8 * ((WIDTH+4)'(COMPARE_CYCLES) - {4'd0, count_low}) > step5);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step      <= IDLE;
            timer     <= '0;
            bit_index <= 2'd3;
            code      <= 4'd0;
            band      <= 4'd8;
            mark      <= '0;
            count_low <= '0;
            count_high <= '0;
            pair_low  <= 4'd0;
            done      <= 1'b0;
            fail      <= 1'b0;
        end else begin
            done  <= 1'b0;
            timer <= timer + 1'b1;

            if (start) begin
                step      <= SETTLE;
                timer     <= '0;
                bit_index <= 2'd3;
                code      <= 4'd0;
                band      <= 4'b1000;
                fail      <= 1'b0;
            end else begin
                case (step)
                    IDLE: timer <= '0;

                    // BINARY SEARCH
                    // A count above the target means the VCO runs fast, so the trial
                    // bit stays set to add capacitance.
                    SETTLE:
                        if (timer == 16'(SETTLE_CYCLES - 1)) begin
                            step  <= COUNT;
                            timer <= '0;
                            mark  <= fb_count;
                        end

                    COUNT:
                        if (timer == 16'(SEARCH_CYCLES - 1)) begin
                            code  <= decided;
                            timer <= '0;
                            if (bit_index != 2'd0) begin
                                step      <= SETTLE;
                                bit_index <= bit_index - 1'b1;
                                band      <= decided | (4'b0001 << (bit_index - 1'b1));
                            end else begin
                                step     <= PAIR_SETTLE;
                                pair_low <= (decided == 4'd15) ? 4'd14 : decided;
                                band     <= (decided == 4'd15) ? 4'd14 : decided;
                            end
                        end

                    // NEIGHBOUR COMPARE
                    // The bank moves to the upper code LATENCY cycles before the middle
                    // sample, so that both windows see one code each at the counter.
                    PAIR_SETTLE:
                        if (timer == 16'(SETTLE_CYCLES - 1)) begin
                            step  <= PAIR_COUNT;
                            timer <= '0;
                            mark  <= fb_count;
                        end

                    PAIR_COUNT: begin
                        if (timer == 16'(COMPARE_CYCLES - 1 - LATENCY))
                            band <= pair_low + 1'b1;
                        if (timer == 16'(COMPARE_CYCLES - 1)) begin
                            count_low <= elapsed;
                            mark      <= fb_count;
                        end
                        if (timer == 16'(2 * COMPARE_CYCLES - 1))
                            count_high <= elapsed;
                        if (timer == 16'(2 * COMPARE_CYCLES)) begin
                            step <= IDLE;
                            band <= keep_low ? pair_low : pair_low + 1'b1;
                            fail <= beyond_high || beyond_low;
                            done <= 1'b1;
                        end
                    end

                    default: step <= IDLE;
                endcase
            end
        end
    end

endmodule
