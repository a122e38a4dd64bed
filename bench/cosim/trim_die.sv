`timescale 1ns / 1ps

module trim_die;

    localparam int unsigned TIMEOUT_CYCLES = 20000;

    // MEASURED FIGURES
    // The static phase is a line through the coarse pump's zero-current phase at two codes.
    real code_a, code_b, phase_a, phase_b;
    real trip_low, trip_search, trip_high;

    // LOGIC
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       start = 1'b0;
    logic       trip = 1'b0;
    logic [3:0] code;
    logic [1:0] tap;
    logic       done;
    logic       cal_fail;

    offset_trim trimmer (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .start    (start),
        .abort    (1'b0),
        .trip     (trip),
        .code     (code),
        .tap      (tap),
        .done     (done),
        .cal_fail (cal_fail)
    );

    always #5 clk = ~clk;    // 100 MHz reference

    // BEHAVIOURAL DIE
    function automatic real phase_at(input logic [3:0] value);
        return phase_a + (phase_b - phase_a) * (real'(value) - code_a) / (code_b - code_a);
    endfunction

    function automatic real trip_at(input logic [1:0] select);
        case (select)
            2'b01:   return trip_low;
            2'b10:   return trip_high;
            default: return trip_search;
        endcase
    endfunction

    // The sensor's latch decides on the ref edge and trip reaches the logic 0.4 to 0.9 ns later.
    always @(posedge clk)
        trip <= #0.6 (phase_at(code) > trip_at(tap));

    always @(code or tap)
        if (rst_n)
            $display("step at %.0f ns: code %0d, tap %0d, die %.3f deg, tap trip %.3f deg",
                     $realtime, code, tap, phase_at(code), trip_at(tap));

    // RUN
    function automatic void need(input string name, input bit found);
        if (!found)
            $fatal(1, "plusarg +%s= is missing", name);
    endfunction

    int unsigned cycles;

    initial begin
        need("code_a", $value$plusargs("code_a=%f", code_a));
        need("code_b", $value$plusargs("code_b=%f", code_b));
        need("phase_a", $value$plusargs("phase_a=%f", phase_a));
        need("phase_b", $value$plusargs("phase_b=%f", phase_b));
        need("trip_low", $value$plusargs("trip_low=%f", trip_low));
        need("trip_search", $value$plusargs("trip_search=%f", trip_search));
        need("trip_high", $value$plusargs("trip_high=%f", trip_high));
        if (code_a == code_b)
            $fatal(1, "both measured codes are %0.1f", code_a);

        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        en = 1'b1;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;

        cycles = 0;
        while (!done && cycles < TIMEOUT_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        if (!done)
            $fatal(1, "no done within %0d cycles", TIMEOUT_CYCLES);

        #1;
        $display("trim_code = %0d", code);
        $display("cal_fail = %0d", cal_fail);
        $display("cycles = %0d", cycles);
        $finish;
    end

endmodule


// CLOSED RUN
// offset_trim clocked by the reference in d_cosim, with fb placed ahead of each reference edge
// by the die's static phase at the code in use. The transistor sensor takes every decision.
`timescale 1ps / 1fs

module trim_closed #(
    parameter int unsigned SETTLE_CYCLES = 50,
    parameter int unsigned STEP_CYCLES   = 300
) (
    input  logic       trip,
    output logic [7:0] word                   // {ref, fb, code[3:0], tap[1:0]}
);

    localparam real PERIOD = 10000.0;         // ps
    localparam real FIRST  = 2000.0;          // first reference edge

    real code_a = 0.0, code_b = 15.0, phase_a = 40.5, phase_b = 65.8;
    integer result = 0;
    string  result_name;

    logic       clk = 1'b0;
    logic       fb = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       start = 1'b0;
    logic [3:0] code;
    logic [1:0] tap;
    logic       done;
    logic       cal_fail;

    offset_trim #(
        .SETTLE_CYCLES (SETTLE_CYCLES),
        .STEP_CYCLES   (STEP_CYCLES)
    ) trimmer (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .start    (start),
        .abort    (1'b0),
        .trip     (trip),
        .code     (code),
        .tap      (tap),
        .done     (done),
        .cal_fail (cal_fail)
    );

    assign word = {clk, fb, code, tap};

    function automatic real lead_ps(input logic [3:0] value);
        return (phase_a + (phase_b - phase_a) * (real'(value) - code_a) / (code_b - code_a)) / 360.0 * PERIOD;
    endfunction

    // SETTINGS
    // ngspice passes sim_args through its parameter parser, so the plusargs use ':' and not '='.
    initial begin
        void'($value$plusargs("code_a:%f", code_a));
        void'($value$plusargs("code_b:%f", code_b));
        void'($value$plusargs("phase_a:%f", phase_a));
        void'($value$plusargs("phase_b:%f", phase_b));
        if ($value$plusargs("result:%s", result_name)) result = $fopen(result_name, "w");
    end

    // CLOCKS
    initial begin
        fb <= #(FIRST - lead_ps(4'd8)) 1'b1;
        fb <= #(FIRST - lead_ps(4'd8) + PERIOD / 2) 1'b0;
        #(FIRST);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // Each fb edge takes the code in use one period before it.
    always @(posedge clk) begin
        fb <= #(PERIOD - lead_ps(code)) 1'b1;
        fb <= #(PERIOD - lead_ps(code) + PERIOD / 2) 1'b0;
    end

    // SEQUENCE
    int unsigned cycle = 0;

    always @(posedge clk) begin
        cycle <= cycle + 1;
        if (cycle == 2) rst_n <= 1'b1;
        if (cycle == 3) en <= 1'b1;
        start <= (cycle == 4);
    end

    always @(code or tap)
        if (rst_n && result)
            $fdisplay(result, "step at cycle %0d: code %0d, tap %0d, die %.3f deg",
                      cycle, code, tap, lead_ps(code) / PERIOD * 360.0);

    always @(posedge clk)
        if (done && result) begin
            $fdisplay(result, "trim_code = %0d", code);
            $fdisplay(result, "cal_fail = %0d", cal_fail);
            $fdisplay(result, "cycles = %0d", cycle);
            $fflush(result);
        end

endmodule
