// Charge pump with a trimmed offset current, fine or coarse by its plusarg prefix.
`timescale 1ns / 1fs

module rnm_pump #(
    parameter string PATH = "fine"
) (
    input  logic       up,
    input  logic       dn,
    input  logic       en,
    input  logic [3:0] trim,
    output real        i_out     // into the filter node (A)
);

    real i_cp;
    real i_os;
    real shift_deg;

    initial begin
        i_cp      = rnm_param::get({"i_cp_", PATH, "_a"});
        i_os      = rnm_param::get({"i_os_", PATH, "_a"});
        shift_deg = rnm_param::get("static_phase_offset_deg");
        drive();
    end

    // A die's static-phase shift enters as extra offset current, so it moves the phase equally at
    // every code and goes off with the offsets.
    function automatic void drive();
        i_out = (up ? i_cp : 0.0) - (dn ? i_cp : 0.0);
        if (en)
            i_out += i_os * (0.75 + trim / 32.0) + i_cp * shift_deg / 360.0;
    endfunction

    always @(up or dn or en or trim) drive();

endmodule
