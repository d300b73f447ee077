// Band tracking near the DAC ends

`timescale 1ns/1ps

module wandl_track (
    input  logic             clk_ref,
    input  logic             rst_n,
    input  logic             init,
    input  logic [2:0][15:0] entries,
    input  logic [2:0][15:0] carried,
    input  logic [15:0]      measured,
    input  logic             allowed,
    input  logic             settled,
    input  logic             early,
    input  logic [4:0]       band_now,
    input  logic [15:0]      acc,
    output logic             hop,
    output logic [4:0]       hop_band,
    output logic [15:0]      hop_value,
    output logic             boost,
    output logic             recentre,
    output logic [15:0]      recentre_value
);

    // Slots of the table entries: the band in use, the next slower and the next faster
    localparam int MAIN = 0, SLOW = 1, FAST = 2;

    // Hop points: the top and bottom 32 codes. A landing is held 64 codes
    // inside the DAC, so a poor spacing cannot hop straight back.
    localparam logic [9:0] HOP_HIGH  = 10'd991;
    localparam logic [9:0] HOP_LOW   = 10'd32;
    localparam logic [9:0] LAND_HIGH = 10'd959;
    localparam logic [9:0] LAND_LOW  = 10'd64;

    // The band capacitors are binary, so the step from band b to b + 1
    // grows with the number of low bits of b that are set: by 1.12, 1.24,
    // 1.32 and 1.41 times the step that sets bit 0 alone, within 12% over
    // range 1 at tt, ss_hot and ff_cold, range 0 at ff_cold and 125 C and
    // range 2 at -40 C (osc block runs, schematic). One base spacing is
    // kept, in accumulator units at mid code for a step of bit 0 alone.
    // Before any is measured it is 300 codes.
    localparam int KINDS = 5;
    localparam logic [15:0] BASE_DEFAULT = 16'd19200;
    localparam logic [KINDS*8-1:0] RATIO   = {8'd180, 8'd169, 8'd158, 8'd143, 8'd128};
    localparam logic [KINDS*9-1:0] INVERSE = {9'd182, 9'd194, 9'd207, 9'd229, 9'd256};

    // The code at which the ring's frequency would reach zero lies about
    // 2^14 codes below mid code, so a spacing taken at code c is the
    // mid-code spacing times 1 + (c - 512) / 2^14, and a step down is the
    // step up times 1 + spacing / 2^14
    localparam int ZERO_SHIFT = 14;

    logic [15:0] base;

    function automatic logic [2:0] kind_of(input logic [4:0] lower);
        return !lower[0] ? 3'd0 : !lower[1] ? 3'd1 : !lower[2] ? 3'd2 : !lower[3] ? 3'd3 : 3'd4;
    endfunction

    // Hop when the code passes a hop point and a band lies beyond it. The
    // products are written out, one wire each.
    logic        up, down;
    logic [9:0]  code_now;
    logic [2:0]  kind;
    logic [23:0] kind_product;
    logic [15:0] kind_spacing;
    logic signed [37:0] step_square;
    logic signed [30:0] here_product;
    logic signed [18:0] step_mid, step_here, landing;

    assign code_now     = acc[15:6];
    assign up           = code_now > HOP_HIGH && band_now != 5'd31;
    assign down         = code_now < HOP_LOW && band_now != 5'd0;
    assign kind         = kind_of(up ? band_now : band_now - 5'd1);
    assign kind_product = 24'(base) * 24'(RATIO[kind * 8 +: 8]);
    assign kind_spacing = (kind_product >> 7) > 24'h00FFFF ? 16'hFFFF : 16'(kind_product >> 7);
    assign step_square  = 38'(signed'({3'd0, kind_spacing})) * 38'(signed'({3'd0, kind_spacing}));
    assign step_mid     = up ? signed'({3'd0, kind_spacing})
                             : signed'({3'd0, kind_spacing}) + 19'(step_square >>> (ZERO_SHIFT + 6));
    assign here_product = 31'(step_mid) * (31'(signed'({1'b0, code_now})) - 31'sd512);
    assign step_here    = step_mid + 19'(here_product >>> ZERO_SHIFT);
    assign landing      = up ? signed'({3'd0, acc}) - step_here : signed'({3'd0, acc}) + step_here;

    assign hop       = allowed && (up || down);
    assign hop_band  = up ? band_now + 5'd1 : band_now - 5'd1;
    assign hop_value = landing < signed'({3'd0, LAND_LOW, 6'b100000})  ? {LAND_LOW, 6'b100000}
                     : landing > signed'({3'd0, LAND_HIGH, 6'b100000}) ? {LAND_HIGH, 6'b100000}
                                                                       : 16'(landing);

    // Spacings of the entries of the N in use, taken at the main entry's code
    logic signed [18:0] faster_seen, slower_seen;
    logic       faster_ok, slower_ok;
    logic [9:0] main_code;

    assign main_code   = carried[MAIN][15:6];
    assign faster_ok   = entries[MAIN][15] && entries[FAST][15] && entries[MAIN][14:10] != 5'd31
                         && entries[FAST][14:10] == entries[MAIN][14:10] + 5'd1;
    assign slower_ok   = entries[MAIN][15] && entries[SLOW][15] && entries[MAIN][14:10] != 5'd0
                         && entries[SLOW][14:10] == entries[MAIN][14:10] - 5'd1;
    assign faster_seen = signed'({3'd0, carried[MAIN]}) - signed'({3'd0, carried[FAST]});
    assign slower_seen = signed'({3'd0, carried[SLOW]}) - signed'({3'd0, carried[MAIN]});

    // Spacing a settled hop shows: the code it left against the code the
    // loop settled at
    logic        pending, pending_up;
    logic [2:0]  pending_kind;
    logic [15:0] pending_acc;
    logic signed [18:0] seen;

    assign seen = pending_up ? signed'({3'd0, pending_acc}) - signed'({3'd0, acc})
                             : signed'({3'd0, acc}) - signed'({3'd0, pending_acc});

    // One conversion serves the entries at an init and a settled hop: the
    // spacing seen at a code, taken back to mid code and to a step up, and
    // then to the base by its kind
    logic               use_entries, from_below;
    logic signed [18:0] taken, taken_mid, taken_up;
    logic [9:0]         taken_code;
    logic [2:0]         taken_kind;
    logic [15:0]        taken_base;

    // Without a valid neighbour the spacing that calibration measured at
    // mid code serves, on the pair of bands that it measured
    logic       use_measured;
    logic [4:0] measured_lower;

    assign use_measured   = !faster_ok && !slower_ok;
    assign measured_lower = measured[14] ? entries[MAIN][14:10] : entries[MAIN][14:10] - 5'd1;

    assign use_entries = init && !hop;
    assign from_below  = use_entries ? !faster_ok && slower_ok : !pending_up;
    assign taken       = !use_entries ? seen
                       : faster_ok    ? faster_seen
                       : slower_ok    ? slower_seen
                                      : signed'({3'd0, measured[13:0], 2'd0});
    assign taken_code  = !use_entries ? pending_acc[15:6] : use_measured ? 10'd512 : main_code;
    assign taken_kind  = !use_entries ? pending_kind
                       : faster_ok    ? kind_of(entries[MAIN][14:10])
                       : slower_ok    ? kind_of(entries[MAIN][14:10] - 5'd1)
                                      : kind_of(measured_lower);
    logic signed [30:0] taken_product;
    logic signed [37:0] taken_square;
    logic [27:0]        base_product;

    assign taken_product = 31'(taken) * (31'(signed'({1'b0, taken_code})) - 31'sd512);
    assign taken_mid     = taken - 19'(taken_product >>> ZERO_SHIFT);
    assign taken_square  = 38'(taken_mid) * 38'(taken_mid);
    assign taken_up      = from_below ? taken_mid - 19'(taken_square >>> (ZERO_SHIFT + 6)) : taken_mid;
    assign base_product  = 28'(taken_up) * 28'(INVERSE[taken_kind * 9 +: 9]);
    assign taken_base    = 16'(base_product >> 8);

    // Spacing of the kind that the pending hop used
    logic [23:0] pending_product;
    logic [15:0] pending_spacing;

    assign pending_product = 24'(base) * 24'(RATIO[pending_kind * 8 +: 8]);
    assign pending_spacing = (pending_product >> 7) > 24'h00FFFF ? 16'hFFFF : 16'(pending_product >> 7);

    // A spacing under half or over twice the one used is a hop that did not
    // settle where it should, and is not learned. An entry's spacing must
    // lie between 64 codes and the whole DAC.
    function automatic logic plausible(input logic signed [18:0] value, input logic [15:0] used);
        return value < 19'sh10000 && value >= signed'({4'd0, used[15:1]}) && value <= signed'({2'd0, used, 1'b0});
    endfunction

    function automatic logic in_dac(input logic signed [18:0] value);
        return value >= 19'sd4096 && value < 19'sh10000;
    endfunction

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            base         <= BASE_DEFAULT;
            pending      <= 1'b0;
            pending_up   <= 1'b0;
            pending_kind <= '0;
            pending_acc  <= '0;
        end else if (hop) begin
            pending      <= 1'b1;
            pending_up   <= up;
            pending_kind <= kind;
            pending_acc  <= acc;
        end else if (init) begin
            pending <= 1'b0;
            if ((faster_ok || slower_ok || (measured[15] && entries[MAIN][15])) && in_dac(taken_up))
                base <= taken_base;
        end else if (pending && settled) begin
            pending <= 1'b0;
            if (plausible(taken_up, pending_spacing))
                base <= taken_base;
        end
    end

    // Raise both gains from a hop until the landing's error has shown as a
    // run of four decisions of one sign and the sign has changed. Only a run
    // that ends after the landing has crossed (eight cycles) counts. A
    // landing that shows no such run within 64 cycles needs no boost.
    //
    // With the integral step alone, a landing error e moves the code at a
    // constant rate until the phase it built up is undone, so the sign
    // changes when the code has gone twice as far as e. The code is then
    // set back to the middle of the landing and the present code, which
    // leaves the error of the proportional step and of the crossing's few
    // cycles of latency. At one code a cycle the phase stays within half
    // a reference period for a landing error up to the square root of the
    // DAC's gain a code, 0.69% at ss_hot.
    localparam int RUN_SHOWN   = 4;
    localparam int BOOST_LIMIT = 64;
    localparam int CROSSED     = 8;

    logic        last_early, run_seen;
    logic [2:0]  run_length;
    logic [6:0]  boost_cycles;
    logic [15:0] landed;
    logic [16:0] middle;

    assign middle         = 17'(landed) + 17'(acc);
    assign recentre       = boost && run_seen && early != last_early;
    assign recentre_value = middle[16:1];

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            boost        <= 1'b0;
            last_early   <= 1'b0;
            run_seen     <= 1'b0;
            run_length   <= '0;
            boost_cycles <= '0;
            landed       <= '0;
        end else begin
            last_early <= early;
            if (hop)
                run_length <= '0;
            else if (early != last_early)
                run_length <= 3'd1;
            else if (run_length != 3'(RUN_SHOWN))
                run_length <= run_length + 3'd1;

            if (hop) begin
                boost        <= 1'b1;
                run_seen     <= 1'b0;
                boost_cycles <= '0;
                landed       <= hop_value;
            end else if (boost) begin
                boost_cycles <= boost_cycles + 7'd1;
                if (run_length == 3'(RUN_SHOWN) && boost_cycles >= 7'(CROSSED))
                    run_seen <= 1'b1;
                if (recentre || (!run_seen && boost_cycles == 7'(BOOST_LIMIT)))
                    boost <= 1'b0;
            end
        end
    end

endmodule
