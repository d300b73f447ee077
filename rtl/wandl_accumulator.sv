// Integral accumulator

`timescale 1ns/1ps

module wandl_accumulator (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        early,
    input  logic [2:0]  ki_shift,
    input  logic        load,
    input  logic [15:0] load_value,
    output logic [15:0] acc,
    output logic [15:0] acc_next
);

    // The top 10 bits drive the DAC, so one DAC LSB is 2^6 accumulator units
    localparam int FRACTION_BITS = 6;

    logic [2:0]  shift;
    logic [15:0] step;

    // Clamp the shift so the step never falls below one unit
    assign shift = (ki_shift > 3'(FRACTION_BITS)) ? 3'(FRACTION_BITS) : ki_shift;
    assign step  = 16'd1 << (FRACTION_BITS - shift);

    // Next value, saturating at both ends
    always_comb begin
        if (load)
            acc_next = load_value;
        else if (!enable)
            acc_next = acc;
        else if (early)
            acc_next = (acc < step) ? 16'h0000 : acc - step;
        else
            acc_next = (acc > 16'hFFFF - step) ? 16'hFFFF : acc + step;
    end

    // The detector resolves within about 1 ns of the rising reference edge,
    // so its decision is taken on the falling edge, half a period later.
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            acc <= 16'h8000;
        else
            acc <= acc_next;
    end

endmodule
