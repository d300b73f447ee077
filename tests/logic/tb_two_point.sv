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
    logic [15:0] rdata;
    logic [9:0]  code;
    logic [14:0] dac_unit;
    logic [5:0]  dac_fine;
    logic [4:0]  band;
    logic [1:0]  range;
    logic [3:0]  p;
    logic        s;
    logic [1:0]  kp;
    logic        analog_en, stby, wake, run, div_rst, oe;

    int passed = 0;
    int failed = 0;

    wandl_logic dut (.*);

    // 50 MHz reference
    always #10 clk_ref = ~clk_ref;

    task automatic check(input string what, input int got, input int want);
        if (got == want) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: got %0d, want %0d", what, got, want);
        end
    endtask

    task automatic write(input logic [2:0] a, input logic [15:0] d);
        @(negedge clk_ref);
        addr = a;
        wdata = d;
        we = 1'b1;
        @(posedge clk_ref);
        #1 we = 1'b0;
    endtask

    task automatic read_entry(input int n, output logic [15:0] entry);
        write(3'd6, 16'(n - 12));
        addr = 3'd7;
        #1 entry = rdata;
    endtask

    // One divided edge 200 ps after the reference edge, as in lock
    task automatic divided_edge();
        @(posedge clk_ref);
        #0.2 div_clk = 1'b1;
        #10 div_clk = 1'b0;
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
        write(3'd3, {11'd0, 3'd5, 2'd0});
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
        #1 check("filter short ends a cycle after release", wake, 0);
        divided_edge();
        check("code after the first divided edge at release", code, 512);

        // Step to N = 20: staged on the falling edge, applied at the reload
        write(3'd1, 16'd20);
        check("code before the falling edge", code, 512);
        @(negedge clk_ref);
        #1;
        check("P staged", p, 10);
        check("S staged", s, 0);
        check("code held until the reload", code, 512);
        check("band held until the reload", band, 16);
        divided_edge();
        check("code at the reload", code, 600);
        check("band at the reload", band, 17);
        check("DAC units at the reload (code 600)", dac_unit, 15'h01FF);
        check("DAC fine bits at the reload", dac_fine, 600 % 64);
        check("default range", range, 1);

        // Step to untrained N = 19: new ratio, code and band kept
        write(3'd1, 16'd19);
        @(negedge clk_ref);
        #1;
        check("P for N = 19", p, 9);
        check("S for N = 19", s, 1);
        divided_edge();
        check("band kept on an untrained entry", band, 17);

        // N = 21 is refused
        write(3'd1, 16'd21);
        addr = 3'd2;
        #1 check("err_n on N = 21", rdata[4], 1);
        addr = 3'd1;
        #1 check("N kept after N = 21", rdata[4:0], 19);

        // Late decisions: the window opens two cycles after the write, and
        // the entry moves up one LSB on the 32nd decision in the window.
        early = 1'b0;
        write(3'd1, 16'd20);
        cycles = 0;
        while (!dut.lms_update && cycles < 300) begin
            @(posedge clk_ref);
            #1 cycles++;
        end
        check("cycles from write to LMS update", cycles, 34);
        @(posedge clk_ref);
        read_entry(20, entry);
        check("entry after late window", entry[9:0], 601);

        // Alternating decisions never pass the threshold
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

        // Accumulator: 2^-5 LSB a cycle, so 32 late cycles move the code by one
        early = 1'b0;
        write(3'd5, 16'd700);
        repeat (32) @(posedge clk_ref);
        divided_edge();
        check("code after 32 late cycles", code, 701);

        // Saturation at the top
        write(3'd5, 16'd1023);
        repeat (64) @(posedge clk_ref);
        check("accumulator saturates high", dut.acc, 16'hFFFF);
        early = 1'b1;
        write(3'd5, 16'd0);
        repeat (64) @(posedge clk_ref);
        check("accumulator saturates low", dut.acc, 0);

        // Wake from standby releases the ring one cycle after the analog enable
        write(3'd0, 16'h0003);
        repeat (2) @(posedge clk_ref);
        #1 check("ring clamped in standby", run, 0);

        // Choose range 3 in standby; it reads back and arrives with the release
        write(3'd4, {9'd0, 2'd3, 5'd17});
        addr = 3'd4;
        @(negedge clk_ref);
        #1 check("BAND reads back range and band in use", rdata, {2'd3, 5'd17});
        check("range held while the divider is held", range, 3);
        write(3'd0, 16'h0001);
        #1 check("analog off before the wake edge", analog_en, 0);
        @(posedge clk_ref);
        #1 check("analog on at the first edge", analog_en, 1);
        check("filter shorted while waking", wake, 1);
        @(posedge clk_ref);
        #1 check("ring released at the second edge", run, 1);
        check("filter still shorted at release", wake, 1);

        // The release keeps the staged code and band until the first divided edge
        check("code at release is the staged code", code, dut.acc[15:6]);
        check("band at release is the staged band", band, 17);
        @(negedge clk_ref);
        #1 check("staged code held before the first divided edge", code, dut.acc[15:6]);
        divided_edge();
        check("code after the first divided edge", code, 0);
        check("band after the first divided edge", band, 17);
        check("range after the first divided edge", range, 3);
        check("DAC units follow the code", dac_unit, 15'h0000);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
