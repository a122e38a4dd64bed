// Modulator top for the all-transistor loop runs, clocked by the transistor divider's fb.
`timescale 1ps / 1fs

module mash_run #(
    parameter logic [4:0]  NINT = 5'd23,
    parameter logic [19:0] FRAC = 20'h66666
) (
    input  logic       fb,
    output logic [3:0] word                   // p[3:0]
);

    logic [4:0]  nint  = NINT;
    logic [19:0] frac  = FRAC;
    logic        dither = 1'b1;
    logic        rst_n = 1'b1;
    logic        early = 1'b0;
    logic        running = 1'b0;
    integer      advance = 0;
    integer      trace = 0;
    string       trace_name;

    // STATE CARRIED OVER
    // The settling run's modulator saw +advance fb edges since reset. They are replayed here
    // in the first picoseconds, before the first transistor fb edge, so the ratio sequence
    // goes on where the settling run left it.
    initial begin
        void'($value$plusargs("nint:%d", nint));
        void'($value$plusargs("frac:%h", frac));
        void'($value$plusargs("dither:%d", dither));
        void'($value$plusargs("advance:%d", advance));
        if ($value$plusargs("trace:%s", trace_name)) trace = $fopen(trace_name, "w");

        #0.001 rst_n = 1'b0;
        #0.001 rst_n = 1'b1;
        repeat (advance) begin
            #0.001 early = 1'b1;
            #0.001 early = 1'b0;
        end
        #0.001 running = 1'b1;
    end

    // EDGE FILTER
    // ngspice replays a bridge event when it backs up over a rejected time step, and the Icarus
    // shim cannot take the first one back, so one fb edge can arrive twice. An edge within
    // REPEAT_PS of the last accepted one is dropped. Real fb edges are at least 8 ns apart.
    localparam realtime REPEAT_PS = 2000.0;
    logic    clean = 1'b0;
    realtime accepted = -1.0e9;

    always @(posedge fb)
        if (running && $realtime - accepted > REPEAT_PS) begin
            accepted = $realtime;
            clean = 1'b1;
            #100 clean = 1'b0;
        end

    mash111 modulator (
        .fb     (running ? clean : early),
        .rst_n  (rst_n),
        .nint   (nint),
        .frac   (frac),
        .dither (dither),
        .p      (word)
    );

    // TRACE
    // One line an accepted fb edge: its time in seconds and the p loaded on it.
    always @(negedge clean)
        if (trace != 0) $fdisplay(trace, "%.15e %0d", accepted * 1e-12, word);

    final if (trace != 0) $fclose(trace);

endmodule
