// Loop settings into the divided-clock domain

`timescale 1ns/1ps

module wandl_crossing #(
    parameter int          WIDTH = 37,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             clk_ref,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] staged_next,

    input  logic             div_clk,
    input  logic             div_rst,
    output logic [WIDTH-1:0] staged,
    output logic [WIDTH-1:0] reload_next,
    output logic [WIDTH-1:0] applied
);

    // Eight banks in a ring. The writer never overwrites the bank that the
    // reader may still be reading, and the reader only follows a pointer that
    // changes one bit a write, so a capture is always one whole bundle.
    localparam int BANKS = 8;

    logic [WIDTH-1:0] bank [BANKS];
    logic [2:0]       head, head_gray;
    logic [2:0]       read_gray, read_sync1, read_sync2;
    logic [2:0]       head_sync1, head_sync2;
    logic [2:0]       next_head;
    logic             blocked, changed;
    logic [1:0]       release_count;
    logic [WIDTH-1:0] bundle;

    function automatic logic [2:0] to_gray(input logic [2:0] value);
        return value ^ (value >> 1);
    endfunction

    // Write a changed bundle on the falling reference edge
    assign next_head = head + 3'd1;
    assign blocked   = to_gray(next_head) == read_sync2;
    assign changed   = staged_next != bank[head];
    assign staged    = bank[head];

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < BANKS; i++)
                bank[i] <= RESET_VALUE;
            head      <= '0;
            head_gray <= '0;
        end else if (changed && !blocked) begin
            bank[next_head] <= staged_next;
            head            <= next_head;
            head_gray       <= to_gray(next_head);
        end
    end

    // Bring the reader's pointer back for the writer
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            read_sync1 <= '0;
            read_sync2 <= '0;
        end else begin
            read_sync1 <= read_gray;
            read_sync2 <= read_sync1;
        end
    end

    // Follow the writer's pointer through two flops, then take that bank
    function automatic logic [2:0] from_gray(input logic [2:0] gray);
        return {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
    endfunction

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            head_sync1 <= '0;
            head_sync2 <= '0;
            read_gray  <= '0;
            bundle     <= RESET_VALUE;
        end else begin
            head_sync1 <= head_gray;
            head_sync2 <= head_sync1;
            read_gray  <= head_sync2;
            bundle     <= bank[from_gray(head_sync2)];
        end
    end

    // Show the staged bundle from the divider's reset until the pointers have
    // passed both synchroniser flops, so the release itself changes nothing.
    always_ff @(posedge div_clk or posedge div_rst) begin
        if (div_rst)
            release_count <= '0;
        else if (release_count != 2'd3)
            release_count <= release_count + 2'd1;
    end

    assign applied     = (release_count == 2'd3) ? bundle : staged;
    assign reload_next = (release_count >= 2'd2) ? bank[from_gray(head_sync2)] : staged;

endmodule
