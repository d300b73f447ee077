// Integral code table, one entry per N

`timescale 1ns/1ps

module wandl_table (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  read_index,
    output logic [15:0] read_entry,
    input  logic        write,
    input  logic [3:0]  write_index,
    input  logic [15:0] write_entry,
    input  logic        nudge,
    input  logic        nudge_up,
    input  logic [3:0]  nudge_index
);

    // Entry layout: valid, band[4:0], code[9:0]; index is N - 12
    localparam int ENTRIES = 9;

    logic [15:0] entry [ENTRIES];
    logic [9:0]  nudge_code;

    assign read_entry = (read_index < 4'(ENTRIES)) ? entry[read_index] : 16'h0000;
    assign nudge_code = entry[nudge_index][9:0];

    // Write from the register port, or move one LSB for the LMS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < ENTRIES; i++)
                entry[i] <= 16'h0200;
        end else if (write && write_index < 4'(ENTRIES)) begin
            entry[write_index] <= write_entry;
        end else if (nudge && nudge_index < 4'(ENTRIES)) begin
            if (nudge_up && nudge_code != 10'h3FF)
                entry[nudge_index][9:0] <= nudge_code + 10'd1;
            else if (!nudge_up && nudge_code != 10'h000)
                entry[nudge_index][9:0] <= nudge_code - 10'd1;
        end
    end

endmodule
