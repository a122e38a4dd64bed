// APB register block of the PLL control logic.
`timescale 1ns / 1ps

module regs #(
    parameter logic [24:0] WORD_RESET = {5'd24, 20'h00000},
    parameter logic [24:0] WORD_MIN   = {5'd23, 20'h66666},   // nearest word to 23.4
    parameter logic [24:0] WORD_MAX   = {5'd24, 20'h9999A}    // nearest word to 24.6
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [4:0]  paddr,            // word addresses, bits 1:0 unused
    input  logic [31:0] pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] prdata,

    output logic        enable,
    output logic        dither,
    output logic        band_override,
    output logic        trim_override,
    output logic        restart,          // one cycle
    output logic [3:0]  band_value,
    output logic [3:0]  trim_value,
    output logic [24:0] word,             // nint in 24:20, frac in 19:0
    output logic        word_written,     // one cycle, word accepted

    input  logic [3:0]  state,
    input  logic [3:0]  band_in_use,
    input  logic [3:0]  trim_in_use,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic        search_fail,
    input  logic        lock_lost         // one cycle
);

    localparam logic [2:0] CONTROL = 3'd0;
    localparam logic [2:0] DIVIDE  = 3'd1;
    localparam logic [2:0] BAND    = 3'd2;
    localparam logic [2:0] TRIM    = 3'd3;
    localparam logic [2:0] STATUS  = 3'd4;

    logic [2:0] index;
    logic       write;
    logic       in_range;
    logic       word_error;
    logic [7:0] lost_count;

    assign index    = paddr[4:2];
    assign write    = psel && penable && pwrite;
    assign in_range = (pwdata[24:0] >= WORD_MIN) && (pwdata[24:0] <= WORD_MAX);

    // WRITES
    // A word outside the range is dropped whole, so the modulator keeps the word in use.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b1;
            dither        <= 1'b1;                // breaks up the fractional spurs, 0.5 LSB mean offset
            band_override <= 1'b0;
            trim_override <= 1'b0;
            restart       <= 1'b0;
            band_value    <= 4'd8;
            trim_value    <= 4'd8;
            word          <= WORD_RESET;
            word_written  <= 1'b0;
            word_error    <= 1'b0;
            lost_count    <= '0;
        end else begin
            restart      <= 1'b0;
            word_written <= 1'b0;

            if (lock_lost && lost_count != '1)
                lost_count <= lost_count + 1'b1;

            if (write) begin
                case (index)
                    CONTROL: begin
                        enable        <= pwdata[0];
                        dither        <= pwdata[1];
                        band_override <= pwdata[2];
                        trim_override <= pwdata[3];
                        restart       <= pwdata[4];
                    end

                    DIVIDE:
                        if (in_range) begin
                            word         <= pwdata[24:0];
                            word_written <= 1'b1;
                            word_error   <= 1'b0;
                        end else begin
                            word_error <= 1'b1;
                        end

                    BAND: band_value <= pwdata[3:0];

                    TRIM: trim_value <= pwdata[3:0];

                    default: ;
                endcase
            end
        end
    end

    // READS
    always_comb begin
        prdata = '0;
        if (psel) begin
            case (index)
                CONTROL: prdata[3:0]  = {trim_override, band_override, dither, enable};
                DIVIDE:  prdata[24:0] = word;
                BAND:    prdata[11:0] = {band_in_use, 4'd0, band_value};
                TRIM:    prdata[11:0] = {trim_in_use, 4'd0, trim_value};
                STATUS:  prdata[15:0] = {lost_count, word_error, search_fail, cal_fail, lock, state};
                default: ;
            endcase
        end
    end

endmodule
