`timescale 1ps / 1fs

module settle_divider #(
    parameter logic [4:0]  NINT   = 5'd23,
    parameter logic [19:0] FRAC   = 20'h66666,
    parameter logic        DITHER = 1'b0,
    parameter int          HIGH   = 8         // VCO cycles that fb stays high
) (
    input  logic       vco,
    output logic [4:0] word                   // {fb, p[3:0]}
);

    logic [4:0]  nint   = NINT;
    logic [19:0] frac   = FRAC;
    logic        dither = DITHER;
    logic        rst_n  = 1'b1;
    logic        fb     = 1'b0;
    logic [4:0]  count  = 5'd1;
    logic [3:0]  p;

    integer trace = 0;
    string  trace_name;

    // WORD AND RESET
    // Plusargs given in sim_args override the parameters at run time. The modulator
    // is reset by a falling edge one tick after start, so the X to 0 step of an
    // initial value is not relied on, and released on a falling VCO edge.
    initial begin
        void'($value$plusargs("nint:%d", nint));
        void'($value$plusargs("frac:%h", frac));
        void'($value$plusargs("dither:%d", dither));
        if ($value$plusargs("trace:%s", trace_name)) trace = $fopen(trace_name, "w");

        #1 rst_n = 1'b0;
        @(negedge vco) rst_n = 1'b1;
    end

    mash111 modulator (
        .fb     (fb),
        .rst_n  (rst_n),
        .nint   (nint),
        .frac   (frac),
        .dither (dither),
        .p      (p)
    );

    // DIVIDER
    // The ratio is compared at the end of the cycle, so the cycle that starts at an fb
    // edge takes the p that the modulator loads on that edge, as the real chain does.
    always @(posedge vco) begin
        if (count >= {1'b1, p}) begin
            count <= 5'd1;
            fb    <= 1'b1;
        end else begin
            count <= count + 5'd1;
            if (count == HIGH[4:0]) fb <= 1'b0;
        end
    end

    assign word = {fb, p};

    // TRACE
    // One line an fb edge: its time in seconds and the p loaded on it, written a VCO
    // cycle later when p has settled.
    realtime fb_time;

    always @(posedge fb) fb_time = $realtime;

    always @(posedge vco)
        if (trace != 0 && fb && count == 5'd1) $fdisplay(trace, "%.15e %0d", fb_time * 1e-12, p);

    final if (trace != 0) $fclose(trace);

endmodule
