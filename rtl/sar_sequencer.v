// Steps the SAR converter through sample, hold, N bit trials and end of conversion.
`timescale 1ns / 1ps

module sar_sequencer (
    input  wire       clk,            // master clock, 16 ticks a phase
    input  wire       rst,            // synchronous, active high
    input  wire       start,          // a conversion begins at the next phase boundary while high
    input  wire [3:0] n,              // resolution N, 1 to 10
    input  wire [3:0] compare_ticks,  // ticks of compare at the end of each trial phase
    input  wire       decision,       // high when the DAC output is above vcm
    output reg        reset,          // top plates on vcm
    output reg        sample,         // bottom plates on vin
    output reg  [9:0] code,           // bit controls, code[9] the MSB
    output reg        compare,
    output reg        end_conv
);

    reg  [3:0] phase;
    reg  [3:0] tick;

    // phase sequencing
    wire       valid    = (n >= 4'd1) && (n <= 4'd10);
    wire [4:0] last     = {1'b0, n} + 5'd3;
    wire       boundary = (tick == 4'd15);

    // An invalid n holds the sequencer wherever it is, so n must stay steady through a conversion.
    wire       waiting  = (phase == 4'd0) || ({1'b0, phase} >= last) || !valid;

    wire [3:0] next_tick  = tick + 4'd1;
    wire [3:0] next_phase = !boundary         ? phase
                          : !waiting          ? phase + 4'd1
                          : (start && valid)  ? 4'd1
                          :                     phase;
    wire       entering   = boundary && (next_phase != phase);

    // bit trials
    wire       trial        = valid && (next_phase >= 4'd3) && ({1'b0, next_phase} < last);
    wire       resolve      = (next_phase >= 4'd4) && ({1'b0, next_phase} <= last);
    wire [3:0] index        = next_phase - 4'd3;
    wire [9:0] trial_bit    = 10'b10_0000_0000 >> index;
    wire [9:0] resolved_bit = 10'b10_0000_0000 >> (index - 4'd1);
    wire [9:0] kept         = (resolve && decision) ? (code & ~resolved_bit) : code;
    wire [9:0] next_code    = trial ? (kept | trial_bit) : kept;
    wire       window       = ({1'b0, next_tick} + {1'b0, compare_ticks}) >= 5'd16;

    always @(posedge clk) begin
        if (rst) begin
            phase    <= 4'd0;
            tick     <= 4'd0;
            reset    <= 1'b0;
            sample   <= 1'b0;
            code     <= 10'd0;
            compare  <= 1'b0;
            end_conv <= 1'b0;
        end else begin
            phase   <= next_phase;
            tick    <= next_tick;
            reset   <= (next_phase == 4'd1);
            sample  <= (next_phase == 4'd1) || ((next_phase == 4'd2) && (next_tick == 4'd0));
            compare <= trial && window;

            // Code and end_conv change only on entering a phase, so a held end phase keeps its result.
            if (entering) begin
                code     <= (next_phase == 4'd1) ? 10'd0 : next_code;
                end_conv <= ({1'b0, next_phase} == last);
            end
        end
    end

endmodule
