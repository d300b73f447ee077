// Sign-sign LMS on the table entry of the last step

`timescale 1ns/1ps

module wandl_lms (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic enable,
    input  logic start,
    input  logic early,
    output logic update,
    output logic update_up
);

    // Sum over 256 cycles and move the entry once the sum passes +-32
    localparam int WINDOW    = 256;
    localparam int THRESHOLD = 32;

    logic              active;
    logic [8:0]        cycles;
    logic signed [9:0] sum;
    logic signed [9:0] sum_next;

    assign sum_next = early ? sum - 10'sd1 : sum + 10'sd1;

    // Decisions are taken on the falling edge, as in the accumulator
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            active    <= 1'b0;
            cycles    <= '0;
            sum       <= '0;
            update    <= 1'b0;
            update_up <= 1'b0;
        end else begin
            update <= 1'b0;
            if (start && enable) begin
                active <= 1'b1;
                cycles <= '0;
                sum    <= '0;
            end else if (active) begin
                sum    <= sum_next;
                cycles <= cycles + 9'd1;
                if (sum_next >= 10'(THRESHOLD) || sum_next <= -10'(THRESHOLD)) begin
                    update    <= 1'b1;
                    update_up <= ~sum_next[9];
                    active    <= 1'b0;
                end else if (cycles == 9'(WINDOW - 1)) begin
                    active <= 1'b0;
                end
            end
        end
    end

endmodule
