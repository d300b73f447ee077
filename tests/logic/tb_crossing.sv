// Crossing into the divided clock, and the decision's timing

`timescale 1ns/1ps

module tb_crossing;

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

    `include "checks.svh"

    // Divided clock: free period, or locked to the reference at an offset
    real div_period = 20.0;
    real div_offset = 0.2;
    bit  div_locked = 1'b1;

    initial begin
        forever begin
            if (div_rst) begin
                div_clk = 1'b0;
                @(negedge div_rst);
                if (div_locked)
                    @(posedge clk_ref);
            end
            if (div_locked) begin
                #(div_offset) div_clk = 1'b1;
                #(10.0) div_clk = 1'b0;
                @(posedge clk_ref);
            end else begin
                div_clk = 1'b1;
                #(div_period / 2.0) div_clk = 1'b0;
                #(div_period / 2.0);
            end
        end
    end

    // Counters' copy of the ratio: P and S as they were one prescaler cycle
    // (2 ns) before the reload, loaded at the reload
    logic [3:0] p_count, p_early;
    logic       s_count, s_early;

    always @(p) p_early <= #2 p;
    always @(s) s_early <= #2 s;

    always @(posedge div_clk) begin
        p_count <= p_early;
        s_count <= s_early;
    end

    // Crossing monitor
    crossing_monitor monitor (
        .div_clk (div_clk), .div_rst (div_rst),
        .staged (dut.crossing_inst.staged), .request (dut.crossing_inst.request),
        .pending (dut.crossing_inst.pending), .started (dut.crossing_inst.started),
        .applied (dut.crossing_inst.applied), .code (code), .dac_unit (dac_unit));

    task automatic reset_logic();
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        monitor.clear();
    endtask

    // Enable the loop at N with the given entry, and wait for the release
    task automatic start(input int n, input int band_at_n, input int code_at_n);
        write(3'd6, 16'(n - 12));
        write(3'd7, {1'b1, 5'(band_at_n), 10'(code_at_n)});
        write(3'd1, 16'(n));
        write(3'd0, 16'h0001);
        wait (run);
        repeat (8) @(posedge clk_ref);
    endtask

    logic [9:0] code_before;
    logic [4:0] band_before;
    logic [3:0] p_before;
    int         reload_code, reload_band, reload_p, edges;

    initial begin
        $display("crossing and decision timing test");

        // V11: the code counts every cycle while the divided clock runs 0.1%
        // fast, so its edge sweeps across the falling reference edge
        reset_logic();
        div_locked = 1'b0;
        div_period = 19.98;
        write(3'd3, {10'd0, 3'd0, 3'd1});
        start(20, 16, 100);
        early = 1'b0;
        repeat (1200) @(posedge clk_ref);
        early = 1'b1;
        repeat (1200) @(posedge clk_ref);
        check("captures of a bundle that moved within 150 ps", monitor.unsafe_captures, 0);
        check("applied codes that were never staged", monitor.unstaged, 0);
        check("DAC units that do not match the applied code", monitor.unit_mismatch, 0);
        write(3'd0, 16'h0000);

        // P5: a step from N = 16 to 20 with the divided edge 1 ns either side
        // of the staging edge, in 50 ps steps
        div_locked = 1'b1;
        for (int step = -20; step <= 20; step++) begin
            reset_logic();
            div_offset = 10.0 + 0.05 * step;
            write(3'd3, {10'd0, 3'd5, 3'd1});
            start(16, 12, 300);

            // Train 20 now: a table write clears the drift register, so the
            // step loads the entry as written
            write(3'd6, 16'd8);
            write(3'd7, {1'b1, 5'd17, 10'd600});
            @(posedge div_clk);
            #1;
            code_before = code;
            band_before = band;
            p_before    = p_count;
            reload_code = -1;
            reload_band = -1;
            reload_p    = -1;
            write(3'd1, 16'd20);
            for (edges = 1; edges <= 8; edges++) begin
                @(posedge div_clk);
                #1;
                if (reload_code < 0 && code != code_before) reload_code = edges;
                if (reload_band < 0 && band != band_before) reload_band = edges;
                if (reload_p < 0 && p_count != p_before)    reload_p = edges;
            end
            check($sformatf("band with the ratio, offset %0d ps", 50 * step), reload_band, reload_p);
            check($sformatf("code with the ratio, offset %0d ps", 50 * step), reload_code, reload_p);
            check($sformatf("code 600 after the step, offset %0d ps", 50 * step), code, 600);
            check($sformatf("P 10 after the step, offset %0d ps", 50 * step), p_count, 10);
            write(3'd0, 16'h0000);
        end

        // V12: a decision that resolves 1.1 ns after the rising edge moves the
        // accumulator on the falling edge of the same cycle, and that code
        // reaches the DAC at the third reload after the falling edge
        reset_logic();
        div_offset = 0.2;
        early = 1'b1;
        write(3'd3, {10'd0, 3'd0, 3'd1});
        start(20, 16, 400);
        @(negedge clk_ref);
        #0.1 code_before = dut.acc[15:6];
        @(posedge clk_ref);
        #1.1 early = 1'b0;
        @(negedge clk_ref);
        #0.1 check("accumulator steps up on the falling edge after a late decision",
                   dut.acc[15:6], code_before + 1);
        code_before = dut.acc[15:6];
        @(posedge clk_ref);
        #1.1 early = 1'b1;
        @(negedge clk_ref);
        #0.1 check("accumulator steps down on the falling edge after an early decision",
                   dut.acc[15:6], code_before - 1);
        repeat (4) @(negedge clk_ref);
        #0.1 code_before = dut.acc[15:6];
        reload_code = -1;
        for (edges = 1; edges <= 6; edges++) begin
            @(posedge div_clk);
            #1;
            if (reload_code < 0 && code == code_before) reload_code = edges;
        end
        check("reloads from the falling edge to the DAC", reload_code, 3);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
