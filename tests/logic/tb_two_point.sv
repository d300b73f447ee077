// Two-point load and LMS update, hand-worked cycles

`timescale 1ns/1ps

module tb_two_point;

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

    `include "checks.svh"

    task automatic read_entry(input int n, output logic [15:0] entry);
        write(3'd6, 16'(n - 12));
        addr = 3'd7;
        #1 entry = rdata;
    endtask

    // Decisions that change sign every cycle, as in lock
    task automatic dither(input int cycles);
        repeat (cycles) begin
            @(negedge clk_ref);
            early = ~early;
        end
    endtask

    // Just after the divided edge of the next reference edge
    task automatic reload();
        @(posedge clk_ref);
        #1;
    endtask

    logic [15:0] entry;
    int cycles;

    initial begin
        $display("two-point load and LMS test");
        #1 rst_n = 1'b0;
        #34 rst_n = 1'b1;

        // Train N = 20 as band 17, code 600; leave N = 19 untrained
        write(3'd6, 16'd8);
        write(3'd7, {1'b1, 5'd17, 10'd600});
        write(3'd3, {10'd0, 3'd5, 3'd1});

        // A cold enable releases the ring 17 cycles after the write
        write(3'd0, 16'h0005);
        cycles = 0;
        while (!run && cycles < 40) begin
            @(posedge clk_ref);
            #1 cycles++;
        end
        check("cycles from cold enable to run", cycles, 17);
        check("divider released with the ring", div_rst, 0);
        check("filter short held through the release cycle", wake, 1);
        @(posedge clk_ref);
        #1 check("filter short held past the release", wake, 1);
        check("code after the first divided edge at release", code, 512);

        // The crossing takes its preset at the first divided edge after the
        // release and is free again from the third cycle
        repeat (2) @(posedge clk_ref);
        #1 check("code held while the preset is acknowledged", code, 512);

        // Step to N = 20 written at edge k: staged at its falling edge, then
        // two synchroniser edges, applied with the ratio at reload k+3
        write(3'd1, 16'd20);
        check("code before the falling edge", code, 512);
        reload();
        check("code held one reload after the write", code, 512);
        reload();
        check("code held two reloads after the write", code, 512);
        check("band held two reloads after the write", band, 16);
        check("P offered for the next reload", p, 10);
        reload();
        check("code at reload k+3", code, 600);
        check("band at reload k+3", band, 17);
        check("counters take P at the same reload", p_count, 10);
        check("counters take S at the same reload", s_count, 0);
        check("DAC units at the reload (code 600)", dac_unit, 15'h01FF);
        check("DAC fine bits at the reload", dac_fine, 600 % 64);
        check("default range", range, 1);

        // A write of untrained N = 19 is refused and changes nothing
        write(3'd1, 16'd19);
        addr = 3'd2;
        #1 check("err_n on untrained N = 19", rdata[4], 1);
        addr = 3'd1;
        #1 check("N kept after untrained N = 19", rdata, 20);
        repeat (3) reload();
        check("P kept after untrained N = 19", p_count, 10);
        check("S kept after untrained N = 19", s_count, 0);
        check("band kept after untrained N = 19", band, 17);

        // N = 21 and N = 44 are refused over the whole word
        write(3'd1, 16'd21);
        addr = 3'd2;
        #1 check("err_n on N = 21", rdata[4], 1);
        addr = 3'd1;
        #1 check("N kept after N = 21", rdata, 20);
        write(3'd1, 16'd44);
        addr = 3'd2;
        #1 check("err_n on N = 44", rdata[4], 1);
        addr = 3'd1;
        #1 check("N kept after N = 44", rdata, 20);
        write(3'd1, 16'h0114);
        addr = 3'd1;
        #1 check("N kept after 0x114, whose low bits read 20", rdata, 20);
        write(3'd1, 16'd20);
        addr = 3'd2;
        #1 check("err_n cleared by trained N = 20", rdata[4], 0);

        // Late decisions after the loop has dithered: the window opens with
        // the new count, and the entry moves up one LSB on the 32nd
        // decision in the window.
        dither(40);
        early = 1'b0;
        write(3'd1, 16'd20);
        cycles = 0;
        while (!dut.lms_update && cycles < 300) begin
            @(posedge clk_ref);
            #1 cycles++;
        end
        check("cycles from write to LMS update", cycles, 36);
        @(posedge clk_ref);
        read_entry(20, entry);
        check("entry after late window", entry[9:0], 601);

        // Alternating decisions never pass the threshold
        dither(40);
        write(3'd1, 16'd20);
        for (int i = 0; i < 300; i++) begin
            @(negedge clk_ref);
            early = ~early;
        end
        read_entry(20, entry);
        check("entry after balanced window", entry[9:0], 601);

        // Early decisions move the entry down
        early = 1'b1;
        write(3'd1, 16'd20);
        repeat (40) @(posedge clk_ref);
        read_entry(20, entry);
        check("entry after early window", entry[9:0], 600);

        // A step while the last eight decisions agree drops its window's update
        write(3'd1, 16'd20);
        repeat (40) @(posedge clk_ref);
        read_entry(20, entry);
        check("entry after a step in a run of early decisions", entry[9:0], 600);

        // Accumulator: 2^-5 LSB a cycle, so 32 late cycles move the code by one
        early = 1'b0;
        write(3'd5, 16'd700);
        repeat (35) reload();
        check("code 32 late cycles after the load", code, 701);

        // Saturation at the top
        write(3'd5, 16'd1023);
        repeat (64) @(posedge clk_ref);
        check("accumulator saturates high", dut.acc, 16'hFFFF);
        early = 1'b1;
        write(3'd5, 16'd0);
        repeat (64) @(posedge clk_ref);
        check("accumulator saturates low", dut.acc, 0);

        // Standby passes the two-flop synchroniser, drops oe, raises stby a
        // cycle later and clamps the ring two cycles after oe
        write(3'd0, 16'h0003);
        repeat (2) @(posedge clk_ref);
        #1 check("oe held through the synchroniser", oe, 1);
        @(posedge clk_ref);
        #1 check("oe dropped", oe, 0);
        check("ring running while oe drops", run, 1);
        check("stby low while oe drops", stby, 0);
        @(posedge clk_ref);
        #1 check("stby a cycle after oe", stby, 1);
        check("analog on until the clamp", analog_en, 1);
        @(posedge clk_ref);
        #1 check("ring clamped in standby", run, 0);
        check("analog off with the clamp", analog_en, 0);
        check("bias on in standby", bias_en, 1);

        // Choose range 3 in standby; it arrives with the release
        write(3'd4, {9'd0, 2'd3, 5'd17});
        write(3'd5, 16'd300);
        @(negedge clk_ref);
        #1 check("range offered while the divider is held", range, 3);
        check("code offered while the divider is held", code, 300);

        // The wake passes the synchroniser and drops stby, then enables the
        // analog blocks and releases the ring a cycle apart
        write(3'd0, 16'h0001);
        repeat (3) @(posedge clk_ref);
        #1 check("stby dropped at the third edge", stby, 0);
        check("analog off before the wake edge", analog_en, 0);
        check("bias on while stby drops", bias_en, 1);
        @(posedge clk_ref);
        #1 check("analog on at the fourth edge", analog_en, 1);
        check("filter shorted while waking", wake, 1);
        @(posedge clk_ref);
        #1 check("ring released at the fifth edge", run, 1);
        check("filter still shorted at release", wake, 1);

        // The release and the first reloads keep the staged code and band
        for (int i = 1; i <= 5; i++) begin
            reload();
            check($sformatf("code at reload %0d after release", i), code, 300);
            check($sformatf("band at reload %0d after release", i), band, 17);
            check($sformatf("range at reload %0d after release", i), range, 3);
        end
        check("P taken by the counters after release", p_count, 10);
        check("DAC units follow the code", dac_unit, 15'h000F);
        addr = 3'd4;
        #1 check("BAND reads back range and band in use", rdata, {2'd3, 5'd17});

        // The filters stay shorted 128 cycles from the wake's enable
        cycles = 0;
        while (wake && cycles < 400) begin
            @(posedge clk_ref);
            #1 cycles++;
        end
        check("filter short ends 128 cycles after the enable", cycles > 100 && cycles < 128, 1);

        // A range change closes the short again for the same hold
        write(3'd4, {9'd0, 2'd1, 5'd17});
        repeat (2) @(posedge clk_ref);
        #1 check("range change shorts the filters", wake, 1);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
