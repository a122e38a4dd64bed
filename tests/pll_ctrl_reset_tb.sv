`timescale 1ns / 1ps

module pll_ctrl_reset_tb;

    logic        ref_clock = 1'b0;
    logic        fb = 1'b0;
    logic        rst_n = 1'b1;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [4:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic        trip = 1'b0;

    logic [31:0] prdata;
    logic        en, preset;
    logic [3:0]  band, trim, p;
    logic [1:0]  tap;
    logic        lock, cal_fail, search_fail;

    int unknowns = 0;

    always #5.0 ref_clock = ~ref_clock;
    always #4.85 fb = ~fb;                // asynchronous to ref, as the divider is

    pll_ctrl dut (
        .\ref        (ref_clock),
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

    // Counts the bits of every output that are x or z.
    task automatic count_unknowns();
        logic [52:0] outputs;
        outputs = {prdata, en, preset, band, trim, tap, p, lock, cal_fail, search_fail};
        for (int i = 0; i < $bits(outputs); i++)
            if ($isunknown(outputs[i])) unknowns++;
    endtask

    initial begin
        // IN RESET
        #1 rst_n = 1'b0;
        repeat (3) @(posedge ref_clock);
        #1 count_unknowns();

        // AFTER RELEASE
        rst_n = 1'b1;
        repeat (8) @(posedge ref_clock);
        #1 count_unknowns();

        // REGISTER READS
        psel = 1'b1;
        for (int address = 0; address <= 16; address += 4) begin
            paddr = 5'(address);
            #1 count_unknowns();
        end
        psel = 1'b0;

        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
