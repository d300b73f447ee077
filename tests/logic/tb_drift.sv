// Drift carry and band tracking, hand-worked values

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
    int  spacing_used, hop_acc, landed, settled_acc;
    real want;

    initial begin
        $display("drift carry and band tracking test");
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

        // The base spacing from the entries at a step: band 25 at code 990
        // below band 26 at code 600, with the drift cleared by the writes.
        // Taken to mid code the step is 24 960 (1 - 88 / 2^14), less its
        // square over 2^20 as a step up, and the step from band 25 to 26
        // carries one low bit, 229 / 256 of it to the base.
        train(20, 1, 25, 990);
        write(3'd1, 16'd20);
        dither(300);
        want = 24960.0 * (1.0 - 88.0 / 16384.0);
        want = (want - want * want / 1048576.0) * 229.0 / 256.0;
        check("base spacing from the slower entry", near(dut.track_inst.base, want, 0), 1);

        // The faster entry, band 27 at code 200, is taken before the slower:
        // 25 600 (1 - 88 / 2^14), and the step from band 26 to 27 sets bit 0
        // alone
        train(20, 2, 27, 200);
        write(3'd1, 16'd20);
        dither(300);
        want = 25600.0 * (1.0 - 88.0 / 16384.0);
        check("base spacing from the faster entry", near(dut.track_inst.base, want, 0), 1);

        // Hop near the top: the step at code 992 is the mid-code spacing
        // times 1 + 480 / 2^14
        spacing_used = dut.track_inst.base;
        write(3'd5, 16'd900);
        early = 1'b0;
        while (!dut.hop)
            @(posedge clk_ref);
        hop_acc = dut.acc;
        check("hop at the first code of the top 32", dut.acc[15:6], 992);
        want = hop_acc - spacing_used * (1.0 + (hop_acc / 64 - 512) / 16384.0);
        loaded(value);
        $display("hop from band 26 to 27: loaded %0d, hand-worked %.1f", value, want);
        check("hop lands one spacing down", near(value, want, 0), 1);
        check("band after the hop", dut.band_reg, 27);
        check("proportional step raised four steps", dut.kp, 5);
        check("integral step at one code a cycle", dut.ki_used, 0);

        // Late decisions move the code up a code a cycle until the sign
        // changes, where the code goes back to the middle of the landing and
        // the code reached, and the boost ends
        repeat (12) @(posedge clk_ref);
        @(negedge clk_ref);
        early = 1'b1;
        @(posedge clk_ref);
        want = (value + dut.acc) / 2;
        #1 check("recentred at the change of sign", dut.recentre_value, int'($floor(want)));
        loaded(value);
        check("code back to the middle", value, int'($floor(want)));
        check("boost over after the change of sign", dut.track_boost, 0);
        check("proportional step back", dut.kp, 1);

        // The loop settles 20 codes below the landing, written while the
        // drift register holds, so the kind's spacing is learned as the
        // distance from the hop's code, taken to mid code
        landed = dut.acc;
        write(3'd5, 16'(landed / 64 - 20));
        settled_acc = (landed / 64 - 20) * 64 + 32;
        dither(400);
        want = (hop_acc - settled_acc) * (1.0 - (hop_acc / 64 - 512) / 16384.0);
        $display("learned spacing %0d, hand-worked %.1f", dut.track_inst.base, want);
        check("spacing learned from the settled hop", near(dut.track_inst.base, want, 0), 1);

        // Band 31 has no faster band
        train(16, 0, 31, 985);
        dither(300);
        write(3'd1, 16'd16);
        dither(300);
        early = 1'b0;
        repeat (800) @(posedge clk_ref);
        check("no hop past band 31", dut.band_reg, 31);
        check("code past the hop point", dut.acc[15:6] > 991, 1);

        // An N with no valid neighbour keeps the base it has, so a hop down
        // from band 10 takes the step from band 9 to 10, which carries one
        // low bit (143 / 128 of the base), as a step down
        train(12, 0, 10, 40);
        write(3'd6, 16'({2'd1, 4'd0}));
        write(3'd7, {1'b0, 5'd9, 10'd600});
        dither(300);
        write(3'd1, 16'd12);
        dither(300);
        spacing_used = (dut.track_inst.base * 143) >> 7;
        early = 1'b1;
        while (!dut.hop)
            @(posedge clk_ref);
        hop_acc = dut.acc;
        want = spacing_used + spacing_used * spacing_used / 1048576.0;
        want = hop_acc + want * (1.0 + (hop_acc / 64 - 512) / 16384.0);
        loaded(value);
        $display("hop from band 10 to 9: loaded %0d, hand-worked %.1f", value, want);
        check("hop down lands one spacing up", near(value, want, 0), 1);
        check("band after the hop down", dut.band_reg, 9);

        // With no valid neighbour, the spacing that calibration measured in
        // slot 3 serves: 400 codes at mid code (6400 sixteenths) from band 31
        // up, whose step carries every low bit, 182 / 256 of it to the base
        write(3'd6, 16'({2'd3, 4'd4}));
        write(3'd7, {1'b1, 1'b1, 14'd6400});
        dither(300);
        write(3'd1, 16'd16);
        dither(10);
        check("base spacing from the measured slot", near(dut.track_inst.base, 25600.0 * 182.0 / 256.0, 0), 1);

        // The scale follows the band in use without a step, as after a
        // calibration: 2^26 / (N w) from the tables, 2^14 / 16 = 1024 times
        // 2^12 / w20 = 3003 (2^26 / (16 x 1.3641) = 3 074 766 worked by hand)
        write(3'd4, {9'd0, 2'd1, 5'd20});
        repeat (14) @(posedge clk_ref);
        check("scale made for the band written, with no step", dut.drift_inst.scale, 1024 * 3003);
        check("scale made for N 16 and band 20", {dut.drift_inst.scale_n, dut.drift_inst.scale_band},
              {5'd16, 5'd20});

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
