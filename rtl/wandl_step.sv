// Step and band-hop selection

`timescale 1ns/1ps

module wandl_step (
    input  logic             write_step,
    input  logic             hop_allowed,
    input  logic [1:0]       slot,
    input  logic [4:0]       band_now,
    input  logic [9:0]       code_now,
    input  logic [2:0][15:0] entries,
    input  logic [2:0][23:0] offsets,
    output logic             accept,
    output logic             hop,
    output logic [1:0]       load_slot,
    output logic [4:0]       load_band,
    output logic [15:0]      load_value
);

    // Slots of the table: the band calibration chose, the next slower and
    // the next faster one
    localparam logic [1:0] MAIN = 2'd0;
    localparam logic [1:0] SLOW = 2'd1;
    localparam logic [1:0] FAST = 2'd2;

    // Hop points: the top and bottom 32 codes, 1/32 of the span
    localparam logic [9:0] HOP_HIGH = 10'd991;
    localparam logic [9:0] HOP_LOW  = 10'd32;

    logic [2:0][15:0] carried;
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

    // A neighbour is used only if it is valid and one band away, so a hop
    // never passes band 0 or 31
    function automatic logic faster_ok(input logic [4:0] from, input logic [1:0] to);
        return valid[to] && from != 5'd31 && bands[to] == from + 5'd1;
    endfunction

    function automatic logic slower_ok(input logic [4:0] from, input logic [1:0] to);
        return valid[to] && from != 5'd0 && bands[to] == from - 5'd1;
    endfunction

    // Pick the slot for a step, or the neighbour for a hop
    logic [9:0] main_code;
    logic [4:0] main_band;
    logic [1:0] step_slot, hop_slot;
    logic       up, down, hop_found;

    assign main_code = carried[MAIN][15:6];
    assign main_band = bands[MAIN];
    assign step_slot = main_code > HOP_HIGH && faster_ok(main_band, FAST) ? FAST
                     : main_code < HOP_LOW && slower_ok(main_band, SLOW) ? SLOW : MAIN;

    assign up        = code_now > HOP_HIGH;
    assign down      = code_now < HOP_LOW;
    assign hop_slot  = up ? (slot == SLOW ? MAIN : FAST) : (slot == FAST ? MAIN : SLOW);
    assign hop_found = up   ? slot != FAST && faster_ok(band_now, hop_slot)
                     : down ? slot != SLOW && slower_ok(band_now, hop_slot) : 1'b0;

    assign accept     = write_step && valid[MAIN];
    assign hop        = !write_step && hop_allowed && hop_found;
    assign load_slot  = accept ? step_slot : hop_slot;
    assign load_band  = bands[load_slot];
    assign load_value = carried[load_slot];

endmodule
