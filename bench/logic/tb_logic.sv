// Logic bench: the loop's logic closed around the block models

`timescale 1ns/1fs

module tb_logic;

    // Reference and logic
    logic        clk_ref = 1'b0;
    logic        rst_n   = 1'b1;
    logic        div_clk;
    logic        early;
    logic [2:0]  addr    = '0;
    logic [15:0] wdata   = '0;
    logic        we      = 1'b0;
    `include "logic_outputs.svh"

    always #10 clk_ref = ~clk_ref;

    wandl_logic dut (.*);

    // Block models
    real  drift     = 1.0;
    real  pd_offset = 0.0;
    real  tail, fast;
    logic ready, ring;

    wandl_bias_model bias_model (
        .en (bias_en), .stby (stby), .drift (drift), .ready (ready), .tail (tail));
    wandl_ring_model ring_model (
        .run (run), .ready (ready), .short (wake), .range (range), .band (band), .code (code),
        .tail (tail), .fast (fast), .ring (ring));
    wandl_divider_model divider_model (
        .ring (ring), .rst (div_rst), .p (p), .s (s), .div (div_clk));
    wandl_detector_model detector_model (
        .clk_ref (clk_ref), .div (div_clk), .stby (stby), .offset_ns (pd_offset), .early (early));
    wandl_prop_model prop_model (
        .early (early), .kp (kp), .stby (stby), .fast (fast));

    // Register addresses
    localparam logic [2:0] CTRL = 3'd0, NDIV = 3'd1, STATUS = 3'd2, GAIN = 3'd3;
    localparam logic [2:0] BAND = 3'd4, CODE = 3'd5, INDEX = 3'd6, TABLE = 3'd7;
    localparam logic [2:0] KP_DEFAULT = 3'd1;
    localparam real FREF_MHZ = 50.0;

    // Results
    int cases = 0;
    int failures = 0;
    int case_failures;
    string case_name;

    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
        cases++;
        $display("case %s", name);
    endtask

    task automatic check(input string what, input bit ok, input string detail);
        if (!ok) begin
            failures++;
            case_failures++;
            $display("  FAIL %s: %s", what, detail);
        end else begin
            $display("  ok   %s: %s", what, detail);
        end
    endtask

    task automatic end_case();
        $display("case %s: %s", case_name, case_failures == 0 ? "pass" : "FAIL");
    endtask

    // Register port, one write a reference cycle
    task automatic write(input logic [2:0] a, input logic [15:0] d);
        @(negedge clk_ref);
        addr = a;
        wdata = d;
        we = 1'b1;
        @(posedge clk_ref);
        #1 we = 1'b0;
    endtask

    task automatic read(input logic [2:0] a, output logic [15:0] d);
        @(negedge clk_ref);
        addr = a;
        #1 d = rdata;
    endtask

    // Phase error at every reference edge, from the divided edge nearest it
    real last_div_edge = -1.0e9;
    real phase_error_ps = 0.0;
    int  ref_cycles = 0;

    // Length of the last divided period, and a count of divided edges
    real div_period_ns = 0.0;
    int  div_edges = 0;

    always @(posedge div_clk) begin
        div_period_ns = $realtime - last_div_edge;
        last_div_edge = $realtime;
        div_edges++;
    end

    always @(posedge clk_ref) begin
        ref_cycles++;
        #5;
        if (last_div_edge > $realtime - 15.0)
            phase_error_ps = 1000.0 * (last_div_edge - ($realtime - 5.0));
        else
            phase_error_ps = 1.0e6;
    end

    // Largest phase error over the next cycles
    task automatic worst_phase(input int cycles, output real worst_ps);
        worst_ps = 0.0;
        repeat (cycles) begin
            @(posedge clk_ref);
            #6;
            if ((phase_error_ps < 0 ? -phase_error_ps : phase_error_ps) > worst_ps)
                worst_ps = phase_error_ps < 0 ? -phase_error_ps : phase_error_ps;
        end
    endtask

    function automatic bit in_dac(input real f_mhz, input int at_range);
        int at_code;
        at_code = ring_model.code_for(f_mhz, at_range, ring_model.band_nearest(f_mhz, at_range));
        return at_code >= 0 && at_code <= 1023;
    endfunction

    // Range of the cases that load their entries through the register port,
    // where one range serves the part: range 1 if it reaches every N inside
    // the DAC, else the lowest range that does; with none, each N takes the
    // first range that reaches it, and range 1 where none does, so that the
    // caller reports the code
    function automatic bit whole_range(input int at_range);
        whole_range = 1'b1;
        for (int n = 12; n <= 20; n++)
            if (!in_dac(n * FREF_MHZ, at_range))
                whole_range = 1'b0;
    endfunction

    `include "model_table.svh"

    function automatic int range_for(input real f_mhz);
        if (given_n(f_mhz) > 0)
            return table_range[given_n(f_mhz)];
        if (whole_range(1))
            return 1;
        for (int r = 0; r < 4; r++)
            if (whole_range(r))
                return r;
        range_for = 1;
        for (int r = 3; r >= 0; r--)
            if (in_dac(f_mhz, r))
                range_for = r;
    endfunction

    function automatic int band_for(input real f_mhz);
        if (given_n(f_mhz) > 0)
            return table_band[given_n(f_mhz)];
        return ring_model.band_nearest(f_mhz, range_for(f_mhz));
    endfunction

    function automatic int code_at(input int n);
        if (n >= 12 && n <= 20 && table_given[n])
            return table_code[n];
        return ring_model.code_for(n * FREF_MHZ, range_for(n * FREF_MHZ), band_for(n * FREF_MHZ));
    endfunction

    // Range that calibration picks for each N: among the ranges whose lowest
    // and highest settings reach it, the one where the smaller of high /
    // target and target / low is largest
    function automatic real range_room(input real f_mhz, input int at_range);
        real low, high;
        low  = ring_model.freq_mhz(at_range, 0, 0, 1.0, 0.0);
        high = ring_model.freq_mhz(at_range, 31, 1023, 1.0, 0.0);
        if (f_mhz < low || f_mhz > high)
            return 0.0;
        return high / f_mhz < f_mhz / low ? high / f_mhz : f_mhz / low;
    endfunction

    function automatic int cal_range(input real f_mhz);
        cal_range = 1;
        for (int r = 0; r < 4; r++)
            if (range_room(f_mhz, r) > range_room(f_mhz, cal_range))
                cal_range = r;
    endfunction

    function automatic int cal_band(input real f_mhz);
        return ring_model.band_nearest(f_mhz, cal_range(f_mhz));
    endfunction

    function automatic int cal_code(input int n);
        return ring_model.code_for(n * FREF_MHZ, cal_range(n * FREF_MHZ), cal_band(n * FREF_MHZ));
    endfunction

    // The entry of N, and the range that reaches it when that is not the one set
    task automatic train(input int n, input int code_offset);
        if (range_for(n * FREF_MHZ) != dut.range_reg)
            write(BAND, {9'd0, 2'(range_for(n * FREF_MHZ)), 5'(band_for(n * FREF_MHZ))});
        write(INDEX, 16'(n - 12));
        write(TABLE, {1'b1, 5'(band_for(n * FREF_MHZ)), 10'(code_at(n) + code_offset)});
    endtask

    task automatic read_entry(input int n, output int entry_code);
        logic [15:0] value;
        write(INDEX, 16'(n - 12));
        read(TABLE, value);
        entry_code = value[9:0];
    endtask

    // Reset everything and wait for the models to stop
    task automatic reset_all();
        we = 1'b0;
        drift = 1.0;
        pd_offset = 0.0;
        detector_model.resolve_ns = 0.5;
        ring_model.start_ns = 0.3;
        @(negedge clk_ref);
        rst_n = 1'b0;
        repeat (3) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (2) @(negedge clk_ref);
    endtask

    // Enable the loop at N with its entry and wait for the release
    task automatic start(input int n, input logic lms);
        write(NDIV, 16'(n));
        write(CTRL, {13'd0, lms, 2'b01});
        wait (run);
        @(posedge clk_ref);
    endtask

    // Frequency of each divided period and its ratio
    real div_times [$];
    int  div_ratios [$];

    always @(posedge div_clk) begin
        div_times.push_back($realtime);
        div_ratios.push_back(divider_model.ratio);
    end

    // Crossing monitor
    crossing_monitor monitor (
        .div_clk (div_clk), .div_rst (div_rst),
        .staged (dut.crossing_inst.staged), .request (dut.crossing_inst.request),
        .pending (dut.crossing_inst.pending), .started (dut.crossing_inst.started),
        .applied (dut.crossing_inst.applied), .code (code), .dac_unit (dac_unit));

    // Decisions against the accumulator's moves on the falling edge
    int   decision_moves = 0;
    int   decision_wrong = 0;
    logic [15:0] acc_before;
    bit   watch_decisions = 1'b0;

    always @(negedge clk_ref) begin
        acc_before = dut.acc;
        #0.01;
        if (watch_decisions && dut.acc_enable && !dut.load_acc
                && acc_before > 16'd64 && acc_before < 16'hFFBF) begin
            decision_moves++;
            if (dut.acc != (early ? acc_before - 16'd64 : acc_before + 16'd64))
                decision_wrong++;
        end
    end

    real worst;
    int  entry;
    int  target_band, target_code;
    logic [15:0] value;

    // Step between two trained N: the largest error from the 10th divided
    // period with the new ratio, and the overshoot in the step's direction
    task automatic measure_step(input int n_from, input int n_to,
                                output real worst_error, output real overshoot, output int first);
        real error_pct, f_target;
        reset_all();
        train(n_from, 0);
        train(n_to, 0);
        start(n_from, 1'b0);
        repeat (300) @(posedge clk_ref);
        div_times.delete();
        div_ratios.delete();
        write(NDIV, 16'(n_to));
        repeat (60) @(posedge clk_ref);
        f_target = n_to * FREF_MHZ;
        first = -1;
        for (int i = 1; i < div_times.size(); i++)
            if (first < 0 && div_ratios[i] == n_to)
                first = i;
        worst_error = 0.0;
        overshoot = 0.0;
        for (int i = first; i >= 1 && i < div_times.size(); i++) begin
            error_pct = 100.0 * (div_ratios[i] / (div_times[i] - div_times[i - 1]) * 1000.0
                                 / f_target - 1.0);
            if (n_to < n_from)
                error_pct = -error_pct;
            if (error_pct > overshoot)
                overshoot = error_pct;
            if (i - first >= 9 && (error_pct < 0 ? -error_pct : error_pct) > worst_error)
                worst_error = error_pct < 0 ? -error_pct : error_pct;
        end
    endtask

    task automatic step_case(input string name, input int n_from, input int n_to);
        real worst_error, overshoot;
        int  first;
        begin_case(name);
        measure_step(n_from, n_to, worst_error, overshoot, first);
        check("new ratio reached the divider", first > 0, $sformatf("first count %0d", first));
        check("frequency within 0.5% from the 10th cycle", worst_error <= 0.5,
              $sformatf("%.3f %%", worst_error));
        check("overshoot under 1%", overshoot < 1.0, $sformatf("%.3f %%", overshoot));
        worst_phase(100, worst);
        check("phase error within 50 ps 60 to 160 cycles after the step", worst <= 50.0,
              $sformatf("%.1f ps", worst));
        end_case();
    endtask

    // Lock at N, enter standby, wake with the ring starting release_ns after
    // the release, and find the last cycle of the window with the phase over 50 ps
    localparam int WAKE_WINDOW = 1000;

    real oe_fell, run_fell;
    localparam int ENTRY_LIMIT = 20;
    int  held_before, held_after;
    logic [15:0] acc_at_oe, acc_asleep, code_read [2], band_read [2], code_asleep, band_asleep;

    task automatic standby_and_wake(input int n, input real release_ns, output int last_unlocked);
        reset_all();
        train(n, 0);
        start(n, 1'b0);
        repeat (700) @(posedge clk_ref);
        // Bound the wait for the entry, since oe is already low when the
        // loop has not locked by the standby write
        oe_fell  = -1.0;
        run_fell = -1.0;
        acc_at_oe = dut.acc;
        write(CTRL, 16'h0003);
        fork : entry
            begin
                fork
                    begin @(negedge oe);  oe_fell  = $realtime; acc_at_oe = dut.acc; end
                    begin @(negedge run); run_fell = $realtime; end
                join
            end
            begin
                repeat (ENTRY_LIMIT) @(posedge clk_ref);
                $display("  standby entry at N = %0d: oe %0s, run %0s within %0d cycles", n,
                         oe_fell < 0.0 ? "never fell" : "fell", run_fell < 0.0 ? "never fell" : "fell",
                         ENTRY_LIMIT);
            end
        join_any
        disable entry;
        @(negedge clk_ref);
        #1 held_before = dut.acc[15:6];
        read(CODE, code_read[0]);
        read(BAND, band_read[0]);
        repeat (50) @(posedge clk_ref);
        held_after = dut.acc[15:6];
        acc_asleep = dut.acc;
        read(CODE, code_read[1]);
        read(BAND, band_read[1]);
        code_asleep = {6'd0, code};
        band_asleep = {9'd0, range, band};
        ring_model.start_ns = release_ns;
        write(CTRL, 16'h0001);
        wait (run);
        last_unlocked = 0;
        for (int cycle = 1; cycle <= WAKE_WINDOW; cycle++) begin
            @(posedge clk_ref);
            #6;
            if (phase_error_ps > 50.0 || phase_error_ps < -50.0)
                last_unlocked = cycle;
        end
    endtask

    // Lock from an entry one LSB off, started where the release puts the
    // ring. The first divided edge can land over a nanosecond early, which
    // the default proportional step takes some hundreds of cycles to slew.
    task automatic lock_case(input int n);
        begin_case($sformatf("lock_n%0d", n));
        reset_all();
        train(n, 1);
        start(n, 1'b0);
        repeat (700) @(posedge clk_ref);
        worst_phase(100, worst);
        check("phase error within 50 ps over cycles 700 to 800", worst <= 50.0,
              $sformatf("%.1f ps", worst));
        check("band from the entry", band == band_for(n * FREF_MHZ),
              $sformatf("band %0d", band));
        end_case();
    endtask

    int reload_code, reload_band, reload_ratio, edges;
    real round_trip;
    int code_before, band_before, ratio_before;
    int misaligned;
    int bad;
    int last_unlocked;

    // Figures of the model bench: the step and the worst wake over one ring
    // period of release phase at N = 12 and 20
    localparam int WAKE_PHASES = 8;

    string bench_mode, only_case;
    real   step_error, step_overshoot, ring_period_ns;
    int    step_first, wake_worst;

    `include "cases_steps.svh"

    task automatic model_figures();
        for (int n = 12; n <= 20; n += 4)
            if (code_at(n) < 0 || code_at(n) > 1023)
                $fatal(1, "model: N = %0d needs code %0d in band %0d of range %0d, outside the DAC",
                       n, code_at(n), band_for(n * FREF_MHZ), range_for(n * FREF_MHZ));
        measure_step(16, 20, step_error, step_overshoot, step_first);
        if (step_first < 0)
            $display("model: the new ratio never reached the divider");
        $display("step_error_pct = %.4f", step_error);
        $display("step_overshoot_pct = %.4f", step_overshoot);
        wake_worst = 0;
        for (int n = 12; n <= 20; n += 8) begin
            ring_period_ns = 1000.0 / (n * FREF_MHZ);
            for (int phase = 0; phase < WAKE_PHASES; phase++) begin
                standby_and_wake(n, 0.3 + ring_period_ns * phase / WAKE_PHASES, last_unlocked);
                $display("model: wake at N = %0d, release %.3f ns later: %0d cycles",
                         n, ring_period_ns * phase / WAKE_PHASES, last_unlocked + 1);
                if (last_unlocked + 1 > wake_worst)
                    wake_worst = last_unlocked + 1;
            end
        end
        $display("wake_lock_cycles = %0d", wake_worst);
    endtask

    // The LMS learns an entry that starts six codes high
    task automatic lms_learns_case();
        int entry;
        begin_case("lms_learns");
        reset_all();
        train(16, 0);
        train(20, 6);
        start(16, 1'b1);
        repeat (700) @(posedge clk_ref);
        for (int trip = 0; trip < 10; trip++) begin
            write(NDIV, 16'd20);
            repeat (300) @(posedge clk_ref);
            write(NDIV, 16'd16);
            repeat (300) @(posedge clk_ref);
        end
        read_entry(20, entry);
        check("entry within one code of the model's code", entry - code_at(20) <= 1
              && code_at(20) - entry <= 1, $sformatf("entry %0d, model %0d", entry, code_at(20)));
        read_entry(16, entry);
        check("the other entry stays", entry - code_at(16) <= 1 && code_at(16) - entry <= 1,
              $sformatf("entry %0d, model %0d", entry, code_at(16)));
        end_case();
    endtask

    `include "cases_crossing.svh"
    `include "cases_temperature.svh"
    `include "cases_calibrated.svh"

    int    temperature_n;
    real   enable_celsius;
    string model_name;

    initial begin
        #1 rst_n = 1'b0;
        #40 rst_n = 1'b1;
        // One case alone, for a planted fault's short command
        if ($value$plusargs("only=%s", only_case)) begin
            if (only_case == "lms_learns")
                lms_learns_case();
            else if (only_case == "temperature") begin
                if (!$value$plusargs("temperature_n=%d", temperature_n)
                        || !$value$plusargs("enable_celsius=%f", enable_celsius)
                        || !$value$plusargs("model=%s", model_name))
                    $fatal(1, "logic bench: the temperature case needs +temperature_n, +enable_celsius and +model");
                read_temperature();
                temperature_case(model_name, temperature_n, enable_celsius);
            end else if (only_case == "calibrated_drift") begin
                if (!$value$plusargs("model=%s", model_name))
                    $fatal(1, "logic bench: the calibrated drift case needs +model");
                calibrated_drift_case(model_name);
            end else
                $fatal(1, "logic bench: case %s cannot run alone", only_case);
            $display("failures = %0d", failures);
            $display("cases = %0d", cases);
            $finish;
        end
        if ($value$plusargs("bench=%s", bench_mode) && bench_mode == "model") begin
            $display("model bench: wandl_logic closed around the fitted block models");
            model_figures();
            $finish;
        end
        $display("logic bench: wandl_logic closed around the block models");

        // Lock at each end of the range and in the middle
        lock_case(20);
        lock_case(16);
        lock_case(12);

        // Steps between trained entries
        step_case("step_up", 16, 20);
        step_case("step_down", 20, 16);

        lms_learns_case();

        // P5: a step from 16 to 20 with the divided edge across the staging
        // edge in 50 ps steps; ratio, band and code change on one reload
        begin_case("one_reload");
        misaligned = 0;
        for (int offset = -20; offset <= 20; offset++) begin
            reset_all();
            train(16, 0);
            train(20, 0);
            ring_model.start_ns = 9.7 + 0.05 * offset;
            start(16, 1'b0);
            repeat (8) @(posedge clk_ref);
            @(posedge div_clk);
            #0.5;
            code_before  = code;
            band_before  = band;
            ratio_before = divider_model.ratio;
            reload_code  = -1;
            reload_band  = -1;
            reload_ratio = -1;
            write(NDIV, 16'd20);
            for (edges = 1; edges <= 8; edges++) begin
                @(posedge div_clk);
                #0.5;
                if (reload_code < 0 && code != code_before)                  reload_code = edges;
                if (reload_band < 0 && band != band_before)                  reload_band = edges;
                if (reload_ratio < 0 && divider_model.ratio != ratio_before) reload_ratio = edges;
            end
            if (reload_code != reload_ratio || reload_band != reload_ratio || reload_ratio < 0)
                misaligned++;
        end
        check("steps with ratio, band and code on one reload", misaligned == 0,
              $sformatf("%0d of 41 offsets misaligned", misaligned));
        end_case();

        // V11: the code counts every cycle while the divided edge sweeps
        // through every phase, the ring unable to reach its target
        begin_case("crossing_sweep");
        reset_all();
        monitor.clear();
        write(BAND, {9'd0, 2'd0, 5'd0});
        write(GAIN, {10'd0, 3'd0, KP_DEFAULT});
        write(CODE, 16'd100);
        start(20, 1'b0);
        repeat (600) @(posedge clk_ref);
        check("no capture of a bundle that moved within 150 ps", monitor.unsafe_captures == 0,
              $sformatf("%0d", monitor.unsafe_captures));
        check("every applied bundle was staged whole", monitor.unstaged == 0,
              $sformatf("%0d unstaged", monitor.unstaged));
        check("DAC units match the applied code", monitor.unit_mismatch == 0,
              $sformatf("%0d", monitor.unit_mismatch));
        // One round trip: up to three divided edges there and three
        // reference edges back
        round_trip = 3 * monitor.divided_period() + 3 * 20.0;
        check("a bundle sent every round trip of the handshake",
              monitor.bundle_writes >= int'($floor(600 * 20.0 / round_trip)),
              $sformatf("%0d in 600 cycles, divided period %.1f ns", monitor.bundle_writes,
                        monitor.divided_period()));
        end_case();

        slow_divided_mix_case();
        standby_writes_case();

        // V12: with the detector resolving 1.1 ns after its clock, every
        // falling edge moves the accumulator by that cycle's decision
        begin_case("decision_timing");
        reset_all();
        detector_model.resolve_ns = 1.1;
        train(20, 0);
        write(GAIN, {10'd0, 3'd0, KP_DEFAULT});
        start(20, 1'b0);
        repeat (20) @(posedge clk_ref);
        decision_moves = 0;
        decision_wrong = 0;
        watch_decisions = 1'b1;
        repeat (100) @(posedge clk_ref);
        watch_decisions = 1'b0;
        check("accumulator steps with the cycle's own decision", decision_wrong == 0
              && decision_moves > 90, $sformatf("%0d wrong of %0d", decision_wrong, decision_moves));
        end_case();

        // V13: the release changes no code or band
        begin_case("release_keeps_codes");
        reset_all();
        train(20, 0);
        write(NDIV, 16'd20);
        write(CTRL, 16'h0001);
        target_band = band_for(1000.0);
        target_code = code_at(20);
        misaligned = 0;
        while (!run) begin
            @(posedge clk_ref);
            #1;
            if (analog_en && (code != target_code || band != target_band))
                misaligned++;
        end
        repeat (6) begin
            @(posedge div_clk);
            #0.5;
            if (code != target_code || band != target_band)
                misaligned++;
        end
        check("DAC code and band held through the release", misaligned == 0,
              $sformatf("%0d cycles off", misaligned));
        end_case();

        // V15: refused writes of N change nothing
        begin_case("bad_writes");
        reset_all();
        train(20, 0);
        start(20, 1'b0);
        repeat (700) @(posedge clk_ref);
        for (int i = 0; i < 5; i++) begin
            bad = (i == 0) ? 21 : (i == 1) ? 44 : (i == 2) ? 16'h0114 : (i == 3) ? 11 : 16'hFFFF;
            write(NDIV, 16'(bad));
            read(STATUS, value);
            check($sformatf("err_n after N = %0d", bad), value[4] == 1'b1, $sformatf("STATUS %h", value));
            read(NDIV, value);
            check($sformatf("N kept after N = %0d", bad), value == 16'd20, $sformatf("NDIV %0d", value));
            repeat (5) @(posedge clk_ref);
            check($sformatf("ratio kept after N = %0d", bad), divider_model.ratio == 20,
                  $sformatf("ratio %0d", divider_model.ratio));
        end
        worst_phase(50, worst);
        check("still in lock", worst <= 50.0, $sformatf("%.1f ps", worst));
        end_case();

        // Standby with held codes, then wake
        begin_case("standby_wake");
        standby_and_wake(20, 0.3, last_unlocked);
        check("ring clamped two reference cycles after oe drops", oe_fell >= 0.0 && run_fell - oe_fell >= 39.0,
              $sformatf("%.1f ns", run_fell - oe_fell));
        check("code held in standby", held_after == held_before,
              $sformatf("%0d against %0d", held_after, held_before));
        check("no accumulator move after oe drops", acc_asleep == acc_at_oe,
              $sformatf("%0d against %0d at oe", acc_asleep, acc_at_oe));
        check("CODE and BAND read back the applied code and band through standby",
              code_read[0] == code_read[1] && band_read[0] == band_read[1]
              && code_read[1] == code_asleep && band_read[1] == band_asleep,
              $sformatf("CODE %0d, %0d, BAND %h, %h, applied %0d, %h", code_read[0], code_read[1],
                        band_read[0], band_read[1], code_asleep, band_asleep));
        check("phase within 50 ps from cycle 30 after the wake", last_unlocked < 30,
              $sformatf("last error over 50 ps at cycle %0d", last_unlocked));
        end_case();

        step_cases();

        `include "cases_sequencer.svh"

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
