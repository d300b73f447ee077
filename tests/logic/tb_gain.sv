// GAIN register: proportional trim and integral shift

`timescale 1ns/1ps

module tb_gain;

    logic        clk_ref = 1'b0;
    logic        rst_n   = 1'b1;
    logic        div_clk = 1'b0;
    logic        early   = 1'b0;
    logic [2:0]  addr    = 3'd3;
    logic [15:0] wdata   = '0;
    logic        we      = 1'b0;
    `include "logic_outputs.svh"

    wandl_logic dut (.*);

    always #10 clk_ref = ~clk_ref;

    `include "checks.svh"

    // Read GAIN between writes
    task automatic read_gain(output logic [15:0] value);
        @(negedge clk_ref);
        addr = 3'd3;
        #1 value = rdata;
    endtask

    logic [15:0] value;

    initial begin
        $display("GAIN register test");

        // Reset to the default trim and shift
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        check("kp after reset", kp, 1);
        check("ki_shift after reset", dut.ki_shift, 5);
        read_gain(value);
        check("GAIN read back after reset", value, {10'd0, 3'd5, 3'd1});

        // Write every trim with a shift that changes alongside
        for (int index = 0; index < 8; index++) begin
            write(3'd3, {10'd0, 3'(7 - index), 3'(index)});
            #1 check($sformatf("kp after writing %0d", index), kp, index);
            check($sformatf("ki_shift after writing kp %0d", index), dut.ki_shift, 7 - index);
            read_gain(value);
            check($sformatf("GAIN read back with kp %0d", index), value, {10'd0, 3'(7 - index), 3'(index)});
        end

        // Bits above the shift are not stored
        write(3'd3, 16'hffc2);
        #1 check("kp after a write with the upper bits set", kp, 2);
        check("ki_shift after a write with the upper bits set", dut.ki_shift, 0);
        read_gain(value);
        check("GAIN read back after a write with the upper bits set", value, 16'h0002);

        // Another address leaves the trim alone
        write(3'd4, 16'h0007);
        #1 check("kp after a write to BAND", kp, 2);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
