`timescale 1ns / 1ps

module mash111_tb;

    localparam int     CYCLES  = 1 << 20;
    localparam longint MODULUS = 1 << 20;
    localparam int     INTEGER_LEAD = 1 << 16;
    localparam int     INTEGER_HOLD = 1 << 16;

    logic        fb;
    logic        rst_n;
    logic [4:0]  nint   = 5'd23;
    logic [19:0] frac   = '0;
    logic        dither = 1'b0;
    logic [3:0]  p;

    int passed = 0;
    int failed = 0;

    byte undithered_y [CYCLES];            // last run without dither, for comparison

    mash111 dut (
        .fb     (fb),
        .rst_n  (rst_n),
        .nint   (nint),
        .frac   (frac),
        .dither (dither),
        .p      (p)
    );

    initial fb = 1'b0;

    always #5 fb = ~fb;

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) passed++;
        else failed++;
        $display("%s  %s: %s", ok ? "PASS" : "FAIL", name, detail);
    endtask

    // RESET
    // Reset is asserted and released on the falling edge of fb, half a period from
    // the edge that clocks the modulator.
    task automatic restart(input logic [4:0] integer_part, input logic [19:0] fraction,
                           input logic dithered);
        @(negedge fb);
        rst_n  = 1'b0;
        nint   = integer_part;
        frac   = fraction;
        dither = dithered;
        @(negedge fb);
        rst_n = 1'b1;
    endtask

    // ONE WORD
    // From a zero state, the sum of y over 2^20 outputs differs from frac by
    // -(2 frac + e3[N-1] - 2 e3[N-2] + e3[N-3]) / 2^20, where e3 is acc3 after each
    // cycle. That is -3..+1 for any frac, and one more on top with dither, whose mean
    // is half an LSB. Without dither the triple running sum of 2^20 y[k] - frac[k-2]
    // equals -acc3 and must stay in -(2^20 - 1)..0 on every cycle. That catches a
    // wrong sign or a misaligned carry, which the sum alone would not. A dithered run
    // follows the same word without dither and must differ from it on at least a
    // quarter of the cycles.
    task automatic run_word(input string label, input logic [4:0] integer_part,
                            input logic [19:0] fraction, input logic dithered);
        longint sum = 0;
        longint integral1 = 0, integral2 = 0, integral3 = 0;
        int     y, y_min = 99, y_max = -99;
        int     changed = 0, shaping_errors = 0, first_bad = -1;
        logic [3:0] first_p;
        longint upper;

        restart(integer_part, fraction, dithered);

        for (int k = 0; k < CYCLES; k++) begin
            @(negedge fb);
            if (k == 0) first_p = p;
            y = int'(p) + 16 - int'(integer_part);
            sum += longint'(y);
            if (y < y_min) y_min = y;
            if (y > y_max) y_max = y;

            if (dithered) changed += (y != int'(undithered_y[k]));
            else undithered_y[k] = byte'(y);

            integral1 += MODULUS * y - ((k >= 2) ? longint'(fraction) : 0);
            integral2 += integral1;
            integral3 += integral2;
            if (!dithered && (integral3 > 0 || integral3 < -(MODULUS - 1))) begin
                if (first_bad < 0) first_bad = k;
                shaping_errors++;
            end
        end

        report({label, " known after reset"}, !$isunknown(first_p),
               $sformatf("first p = %b", first_p));

        report({label, " range"}, y_min >= -3 && y_max <= 4,
               $sformatf("y from %0d to %0d, ratio %0d to %0d", y_min, y_max,
                         int'(integer_part) + y_min, int'(integer_part) + y_max));

        upper = longint'(fraction) + (dithered ? 2 : 1);
        report({label, " sum"}, sum >= longint'(fraction) - 3 && sum <= upper,
               $sformatf("sum of y %0d over %0d cycles, allowed %0d to %0d", sum, CYCLES,
                         longint'(fraction) - 3, upper));

        if (!dithered)
            report({label, " shaping"}, shaping_errors == 0,
                   $sformatf("%0d cycles outside the bound, first at %0d", shaping_errors,
                             first_bad));
        else
            report({label, " differs"}, changed > CYCLES / 4,
                   $sformatf("%0d of %0d outputs differ from the run without dither",
                             changed, CYCLES));
    endtask

    // INTEGER MODE
    // After 2^16 dithered cycles at 23.4 the inputs switch to 24.0 with dither off, either
    // by the word (dither already off) or by dither (word already 24.0). p must read 8 from
    // the first edge that sees both. A fractional word that follows must repeat its
    // sequence from reset, which the last run_word left in undithered_y.
    task automatic integer_switch(input string label, input bit dither_last,
                                  input logic [19:0] next_fraction);
        int moved = 0, first_moved = -1, differs = 0, first_differs = -1;
        int y;

        restart(5'd23, 20'h66666, 1'b1);
        repeat (INTEGER_LEAD) @(negedge fb);

        if (dither_last) begin
            nint = 5'd24;
            frac = 20'h00000;
        end else begin
            dither = 1'b0;
        end
        repeat (1000) @(negedge fb);
        if (dither_last) dither = 1'b0;
        else begin
            nint = 5'd24;
            frac = 20'h00000;
        end

        for (int k = 0; k < INTEGER_HOLD; k++) begin
            @(negedge fb);
            if (p !== 4'd8) begin
                if (first_moved < 0) first_moved = k;
                moved++;
            end
        end
        report({label, " holds"}, moved == 0,
               $sformatf("%0d of %0d outputs other than ratio 24, first at %0d", moved,
                         INTEGER_HOLD, first_moved));

        frac = next_fraction;
        for (int k = 0; k < INTEGER_HOLD; k++) begin
            @(negedge fb);
            y = int'(p) + 16 - 24;
            if (y != int'(undithered_y[k])) begin
                if (first_differs < 0) first_differs = k;
                differs++;
            end
        end
        report({label, " leaves"}, differs == 0,
               $sformatf("%0d of %0d outputs differ from the sequence from reset, first at %0d",
                         differs, INTEGER_HOLD, first_differs));
    endtask

    initial begin
        // POWER-UP AND ASYNCHRONOUS RESET
        rst_n = 1'b1;
        repeat (2) @(posedge fb);
        #2 rst_n = 1'b0;
        #1 report("reset asserted", !$isunknown(p), $sformatf("p = %b one ns after rst_n falls", p));
        @(negedge fb);
        rst_n = 1'b1;
        @(negedge fb);
        report("one cycle after reset", !$isunknown(p) && p == 4'd7,
               $sformatf("p = %b, expected 0111 for nint 23 and frac 0 after reset", p));

        // WORDS
        run_word("23 + 0",                  5'd23, 20'h00000, 1'b0);
        run_word("23 + 0 with dither",      5'd23, 20'h00000, 1'b1);
        run_word("23 + 0x66666",            5'd23, 20'h66666, 1'b0);
        run_word("23 + 0x66666 with dither", 5'd23, 20'h66666, 1'b1);
        run_word("23 + 0xfffff",            5'd23, 20'hFFFFF, 1'b0);
        run_word("24 + 0x8f5c3",            5'd24, 20'h8F5C3, 1'b0);

        // INTEGER MODE
        integer_switch("24 + 0 by the word",   1'b0, 20'h8F5C3);
        integer_switch("24 + 0 by dither off", 1'b1, 20'h8F5C3);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0) $fatal(1, "%0d checks failed", failed);
        $finish;
    end

endmodule
