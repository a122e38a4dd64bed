// Trims the pump offset current so that the static phase sits at the sensor's search tap.
`timescale 1ns / 1ps

module offset_trim #(
    parameter int unsigned SETTLE_CYCLES = 4000,    // 40 us from en, five coarse time constants at the lowest K_vc
    parameter int unsigned STEP_CYCLES   = 500      // 5 us for the sensor's averager after each change
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,                // pumps released
    input  logic       start,
    input  logic       abort,             // back to code 8 and the search tap, cal_fail cleared
    input  logic       trip,              // asynchronous, 1 when the phase is above the tap
    output logic [3:0] code,
    output logic [1:0] tap,
    output logic       done,              // one cycle
    output logic       cal_fail
);

    localparam logic [1:0] TAP_SEARCH = 2'b00;    // 15 %, 54 deg
    localparam logic [1:0] TAP_LOW    = 2'b01;    // 13.3 %, 48 deg
    localparam logic [1:0] TAP_HIGH   = 2'b10;    // 16.7 %, 60 deg

    // TRIP SYNCHRONISER
    // The sensor's latch decides on the same ref edge that clocks this logic, and
    // near the end of the search it sits close to its threshold, so trip gets two flops.
    logic trip_meta, trip_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trip_meta <= 1'b0;
            trip_sync <= 1'b0;
        end else begin
            trip_meta <= trip;
            trip_sync <= trip_meta;
        end
    end

    // RELEASE TIMER
    logic [15:0] since_release;
    logic        settled;

    assign settled = (since_release >= 16'(SETTLE_CYCLES));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            since_release <= '0;
        else if (!en)
            since_release <= '0;
        else if (!settled)
            since_release <= since_release + 1'b1;
    end

    // SUCCESSIVE APPROXIMATION AND VERIFY
    typedef enum logic [1:0] {IDLE, SEARCH, VERIFY_LOW, VERIFY_HIGH} phase_t;

    phase_t      phase;
    logic [15:0] timer;
    logic [1:0]  bit_index;
    logic        low_ok;
    logic        decide;
    logic [3:0]  kept;

    assign decide = (timer >= 16'(STEP_CYCLES - 1)) && settled;
    assign kept   = trip_sync ? code & ~(4'b0001 << bit_index) : code;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= IDLE;
            timer     <= '0;
            bit_index <= 2'd3;
            code      <= 4'd8;
            tap       <= TAP_SEARCH;
            low_ok    <= 1'b0;
            done      <= 1'b0;
            cal_fail  <= 1'b0;
        end else begin
            done <= 1'b0;

            if (abort) begin
                phase    <= IDLE;
                code     <= 4'd8;
                tap      <= TAP_SEARCH;
                cal_fail <= 1'b0;
            end else if (start) begin
                phase     <= SEARCH;
                timer     <= '0;
                bit_index <= 2'd3;
                code      <= 4'b1000;
                tap       <= TAP_SEARCH;
                cal_fail  <= 1'b0;
            end else if (phase != IDLE) begin
                timer <= decide ? '0 : timer + 1'b1;

                if (decide) begin
                    case (phase)
                        // A higher code raises the phase, so a trip above the tap
                        // clears the trial bit.
                        SEARCH: begin
                            if (bit_index != 2'd0) begin
                                bit_index <= bit_index - 1'b1;
                                code      <= kept | (4'b0001 << (bit_index - 1'b1));
                            end else begin
                                code  <= kept;
                                tap   <= TAP_LOW;
                                phase <= VERIFY_LOW;
                            end
                        end

                        VERIFY_LOW: begin
                            low_ok <= trip_sync;
                            tap    <= TAP_HIGH;
                            phase  <= VERIFY_HIGH;
                        end

                        VERIFY_HIGH: begin
                            cal_fail <= !(low_ok && !trip_sync);
                            tap      <= TAP_SEARCH;
                            phase    <= IDLE;
                            done     <= 1'b1;
                        end

                        default: phase <= IDLE;
                    endcase
                end
            end
        end
    end

endmodule
