// Divider chain: each fb period lasts 16 + p VCO cycles, with p loaded on the fb edge that starts it.
`timescale 1ns / 1fs

module rnm_divider #(
    parameter real HIGH_NS = 3.0,        // fb high time, about 8 VCO cycles
    parameter real LOAD_NS = 0.05        // p is read this long after fb, once mash111 has loaded it
) (
    input  real        f_hz,
    input  logic [3:0] p,
    output logic       fb,
    output real        phase            // VCO cycles since time 0
);

    real  target;            // phase at the next fb edge
    real  f_last;
    real  t_last;
    real  edge_ns;
    logic armed;
    event arm;

    initial begin
        phase  = 0.0;
        target = 23.0;       // p resets to 7
        f_last = 0.0;
        t_last = 0.0;
        armed  = 1'b0;
        fb     = 1'b0;
    end

    // PHASE
    // Trapezoidal between updates. An edge is armed at most about one tick ahead, and later
    // updates do not move it.
    function automatic real phase_at(input real t);
        return phase + f_last * 1e-9 * (t - t_last);
    endfunction

    // Updates come with every change of f and on a tick of their own, because f holds still
    // while the loop is open.
    task automatic advance();
        real now;
        now    = $realtime;
        phase += 0.5 * (f_last + f_hz) * 1e-9 * (now - t_last);
        f_last = f_hz;
        t_last = now;
        if (!armed && f_hz > 0.0 && (target - phase) < 1.5 * rnm_param::TICK_NS * 1e-9 * f_hz) begin
            armed   = 1'b1;
            edge_ns = now + (target - phase) / (1e-9 * f_hz);
            -> arm;
        end
    endtask

    always @(f_hz) advance();

    always #(rnm_param::TICK_NS) advance();

    always @(arm) begin
        if (edge_ns > $realtime)
            #(edge_ns - $realtime);
        phase  = phase_at($realtime);
        t_last = $realtime;
        fb = 1'b1;
        fb <= #(HIGH_NS) 1'b0;
        #(LOAD_NS);
        if ($isunknown(p))
            $fatal(1, "rnm: p is unknown at the fb edge at %.3f ns", $realtime);
        target += 16 + p;
        armed = 1'b0;
    end

endmodule
