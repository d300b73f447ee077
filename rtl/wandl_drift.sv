// Drift register and its carry to a new operating point

`timescale 1ns/1ps

module wandl_drift (
    input  logic               clk_ref,
    input  logic               rst_n,
    input  logic               clear,
    input  logic               step,
    input  logic               load_acc,
    input  logic               running,
    input  logic [4:0]         n_now,
    input  logic [4:0]         band_now,
    input  logic [15:0]        acc,
    input  logic [2:0]         ki_shift,
    input  logic               excursion,
    output logic               hold,
    output logic signed [17:0] drift,
    input  logic [4:0]         carry_n,
    input  logic [4:0]         carry_band,
    output logic [2:0][23:0]   carry_offset
);

    // The drift is kept as the code offset divided by N and by the band's
    // weight w, which is the inverse of the DAC's gain in Hz per LSB. The
    // weight follows the typical ring's band capacitors, w = 1 + 0.0331
    // (31 - band), so W = 1024 w = 1024 + 1085 (31 - band) / 32. An offset
    // then carries to any N and band as drift x N x W, and a hop or step
    // leaves the register itself unchanged.

    // 2^12 / w by band, and 2^14 / N for N = 12 to 20
    localparam logic [32*13-1:0] INVERSE_WEIGHTS = {
        13'd4096, 13'd3965, 13'd3842, 13'd3726, 13'd3617, 13'd3514, 13'd3417, 13'd3325,
        13'd3238, 13'd3156, 13'd3077, 13'd3003, 13'd2932, 13'd2864, 13'd2799, 13'd2737,
        13'd2678, 13'd2621, 13'd2567, 13'd2515, 13'd2465, 13'd2416, 13'd2370, 13'd2326,
        13'd2283, 13'd2241, 13'd2201, 13'd2163, 13'd2126, 13'd2090, 13'd2055, 13'd2022};
    localparam logic [9*11-1:0] INVERSE_N = {
        11'd819, 11'd862, 11'd910, 11'd964, 11'd1024, 11'd1092, 11'd1170, 11'd1260, 11'd1365};

    localparam int SETTLE        = 256;
    localparam int FRACTION_BITS = 6;

    function automatic logic [10:0] inverse_n_of(input logic [4:0] n);
        return (n >= 5'd12 && n <= 5'd20) ? INVERSE_N[(n - 5'd12) * 11 +: 11] : 11'd819;
    endfunction

    logic signed [39:0] total;
    logic [22:0]        scale;
    logic [10:0]        multiplier;
    logic [22:0]        multiplicand;
    logic               busy;
    logic [15:0]        acc_seen;
    logic [2:0]         shift;
    logic [29:0]        increment;
    logic [8:0]         settle;
    logic               stepped;
    logic [4:0]         scale_n, scale_band;

    // One accumulator step at most between two rising edges, of the size
    // that ki_shift sets
    assign shift     = (ki_shift > 3'(FRACTION_BITS)) ? 3'(FRACTION_BITS) : ki_shift;
    assign increment = 30'(scale) << (FRACTION_BITS - shift);

    // Scale 2^26 / (N w) of the operating point in use, by shift and add
    // over eleven cycles, worked out again whenever its N or band differs
    // from the one the scale was made for: a step, a hop, a host write of
    // the band and each setting of the sequencer alike. No move is counted
    // until it is done.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            scale        <= 23'(inverse_n_of(5'd20) * INVERSE_WEIGHTS[16 * 13 +: 13]);
            scale_n      <= 5'd20;
            scale_band   <= 5'd16;
            multiplier   <= '0;
            multiplicand <= '0;
        end else if (!busy && (n_now != scale_n || band_now != scale_band)) begin
            scale        <= '0;
            scale_n      <= n_now;
            scale_band   <= band_now;
            multiplier   <= inverse_n_of(n_now);
            multiplicand <= 23'(INVERSE_WEIGHTS[band_now * 13 +: 13]);
        end else if (multiplier != '0) begin
            if (multiplier[0])
                scale <= scale + multiplicand;
            multiplier   <= multiplier >> 1;
            multiplicand <= multiplicand << 1;
        end
    end
    assign busy = multiplier != '0;

    // Count the accumulator's moves outside a step's hold. After a step
    // the loop removes the entry's own error, which is not drift, so the
    // register holds until SETTLE cycles have passed with no excursion (a
    // long run of decisions of one sign, which a drift alone never makes).
    // A release counts every move of its pull-in, which returns to the code
    // it left unless the part drifted while it was stopped. After a step
    // taken while stopped the release holds as a step does.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            total    <= '0;
            acc_seen <= 16'h8000;
            hold     <= 1'b0;
            settle   <= '0;
            stepped  <= 1'b0;
        end else begin
            acc_seen <= acc;

            if (clear)
                total <= '0;
            else if (!load_acc && !hold && !busy && acc > acc_seen)
                total <= total + 40'(increment);
            else if (!load_acc && !hold && !busy && acc < acc_seen)
                total <= total - 40'(increment);

            if (!running) begin
                hold    <= 1'b0;
                settle  <= 9'(SETTLE - 1);
                stepped <= stepped || step;
            end else if (stepped) begin
                hold    <= 1'b1;
                stepped <= 1'b0;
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
        end
    end

    assign drift = 18'(total >>> 22);

    // Code offset in accumulator units at N and each candidate band. The
    // weight is linear in the band, so the neighbours of the main band
    // differ from it by one band's step of weight, and only a neighbour one
    // band away is ever used.
    localparam int WEIGHT_STEP = 1085;

    logic signed [22:0] per_n;
    logic signed [35:0] per_band, neighbour_step;
    logic signed [39:0] main_product;

    assign per_n          = drift * signed'({1'b0, carry_n});
    assign per_band       = per_n * WEIGHT_STEP;
    assign neighbour_step = per_band >>> 5;
    assign main_product   = (40'(per_n) <<< 10) + ((40'(per_band) * signed'({1'b0, 5'd31 - carry_band})) >>> 5);

    assign carry_offset[0] = 24'(main_product >>> 14);
    assign carry_offset[1] = 24'((main_product + 40'(neighbour_step)) >>> 14);
    assign carry_offset[2] = 24'((main_product - 40'(neighbour_step)) >>> 14);

endmodule
