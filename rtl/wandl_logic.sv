// WANDL loop logic

`timescale 1ns/1ps

module wandl_logic (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        div_clk,
    input  logic        early,

    input  logic [2:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    output logic [9:0]  code,
    output logic [14:0] dac_unit,
    output logic [5:0]  dac_fine,
    output logic [4:0]  band,
    output logic [1:0]  range,
    output logic [3:0]  p,
    output logic        s,
    output logic [2:0]  kp,
    output logic        bias_en,
    output logic        analog_en,
    output logic        stby,
    output logic        wake,
    output logic        run,
    output logic        div_rst,
    output logic        oe
);

    localparam logic [2:0] CTRL   = 3'd0;
    localparam logic [2:0] NDIV   = 3'd1;
    localparam logic [2:0] STATUS = 3'd2;
    localparam logic [2:0] GAIN   = 3'd3;
    localparam logic [2:0] BAND   = 3'd4;
    localparam logic [2:0] CODE   = 3'd5;
    localparam logic [2:0] INDEX  = 3'd6;
    localparam logic [2:0] TABLE  = 3'd7;

    localparam logic [1:0] RANGE_DEFAULT = 2'd1;
    localparam logic [2:0] KP_DEFAULT    = 3'd1;

    localparam logic [4:0] N_MIN = 5'd12;
    localparam logic [4:0] N_MAX = 5'd20;

    logic        enable, standby, lms_en;
    logic [4:0]  n_div;
    logic        err_n;
    logic [2:0]  kp_reg;
    logic [2:0]  ki_shift;
    logic [4:0]  band_reg;
    logic [1:0]  range_reg;
    logic [5:0]  table_index;

    logic        write_ndiv, n_valid, n_accepted, step, hop, load_step;
    logic [3:0]  step_index, bands_index;
    logic [5:0]  read_index, lms_index;
    logic [15:0] read_entry;
    logic [3:0][15:0] bands_entry;
    logic        load_write, load_acc;
    logic [15:0] load_value, load_held, step_value, hop_value;
    logic [1:0]  step_slot;
    logic [4:0]  step_band, hop_band, step_n, n_applied;
    logic [2:0][15:0] carried;
    logic        track_boost, locked_seen, recentre;
    logic [15:0] recentre_value;
    logic [2:0]  ki_used;
    logic [15:0] acc, acc_next;
    logic        acc_enable;
    logic [3:0]  lms_delay;
    logic [3:0][5:0] lms_delay_index;
    logic        lms_start, lms_update, lms_up;
    logic [4:0]  lms_run;
    logic        drift_hold;
    logic signed [17:0] drift;
    logic [2:0][23:0]   carry_offset;

    logic        seq_busy, seq_n_override, seq_band_set, seq_code_load, seq_integral_hold;
    logic [4:0]  seq_n, seq_band;
    logic [1:0]  seq_range, seq_step_range;
    logic [9:0]  seq_code;
    logic [2:0]  seq_kp;
    logic        seq_table_read, seq_table_write, seq_step_range_known, seq_n_deferred;
    logic [3:0]  seq_table_read_index;
    logic [5:0]  seq_table_write_index;
    logic [15:0] seq_table_write_entry;
    logic [8:0]  seq_failed;
    logic        seq_locked, seq_lol, seq_cal_done, seq_cal_fail;
    logic        code_write, table_write, host_table_write;
    logic [5:0]  table_write_index;
    logic [15:0] table_write_entry;

    // Standby machine and the clock gate at the root of the logic clock
    logic clk_logic, asleep, keep_running, leaving;

    wandl_standby standby_inst (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .enable       (enable),
        .standby      (standby),
        .we           (we),
        .run          (run),
        .clk_logic    (clk_logic),
        .asleep       (asleep),
        .keep_running (keep_running),
        .leaving      (leaving),
        .stby         (stby)
    );

    // Decode a write of N. An N whose entry is not valid is refused, as
    // one outside 12 to 20 is.
    assign write_ndiv = we && addr == NDIV;
    assign n_valid    = wdata >= 16'(N_MIN) && wdata <= 16'(N_MAX);
    assign n_accepted = n_valid && !seq_failed[step_index];
    assign step_index = 4'(wdata[4:0] - N_MIN);

    // Read every band of the new N during its write, else of the present N
    assign bands_index = write_ndiv && n_valid ? step_index : 4'(n_div - N_MIN);
    assign step_n      = write_ndiv && n_valid ? wdata[4:0] : n_div;

    // Read the table for the sequencer, else at the register index
    assign read_index = seq_table_read ? {2'd0, seq_table_read_index} : table_index;

    wandl_table table_inst (
        .clk         (clk_logic),
        .rst_n       (rst_n),
        .read_index  (read_index),
        .read_entry  (read_entry),
        .bands_index (bands_index),
        .bands_entry (bands_entry),
        .write       (table_write),
        .write_index (table_write_index),
        .write_entry (table_write_entry),
        .nudge       (lms_update),
        .nudge_up    (lms_up),
        .nudge_index (lms_index)
    );

    // Carry the drift to every band of that N
    wandl_drift drift_inst (
        .clk_ref      (clk_logic),
        .rst_n        (rst_n),
        .clear        (table_write),
        .step         (load_step),
        .load_acc     (load_acc),
        .running      (acc_enable),
        .n_now        (n_applied),
        .band_now     (band_reg),
        .acc          (acc),
        .ki_shift     (ki_used),
        .excursion    (lms_run >= 5'd16),
        .hold         (drift_hold),
        .drift        (drift),
        .carry_n      (step_n),
        .carry_band   (bands_entry[0][14:10]),
        .carry_offset (carry_offset)
    );

    // Step to a written N
    wandl_step step_inst (
        .write_step  (write_ndiv && n_accepted && !seq_n_deferred),
        .entries     (bands_entry[2:0]),
        .offsets     (carry_offset),
        .accept      (step),
        .load_slot   (step_slot),
        .load_band   (step_band),
        .load_value  (step_value),
        .carried     (carried)
    );

    // Hop to the next band near a DAC end, with the spacings taken from the
    // entries at every step and lock
    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n)
            locked_seen <= 1'b0;
        else
            locked_seen <= seq_locked;
    end

    wandl_track track_inst (
        .clk_ref        (clk_logic),
        .rst_n          (rst_n),
        .init           (step || (seq_locked && !locked_seen)),
        .entries        (bands_entry[2:0]),
        .measured       (bands_entry[3]),
        .carried        (carried),
        .allowed        (acc_enable && !drift_hold && !we && !seq_busy),
        .settled        (!drift_hold),
        .early          (early),
        .band_now       (band_reg),
        .acc            (acc),
        .hop            (hop),
        .hop_band       (hop_band),
        .hop_value      (hop_value),
        .boost          (track_boost),
        .recentre       (recentre),
        .recentre_value (recentre_value)
    );


    assign load_step = step || hop;

    // One code a cycle on the integral path while a hop's boost lasts
    assign ki_used = track_boost ? 3'd0 : ki_shift;

    // Registers
    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) begin
            enable      <= 1'b0;
            standby     <= 1'b0;
            lms_en      <= 1'b0;
            n_div       <= N_MAX;
            err_n       <= 1'b0;
            kp_reg      <= KP_DEFAULT;
            ki_shift    <= 3'd5;
            band_reg    <= 5'd16;
            range_reg   <= RANGE_DEFAULT;
            table_index <= 6'd0;
        end else if (we) begin
            case (addr)
                CTRL: begin
                    enable  <= wdata[0];
                    standby <= wdata[1];
                    lms_en  <= wdata[2];
                end
                NDIV: begin
                    // While a calibration runs or waits for the enable, a
                    // write of N is kept for it; else it steps to a valid entry
                    if (seq_n_deferred) begin
                        err_n <= !n_accepted;
                        if (n_accepted)
                            n_div <= wdata[4:0];
                    end else begin
                        err_n <= !step;
                        if (step) begin
                            n_div    <= wdata[4:0];
                            band_reg <= step_band;
                            if (seq_step_range_known)
                                range_reg <= seq_step_range;
                        end
                    end
                end
                GAIN: begin
                    kp_reg   <= wdata[2:0];
                    ki_shift <= wdata[5:3];
                end
                BAND: begin
                    if (!seq_busy) begin
                        band_reg  <= wdata[4:0];
                        range_reg <= wdata[6:5];
                    end
                end
                INDEX: table_index <= wdata[5:0];
                default: ;
            endcase
        end else if (seq_band_set) begin
            band_reg  <= seq_band;
            range_reg <= seq_range;
        end else if (hop) begin
            band_reg <= hop_band;
        end
    end

    // Load the accumulator with the entry of a step, or with a written code.
    // The write is held from its rising edge to the accumulator's falling edge.
    assign load_write = load_step || code_write || seq_code_load || recentre;
    assign load_value = seq_code_load ? {seq_code, 6'b100000}
                      : code_write    ? {wdata[9:0], 6'b100000}
                      : hop           ? hop_value
                      : recentre      ? recentre_value
                                      : step_value;

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) begin
            load_acc  <= 1'b0;
            load_held <= 16'h8000;
        end else begin
            load_acc  <= load_write;
            if (load_write)
                load_held <= load_value;
        end
    end

    wandl_accumulator accumulator_inst (
        .clk_ref    (clk_logic),
        .rst_n      (rst_n),
        .enable     (acc_enable),
        .early      (early),
        .ki_shift   (ki_used),
        .load       (load_acc),
        .load_value (load_held),
        .acc        (acc),
        .acc_next   (acc_next)
    );

    // Open the LMS window on the first decision of the step's new count: the
    // crossing applies a step at reload k+3, whose count ends at edge k+4.
    // The entry's index travels with it.
    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) begin
            lms_delay       <= '0;
            lms_delay_index <= '0;
        end else begin
            lms_delay       <= {lms_delay[2:0], step};
            lms_delay_index <= {lms_delay_index[2:0], {step_slot, 4'(step_n - N_MIN)}};
        end
    end
    assign lms_start = lms_delay[3];

    wandl_lms lms_inst (
        .clk_ref      (clk_logic),
        .rst_n        (rst_n),
        .enable       (lms_en && run),
        .start        (lms_start),
        .start_index  (lms_delay_index[3]),
        .early        (early),
        .update       (lms_update),
        .update_up    (lms_up),
        .update_index (lms_index),
        .run_length   (lms_run)
    );

    // Enable the analog blocks, then release clamp and divider together. A
    // cold enable waits COLD_SETTLE cycles for the bias to start; a wake from
    // standby, with the bias core running, waits one cycle.
    localparam logic [3:0] COLD_SETTLE = 4'd15;

    logic       active;
    logic [3:0] settle;

    assign active = enable && (!asleep || keep_running) && !stby;

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) begin
            analog_en <= 1'b0;
            run       <= 1'b0;
            settle    <= COLD_SETTLE;
        end else begin
            analog_en <= active;
            if (!active) begin
                run    <= 1'b0;
                settle <= enable ? 4'd0 : COLD_SETTLE;
            end else if (analog_en) begin
                if (settle != 4'd0)
                    settle <= settle - 4'd1;
                else
                    run <= 1'b1;
            end
        end
    end

    // Hold the DAC filter short one cycle past the release, so the step that
    // the starting ring couples into the filter node is absorbed before the
    // filter opens.
    logic run_delayed;

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n)
            run_delayed <= 1'b0;
        else
            run_delayed <= run;
    end

    // Hold the integral path until the crossing shows its own bundle, so
    // the codes seen at the release stay put
    localparam int RELEASE_HOLD = 4;

    logic [RELEASE_HOLD-1:0] run_history;

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n)
            run_history <= '0;
        else
            run_history <= {run_history[RELEASE_HOLD-2:0], run};
    end
    assign acc_enable = run_history[RELEASE_HOLD-1] && run && !leaving && !seq_integral_hold;

    // Refuse host writes of the table and code while the sequencer calibrates
    assign code_write        = we && addr == CODE && !seq_busy;
    assign host_table_write  = we && addr == TABLE && !seq_busy;
    assign table_write       = seq_table_write || host_table_write;
    assign table_write_index = seq_table_write ? seq_table_write_index : table_index;
    assign table_write_entry = seq_table_write ? seq_table_write_entry : wdata;

    wandl_sequencer sequencer_inst (
        .clk_ref            (clk_logic),
        .rst_n              (rst_n),
        .div_clk            (div_clk),
        .early              (early),
        .addr               (addr),
        .wdata              (wdata),
        .we                 (we),
        .enable             (enable),
        .standby            (standby),
        .n_host             (n_div),
        .step               (step),
        .step_index         (step_index),
        .kp_reg             (kp_reg),
        .run                (run),
        .short_active       (wake),
        .loop_closed        (run_history[RELEASE_HOLD-1]),
        .code_now           (acc[15:6]),
        .band_now           (band_reg),
        .range_now          (range_reg),
        .table_entry        (read_entry),
        .busy               (seq_busy),
        .n_override         (seq_n_override),
        .n_cal              (seq_n),
        .band_set           (seq_band_set),
        .band_value         (seq_band),
        .range_value        (seq_range),
        .code_load          (seq_code_load),
        .code_value         (seq_code),
        .integral_hold      (seq_integral_hold),
        .kp                 (seq_kp),
        .table_read         (seq_table_read),
        .table_read_index   (seq_table_read_index),
        .table_write        (seq_table_write),
        .table_write_index  (seq_table_write_index),
        .table_write_entry  (seq_table_write_entry),
        .failed             (seq_failed),
        .step_range_known   (seq_step_range_known),
        .step_range         (seq_step_range),
        .n_deferred         (seq_n_deferred),
        .locked             (seq_locked),
        .lol                (seq_lol),
        .cal_done           (seq_cal_done),
        .cal_fail           (seq_cal_fail)
    );

    // Hold the filter shorts for SHORT_HOLD cycles from an enable and from a
    // range change, besides the release. The replica's filter resistor is a
    // line with its own capacitance, which needs about 1.5 us to charge after
    // a long standby before its short may open.
    localparam logic [7:0] SHORT_HOLD = 8'd128;

    logic [7:0] short_count;
    logic [1:0] range_seen;

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) begin
            short_count <= SHORT_HOLD;
            range_seen  <= RANGE_DEFAULT;
        end else begin
            range_seen <= range_reg;
            if (!analog_en || range_reg != range_seen)
                short_count <= SHORT_HOLD;
            else if (short_count != 8'd0)
                short_count <= short_count - 8'd1;
        end
    end

    // Keep the bias core on through standby and its wake, where stby falls a
    // cycle before analog_en rises, and until the DAC is off at a disable
    assign bias_en = enable || analog_en;

    assign wake    = analog_en && (!run_delayed || short_count != 8'd0);
    assign div_rst = !run;
    assign kp      = !track_boost ? seq_kp : (kp_reg > 3'd3) ? 3'd7 : kp_reg + 3'd4;

    // Decode the upper code bits into thermometer units of 64 LSB
    function automatic logic [14:0] units(input logic [3:0] upper);
        for (int k = 0; k < 15; k++)
            units[k] = upper > 4'(k);
    endfunction

    // Ratio, band, range and code cross as one bundle, staged on the
    // falling reference edge. P and S for the next reload change just after a
    // divided edge, and the counters copy them one prescaler cycle before
    // that reload, where the DAC and band registers take the same bundle.
    localparam int BUNDLE = 37;

    logic [BUNDLE-1:0] bundle_next, bundle_staged, bundle_shown, bundle_reload, bundle_applied;
    logic [9:0]        staged_code;

    assign staged_code = acc_next[15:6];
    assign n_applied   = seq_n_override ? seq_n : n_div;
    assign bundle_next = {n_applied[4:1], n_applied[0], band_reg, range_reg, staged_code,
                          units(staged_code[9:6])};

    wandl_crossing #(
        .WIDTH       (BUNDLE),
        .RESET_VALUE ({4'(N_MAX >> 1), 1'b0, 5'd16, RANGE_DEFAULT, 10'h200, units(4'h8)})
    ) crossing_inst (
        .clk_ref     (clk_logic),
        .rst_n       (rst_n),
        .staged_next (bundle_next),
        .staged      (bundle_staged),
        .shown       (bundle_shown),
        .div_clk     (div_clk),
        .div_rst     (div_rst),
        .reload_next (bundle_reload),
        .applied     (bundle_applied)
    );

    assign p        = bundle_reload[36:33];
    assign s        = bundle_reload[32];
    assign band     = bundle_applied[31:27];
    assign range    = bundle_applied[26:25];
    assign code     = bundle_applied[24:15];
    assign dac_unit = bundle_applied[14:0];
    assign dac_fine = code[5:0];
    assign oe   = run && !leaving && seq_locked;

    // Read back, the code and band in use from the crossing's copy in clk_ref
    logic [9:0] shown_code;
    logic [4:0] shown_band;
    logic [1:0] shown_range;

    assign shown_band  = bundle_shown[31:27];
    assign shown_range = bundle_shown[26:25];
    assign shown_code  = bundle_shown[24:15];

    always_comb begin
        case (addr)
            CTRL:    rdata = {13'd0, lms_en, standby, enable};
            NDIV:    rdata = {11'd0, n_div};
            STATUS:  rdata = {11'd0, err_n, seq_lol, seq_cal_fail, seq_cal_done, seq_locked};
            GAIN:    rdata = {10'd0, ki_shift, kp_reg};
            BAND:    rdata = {9'd0, shown_range, shown_band};
            CODE:    rdata = {6'd0, shown_code};
            INDEX:   rdata = {10'd0, table_index};
            TABLE:   rdata = read_entry;
            default: rdata = 16'h0000;
        endcase
    end

endmodule
