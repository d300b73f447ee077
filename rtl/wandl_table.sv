// Integral code table, three bands and a band spacing per N

`timescale 1ns/1ps

module wandl_table (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  read_index,
    output logic [15:0] read_entry,
    input  logic [3:0]  bands_index,
    output logic [3:0][15:0] bands_entry,
    input  logic        write,
    input  logic [5:0]  write_index,
    input  logic [15:0] write_entry,
    input  logic        nudge,
    input  logic        nudge_up,
    input  logic [5:0]  nudge_index
);

    // Entry layout: valid, band[4:0], code[9:0]. The index is {slot, N - 12},
    // where slot 0 holds the band that calibration chose for N, slot 1 the
    // next slower band and slot 2 the next faster one. Slot 3 holds valid,
    // whether the pair of bands measured starts at the main band, and their
    // spacing at mid code in sixteenths of a code.
    localparam int N_COUNT = 9;
    localparam int SLOTS   = 4;

    logic [15:0] entry [SLOTS][N_COUNT];
    logic [9:0]  nudge_code;

    function automatic logic exists(input logic [5:0] index);
        return 3'(index[5:4]) < 3'(SLOTS) && index[3:0] < 4'(N_COUNT);
    endfunction

    assign read_entry = exists(read_index) ? entry[read_index[5:4]][read_index[3:0]] : 16'h0000;
    assign nudge_code = exists(nudge_index) ? entry[nudge_index[5:4]][nudge_index[3:0]][9:0] : 10'h000;

    // Every slot of one N, for a step or a hop
    for (genvar slot = 0; slot < SLOTS; slot++) begin : slots
        assign bands_entry[slot] = bands_index < 4'(N_COUNT) ? entry[slot][bands_index] : 16'h0000;
    end

    // Write from the register port, or move one LSB for the LMS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int slot = 0; slot < SLOTS; slot++)
                for (int n = 0; n < N_COUNT; n++)
                    entry[slot][n] <= 16'h0200;
        end else if (write && exists(write_index)) begin
            entry[write_index[5:4]][write_index[3:0]] <= write_entry;
        end else if (nudge && exists(nudge_index)) begin
            if (nudge_up && nudge_code != 10'h3FF)
                entry[nudge_index[5:4]][nudge_index[3:0]][9:0] <= nudge_code + 10'd1;
            else if (!nudge_up && nudge_code != 10'h000)
                entry[nudge_index[5:4]][nudge_index[3:0]][9:0] <= nudge_code - 10'd1;
        end
    end

endmodule
