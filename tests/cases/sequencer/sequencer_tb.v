// Runs two back-to-back conversions against an ideal comparator and writes the outputs on every change.
`timescale 1ps / 1ps

module sequencer_tb;

    reg        clk = 1'b0;
    reg        rst = 1'b1;
    reg        start = 1'b0;
    reg  [3:0] n;
    reg  [3:0] compare_ticks;
    reg  [9:0] target;
    reg  [9:0] second_target;
    wire       reset;
    wire       sample;
    wire [9:0] code;
    wire       compare;
    wire       end_conv;

    // The comparator is ideal: decision follows the code at once.
    wire       decision = code > target;

    integer          period = 0;
    integer          file;
    integer          ends = 0;
    integer          ticks = 0;
    reg [8*1024-1:0] path;

    sar_sequencer dut (
        .clk(clk),
        .rst(rst),
        .start(start),
        .n(n),
        .compare_ticks(compare_ticks),
        .decision(decision),
        .reset(reset),
        .sample(sample),
        .code(code),
        .compare(compare),
        .end_conv(end_conv)
    );

    // clock
    always begin
        wait (period > 0);
        #(period - period / 2) clk = 1'b1;
        #(period / 2) clk = 1'b0;
    end

    // target switch
    always @(posedge end_conv) begin
        ends = ends + 1;
        target = second_target;
    end

    initial begin
        // settings
        if (!$value$plusargs("trace=%s", path)
            || !$value$plusargs("period_ps=%d", period)
            || !$value$plusargs("n=%d", n)
            || !$value$plusargs("compare_ticks=%d", compare_ticks)
            || !$value$plusargs("first_target=%d", target)
            || !$value$plusargs("second_target=%d", second_target)) begin
            $display("sequencer_tb: needs +trace +period_ps +n +compare_ticks +first_target +second_target");
            $finish;
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("sequencer_tb: cannot open %0s", path);
            $finish;
        end
        $fdisplay(file, "period_ps=%0d n=%0d compare_ticks=%0d first_target=%0d second_target=%0d",
                  period, n, compare_ticks, target, second_target);
        $fdisplay(file, "time_ps reset sample code compare end_conv");

        // reset
        repeat (2) @(posedge clk);
        @(negedge clk);
        rst = 1'b0;
        start = 1'b1;
        $fmonitor(file, "%0d %b %b %b %b %b", $time, reset, sample, code, compare, end_conv);

        // Stop halfway through the second end phase, or after 40 phases when no conversion ends.
        while (ends < 2 && ticks < 40 * 16) begin
            @(posedge clk);
            ticks = ticks + 1;
        end
        repeat (8) @(posedge clk);
        @(negedge clk);
        $monitoroff;
        $fdisplay(file, "end %0d", $time);
        $fclose(file);
        $finish;
    end

endmodule
