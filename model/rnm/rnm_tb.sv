// Harness that runs pll_ctrl around the real-number loop from a command script and logs the run.
`timescale 1ns / 1fs

module rnm_tb;

    localparam real PERIOD_NS = 10.0;
    localparam real SAMPLE_NS = 200.0;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic        psel    = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite  = 1'b0;
    logic [4:0]  paddr   = '0;
    logic [31:0] pwdata  = '0;
    logic [31:0] prdata;

    logic       fb, trip, up, dn;
    logic       en, preset, lock, cal_fail, search_fail;
    logic [3:0] band, trim, p;
    logic [1:0] tap;
    real        v_cp, vtune_f, vtune_c, f_hz, phase, sensed_deg;

    always #(PERIOD_NS / 2.0) ref_clk = ~ref_clk;

    // Reset falls 1 ps in, because a flop with an asynchronous reset needs the edge.
    initial begin
        rst_n = 1'b1;
        #0.001 rst_n = 1'b0;
    end

    pll_ctrl ctrl (
        .\ref        (ref_clk),
        .fb          (fb),
        .rst_n       (rst_n),
        .psel        (psel),
        .penable     (penable),
        .pwrite      (pwrite),
        .paddr       (paddr),
        .pwdata      (pwdata),
        .prdata      (prdata),
        .trip        (trip),
        .en          (en),
        .preset      (preset),
        .band        (band),
        .trim        (trim),
        .tap         (tap),
        .p           (p),
        .lock        (lock),
        .cal_fail    (cal_fail),
        .search_fail (search_fail)
    );

    rnm_loop loop (
        .ref_clk    (ref_clk),
        .en         (en),
        .preset     (preset),
        .band       (band),
        .trim       (trim),
        .tap        (tap),
        .p          (p),
        .fb         (fb),
        .trip       (trip),
        .up         (up),
        .dn         (dn),
        .v_cp       (v_cp),
        .vtune_f    (vtune_f),
        .vtune_c    (vtune_c),
        .f_hz       (f_hz),
        .phase      (phase),
        .sensed_deg (sensed_deg)
    );

    // LOG
    integer log_file = 0;
    logic   trace_ref = 1'b0;
    logic   trace_fb  = 1'b0;

    function automatic real now_us();
        return $realtime / 1000.0;
    endfunction

    always @(lock or cal_fail or search_fail or en or preset or band or trim or tap or rst_n)
        if (log_file != 0)
            $fdisplay(log_file, "E %.6f %b %b %b %b %b %0d %0d %0d %b", now_us(), lock, cal_fail,
                      search_fail, en, preset, band, trim, tap, rst_n);

    always #(SAMPLE_NS)
        if (log_file != 0)
            $fdisplay(log_file, "S %.6f %.9f %.1f %.6f %.6f %.6f %.3f", now_us(),
                      loop.divider.phase_at($realtime), f_hz, vtune_f, vtune_c, v_cp, sensed_deg);

    always @(posedge ref_clk)
        if (trace_ref && log_file != 0)
            $fdisplay(log_file, "P %.6f %.9f", now_us(), loop.divider.phase_at($realtime));

    // p is logged when the divider reads it, beside the modulator's inputs after the same edge.
    always @(posedge fb)
        if (trace_fb && log_file != 0) begin
            real edge_us;
            edge_us = now_us();
            #(loop.divider.LOAD_NS);
            $fdisplay(log_file, "F %.6f %0d %0d %05h %b", edge_us, p, ctrl.modulator.nint,
                      ctrl.modulator.frac, ctrl.modulator.dither);
        end

    // REGISTER BUS
    task automatic bus_write(input logic [4:0] address, input logic [31:0] data);
        @(negedge ref_clk);
        psel   = 1'b1;
        pwrite = 1'b1;
        paddr  = address;
        pwdata = data;
        @(negedge ref_clk);
        penable = 1'b1;
        $fdisplay(log_file, "W %.6f %02h %08h", now_us(), address, data);
        @(negedge ref_clk);
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    task automatic bus_read(input logic [4:0] address);
        logic [31:0] data;
        @(negedge ref_clk);
        psel   = 1'b1;
        pwrite = 1'b0;
        paddr  = address;
        @(negedge ref_clk);
        penable = 1'b1;
        @(posedge ref_clk);
        data = prdata;
        @(negedge ref_clk);
        psel    = 1'b0;
        penable = 1'b0;
        $fdisplay(log_file, "R %.6f %02h %08h", now_us(), address, data);
    endtask

    // SCRIPT
    // One command a line: wait US, write ADDR DATA, read ADDR, reset LEVEL, trace LEVEL,
    // ratio LEVEL, stop.
    // Addresses and data are hexadecimal, and reset 1 holds the logic in reset.
    initial begin
        string script_name, log_name, command;
        integer script, fields;
        real    delay_us;
        logic [31:0] address, data;

        if (!$value$plusargs("script=%s", script_name)) $fatal(1, "rnm: missing +script");
        if (!$value$plusargs("log=%s", log_name))       $fatal(1, "rnm: missing +log");
        script = $fopen(script_name, "r");
        if (script == 0) $fatal(1, "rnm: cannot open %s", script_name);
        log_file = $fopen(log_name, "w");
        if (log_file == 0) $fatal(1, "rnm: cannot write %s", log_name);

        while (!$feof(script)) begin
            fields = $fscanf(script, "%s", command);
            if (fields != 1) break;
            // Icarus cannot case on a string, hence the if chain.
            if (command == "wait") begin
                if ($fscanf(script, "%f", delay_us) != 1) $fatal(1, "rnm: wait without a time");
                #(delay_us * 1000.0);
            end else if (command == "write") begin
                if ($fscanf(script, "%h %h", address, data) != 2) $fatal(1, "rnm: write needs an address and data");
                bus_write(address[4:0], data);
            end else if (command == "read") begin
                if ($fscanf(script, "%h", address) != 1) $fatal(1, "rnm: read without an address");
                bus_read(address[4:0]);
            end else if (command == "reset") begin
                if ($fscanf(script, "%h", data) != 1) $fatal(1, "rnm: reset without a level");
                @(negedge ref_clk);
                rst_n = ~data[0];
            end else if (command == "trace") begin
                if ($fscanf(script, "%h", data) != 1) $fatal(1, "rnm: trace without a level");
                trace_ref = data[0];
            end else if (command == "ratio") begin
                if ($fscanf(script, "%h", data) != 1) $fatal(1, "rnm: ratio without a level");
                trace_fb = data[0];
            end else if (command == "stop") begin
                $fdisplay(log_file, "END %.6f", now_us());
                $fclose(log_file);
                $finish;
            end else begin
                $fatal(1, "rnm: unknown command %s", command);
            end
        end
        $fatal(1, "rnm: script ended without stop");
    end

endmodule
