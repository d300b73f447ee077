// Integral accumulator

`timescale 1ns/1ps

module wandl_accumulator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        early,
    input  logic [2:0]  ki_shift,
    input  logic        load,
    input  logic [15:0] load_value,
    output logic [15:0] acc
);

    // The top 10 bits drive the DAC, so one DAC LSB is 2^6 accumulator units
    localparam int FRACTION_BITS = 6;

    logic [2:0]  shift;
    logic [15:0] step;

    // Clamp the shift so the step never falls below one unit
    assign shift = (ki_shift > 3'(FRACTION_BITS)) ? 3'(FRACTION_BITS) : ki_shift;
    assign step  = 16'd1 << (FRACTION_BITS - shift);

    // Saturate at both ends
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            acc <= 16'h8000;
        else if (load)
            acc <= load_value;
        else if (enable) begin
            if (early)
                acc <= (acc < step) ? 16'h0000 : acc - step;
            else
                acc <= (acc > 16'hFFFF - step) ? 16'hFFFF : acc + step;
        end
    end

endmodule
