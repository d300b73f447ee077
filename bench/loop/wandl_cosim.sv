// Loop-bench wrapper around the logic for ngspice d_cosim

`timescale 1ps/1ps

module wandl_cosim (
    input  logic       clk_ref,
    input  logic       div_clk,
    input  logic       early,
    output logic [14:0] unit,
    output logic [5:0] fine,
    output logic [4:0] band,
    output logic [1:0] range,
    output logic [3:0] p,
    output logic       s,
    output logic [2:0] kp,
    output logic       bias_en,
    output logic       analog_en,
    output logic       stby,
    output logic       wake,
    output logic       run,
    output logic       div_rst,
    output logic       oe
);

    logic        rst_n = 1'b1;
    logic [2:0]  addr  = '0;
    logic [15:0] wdata = '0;
    logic        we    = 1'b0;
    logic [15:0] rdata;
    logic [9:0]  logic_code;
    logic [14:0] logic_unit;
    logic [5:0]  logic_fine;
    logic [4:0]  logic_band;
    logic [1:0]  logic_range;
    logic [3:0]  logic_p;
    logic [2:0]  logic_kp;
    logic        logic_s, logic_bias_en, logic_analog_en, logic_stby, logic_wake, logic_run, logic_div_rst, logic_oe;

    // d_cosim reports an output only when it changes, and the deck's digital
    // nodes start at zero, so the operating point at time zero would see every
    // code at zero. The wrapper therefore sends each output as its change from
    // the preset level that the bench gives in +levels, and the deck's bridge
    // of every bit that is high in the preset is inverted. The operating point
    // then holds the preset codes, and the outputs stay at zero until the
    // preset is loaded.
    localparam int OUTPUTS = 43;

    logic                started = 1'b0;
    logic [OUTPUTS-1:0]  levels = '0;
    logic [OUTPUTS-1:0]  logic_outputs;
    logic [OUTPUTS-1:0]  sent;

    // Bit of the filter shorts in the output vector
    localparam int WAKE_BIT = 3;

    int n_preset, band_preset, range_preset, code_preset, kp_preset, ki_preset, lms_preset;
    int fraction_preset, short_hold, shorts_open;
    int step_at, n_step, band_step, code_step;

    wandl_logic logic_inst (
        .clk_ref   (clk_ref),
        .rst_n     (rst_n),
        .div_clk   (div_clk),
        .early     (early),
        .addr      (addr),
        .wdata     (wdata),
        .we        (we),
        .rdata     (rdata),
        .code      (logic_code),
        .dac_unit  (logic_unit),
        .dac_fine  (logic_fine),
        .band      (logic_band),
        .range     (logic_range),
        .p         (logic_p),
        .s         (logic_s),
        .kp        (logic_kp),
        .bias_en   (logic_bias_en),
        .analog_en (logic_analog_en),
        .stby      (logic_stby),
        .wake      (logic_wake),
        .run       (logic_run),
        .div_rst   (logic_div_rst),
        .oe        (logic_oe)
    );

    assign logic_outputs = {logic_unit, logic_fine, logic_band, logic_range, logic_p, logic_s, logic_kp,
                            logic_bias_en, logic_analog_en, logic_stby, logic_wake, logic_run, logic_div_rst, logic_oe};
    // A run that starts long after a wake holds the filter shorts open from
    // the operating point on, as they are in lock; the logic's own wake then
    // never reaches the deck
    always_comb begin
        sent = logic_outputs;
        if (shorts_open != 0)
            sent[WAKE_BIT] = 1'b0;
    end

    assign {unit, fine, band, range, p, s, kp, bias_en, analog_en, stby, wake, run, div_rst, oe} =
        started ? sent ^ levels : '0;

    // One register write a reference cycle, set up on the falling edge
    task automatic write(input logic [2:0] a, input logic [15:0] d);
        addr  = a;
        wdata = d;
        we    = 1'b1;
        @(negedge clk_ref);
        we    = 1'b0;
    endtask

    // Load the preset into the logic's own state, as the registers and the
    // standby machine hold it one edge after a wake: codes applied, the
    // filters shorted and the clamp still on. The short hold is +short_hold
    // reference cycles (0 by default, since the deck starts from the settled
    // operating point). The first reference edge then releases the clamp and
    // the divider together, and the next one, or the end of the short hold,
    // opens the filters. The sequencer starts in lock under
    // host control, so clk_out runs from the release and the run keeps the
    // running gain without the wake's x4.
    task automatic preset;
        logic [36:0] bundle;

        logic_inst.n_div                = 5'(n_preset);
        logic_inst.kp_reg               = 3'(kp_preset);
        logic_inst.ki_shift             = 3'(ki_preset);
        logic_inst.band_reg             = 5'(band_preset);
        logic_inst.range_reg            = 2'(range_preset);
        logic_inst.enable               = 1'b1;
        logic_inst.standby              = 1'b0;
        logic_inst.lms_en               = 1'(lms_preset);
        logic_inst.settle               = 4'd0;
        logic_inst.analog_en            = 1'b1;
        logic_inst.short_count          = 8'(short_hold);
        logic_inst.range_seen           = 2'(range_preset);
        logic_inst.accumulator_inst.acc = {10'(code_preset), 6'(fraction_preset)};
        logic_inst.sequencer_inst.state        = logic_inst.sequencer_inst.LOCKED;
        logic_inst.sequencer_inst.locked       = 1'b1;
        logic_inst.sequencer_inst.manual       = 1'b1;
        logic_inst.sequencer_inst.cold_pending = 1'b0;
        #0;
        bundle = logic_inst.bundle_next;
        logic_inst.crossing_inst.staged = bundle;
        logic_inst.crossing_inst.shown  = bundle;
        #0;
    endtask

    // Read the preset from the bench and load it before the first reference edge
    initial begin
        if (!$value$plusargs("n=%d", n_preset))          n_preset = 20;
        if (!$value$plusargs("band=%d", band_preset))    band_preset = 16;
        if (!$value$plusargs("range=%d", range_preset))  range_preset = 1;
        if (!$value$plusargs("code=%d", code_preset))    code_preset = 512;
        if (!$value$plusargs("kp=%d", kp_preset))        kp_preset = 1;
        if (!$value$plusargs("ki=%d", ki_preset))        ki_preset = 5;
        if (!$value$plusargs("lms=%d", lms_preset))      lms_preset = 0;
        if (!$value$plusargs("fraction=%d", fraction_preset)) fraction_preset = 32;
        if (!$value$plusargs("short_hold=%d", short_hold)) short_hold = 0;
        if (!$value$plusargs("shorts_open=%d", shorts_open)) shorts_open = 0;
        if (fraction_preset < 0 || fraction_preset > 63)
            $display("wandl_cosim: error: +fraction=%0d is outside 0 to 63", fraction_preset);
        if (short_hold < 0 || short_hold > 255)
            $display("wandl_cosim: error: +short_hold=%0d is outside 0 to 255", short_hold);
        if (!$value$plusargs("step_at=%d", step_at))     step_at = 0;
        if (!$value$plusargs("n_step=%d", n_step))       n_step = n_preset;
        if (!$value$plusargs("band_step=%d", band_step)) band_step = band_preset;
        if (!$value$plusargs("code_step=%d", code_step)) code_step = code_preset;
        if (!$value$plusargs("levels=%b", levels))
            $display("wandl_cosim: error: no +levels of the preset outputs");
        $display("wandl_cosim: N %0d range %0d band %0d code %0d kp %0d ki %0d lms %0d fraction %0d short_hold %0d shorts_open %0d",
                 n_preset, range_preset, band_preset, code_preset, kp_preset, ki_preset,
                 lms_preset, fraction_preset, short_hold, shorts_open);

        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        preset();
        if (sent !== levels)
            $display("wandl_cosim: error: preset outputs %b differ from the deck's levels %b",
                     sent, levels);
        started = 1'b1;
        $display("wandl_cosim: preset loaded at %0t ps", $time);

        // Train the entry of the step and write its N later in the run
        if (step_at > 0) begin
            @(negedge clk_ref);
            write(3'd6, 16'(n_step - 12));
            write(3'd7, {1'b1, 5'(band_step), 10'(code_step)});
            repeat (step_at - 2) @(negedge clk_ref);
            write(3'd1, 16'(n_step));
            $display("wandl_cosim: step to N %0d written at %0t ps", n_step, $time);
        end
    end

    // Report each release and the code of every cycle for the bench log
    always @(negedge logic_div_rst)
        if (started)
            $display("wandl_cosim: divider released at %0t ps", $time);

    // Report the opening of the filter shorts and every DAC code sent
    always @(negedge sent[WAKE_BIT])
        if (started)
            $display("wandl_cosim: filter shorts opened at %0t ps", $time);

    always @(logic_code)
        if (started)
            $display("wandl_cosim: dac code %0d at %0t ps", logic_code, $time);

    // Report the accumulator with the decision it takes at this edge, so the
    // bench can check that the integral path moves the right way
    always @(negedge clk_ref)
        if (logic_run) begin
            $display("wandl_cosim: code %0d band %0d at %0t ps",
                     logic_inst.acc[15:6], logic_inst.band_reg, $time);
            $display("wandl_cosim: acc %0d early %0d enable %0d load %0d at %0t ps",
                     logic_inst.acc, early, logic_inst.acc_enable, logic_inst.load_acc, $time);
            $fflush();
        end

endmodule
