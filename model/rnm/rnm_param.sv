// Run-time parameters of the real-number model, read from plusargs.
`timescale 1ns / 1fs

package rnm_param;

    localparam real VCP     = 1.5;     // regulated pump rail (V)
    localparam real TICK_NS = 1.0;     // largest step between filter updates

    // A missing plusarg stops the run, so a model never runs on a default that the bench did not pass.
    function automatic real get(input string key);
        real value;
        if (!$value$plusargs({key, "=%f"}, value))
            $fatal(1, "rnm: missing +%s", key);
        return value;
    endfunction

endpackage
