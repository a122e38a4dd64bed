// Analog loop around the control logic: PFD, both pumps and filters, sensor, VCO and divider.
`timescale 1ns / 1fs

module rnm_loop (
    input  logic       ref_clk,
    input  logic       en,
    input  logic       preset,
    input  logic [3:0] band,
    input  logic [3:0] trim,
    input  logic [1:0] tap,
    input  logic [3:0] p,
    output logic       fb,
    output logic       trip,
    output logic       up,
    output logic       dn,
    output real        v_cp,
    output real        vtune_f,
    output real        vtune_c,
    output real        f_hz,
    output real        phase,
    output real        sensed_deg
);

    real i_fine;
    real i_coarse;

    rnm_pfd pfd (
        .ref_clk (ref_clk),
        .fb      (fb),
        .en      (en),
        .up      (up),
        .dn      (dn)
    );

    rnm_pump #(.PATH("fine")) cp_fine (
        .up    (up),
        .dn    (dn),
        .en    (en),
        .trim  (trim),
        .i_out (i_fine)
    );

    rnm_pump #(.PATH("coarse")) cp_coarse (
        .up    (up),
        .dn    (dn),
        .en    (en),
        .trim  (trim),
        .i_out (i_coarse)
    );

    rnm_filter_fine filter_fine (
        .i_cp    (i_fine),
        .v_cp    (v_cp),
        .vtune_f (vtune_f)
    );

    rnm_filter_coarse filter_coarse (
        .i_cpc   (i_coarse),
        .preset  (preset),
        .vtune_c (vtune_c)
    );

    rnm_sensor sensor (
        .ref_clk   (ref_clk),
        .up        (up),
        .dn        (dn),
        .tap       (tap),
        .trip      (trip),
        .phase_deg (sensed_deg)
    );

    rnm_vco vco (
        .band    (band),
        .vtune_f (vtune_f),
        .vtune_c (vtune_c),
        .f_hz    (f_hz)
    );

    rnm_divider divider (
        .f_hz  (f_hz),
        .p     (p),
        .fb    (fb),
        .phase (phase)
    );

endmodule
