`timescale 1ns / 1ps

module mash111_trace_tb;

    logic        fb = 1'b0;
    logic        rst_n = 1'b0;
    logic [4:0]  nint = 5'd23;
    logic [19:0] frac = 20'h66666;
    logic        dither = 1'b0;
    logic [3:0]  p;
    integer      cycles = 4096;

    mash111 dut (
        .fb     (fb),
        .rst_n  (rst_n),
        .nint   (nint),
        .frac   (frac),
        .dither (dither),
        .p      (p)
    );

    always #5 fb = ~fb;

    // One line an fb edge: the p loaded on it, read at the next falling edge.
    initial begin
        void'($value$plusargs("nint:%d", nint));
        void'($value$plusargs("frac:%h", frac));
        void'($value$plusargs("dither:%d", dither));
        void'($value$plusargs("cycles:%d", cycles));
        #12 rst_n = 1'b1;
        repeat (cycles) begin
            @(negedge fb);
            $display("%0d", p);
        end
        $finish;
    end

endmodule
