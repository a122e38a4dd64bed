// Third-order MASH 1-1-1 modulator that sets the divide ratio, clocked by fb.
`timescale 1ns / 1ps

module mash111 (
    input  logic        fb,
    input  logic        rst_n,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [4:0]  nint,     // integer part, 19 to 27 keeps 16 + p in the chain
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic [19:0] frac,
    input  logic        dither,
    output logic [3:0]  p         // ratio is 16 + p
);

    // ACCUMULATORS
    // Each stage adds the registered residue of the stage before it, so only one
    // 20-bit adder lies between flops. The carries of stages 1 and 2 are delayed
    // to line up with stage 3, which keeps the transfer z^-2 X - (1 - z^-1)^3 E3.
    logic [19:0] acc1, acc2, acc3;
    logic [20:0] sum1, sum2, sum3;
    logic        dither_bit;
    logic [14:0] lfsr;                    // x^15 + x^14 + 1, maximal length

    localparam logic [14:0] LFSR_SEED = 15'h4A6D;

    assign dither_bit = dither & lfsr[0];
    assign sum1 = {1'b0, acc1} + {1'b0, frac} + {20'd0, dither_bit};
    assign sum2 = {1'b0, acc2} + {1'b0, acc1};
    assign sum3 = {1'b0, acc3} + {1'b0, acc2};

    // CARRY ALIGNMENT
    logic carry1_d1, carry1_d2;
    logic carry2_d1, carry2_d2;
    logic carry3_d1, carry3_d2;

    // INTEGER MODE
    // A zero fraction with dither off holds every accumulator and carry flop at zero, because
    // residue from an earlier word would keep stages 2 and 3 moving. The carries are masked
    // out of y too, so p reads nint from the first such edge, while the residue is still there.
    // The LFSR steps on regardless, so a run from reset keeps its sequence.
    logic integer_mode;

    assign integer_mode = (frac == 20'd0) && !dither;

    // NOISE SHAPING
    // y = c1'' + (c2' - c2'') + (c3 - 2 c3' + c3''), -3 to +4, exact in 4-bit two's complement
    logic       shaped1_d2, shaped2_d1, shaped2_d2, shaped3, shaped3_d1, shaped3_d2;
    logic [3:0] y;

    assign shaped1_d2 = carry1_d2 & !integer_mode;
    assign shaped2_d1 = carry2_d1 & !integer_mode;
    assign shaped2_d2 = carry2_d2 & !integer_mode;
    assign shaped3    = sum3[20]  & !integer_mode;
    assign shaped3_d1 = carry3_d1 & !integer_mode;
    assign shaped3_d2 = carry3_d2 & !integer_mode;

    assign y = {3'd0, shaped1_d2}
             + {3'd0, shaped2_d1} - {3'd0, shaped2_d2}
             + {3'd0, shaped3} - {2'd0, shaped3_d1, 1'b0} + {3'd0, shaped3_d2};

    // REGISTERS
    // nint[4] drops out of p because nint - 16 + y and nint + y agree modulo 16.
    // p resets to 7 (ratio 23) because an asynchronous reset cannot load nint - 16.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            acc1      <= '0;
            acc2      <= '0;
            acc3      <= '0;
            carry1_d1 <= 1'b0;
            carry1_d2 <= 1'b0;
            carry2_d1 <= 1'b0;
            carry2_d2 <= 1'b0;
            carry3_d1 <= 1'b0;
            carry3_d2 <= 1'b0;
            lfsr      <= LFSR_SEED;
            p         <= 4'd7;
        end else begin
            lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
            p    <= nint[3:0] + y;
            if (integer_mode) begin
                acc1      <= '0;
                acc2      <= '0;
                acc3      <= '0;
                carry1_d1 <= 1'b0;
                carry1_d2 <= 1'b0;
                carry2_d1 <= 1'b0;
                carry2_d2 <= 1'b0;
                carry3_d1 <= 1'b0;
                carry3_d2 <= 1'b0;
            end else begin
                acc1      <= sum1[19:0];
                acc2      <= sum2[19:0];
                acc3      <= sum3[19:0];
                carry1_d1 <= sum1[20];
                carry1_d2 <= carry1_d1;
                carry2_d1 <= sum2[20];
                carry2_d2 <= carry2_d1;
                carry3_d1 <= sum3[20];
                carry3_d2 <= carry3_d1;
            end
        end
    end

endmodule
