// Divided-edge counter

`timescale 1ns/1ps

module wandl_frequency_counter (
    input  logic               clk_ref,
    input  logic               rst_n,
    input  logic               div_clk,
    input  logic               start,
    input  logic               stop,
    input  logic [1:0]         length,
    output logic               active,
    output logic               done,
    output logic signed [13:0] error
);

    localparam int BITS = 13;

    // Window lengths in reference cycles
    function automatic logic [11:0] cycles(input logic [1:0] select);
        case (select)
            2'd0:    cycles = 12'd256;
            2'd1:    cycles = 12'd512;
            default: cycles = 12'd2048;
        endcase
    endfunction

    function automatic logic [BITS-1:0] to_gray(input logic [BITS-1:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [BITS-1:0] from_gray(input logic [BITS-1:0] gray);
        for (int i = BITS - 1; i >= 0; i--)
            from_gray[i] = (i == BITS - 1) ? gray[i] : from_gray[i + 1] ^ gray[i];
    endfunction

    // Count divided edges in Gray code, so a sample taken at any moment is
    // one of two neighbouring counts.
    logic [BITS-1:0] edges, edges_gray;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            edges      <= '0;
            edges_gray <= '0;
        end else begin
            edges      <= edges + 1'b1;
            edges_gray <= to_gray(edges + 1'b1);
        end
    end

    // Synchronise the count
    logic [BITS-1:0] sync1, sync2, seen, base;
    logic [11:0]     remaining, window;
    logic [BITS-1:0] counted;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            sync1 <= '0;
            sync2 <= '0;
        end else begin
            sync1 <= edges_gray;
            sync2 <= sync1;
        end
    end

    assign seen    = from_gray(sync2);
    assign counted = seen - base;

    // Difference the count across the window
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            active    <= 1'b0;
            done      <= 1'b0;
            error     <= '0;
            base      <= '0;
            remaining <= '0;
            window    <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                active    <= 1'b1;
                base      <= seen;
                window    <= cycles(length);
                remaining <= cycles(length);
            end else if (stop) begin
                active <= 1'b0;
            end else if (active) begin
                if (remaining == 12'd1) begin
                    active <= 1'b0;
                    done   <= 1'b1;
                    error  <= 14'($signed({1'b0, counted}) - $signed({2'b0, window}));
                end
                remaining <= remaining - 12'd1;
            end
        end
    end

endmodule
