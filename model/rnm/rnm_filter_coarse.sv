// Coarse filter: Cc integrates the coarse pump, and preset pulls vtune_c to mid-range.
`timescale 1ns / 1fs

module rnm_filter_coarse #(
    parameter real PRESET_OHM = 5e3      // mid-range tap of the transistor filter, 0.75 us with Cc
) (
    input  real  i_cpc,
    input  logic preset,
    output real  vtune_c
);

    real cc;
    real preset_v;
    real i_held;
    logic preset_held;
    real t_last;

    initial begin
        cc       = rnm_param::get("cc_f");
        preset_v = rnm_param::get("preset_v");
        vtune_c  = 0.0;                  // cold start with Cc empty
        i_held   = 0.0;
        preset_held = 1'b1;
        t_last   = 0.0;
    end

    task automatic advance();
        real dt, tau, target;
        dt = $realtime - t_last;
        if (dt > 0.0) begin
            if (preset_held) begin
                tau     = 1e9 * PRESET_OHM * cc;
                target  = preset_v + i_held * PRESET_OHM;
                vtune_c = target + (vtune_c - target) * $exp(-dt / tau);
            end else begin
                vtune_c += 1e-9 * i_held * dt / cc;
            end
            if (vtune_c > rnm_param::VCP) vtune_c = rnm_param::VCP;
            if (vtune_c < 0.0)            vtune_c = 0.0;
            t_last = $realtime;
        end
    endtask

    always #(rnm_param::TICK_NS) advance();

    always @(i_cpc or preset) begin
        advance();
        i_held      = i_cpc;
        preset_held = preset;
    end

endmodule
