// Sign-sign LMS on the table entry of the last step

`timescale 1ns/1ps

module wandl_lms (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       start,
    input  logic [5:0] start_index,
    input  logic       early,
    output logic       update,
    output logic       update_up,
    output logic [5:0] update_index,
    output logic [4:0] run_length
);

    // Sum over 256 cycles and move the entry once the sum passes +-32
    localparam int WINDOW    = 256;
    localparam int THRESHOLD = 32;

    // Decisions of one sign in a row, up to 31, and the cycles since the
    // last run of eight, up to 32
    localparam int RUN_SPOILS = 8;
    localparam int QUIET      = 32;

    logic              active, spoiled, last_early;
    logic [5:0]        quiet;
    logic [8:0]        cycles;
    logic signed [9:0] sum;
    logic signed [9:0] sum_next;

    assign sum_next = early ? sum - 10'sd1 : sum + 10'sd1;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            last_early <= 1'b0;
            run_length <= '0;
            quiet      <= 6'(QUIET);
        end else begin
            last_early <= early;
            if (early != last_early)
                run_length <= 5'd1;
            else if (run_length != 5'd31)
                run_length <= run_length + 5'd1;
            if (run_length >= 5'(RUN_SPOILS))
                quiet <= '0;
            else if (quiet != 6'(QUIET))
                quiet <= quiet + 6'd1;
        end
    end

    // A step that comes within 32 cycles of a run of eight decisions of one
    // sign finds the loop still correcting the previous step's error, before
    // it has changed sign and settled, so its window must not move an entry.
    // Decisions are taken on the falling edge, as in the accumulator.
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            active       <= 1'b0;
            spoiled      <= 1'b0;
            cycles       <= '0;
            sum          <= '0;
            update       <= 1'b0;
            update_up    <= 1'b0;
            update_index <= '0;
        end else begin
            update <= 1'b0;
            if (start && enable) begin
                active       <= 1'b1;
                spoiled      <= quiet != 6'(QUIET);
                cycles       <= '0;
                sum          <= '0;
                update_index <= start_index;
            end else if (active) begin
                sum    <= sum_next;
                cycles <= cycles + 9'd1;
                if (sum_next >= 10'(THRESHOLD) || sum_next <= -10'(THRESHOLD)) begin
                    update    <= !spoiled;
                    update_up <= ~sum_next[9];
                    active    <= 1'b0;
                end else if (cycles == 9'(WINDOW - 1)) begin
                    active <= 1'b0;
                end
            end
        end
    end

endmodule
