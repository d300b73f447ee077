// Drift carry and band hop, hand-worked values

`timescale 1ns/1ps

module tb_drift;

    logic        clk_ref = 1'b0;
    logic        rst_n   = 1'b1;
    logic        div_clk = 1'b0;
    logic        early   = 1'b0;
    logic [2:0]  addr    = '0;
    logic [15:0] wdata   = '0;
    logic        we      = 1'b0;
    `include "logic_outputs.svh"

    wandl_logic dut (.*);

    // 50 MHz reference
    always #10 clk_ref = ~clk_ref;

    // Divided clock in lock: 200 ps after each reference edge while released
    always @(posedge clk_ref) begin
        if (!div_rst) begin
            #0.2 div_clk = 1'b1;
            #10 div_clk = 1'b0;
        end
    end

    `include "checks.svh"

    // Band weight of the typical ring, the inverse of its DAC gain
    function automatic real weight(input int band);
        return 1.0 + 0.0331 * (31 - band);
    endfunction

    task automatic train(input int n, input int slot, input int at_band, input int at_code);
        write(3'd6, 16'({2'(slot), 4'(n - 12)}));
        write(3'd7, {1'b1, 5'(at_band), 10'(at_code)});
    endtask

    // Decisions that change sign every cycle, as in lock
    task automatic dither(input int cycles);
        repeat (cycles) begin
            @(negedge clk_ref);
            early = ~early;
        end
    endtask

    // Accumulator value one cycle after a write, when the load has landed
    task automatic loaded(output int value);
        @(negedge clk_ref);
        #1 value = dut.acc;
    endtask

    // The register counts a move one edge late, keeps about 1.5 units of
    // resolution and scales through tables good to about 0.05%, so a carry
    // may land 4 units and 0.1% of the offset short
    function automatic int near(input int got, input real want, input real offset);
        real tolerance;
        tolerance = 4.0 + 0.001 * (offset < 0 ? -offset : offset);
        return (got - want <= tolerance && want - got <= tolerance) ? 1 : 0;
    endfunction

    int  value, start_at_20, moved_at_20, start_at_16, moved_at_16;
    real want;

    initial begin
        $display("drift carry and band hop test");
        #1 rst_n = 1'b0;
        #34 rst_n = 1'b1;

        // N = 20 in band 26 at code 600, N = 16 in band 17 at code 500
        train(20, 0, 26, 600);
        train(16, 0, 17, 500);
        write(3'd1, 16'd20);
        write(3'd0, 16'h0001);
        wait (run);

        // The step was taken while stopped, so the release holds until the
        // loop has settled
        repeat (6) @(posedge clk_ref);
        check("hold after a release that follows a step", dut.drift_hold, 1);
        dither(300);
        check("hold over after a settled stretch", dut.drift_hold, 0);

        // 320 late decisions at 2 units each move the code 10 LSB up; the
        // step to 16 carries that offset x (16 / 20) x (w17 / w26)
        start_at_20 = dut.acc;
        early = 1'b0;
        repeat (320) @(posedge clk_ref);
        moved_at_20 = dut.acc - start_at_20;
        want = 500 * 64 + 32 + moved_at_20 * 16.0 / 20.0 * weight(17) / weight(26);
        write(3'd1, 16'd16);
        loaded(value);
        $display("step 20 to 16 after +10 LSB: loaded %0d, hand-worked %.1f", value, want);
        check("drift carried from 20 to 16", near(value, want, want - (500 * 64 + 32)), 1);
        check("band of the step", dut.band_reg, 17);

        // The step's own correction does not count: early decisions during
        // the hold, then a settled loop, then 320 early decisions, which
        // nearly cancel the first 320 once carried back to 20
        early = 1'b1;
        repeat (100) @(posedge clk_ref);
        dither(300);
        check("hold over after a settled stretch", dut.drift_hold, 0);
        start_at_16 = dut.acc;
        early = 1'b1;
        repeat (320) @(posedge clk_ref);
        moved_at_16 = dut.acc - start_at_16;
        want = 600 * 64 + 32 + moved_at_20 + moved_at_16 * 20.0 * weight(26) / (16.0 * weight(17));
        write(3'd1, 16'd20);
        loaded(value);
        $display("step 16 to 20 after -10 LSB at 16: loaded %0d, hand-worked %.1f", value, want);
        check("drift carried back to 20", near(value, want, moved_at_20), 1);

        // Hop near the top: a table write clears the drift, a code write is
        // not counted, and the 5 856 units from code 900.5 to 992 carry to
        // band 27 as 5 856 x w27 / w26
        train(20, 2, 27, 200);
        dither(300);
        write(3'd5, 16'd900);
        early = 1'b0;
        while (!dut.hop)
            @(posedge clk_ref);
        want = 200 * 64 + 32 + (dut.acc - (900 * 64 + 32)) * weight(27) / weight(26);
        check("hop at the first code of the top 32", dut.acc[15:6], 992);
        loaded(value);
        $display("hop from band 26 to 27: loaded %0d, hand-worked %.1f", value, want);
        check("drift carried across the hop", near(value, want, want - (200 * 64 + 32)), 1);
        check("band after the hop", dut.band_reg, 27);

        // Band 31 has no faster neighbour, even with one written as band 0
        train(16, 0, 31, 985);
        train(16, 2, 0, 500);
        dither(300);
        write(3'd1, 16'd16);
        dither(300);
        early = 1'b0;
        repeat (800) @(posedge clk_ref);
        check("no hop past band 31", dut.band_reg, 31);
        check("code past the hop point", dut.acc[15:6] > 991, 1);

        // A neighbour that is not valid is never taken
        train(12, 0, 10, 40);
        write(3'd6, 16'({2'd1, 4'd0}));
        write(3'd7, {1'b0, 5'd9, 10'd600});
        dither(300);
        write(3'd1, 16'd12);
        dither(300);
        early = 1'b1;
        repeat (800) @(posedge clk_ref);
        check("no hop to an invalid slower neighbour", dut.band_reg, 10);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
