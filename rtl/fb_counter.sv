// Counts fb rising edges and carries the count into the ref domain in Gray code.
`timescale 1ns / 1ps

module fb_counter #(
    parameter int unsigned WIDTH = 12
) (
    input  logic             fb,
    input  logic             fb_rst_n,
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count      // ref domain, three ref cycles behind fb
);

    // FB DOMAIN
    logic [WIDTH-1:0] binary, binary_next, gray;

    assign binary_next = binary + 1'b1;

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

    // REF DOMAIN
    // Only one bit of gray changes on each fb edge, so a sample taken during the
    // change reads either the old or the new count.
    logic [WIDTH-1:0] gray_meta, gray_sync, decoded;

    for (genvar i = 0; i < WIDTH; i++) begin : decode
        assign decoded[i] = ^gray_sync[WIDTH-1:i];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            count     <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
            count     <= decoded;
        end
    end

endmodule
