// Drift register and its carry to a new operating point

`timescale 1ns/1ps

module wandl_drift (
    input  logic               clk_ref,
    input  logic               rst_n,
    input  logic               clear,
    input  logic               step,
    input  logic               load_acc,
    input  logic               running,
    input  logic [4:0]         load_n,
    input  logic [4:0]         load_band,
    input  logic [15:0]        acc,
    input  logic               excursion,
    output logic               hold,
    output logic signed [21:0] drift,
    input  logic [4:0]         carry_n,
    input  logic [2:0][4:0]    carry_band,
    output logic [2:0][23:0]   carry_offset
);

    // The drift is kept as the code offset divided by N and by the band's
    // weight w, which is the inverse of the DAC's gain in Hz per LSB. The
    // weight follows the band capacitors: w = 1 + 0.0331 (31 - band), held
    // as W = 1024 w. An offset then carries to any N and band as
    // drift x N x W, and a hop or step leaves the register itself unchanged.
    localparam logic [32*16-1:0] INVERSE_WEIGHTS = {
        16'd32768, 16'd31718, 16'd30733, 16'd29808, 16'd28937, 16'd28115, 16'd27339, 16'd26604,
        16'd25908, 16'd25247, 16'd24619, 16'd24022, 16'd23453, 16'd22910, 16'd22392, 16'd21896,
        16'd21423, 16'd20969, 16'd20534, 16'd20117, 16'd19716, 16'd19331, 16'd18961, 16'd18604,
        16'd18261, 16'd17931, 16'd17612, 16'd17304, 16'd17006, 16'd16719, 16'd16442, 16'd16173};
    localparam logic [9*13-1:0] INVERSE_N = {
        13'd3277, 13'd3449, 13'd3641, 13'd3855, 13'd4096, 13'd4369, 13'd4681, 13'd5041, 13'd5461};

    localparam int SETTLE = 256;

    function automatic logic [11:0] weight(input logic [4:0] band);
        return 12'd1024 + 12'((17'd1085 * (5'd31 - band)) >> 5);
    endfunction

    // 2^31 / (N w) for the operating point the loop sits at
    function automatic logic [27:0] scale_of(input logic [4:0] n, input logic [4:0] band);
        logic [12:0] inverse_n;
        inverse_n = (n >= 5'd12 && n <= 5'd20) ? INVERSE_N[(n - 5'd12) * 13 +: 13] : 13'd3277;
        return 28'(inverse_n * INVERSE_WEIGHTS[band * 16 +: 16]);
    endfunction

    logic signed [44:0] total;
    logic [27:0]        scale;
    logic [15:0]        acc_seen;
    logic signed [7:0]  move;
    logic signed [44:0] increment;
    logic [8:0]         settle;

    // One accumulator step at most between two rising edges
    assign move      = 8'(signed'({1'b0, acc}) - signed'({1'b0, acc_seen}));
    assign increment = 45'(move) * 45'(signed'({1'b0, scale}));

    // Count the accumulator's moves outside a step's hold. After a step
    // the loop removes the entry's own error, which is not drift, so the
    // register holds until SETTLE cycles have passed with no excursion (a
    // long run of decisions of one sign, which a drift alone never makes).
    // A release counts every move of its pull-in: that pull-in returns to
    // the code it left unless the part drifted while it was stopped.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            total    <= '0;
            scale    <= scale_of(5'd20, 5'd16);
            acc_seen <= 16'h8000;
            hold     <= 1'b0;
            settle   <= '0;
        end else begin
            acc_seen <= acc;

            if (clear)
                total <= '0;
            else if (!load_acc && !hold)
                total <= total + increment;

            if (!running) begin
                hold   <= 1'b0;
            end else if (step) begin
                hold   <= 1'b1;
                settle <= 9'(SETTLE - 1);
            end else if (excursion) begin
                settle <= 9'(SETTLE - 1);
            end else if (hold) begin
                if (settle == '0)
                    hold <= 1'b0;
                else
                    settle <= settle - 9'd1;
            end

            if (step || load_acc)
                scale <= scale_of(load_n, load_band);
        end
    end

    assign drift = 22'(total >>> 23);

    // Code offset in accumulator units at N and each candidate band
    logic signed [26:0] per_n;

    assign per_n = 27'(drift) * 27'(signed'({1'b0, carry_n}));

    for (genvar slot = 0; slot < 3; slot++) begin : slots
        logic signed [39:0] product;

        assign product            = 40'(per_n) * 40'(signed'({1'b0, weight(carry_band[slot])}));
        assign carry_offset[slot] = 24'(product >>> 18);
    end

endmodule
