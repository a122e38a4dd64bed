// Phase-frequency detector: two flops cleared together after a short reset pulse.
`timescale 1ns / 1fs

module rnm_pfd #(
    parameter real RESET_NS = 0.4       // transistor PFD gives 0.30 to 0.54 ns over the corners
) (
    input  logic ref_clk,
    input  logic fb,
    input  logic en,
    output logic up,
    output logic dn
);

    logic both;
    logic clear;

    // en low holds both flops in reset
    assign #(RESET_NS) both = up & dn;
    assign clear = both | ~en;

    always @(posedge ref_clk or posedge clear)
        if (clear) up <= 1'b0;
        else       up <= 1'b1;

    always @(posedge fb or posedge clear)
        if (clear) dn <= 1'b0;
        else       dn <= 1'b1;

    initial begin
        up = 1'b0;
        dn = 1'b0;
    end

endmodule
