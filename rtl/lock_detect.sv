// Declares lock when fb and ref agree over several windows and drops it on a slip of two edges.
`timescale 1ns / 1ps

module lock_detect #(
    parameter int unsigned WIDTH         = 12,
    parameter int unsigned WINDOW_CYCLES = 128,     // one count is 18.8 MHz at N = 24
    parameter int unsigned WINDOWS       = 4
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             run,         // low clears lock and the windows
    input  logic [WIDTH-1:0] fb_count,
    output logic             lock,
    output logic             lost         // one cycle when a slip drops lock
);

    logic [WIDTH-1:0] previous;
    logic [WIDTH-1:0] mark;
    logic [WIDTH-1:0] window_count;
    logic [WIDTH-1:0] step_count;
    logic [15:0]      timer;
    logic [3:0]       agreed;
    logic signed [3:0] slip;              // fb edges less ref edges since lock

    assign window_count = fb_count - mark;
    assign step_count   = fb_count - previous;

    // WINDOW AGREEMENT
    logic window_end, window_good;

    assign window_end  = (timer == 16'(WINDOW_CYCLES - 1));
    assign window_good = (window_count >= WIDTH'(WINDOW_CYCLES - 1))
                      && (window_count <= WIDTH'(WINDOW_CYCLES + 1));

    // SLIP SINCE LOCK
    // The difference is kept from the moment of lock and never restarted, so a
    // steady error below one count a window still reaches two edges, after
    // 2 N / delta_f. step_count is 0 to 2 in lock and is held to 3 here so the
    // four-bit sum cannot wrap.
    logic signed [3:0] slip_next;
    logic [1:0]        step_clamped;

    assign step_clamped = (step_count > WIDTH'('d3)) ? 2'd3 : step_count[1:0];
    assign slip_next    = slip + $signed({2'b00, step_clamped}) - 4'sd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous <= '0;
            mark     <= '0;
            timer    <= '0;
            agreed   <= '0;
            slip     <= '0;
            lock     <= 1'b0;
            lost     <= 1'b0;
        end else begin
            previous <= fb_count;
            lost     <= 1'b0;

            if (!run) begin
                mark   <= fb_count;
                timer  <= '0;
                agreed <= '0;
                slip   <= '0;
                lock   <= 1'b0;
            end else if (!lock) begin
                timer <= window_end ? '0 : timer + 1'b1;
                if (window_end) begin
                    mark <= fb_count;
                    if (!window_good) begin
                        agreed <= '0;
                    end else if (agreed == 4'(WINDOWS - 1)) begin
                        agreed <= '0;
                        slip   <= '0;
                        lock   <= 1'b1;
                    end else begin
                        agreed <= agreed + 1'b1;
                    end
                end
            end else begin
                slip <= slip_next;
                if (slip_next >= 4'sd2 || slip_next <= -4'sd2) begin
                    lock  <= 1'b0;
                    lost  <= 1'b1;
                    timer <= '0;
                    mark  <= fb_count;
                end
            end
        end
    end

endmodule
