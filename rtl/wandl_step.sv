// Step selection

`timescale 1ns/1ps

module wandl_step (
    input  logic             write_step,
    input  logic [2:0][15:0] entries,
    input  logic [2:0][23:0] offsets,
    output logic             accept,
    output logic [1:0]       load_slot,
    output logic [4:0]       load_band,
    output logic [15:0]      load_value,
    output logic [2:0][15:0] carried
);

    // Slots of the table: the band calibration chose, the next slower and
    // the next faster one
    localparam logic [1:0] MAIN = 2'd0;
    localparam logic [1:0] SLOW = 2'd1;
    localparam logic [1:0] FAST = 2'd2;

    // A step whose carried code passes a hop point of the band tracking
    // lands in the neighbour instead
    localparam logic [9:0] HOP_HIGH = 10'd991;
    localparam logic [9:0] HOP_LOW  = 10'd32;

    logic [2:0]       valid;
    logic [2:0][4:0]  bands;

    // Entry code at mid-LSB plus the carried drift, held inside the DAC
    for (genvar s = 0; s < 3; s++) begin : slots
        logic signed [24:0] sum;

        assign valid[s]   = entries[s][15];
        assign bands[s]   = entries[s][14:10];
        assign sum        = signed'(25'({entries[s][9:0], 6'b100000})) + signed'(25'(signed'(offsets[s])));
        assign carried[s] = sum < 0 ? 16'h0000 : sum > 25'sh00FFFF ? 16'hFFFF : sum[15:0];
    end

    // A neighbour is used only if it is valid and one band away
    function automatic logic faster_ok(input logic [4:0] from, input logic [1:0] to);
        return valid[to] && from != 5'd31 && bands[to] == from + 5'd1;
    endfunction

    function automatic logic slower_ok(input logic [4:0] from, input logic [1:0] to);
        return valid[to] && from != 5'd0 && bands[to] == from - 5'd1;
    endfunction

    // Pick the slot for a step
    logic [9:0] main_code;
    logic [4:0] main_band;
    logic [1:0] step_slot;

    assign main_code = carried[MAIN][15:6];
    assign main_band = bands[MAIN];
    assign step_slot = main_code > HOP_HIGH && faster_ok(main_band, FAST) ? FAST
                     : main_code < HOP_LOW && slower_ok(main_band, SLOW) ? SLOW : MAIN;

    assign accept     = write_step && valid[MAIN];
    assign load_slot  = step_slot;
    assign load_band  = bands[load_slot];
    assign load_value = carried[load_slot];

endmodule
