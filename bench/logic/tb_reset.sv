// Reset test: no output unknown after reset

`timescale 1ns/1ps

module tb_reset;

    logic        clk_ref = 1'b0;
    logic        rst_n;
    logic        div_clk = 1'b0;
    logic        early;
    logic [2:0]  addr;
    logic [15:0] wdata;
    logic        we;
    `include "logic_outputs.svh"

    always #10 clk_ref = ~clk_ref;

    wandl_logic dut (.*);

    // Every output bit, and the read-back of every address
    function automatic int unknown_bits();
        logic [68:0] outputs;
        outputs = {rdata, code, dac_unit, dac_fine, band, range, p, s, kp,
                   bias_en, analog_en, stby, wake, run, div_rst, oe};
        unknown_bits = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown_bits++;
    endfunction

    int unknowns = 0;
    int found;

    // Power up with every input but the reset unknown, then hold the inputs
    // at their idle levels from the end of the reset
    initial begin
        $display("reset test: outputs of wandl_logic after power-up and reset");
        rst_n = 1'b1;
        #3 rst_n = 1'b0;
        #50 rst_n = 1'b1;
        early = 1'b0;
        we = 1'b0;
        wdata = '0;
        for (int cycle = 0; cycle < 24; cycle++) begin
            addr = 3'(cycle);
            @(negedge clk_ref);
            #1 found = unknown_bits();
            if (found > 0)
                $display("  %0d unknown output bits at address %0d", found, addr);
            unknowns += found;
        end
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
