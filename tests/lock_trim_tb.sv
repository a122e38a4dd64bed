`timescale 1ns / 1ps

module lock_trim_tb;

    localparam real T_REF = 10.0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;

    int passed = 0;
    int failed = 0;

    always #(T_REF / 2) clk = ~clk;

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) passed++;
        else failed++;
        $display("%s  %s: %s", ok ? "PASS" : "FAIL", name, detail);
    endtask

    // FB SOURCE
    // fb starts 1.5 ns before a ref edge, so that at zero error no fb edge comes
    // near the edge that samples the count.
    real  fb_period = T_REF;
    logic fb = 1'b0;
    logic fb_run = 1'b0;

    initial begin
        forever begin
            wait (fb_run);
            while (fb_run) begin
                fb = 1'b1;
                #(fb_period / 2);
                fb = 1'b0;
                #(fb_period / 2);
            end
        end
    end

    // LOCK DETECT
    logic [11:0] fb_count;
    logic        run = 1'b0;
    logic        lock, lost;

    fb_counter #(.WIDTH(12)) counter (
        .fb       (fb),
        .fb_rst_n (rst_n),
        .clk      (clk),
        .rst_n    (rst_n),
        .count    (fb_count)
    );

    lock_detect detector (
        .clk      (clk),
        .rst_n    (rst_n),
        .run      (run),
        .fb_count (fb_count),
        .lock     (lock),
        .lost     (lost)
    );

    // Starts fb at the given period 1.5 ns before a ref edge, runs the detector,
    // and returns the ref cycles to lock and from lock to its loss (-1 for never).
    task automatic lock_run(input real period, input int limit,
                            output int to_lock, output int to_loss);
        run    = 1'b0;
        fb_run = 1'b0;
        repeat (4) @(posedge clk);
        #(T_REF - 1.5);
        fb_period = period;
        fb_run    = 1'b1;
        repeat (10) @(posedge clk);
        #1 run = 1'b1;
        to_lock = -1;
        to_loss = -1;
        for (int cycle = 1; cycle <= limit; cycle++) begin
            @(posedge clk);
            #1;
            if (to_lock < 0 && lock) to_lock = cycle;
            if (to_lock >= 0 && to_loss < 0 && !lock) begin
                to_loss = cycle - to_lock;
                break;
            end
        end
        run = 1'b0;
    endtask

    // OFFSET TRIM
    // Sensor stand-in: the static phase scales with the offset current,
    // I_os x (0.75 + code / 32), and trip is 1 when it is above the tap.
    real        phase_at_8;
    logic       en = 1'b0;
    logic       start = 1'b0;
    logic       abort = 1'b0;
    logic       trip;
    logic [3:0] code;
    logic [1:0] tap;
    logic       done, cal_fail;

    function automatic real static_phase(input logic [3:0] trim_code);
        return phase_at_8 * (0.75 + real'(trim_code) / 32.0);
    endfunction

    function automatic real tap_phase(input logic [1:0] sensor_tap);
        case (sensor_tap)
            2'b01:   return 48.0;
            2'b10:   return 60.0;
            default: return 54.0;
        endcase
    endfunction

    assign #0.7 trip = static_phase(code) > tap_phase(tap);

    offset_trim trimmer (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .start    (start),
        .abort    (abort),
        .trip     (trip),
        .code     (code),
        .tap      (tap),
        .done     (done),
        .cal_fail (cal_fail)
    );

    // Releases the pumps, starts the trim 100 cycles later and records the cycle
    // of every code or tap change until done, counting the first ref edge with en
    // high as cycle 1.
    int changes [$];
    string taps;

    task automatic trim_run(input real untrimmed, output int result, output bit flagged);
        logic [3:0] last_code;
        logic [1:0] last_tap;

        phase_at_8 = untrimmed;
        @(posedge clk);
        #1 en = 1'b0;
        abort = 1'b1;
        @(posedge clk);
        #1 abort = 1'b0;
        en = 1'b1;
        changes.delete();
        taps = "";
        last_code = code;
        last_tap  = tap;
        for (int cycle = 1; cycle < 20000; cycle++) begin
            @(posedge clk);
            #1;
            start = (cycle == 100);
            if (code !== last_code || tap !== last_tap) begin
                if (code !== last_code) changes.push_back(cycle);
                if (tap !== last_tap) taps = {taps, $sformatf("%b ", tap)};
                last_code = code;
                last_tap  = tap;
            end
            if (done) break;
        end
        result  = code;
        flagged = cal_fail;
        en = 1'b0;
    endtask

    // CASES
    int to_lock, to_loss, result;
    bit flagged;

    initial begin
        #1 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        rst_n = 1'b1;

        // Exact frequency: lock after four 128-cycle windows and no loss.
        lock_run(T_REF, 6000, to_lock, to_loss);
        report("lock at zero error", to_lock >= 512 && to_lock <= 514 && to_loss < 0,
               $sformatf("lock after %0d cycles (512 to 514), loss after %0d (none)",
                         to_lock, to_loss));

        // Steady 5 MHz at N = 24: fb drifts one edge in 480 cycles, so the loss
        // must come after more than one edge and by two edges.
        lock_run(T_REF * 2400.0 / 2395.0, 8000, to_lock, to_loss);
        report("5 MHz slow", to_lock > 0 && to_loss >= 480 && to_loss <= 965,
               $sformatf("lock after %0d, loss %0d cycles later (480 to 965)", to_lock, to_loss));

        lock_run(T_REF * 2400.0 / 2405.0, 8000, to_lock, to_loss);
        report("5 MHz fast", to_lock > 0 && to_loss >= 480 && to_loss <= 965,
               $sformatf("lock after %0d, loss %0d cycles later (480 to 965)", to_lock, to_loss));

        // 40 MHz is two counts a window and must never lock.
        lock_run(T_REF * 2400.0 / 2360.0, 3000, to_lock, to_loss);
        report("40 MHz slow", to_lock < 0, $sformatf("lock after %0d cycles (never)", to_lock));

        fb_run = 1'b0;

        // Trim: a higher code raises the phase, and the search ends on the highest
        // code at or below 54 deg.
        trim_run(50.0, result, flagged);
        report("trim 50 deg", result == 10 && !flagged,
               $sformatf("code %0d (10), cal_fail %0d (0)", result, flagged));
        report("trim timing", changes.size() >= 4 && changes[0] >= 4001 && changes[0] <= 4004
               && changes[1] - changes[0] == 500 && changes[2] - changes[1] == 500,
               $sformatf("first code changes at %0d, %0d, %0d cycles from en (4001 to 4004, then 500 apart)",
                         changes[0], changes[1], changes[2]));
        report("trim taps", taps == "01 10 00 ",
               $sformatf("tap sequence %s(01 10 00)", taps));

        trim_run(42.0, result, flagged);
        report("trim 42 deg", result == 15 && !flagged,
               $sformatf("code %0d (15), cal_fail %0d (0)", result, flagged));

        trim_run(36.0, result, flagged);
        report("trim 36 deg", result == 15 && flagged,
               $sformatf("code %0d (15), cal_fail %0d (1)", result, flagged));

        trim_run(72.0, result, flagged);
        report("trim 72 deg", result == 0 && !flagged,
               $sformatf("code %0d (0), cal_fail %0d (0)", result, flagged));

        trim_run(85.0, result, flagged);
        report("trim 85 deg", result == 0 && flagged,
               $sformatf("code %0d (0), cal_fail %0d (1)", result, flagged));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0) $fatal(1, "%0d checks failed", failed);
        $finish;
    end

endmodule
