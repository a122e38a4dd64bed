// Banded VCO: frequency from the band table and both tuning voltages.
`timescale 1ns / 1fs

module rnm_vco #(
    parameter real COARSE_LOW  = 0.3,    // usable coarse range, the varactor is flat outside it
    parameter real COARSE_HIGH = 1.2
) (
    input  logic [3:0] band,             // higher code, lower frequency
    input  real        vtune_f,
    input  real        vtune_c,
    output real        f_hz
);

    real band_hz [16];
    real k_vf, k_vc, preset_v;

    initial begin
        for (int code = 0; code < 16; code++)
            band_hz[code] = rnm_param::get($sformatf("band_hz_%0d", code));
        k_vf     = rnm_param::get("k_vf_hz_per_v");
        k_vc     = rnm_param::get("k_vc_hz_per_v");
        preset_v = rnm_param::get("preset_v");
        tune();
    end

    function automatic void tune();
        real coarse;
        if ($isunknown(band)) begin
            if ($realtime > 1.0)
                $fatal(1, "rnm: band is unknown at %.3f ns", $realtime);
            return;
        end
        coarse = vtune_c < COARSE_LOW ? COARSE_LOW : vtune_c > COARSE_HIGH ? COARSE_HIGH : vtune_c;
        f_hz = band_hz[band] + k_vf * (vtune_f - rnm_param::VCP / 2.0) + k_vc * (coarse - preset_v);
    endfunction

    always @(band or vtune_f or vtune_c) tune();

endmodule
