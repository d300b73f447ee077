// Calibration and lock sequencer

`timescale 1ns/1ps

module wandl_sequencer (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        div_clk,
    input  logic        early,

    // Register port and register state
    input  logic [2:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    input  logic        enable,
    input  logic        standby,
    input  logic [4:0]  n_host,
    input  logic        step,
    input  logic [3:0]  step_index,
    input  logic [2:0]  kp_reg,

    // Loop state
    input  logic        run,
    input  logic        short_active,
    input  logic        loop_closed,
    input  logic [9:0]  code_now,
    input  logic [4:0]  band_now,
    input  logic [1:0]  range_now,
    input  logic [15:0] table_entry,

    // Loop control
    output logic        busy,
    output logic        n_override,
    output logic [4:0]  n_cal,
    output logic        band_set,
    output logic [4:0]  band_value,
    output logic [1:0]  range_value,
    output logic        code_load,
    output logic [9:0]  code_value,
    output logic        integral_hold,
    output logic [2:0]  kp,
    output logic        table_read,
    output logic [3:0]  table_read_index,
    output logic        table_write,
    output logic [5:0]  table_write_index,
    output logic [15:0] table_write_entry,

    // Results for each N
    output logic [8:0]  failed,
    output logic        step_range_known,
    output logic [1:0]  step_range,
    output logic        n_deferred,

    // Status
    output logic        locked,
    output logic        lol,
    output logic        cal_done,
    output logic        cal_fail
);

    localparam logic [2:0] CTRL_ADDR  = 3'd0;
    localparam logic [2:0] CODE_ADDR  = 3'd5;
    localparam logic [2:0] BAND_ADDR  = 3'd4;
    localparam logic [2:0] TABLE_ADDR = 3'd7;

    localparam int ENTRIES = 9;

    // Table slots of one N: the band chosen, the next slower and the next faster
    localparam logic [1:0] SLOT_MAIN  = 2'd0;
    localparam logic [1:0] SLOT_BELOW = 2'd1;
    localparam logic [1:0] SLOT_ABOVE = 2'd2;
    localparam logic [1:0] SLOT_STEP  = 2'd3;
    localparam logic [4:0] N_FIRST = 5'd12;
    localparam logic [4:0] N_PROBE = 5'd16;

    // The bias filter settles with a time constant of about 12 us, so the
    // first count waits 82 us for it
    localparam logic [12:0] BIAS_SETTLE    = 13'd4095;
    localparam logic [12:0] SETTLE         = 13'd8;
    localparam logic [12:0] ACQUIRE_LIMIT  = 13'd4095;
    localparam logic [12:0] RELOCK_LIMIT   = 13'd512;
    localparam logic [1:0]  RETRIES        = 2'd3;
    localparam logic [3:0]  FLL_ITERATIONS = 4'd12;

    // Window lengths of the counter: 256, 512 and 2048 cycles
    localparam logic [1:0] PROBE_WINDOW   = 2'd0;
    localparam logic [1:0] SEARCH_WINDOW  = 2'd1;
    localparam logic [1:0] FINE_WINDOW    = 2'd2;
    localparam logic [1:0] MONITOR_WINDOW = 2'd1;

    // Call a loss of lock at six counts in 512 (1.2%)
    localparam logic [13:0] MONITOR_LIMIT = 14'd6;

    localparam logic [4:0] OFF          = 5'd0;
    localparam logic [4:0] BIAS         = 5'd1;
    localparam logic [4:0] PROBE        = 5'd2;
    localparam logic [4:0] PROBE_STORE  = 5'd3;
    localparam logic [4:0] N_BEGIN      = 5'd4;
    localparam logic [4:0] SEARCH       = 5'd5;
    localparam logic [4:0] SEARCH_JUDGE = 5'd6;
    localparam logic [4:0] PICK         = 5'd7;
    localparam logic [4:0] PICK_JUDGE   = 5'd8;
    localparam logic [4:0] FLL_BEGIN    = 5'd9;
    localparam logic [4:0] FLL_JUDGE    = 5'd10;
    localparam logic [4:0] FLL_END      = 5'd11;
    localparam logic [4:0] ACQUIRE      = 5'd12;
    localparam logic [4:0] N_END        = 5'd13;
    localparam logic [4:0] APPLY        = 5'd14;
    localparam logic [4:0] LOCKED       = 5'd15;
    localparam logic [4:0] HOLD         = 5'd16;
    localparam logic [4:0] MEASURE      = 5'd17;
    localparam logic [4:0] COUNT        = 5'd18;
    localparam logic [4:0] LOSS         = 5'd19;
    localparam logic [4:0] PLAN         = 5'd20;
    localparam logic [4:0] RANGE_PICK   = 5'd21;
    localparam logic [4:0] PLAN_RANGE   = 5'd22;
    localparam logic [4:0] GAIN         = 5'd23;
    localparam logic [4:0] GAIN_JUDGE   = 5'd24;
    localparam logic [4:0] DIVIDE       = 5'd25;

    // What a frequency loop is for, and what an acquisition ends in
    localparam logic [1:0] FOR_BELOW  = 2'd0;
    localparam logic [1:0] FOR_ABOVE  = 2'd1;
    localparam logic [1:0] FOR_MAIN   = 2'd2;
    localparam logic [1:0] FOR_RELOCK = 2'd3;

    localparam logic [1:0] AFTER_CAL    = 2'd0;
    localparam logic [1:0] AFTER_APPLY  = 2'd1;
    localparam logic [1:0] AFTER_RELOCK = 2'd2;
    localparam logic [1:0] AFTER_MANUAL = 2'd3;

    logic [4:0]  state, resume;
    logic        cold_pending, host_loaded, manual, all_n;
    logic [1:0]  retries;
    logic [12:0] timer, relock_timer;
    logic        wake_armed, run_seen, woken;

    logic [3:0]  cal_index;
    logic [1:0]  probe_range;
    logic        probe_high;
    logic [9:0]  probe_low_count [4];
    logic [9:0]  probe_high_count [4];
    logic [1:0]  cal_range;

    logic [4:0]  sar_result;
    logic [2:0]  sar_bit;
    logic [4:0]  main_band;
    logic        pick_second;
    logic signed [13:0] pick_first_error, pick_second_error;

    // Band spacing at mid code of the two bands that the pick measured:
    // their difference over 2048 cycles at code 512, over the change that
    // 512 codes make in the main band, in sixteenths of a code
    logic [23:0] dividend;
    logic [10:0] divisor;
    logic [11:0] remainder;
    logic [23:0] quotient;
    logic [4:0]  divide_steps;
    logic signed [14:0] pick_step;
    logic [11:0] remainder_next;

    assign pick_step      = 15'(pick_second_error) - 15'(pick_first_error);
    assign remainder_next = {remainder[10:0], dividend[23]};

    logic [1:0]  fll_for;
    logic [4:0]  fll_band;
    logic [9:0]  fll_code;
    logic        fll_fine, fll_ok;
    logic [3:0]  fll_count;
    logic [1:0]  fll_passes;
    logic [1:0]  acquire_for;

    logic [1:0]  range_of [ENTRIES];
    logic [8:0]  range_known;

    logic              counter_start, counter_active, counter_done;
    logic [1:0]        counter_length, measure_length;
    logic signed [13:0] counter_error, measured;

    logic detector_clear, phase_locked, sign_changed, boost;

    wandl_frequency_counter counter_inst (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .div_clk (div_clk),
        .start   (counter_start),
        .stop    (!run),
        .length  (counter_length),
        .active  (counter_active),
        .done    (counter_done),
        .error   (counter_error)
    );

    wandl_lock_detect detect_inst (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .clear        (detector_clear),
        .enable       (loop_closed && !integral_hold),
        .early        (early),
        .phase_locked (phase_locked),
        .sign_changed (sign_changed)
    );

    // Pick for each N the range with the most room on both sides of it,
    // where the smaller of high / target and target / low is largest. The
    // ring moves by 0.1 to 0.4% a degree at held codes and the band tracking
    // follows it inside this range only, so N is kept from -40 to 125 C
    // where the range spans it at both ends. A part calibrated at 27 C keeps
    // N = 12 and 16 to 20 at tt and 1.8 V; N = 13 to 15 at tt, N = 16 to 20
    // at ff (which of them depends on the supply), N = 18 at ss and 1.8 V,
    // and most N of a part calibrated at -40 or 125 C can lose lock as the
    // die crosses the range and are calibrated again with oe low. The counts
    // are taken over 256 cycles at N = 16, so a setting reaches N x 50 MHz
    // where its count passes 16 N.
    function automatic logic reaches(input logic [1:0] r, input logic [4:0] n);
        return probe_low_count[r] <= {n, 4'd0} && probe_high_count[r] >= {n, 4'd0};
    endfunction

    function automatic logic [19:0] times(input logic [9:0] a, input logic [9:0] b);
        return 20'(a) * 20'(b);
    endfunction

    // The room of r is limited by its top where high x low < target^2
    function automatic logic roomier(input logic [1:0] r, input logic [1:0] s, input logic [4:0] n);
        logic [19:0] target_sq;
        logic        top_r, top_s;
        target_sq = times({1'b0, n, 4'd0}, {1'b0, n, 4'd0});
        top_r = times(probe_high_count[r], probe_low_count[r]) < target_sq;
        top_s = times(probe_high_count[s], probe_low_count[s]) < target_sq;
        if (top_r && top_s)
            return probe_high_count[r] > probe_high_count[s];
        if (top_r)
            return times(probe_high_count[r], probe_low_count[s]) > target_sq;
        if (top_s)
            return target_sq > times(probe_high_count[s], probe_low_count[r]);
        return probe_low_count[r] < probe_low_count[s];
    endfunction

    // The ranges are weighed one a cycle, so one comparison is built
    logic       range_found;
    logic [1:0] range_chosen, range_next;

    // Move the code by 16 codes an edge of error over 512 cycles, or 4 over
    // 2048. That is about 0.6 of the typical DAC gain, so a steeper band
    // still converges without overshoot.
    logic signed [19:0] fll_next;
    logic               fll_at_end;

    assign fll_next = $signed({10'd0, fll_code}) - (fll_fine ? (20'(measured) <<< 2) : (20'(measured) <<< 4));
    assign fll_at_end = (fll_next < 0 && fll_code == 10'd0) || (fll_next > 1023 && fll_code == 10'd1023);

    function automatic logic [13:0] magnitude(input logic signed [13:0] value);
        return value < 0 ? 14'(-value) : 14'(value);
    endfunction

    logic host_write;
    assign host_write = we && (addr == TABLE_ADDR || addr == BAND_ADDR || addr == CODE_ADDR);
    assign step_range_known   = step_index < 4'(ENTRIES) && range_known[step_index];
    assign step_range         = step_index < 4'(ENTRIES) ? range_of[step_index] : 2'd1;

    // Raise kp four steps (x4) until the first change of sign
    assign kp = !boost ? kp_reg : (kp_reg > 3'd3) ? 3'd7 : kp_reg + 3'd4;

    assign busy = !(state == OFF || state == LOCKED || state == HOLD
                    || (state == ACQUIRE && (acquire_for == AFTER_APPLY || acquire_for == AFTER_MANUAL)));
    assign n_override    = busy && state != APPLY;

    // Keep a write of N for the calibration that is running or will run
    assign n_deferred    = busy || (state == OFF && cold_pending && !host_loaded);
    assign integral_hold = !(state == OFF || state == LOCKED || state == ACQUIRE);
    assign table_read_index = 4'(n_host - N_FIRST);
    assign woken            = wake_armed && run && !run_seen;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state             <= OFF;
            resume            <= OFF;
            cold_pending      <= 1'b1;
            host_loaded       <= 1'b0;
            manual            <= 1'b0;
            all_n             <= 1'b0;
            retries           <= '0;
            timer             <= '0;
            relock_timer      <= '0;
            wake_armed        <= 1'b0;
            run_seen          <= 1'b0;
            cal_index         <= '0;
            probe_range       <= '0;
            probe_high        <= 1'b0;
            cal_range         <= 2'd1;
            range_found       <= 1'b0;
            range_chosen      <= 2'd1;
            range_next        <= 2'd0;
            sar_result        <= '0;
            sar_bit           <= '0;
            main_band         <= '0;
            pick_second       <= 1'b0;
            pick_first_error  <= '0;
            pick_second_error <= '0;
            dividend          <= '0;
            divisor           <= '0;
            remainder         <= '0;
            quotient          <= '0;
            divide_steps      <= '0;
            fll_for           <= FOR_MAIN;
            fll_band          <= '0;
            fll_code          <= 10'd512;
            fll_fine          <= 1'b0;
            fll_ok            <= 1'b0;
            fll_count         <= '0;
            fll_passes        <= '0;
            acquire_for       <= AFTER_MANUAL;
            measure_length    <= '0;
            measured          <= '0;
            n_cal             <= N_PROBE;
            band_set          <= 1'b0;
            band_value        <= 5'd16;
            range_value       <= 2'd1;
            code_load         <= 1'b0;
            code_value        <= 10'd512;
            table_read        <= 1'b0;
            table_write       <= 1'b0;
            table_write_index <= '0;
            table_write_entry <= '0;
            counter_start     <= 1'b0;
            counter_length    <= '0;
            detector_clear    <= 1'b0;
            boost             <= 1'b0;
            failed            <= '0;
            range_known       <= '0;
            locked            <= 1'b0;
            lol               <= 1'b0;
            cal_done          <= 1'b0;
            cal_fail          <= 1'b0;
            for (int i = 0; i < 4; i++) begin
                probe_low_count[i]  <= '0;
                probe_high_count[i] <= '0;
            end
            for (int i = 0; i < ENTRIES; i++)
                range_of[i] <= 2'd1;
        end else begin
            band_set       <= 1'b0;
            code_load      <= 1'b0;
            table_write    <= 1'b0;
            counter_start  <= 1'b0;
            detector_clear <= 1'b0;
            run_seen       <= run;

            if (sign_changed && !detector_clear)
                boost <= 1'b0;

            // Hand the loop to a host that loads table, band or code before
            // the cold enable
            if (host_write && state == OFF && cold_pending)
                host_loaded <= 1'b1;

            // Arm the wake on the write that enters standby, since the
            // logic clock may stop for the rest of the standby
            if ((we && addr == CTRL_ADDR && wdata[1:0] == 2'b11) || (enable && standby))
                wake_armed <= 1'b1;

            if (!enable) begin
                state        <= OFF;
                cold_pending <= 1'b1;
                locked       <= 1'b0;
                boost        <= 1'b0;
                wake_armed   <= 1'b0;
                if (!cold_pending)
                    host_loaded <= 1'b0;
            end else if (!run) begin
                // Stop a calibration in standby
                if (busy)
                    state <= OFF;
            end else begin
                case (state)
                    OFF: begin
                        wake_armed <= 1'b0;
                        if (cold_pending && host_loaded) begin
                            cold_pending   <= 1'b0;
                            manual         <= 1'b1;
                            boost          <= 1'b1;
                            detector_clear <= 1'b1;
                            acquire_for    <= AFTER_MANUAL;
                            state          <= ACQUIRE;
                        end else if (cold_pending) begin
                            manual      <= 1'b0;
                            all_n       <= 1'b1;
                            cal_index   <= '0;
                            retries     <= '0;
                            failed      <= '0;
                            range_known <= '0;
                            cal_done    <= 1'b0;
                            cal_fail    <= 1'b0;
                            lol         <= 1'b0;
                            code_value  <= 10'd512;
                            code_load   <= 1'b1;
                            timer       <= BIAS_SETTLE;
                            state       <= BIAS;
                        end else begin
                            state <= APPLY;
                        end
                    end

                    // Wait for the bias
                    BIAS: begin
                        if (timer != 0)
                            timer <= timer - 13'd1;
                        else begin
                            probe_range <= 2'd0;
                            probe_high  <= 1'b0;
                            state       <= PROBE;
                        end
                    end

                    // Count each range at its lowest and highest setting
                    PROBE: begin
                        n_cal          <= N_PROBE;
                        range_value    <= probe_range;
                        band_value     <= probe_high ? 5'd31 : 5'd0;
                        band_set       <= 1'b1;
                        code_value     <= probe_high ? 10'd1023 : 10'd0;
                        code_load      <= 1'b1;
                        measure_length <= PROBE_WINDOW;
                        resume         <= PROBE_STORE;
                        timer          <= SETTLE;
                        state          <= MEASURE;
                    end

                    PROBE_STORE: begin
                        if (probe_high)
                            probe_high_count[probe_range] <= 10'(measured + 14'sd256);
                        else
                            probe_low_count[probe_range] <= 10'(measured + 14'sd256);
                        probe_high <= !probe_high;
                        if (probe_high)
                            probe_range <= probe_range + 2'd1;
                        if (probe_high && probe_range == 2'd3) begin
                            n_cal <= N_FIRST + 5'(cal_index);
                            state <= N_BEGIN;
                        end else begin
                            state <= PROBE;
                        end
                    end

                    // Pick the range and start the band search
                    N_BEGIN: begin
                        range_found  <= 1'b0;
                        range_chosen <= 2'd1;
                        range_next   <= 2'd0;
                        state        <= RANGE_PICK;
                    end

                    RANGE_PICK: begin
                        if (reaches(range_next, n_cal) && (!range_found || roomier(range_next, range_chosen, n_cal))) begin
                            range_found  <= 1'b1;
                            range_chosen <= range_next;
                        end
                        range_next <= range_next + 2'd1;
                        if (range_next == 2'd3)
                            state <= PLAN_RANGE;
                    end

                    PLAN_RANGE: begin
                        if (!range_found) begin
                            failed[cal_index] <= 1'b1;
                            cal_fail          <= 1'b1;
                            state             <= N_END;
                        end else begin
                            cal_range              <= range_chosen;
                            range_of[cal_index]    <= range_chosen;
                            range_known[cal_index] <= 1'b1;
                            sar_result             <= '0;
                            sar_bit                <= 3'd4;
                            state                  <= SEARCH;
                        end
                    end

                    SEARCH: begin
                        range_value    <= cal_range;
                        band_value     <= sar_result | (5'd1 << sar_bit);
                        band_set       <= 1'b1;
                        code_value     <= 10'd512;
                        code_load      <= 1'b1;
                        measure_length <= SEARCH_WINDOW;
                        resume         <= SEARCH_JUDGE;
                        timer          <= SETTLE;
                        state          <= MEASURE;
                    end

                    // Keep the bit unless the ring is fast
                    SEARCH_JUDGE: begin
                        if (measured <= 0)
                            sar_result <= band_value;
                        if (sar_bit == 3'd0) begin
                            pick_second <= 1'b0;
                            state       <= PICK;
                        end else begin
                            sar_bit <= sar_bit - 3'd1;
                            state   <= SEARCH;
                        end
                    end

                    // Measure the bands on either side of the target. The long
                    // window resolves a near tie, where the two bands miss the
                    // target at mid code by less than one edge in 512 cycles.
                    PICK: begin
                        band_value     <= (pick_second && sar_result != 5'd31) ? sar_result + 5'd1 : sar_result;
                        band_set       <= 1'b1;
                        code_value     <= 10'd512;
                        code_load      <= 1'b1;
                        measure_length <= FINE_WINDOW;
                        resume         <= PICK_JUDGE;
                        timer          <= SETTLE;
                        state          <= MEASURE;
                    end

                    PICK_JUDGE: begin
                        if (!pick_second) begin
                            pick_first_error <= measured;
                            pick_second      <= 1'b1;
                            state            <= PICK;
                        end else begin
                            pick_second_error <= measured;
                            main_band <= magnitude(measured) < magnitude(pick_first_error) ? band_value : sar_result;
                            fll_for   <= FOR_BELOW;
                            state     <= PLAN;
                        end
                    end

                    // Calibrate both neighbours, then the band itself
                    PLAN: begin
                        fll_code <= 10'd512;
                        fll_band <= fll_for == FOR_BELOW ? main_band - 5'd1
                                  : fll_for == FOR_ABOVE ? main_band + 5'd1 : main_band;
                        if (fll_for == FOR_BELOW && main_band == 5'd0) begin
                            table_write       <= 1'b1;
                            table_write_index <= {SLOT_BELOW, cal_index};
                            table_write_entry <= 16'h0200;
                            fll_for           <= FOR_ABOVE;
                        end else if (fll_for == FOR_ABOVE && main_band == 5'd31) begin
                            table_write       <= 1'b1;
                            table_write_index <= {SLOT_ABOVE, cal_index};
                            table_write_entry <= 16'h0200;
                            fll_for           <= FOR_MAIN;
                        end else begin
                            fll_passes <= '0;
                            state      <= FLL_BEGIN;
                        end
                    end

                    // Run the frequency loop
                    FLL_BEGIN: begin
                        band_value     <= fll_band;
                        range_value    <= fll_for == FOR_RELOCK ? range_now : cal_range;
                        band_set       <= 1'b1;
                        code_value     <= fll_code;
                        code_load      <= 1'b1;
                        fll_fine       <= 1'b0;
                        fll_count      <= '0;
                        measure_length <= SEARCH_WINDOW;
                        resume         <= FLL_JUDGE;
                        timer          <= SETTLE;
                        state          <= MEASURE;
                    end

                    FLL_JUDGE: begin
                        if (fll_fine && magnitude(measured) <= 14'd1) begin
                            fll_ok <= 1'b1;
                            state  <= FLL_END;
                        end else if (!fll_fine && magnitude(measured) <= 14'd1) begin
                            fll_fine       <= 1'b1;
                            measure_length <= FINE_WINDOW;
                            timer          <= SETTLE;
                            state          <= MEASURE;
                        end else if (fll_at_end || fll_count == FLL_ITERATIONS) begin
                            fll_ok <= 1'b0;
                            state  <= FLL_END;
                        end else begin
                            fll_count  <= fll_count + 4'd1;
                            fll_code   <= fll_next < 0 ? 10'd0 : fll_next > 1023 ? 10'd1023 : 10'(fll_next);
                            code_value <= fll_next < 0 ? 10'd0 : fll_next > 1023 ? 10'd1023 : 10'(fll_next);
                            code_load  <= 1'b1;
                            timer      <= SETTLE;
                            state      <= MEASURE;
                        end
                    end

                    // Store a neighbour, or hand the band to the bang-bang loop
                    FLL_END: begin
                        case (fll_for)
                            FOR_BELOW: begin
                                table_write       <= 1'b1;
                                table_write_index <= {SLOT_BELOW, cal_index};
                                table_write_entry <= {fll_ok, fll_band, fll_code};
                                fll_for           <= FOR_ABOVE;
                                state             <= PLAN;
                            end
                            FOR_ABOVE: begin
                                table_write       <= 1'b1;
                                table_write_index <= {SLOT_ABOVE, cal_index};
                                table_write_entry <= {fll_ok, fll_band, fll_code};
                                fll_for           <= FOR_MAIN;
                                state             <= PLAN;
                            end
                            default: begin
                                if (fll_ok && fll_for == FOR_MAIN && fll_passes == 2'd0) begin
                                    state <= GAIN;
                                end else if (fll_ok) begin
                                    boost          <= 1'b1;
                                    detector_clear <= 1'b1;
                                    timer          <= ACQUIRE_LIMIT;
                                    acquire_for    <= fll_for == FOR_RELOCK ? AFTER_RELOCK : AFTER_CAL;
                                    state          <= ACQUIRE;
                                end else if (fll_for == FOR_RELOCK) begin
                                    state <= LOSS;
                                end else begin
                                    failed[cal_index] <= 1'b1;
                                    cal_fail          <= 1'b1;
                                    state             <= N_END;
                                end
                            end
                        endcase
                    end

                    // Count the main band 512 codes from its code, toward mid code
                    GAIN: begin
                        code_value     <= fll_code >= 10'd512 ? fll_code - 10'd512 : fll_code + 10'd512;
                        code_load      <= 1'b1;
                        measure_length <= FINE_WINDOW;
                        resume         <= GAIN_JUDGE;
                        timer          <= SETTLE;
                        state          <= MEASURE;
                    end

                    GAIN_JUDGE: begin
                        divisor      <= 11'(magnitude(measured));
                        dividend     <= pick_step > 0 && pick_step < 15'sd2048 ? {pick_step[10:0], 13'd0} : '0;
                        remainder    <= '0;
                        quotient     <= '0;
                        divide_steps <= 5'd24;
                        state        <= DIVIDE;
                    end

                    // Divide a bit a cycle, store the spacing, then lock at the code
                    DIVIDE: begin
                        if (divide_steps != 5'd0) begin
                            divide_steps <= divide_steps - 5'd1;
                            dividend     <= dividend << 1;
                            if (remainder_next >= {1'b0, divisor}) begin
                                remainder <= remainder_next - {1'b0, divisor};
                                quotient  <= {quotient[22:0], 1'b1};
                            end else begin
                                remainder <= remainder_next;
                                quotient  <= {quotient[22:0], 1'b0};
                            end
                        end else begin
                            table_write       <= 1'b1;
                            table_write_index <= {SLOT_STEP, cal_index};
                            table_write_entry <= {divisor != 0 && quotient != 0 && quotient < 24'd16384,
                                                  main_band == sar_result, quotient[13:0]};
                            code_value        <= fll_code;
                            code_load         <= 1'b1;
                            boost             <= 1'b1;
                            detector_clear    <= 1'b1;
                            timer             <= ACQUIRE_LIMIT;
                            acquire_for       <= AFTER_CAL;
                            state             <= ACQUIRE;
                        end
                    end

                    // Wait for phase lock
                    ACQUIRE: begin
                        if (woken) begin
                            wake_armed     <= 1'b0;
                            boost          <= 1'b1;
                            detector_clear <= 1'b1;
                        end else if (step && !detector_clear) begin
                            boost          <= 1'b1;
                            detector_clear <= 1'b1;
                            retries        <= '0;
                            timer          <= ACQUIRE_LIMIT;
                        end else if (phase_locked && !detector_clear) begin
                            case (acquire_for)
                                AFTER_CAL: begin
                                    table_write       <= 1'b1;
                                    table_write_index <= {SLOT_MAIN, cal_index};
                                    table_write_entry <= {1'b1, band_now, code_now};
                                    failed[cal_index] <= 1'b0;
                                    state             <= N_END;
                                end
                                AFTER_RELOCK: begin
                                    table_write       <= 1'b1;
                                    table_write_index <= {SLOT_MAIN, 4'(n_cal - N_FIRST)};
                                    table_write_entry <= {1'b1, band_now, code_now};
                                    state             <= n_cal == n_host ? LOCKED : APPLY;
                                    locked            <= n_cal == n_host;
                                    if (n_cal == n_host)
                                        retries <= '0;
                                    lol               <= lol && n_cal != n_host;
                                end
                                default: begin
                                    locked  <= 1'b1;
                                    lol     <= 1'b0;
                                    retries <= '0;
                                    state   <= LOCKED;
                                end
                            endcase
                        end else if (acquire_for != AFTER_MANUAL) begin
                            if (timer != 0)
                                timer <= timer - 13'd1;
                            else if (acquire_for != AFTER_APPLY && fll_passes != 2'd2) begin
                                fll_passes <= fll_passes + 2'd1;
                                fll_code   <= code_now;
                                state      <= FLL_BEGIN;
                            end else if (acquire_for == AFTER_CAL) begin
                                failed[cal_index] <= 1'b1;
                                cal_fail          <= 1'b1;
                                state             <= N_END;
                            end else if (acquire_for == AFTER_APPLY) begin
                                locked     <= 1'b0;
                                fll_passes <= '0;
                                n_cal      <= n_host;
                                fll_for  <= FOR_RELOCK;
                                fll_band <= band_now;
                                fll_code <= code_now;
                                state    <= FLL_BEGIN;
                            end else begin
                                state <= LOSS;
                            end
                        end
                    end

                    // Go to the next N, or lock at the host's N
                    N_END: begin
                        if (all_n && cal_index != 4'(ENTRIES - 1)) begin
                            cal_index <= cal_index + 4'd1;
                            n_cal     <= n_cal + 5'd1;
                            state     <= N_BEGIN;
                        end else begin
                            if (all_n) begin
                                cal_done     <= 1'b1;
                                cold_pending <= 1'b0;
                            end
                            all_n <= 1'b0;
                            if (n_cal == n_host && !failed[cal_index]) begin
                                locked  <= 1'b1;
                                lol     <= 1'b0;
                                retries <= '0;
                                state   <= LOCKED;
                            end else begin
                                state <= APPLY;
                            end
                        end
                    end

                    // Load the entry of the host's N
                    APPLY: begin
                        if (table_read) begin
                            table_read <= 1'b0;
                            if (failed[table_read_index] || !table_entry[15]) begin
                                if (retries == RETRIES) begin
                                    locked <= 1'b0;
                                    lol    <= 1'b1;
                                    state  <= HOLD;
                                end else begin
                                    retries     <= retries + 2'd1;
                                    cal_index   <= table_read_index;
                                    probe_range <= 2'd0;
                                    probe_high  <= 1'b0;
                                    state       <= PROBE;
                                end
                            end else begin
                                range_value    <= range_of[table_read_index];
                                band_value     <= table_entry[14:10];
                                band_set       <= 1'b1;
                                code_value     <= table_entry[9:0];
                                code_load      <= 1'b1;
                                boost          <= 1'b1;
                                detector_clear <= 1'b1;
                                timer          <= ACQUIRE_LIMIT;
                                acquire_for    <= AFTER_APPLY;
                                state          <= ACQUIRE;
                            end
                        end else begin
                            table_read <= 1'b1;
                        end
                    end

                    // Watch the count, and the lock after a step or a wake
                    LOCKED: begin
                        if (woken || (step && !detector_clear)) begin
                            wake_armed     <= 1'b0;
                            boost          <= woken;
                            detector_clear <= 1'b1;
                            relock_timer   <= RELOCK_LIMIT;
                            if (step)
                                retries <= '0;
                        end else if (relock_timer != 0 && !detector_clear) begin
                            if (phase_locked)
                                relock_timer <= '0;
                            else if (relock_timer == 13'd1 && !manual) begin
                                locked       <= 1'b0;
                                relock_timer <= '0;
                                fll_passes   <= '0;
                                n_cal        <= n_host;
                                fll_for      <= FOR_RELOCK;
                                fll_band     <= band_now;
                                fll_code     <= code_now;
                                state        <= FLL_BEGIN;
                            end else
                                relock_timer <= relock_timer - 13'd1;
                        end

                        // Count 512-cycle windows
                        if (loop_closed && (step || (!counter_active && !counter_start && !counter_done))) begin
                            counter_length <= MONITOR_WINDOW;
                            counter_start  <= 1'b1;
                        end
                        if (counter_done && !counter_start && (magnitude(counter_error) >= MONITOR_LIMIT
                                                               || code_now == 10'd0 || code_now == 10'd1023))
                            state <= LOSS;
                    end

                    // Rerun the calibration. Three reruns in a row that end
                    // without lock hold the code; a rerun that locks clears the count.
                    LOSS: begin
                        locked <= 1'b0;
                        lol    <= 1'b1;
                        if (manual) begin
                            boost          <= 1'b1;
                            detector_clear <= 1'b1;
                            acquire_for    <= AFTER_MANUAL;
                            state          <= ACQUIRE;
                        end else if (retries == RETRIES) begin
                            state <= HOLD;
                        end else begin
                            retries     <= retries + 2'd1;
                            cal_index   <= 4'(n_host - N_FIRST);
                            probe_range <= 2'd0;
                            probe_high  <= 1'b0;
                            state       <= PROBE;
                        end
                    end

                    // Hold the code until another N
                    HOLD: begin
                        if (step) begin
                            retries        <= '0;
                            boost          <= 1'b1;
                            detector_clear <= 1'b1;
                            timer          <= ACQUIRE_LIMIT;
                            acquire_for    <= AFTER_APPLY;
                            state          <= ACQUIRE;
                        end
                    end

                    // Let the settings arrive, then count
                    MEASURE: begin
                        if (timer != 0)
                            timer <= timer - 13'd1;
                        else if (!short_active) begin
                            counter_length <= measure_length;
                            counter_start  <= 1'b1;
                            state          <= COUNT;
                        end
                    end

                    COUNT: begin
                        if (counter_done && !counter_start) begin
                            measured <= counter_error;
                            state    <= resume;
                        end
                    end

                    default: state <= OFF;
                endcase
            end
        end
    end

endmodule
