// Phase lock from the detector's decisions

`timescale 1ns/1ps

module wandl_lock_detect (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic clear,
    input  logic enable,
    input  logic early,
    output logic phase_locked,
    output logic sign_changed
);

    // Locked once 128 decisions in a row hold no run of one sign longer
    // than 16. At the running proportional step a run of 16 spans about
    // 50 ps of phase.
    localparam int WINDOW    = 128;
    localparam int RUN_LIMIT = 16;

    logic       last, have_last;
    logic [4:0] run_length;
    logic [7:0] clean;

    // Decisions are taken on the falling edge, as in the accumulator
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            last         <= 1'b0;
            have_last    <= 1'b0;
            run_length   <= '0;
            clean        <= '0;
            phase_locked <= 1'b0;
            sign_changed <= 1'b0;
        end else if (clear) begin
            have_last    <= 1'b0;
            run_length   <= '0;
            clean        <= '0;
            phase_locked <= 1'b0;
            sign_changed <= 1'b0;
        end else if (enable) begin
            last      <= early;
            have_last <= 1'b1;
            if (have_last && early != last) begin
                sign_changed <= 1'b1;
                run_length   <= 5'd1;
            end else if (run_length != 5'(RUN_LIMIT + 1)) begin
                run_length <= run_length + 5'd1;
            end

            // Restart the window after a long run
            if (run_length >= 5'(RUN_LIMIT))
                clean <= '0;
            else if (clean == 8'(WINDOW - 1))
                phase_locked <= 1'b1;
            else
                clean <= clean + 8'd1;
        end
    end

endmodule
