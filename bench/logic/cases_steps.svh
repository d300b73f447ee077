// Step cases

    localparam int SLOT_MAIN = 0, SLOT_SLOW = 1, SLOT_FAST = 2;
    localparam real TAIL_EXPONENT = 0.6;

    // Set the tail so that the frequency at a fixed code is (1 + fraction) times its own
    task automatic set_frequency_drift(input real fraction);
        drift = (1.0 + fraction) ** (1.0 / TAIL_EXPONENT);
    endtask

    function automatic int code_in(input int n, input int at_band);
        return ring_model.code_for(n * FREF_MHZ, range_for(n * FREF_MHZ), at_band);
    endfunction

    // Write one slot of N's entry; a band that cannot reach N inside the DAC is left invalid
    task automatic train_slot(input int n, input int slot, input int at_band, input int code_offset);
        int at_code;
        at_code = code_in(n, at_band) + code_offset;
        write(INDEX, 16'({2'(slot), 4'(n - 12)}));
        if (at_band >= 0 && at_band <= 31 && at_code >= 0 && at_code <= 1023)
            write(TABLE, {1'b1, 5'(at_band), 10'(at_code)});
        else
            write(TABLE, 16'h0200);
    endtask

    // Train N in a main band and both neighbours, as cold start does
    task automatic train_bands(input int n, input int main_band, input int code_offset);
        if (range_for(n * FREF_MHZ) != dut.range_reg)
            write(BAND, {9'd0, 2'(range_for(n * FREF_MHZ)), 5'(main_band)});
        train_slot(n, SLOT_MAIN, main_band, code_offset);
        train_slot(n, SLOT_SLOW, main_band - 1, 0);
        train_slot(n, SLOT_FAST, main_band + 1, 0);
    endtask

    // Step in lock: the largest frequency error from the 10th to the 60th
    // divided period of the new ratio, then the largest phase error over
    // cycles 300 to 350 after the write
    task automatic step_in_lock(input int n_to, output real worst_error, output real worst_ps);
        real error_pct;
        int  first;
        div_times.delete();
        div_ratios.delete();
        write(NDIV, 16'(n_to));
        repeat (70) @(posedge clk_ref);
        first = -1;
        for (int i = 1; i < div_times.size(); i++)
            if (first < 0 && div_ratios[i] == n_to)
                first = i;
        worst_error = first < 0 ? 100.0 : 0.0;
        for (int i = first + 9; first > 0 && i < div_times.size() && i < first + 60; i++) begin
            error_pct = 100.0 * (div_ratios[i] / (div_times[i] - div_times[i - 1]) * 1000.0
                                 / (n_to * FREF_MHZ) - 1.0);
            error_pct = error_pct < 0 ? -error_pct : error_pct;
            if (error_pct > worst_error)
                worst_error = error_pct;
        end
        repeat (230) @(posedge clk_ref);
        worst_phase(50, worst_ps);
    endtask

    // W10, Q1: lock at N = 20 with the LMS on, let the frequency at a fixed
    // code drift over 40 000 cycles, then step 20 to 16, 16 to 20 and 20 to 12
    localparam int DRIFT_CYCLES = 40000;

    task automatic drift_carry_case(input string name, input real fraction);
        int  n_from, n_to, code_start;
        real worst_error, worst_ps;
        begin_case(name);
        reset_all();
        train_bands(12, band_for(12 * FREF_MHZ), 0);
        train_bands(16, band_for(16 * FREF_MHZ), 0);
        train_bands(20, band_for(20 * FREF_MHZ), 0);
        start(20, 1'b1);
        repeat (1000) @(posedge clk_ref);
        code_start = code;

        // Ramp the drift in steps of ten cycles
        for (int cycle = 0; cycle < DRIFT_CYCLES; cycle += 10) begin
            set_frequency_drift(fraction * cycle / DRIFT_CYCLES);
            repeat (10) @(posedge clk_ref);
        end
        set_frequency_drift(fraction);
        repeat (500) @(posedge clk_ref);
        worst_phase(50, worst_ps);
        $display("  code %0d to %0d in band %0d, drift register %0d", code_start, code, band,
                 dut.drift);
        check("in lock after the drift", worst_ps <= 50.0, $sformatf("%.1f ps", worst_ps));

        n_from = 20;
        for (int leg = 0; leg < 3; leg++) begin
            n_to = leg == 0 ? 16 : leg == 1 ? 20 : 12;
            step_in_lock(n_to, worst_error, worst_ps);
            check($sformatf("%0d to %0d within 0.5%% from the 10th cycle", n_from, n_to),
                  worst_error <= 0.5, $sformatf("%.3f %% (band %0d, code %0d)", worst_error, band, code));
            check($sformatf("%0d to %0d within 50 ps 300 cycles later", n_from, n_to),
                  worst_ps <= 50.0, $sformatf("%.1f ps", worst_ps));
            n_from = n_to;
        end
        end_case();
    endtask

    // W11: with only N = 16 trained, a write of 20 is refused
    task automatic invalid_entry_case();
        int n_before, ratio_before, band_before, code_before;
        begin_case("invalid_entry");
        reset_all();
        train(16, 0);
        start(16, 1'b0);
        repeat (700) @(posedge clk_ref);
        read(NDIV, value);
        n_before     = value;
        ratio_before = divider_model.ratio;
        band_before  = band;
        code_before  = code;
        write(NDIV, 16'd20);
        repeat (10) @(posedge clk_ref);
        read(STATUS, value);
        check("err_n set", value[4] == 1'b1, $sformatf("STATUS %h", value));
        read(NDIV, value);
        check("N kept", value == n_before, $sformatf("NDIV %0d", value));
        check("ratio kept", divider_model.ratio == ratio_before, $sformatf("ratio %0d", divider_model.ratio));
        check("band kept", band == band_before, $sformatf("band %0d against %0d", band, band_before));
        check("code kept within the loop's dither", code - code_before <= 1 && code_before - code <= 1,
              $sformatf("code %0d against %0d", code, code_before));
        check("oe kept", oe == 1'b1, $sformatf("oe %b", oe));
        worst_phase(50, worst);
        check("still in lock", worst <= 50.0, $sformatf("%.1f ps", worst));
        end_case();
    endtask

    // Q1: an entry's own error is not drift. Entry 20 six codes high, locked
    // at 20 once through a release and once through a step, then a step to
    // the right entry 16 must load that entry's code.
    task automatic entry_error_case();
        int    loaded_code;
        string route;
        begin_case("entry_error_carry");
        for (int through_step = 0; through_step <= 1; through_step++) begin
            reset_all();
            train(16, 0);
            train(20, 6);
            start(through_step ? 16 : 20, 1'b1);
            repeat (700) @(posedge clk_ref);
            if (through_step) begin
                write(NDIV, 16'd20);
                repeat (700) @(posedge clk_ref);
            end
            write(NDIV, 16'd16);
            @(negedge clk_ref);
            #1 loaded_code = dut.acc[15:6];
            route = through_step ? "step" : "release";
            check($sformatf("step to 16 after lock at 20 through a %s", route),
                  loaded_code - code_at(16) <= 1 && code_at(16) - loaded_code <= 1,
                  $sformatf("loaded code %0d, entry %0d", loaded_code, code_at(16)));
        end
        end_case();
    endtask

    // Lock at 16 with the LMS on, entry 20 off by some codes, then a step to 20
    task automatic lock_then_step(input int offset_20);
        reset_all();
        train(16, 0);
        train(20, offset_20);
        start(16, 1'b1);
        repeat (700) @(posedge clk_ref);
        write(NDIV, 16'd20);
    endtask

    // W18, Q3: entry 20 six codes high, then back to the right entry 16
    // after 1 to 120 cycles; no return may move entry 16
    localparam int RETURN_CYCLES = 120;

    task automatic lms_return_case();
        int moved, entry_16;
        string moves;
        begin_case("lms_window_return");
        moved = 0;
        moves = "";
        for (int cycles = 1; cycles <= RETURN_CYCLES; cycles++) begin
            lock_then_step(6);
            repeat (cycles - 1) @(posedge clk_ref);
            write(NDIV, 16'd16);
            repeat (300) @(posedge clk_ref);
            read_entry(16, entry_16);
            if (entry_16 != code_at(16)) begin
                moved++;
                moves = {moves, $sformatf(" %0d:%0d", cycles, entry_16 - code_at(16))};
            end
        end
        if (moved > 0)
            $display("  returns that moved entry 16 (cycles:move):%s", moves);
        check("returns that move entry 16", moved == 0, $sformatf("%0d of %0d", moved, RETURN_CYCLES));
        end_case();
    endtask

    // Q3: an isolated step into an entry some codes off moves it toward the model's code
    task automatic lms_isolated_case();
        int entry_20;
        begin_case("lms_window_isolated");
        for (int magnitude = 2; magnitude <= 8; magnitude += 2) begin
            for (int sign = -1; sign <= 1; sign += 2) begin
                lock_then_step(sign * magnitude);
                repeat (300) @(posedge clk_ref);
                read_entry(20, entry_20);
                check($sformatf("entry %+0d codes off moves toward the model", sign * magnitude),
                      entry_20 - code_at(20) == sign * (magnitude - 1),
                      $sformatf("entry %0d, model %0d", entry_20, code_at(20)));
            end
        end
        end_case();
    endtask

    // P2: N = 20 learned one band faster than calibration would pick, so
    // its code sits near the bottom; the tail rises 3% over 1 ms in lock
    localparam int RAMP_CYCLES = 50000;

    task automatic band_hop_case();
        int   hops, band_start, band_seen, oe_drops, worst_cycle;
        int   drift_seen, drift_before, drift_after;
        real  here;
        begin_case("band_hop");
        reset_all();
        band_start = band_for(20 * FREF_MHZ) + 1;
        train_bands(20, band_start, 0);
        start(20, 1'b1);
        repeat (1000) @(posedge clk_ref);
        $display("  start in band %0d at code %0d", band, code);
        hops = 0;
        oe_drops = 0;
        worst = 0.0;
        worst_cycle = 0;
        drift_before = 0;
        drift_after = 0;
        band_seen = dut.band_reg;
        drift_seen = dut.drift;
        for (int cycle = 0; cycle < RAMP_CYCLES + 500; cycle++) begin
            if (cycle % 10 == 0)
                drift = 1.0 + 0.03 * (cycle < RAMP_CYCLES ? cycle : RAMP_CYCLES) / RAMP_CYCLES;
            @(posedge clk_ref);
            #6;

            // A hop changes the band register on its edge
            if (dut.band_reg != band_seen) begin
                hops++;
                drift_before = drift_seen;
                drift_after = dut.drift;
                $display("  hop at cycle %0d from band %0d to %0d, code %0d, drift register %0d",
                         cycle, band_seen, dut.band_reg, dut.acc[15:6], drift_after);
            end
            band_seen = dut.band_reg;
            drift_seen = dut.drift;

            here = phase_error_ps < 0 ? -phase_error_ps : phase_error_ps;
            if (here > worst) begin
                worst = here;
                worst_cycle = cycle;
            end
            if (!oe)
                oe_drops++;
        end
        $display("  end in band %0d at code %0d", band, code);
        check("one hop to the slower neighbour", hops == 1 && band == band_start - 1,
              $sformatf("%0d hops, band %0d", hops, band));
        check("drift register carried across the hop, within the one move on its edge",
              drift_after - drift_before <= 3 && drift_before - drift_after <= 3,
              $sformatf("%0d before, %0d after", drift_before, drift_after));
        check("phase error within 50 ps through the ramp", worst <= 50.0,
              $sformatf("%.1f ps at cycle %0d", worst, worst_cycle));
        check("oe held", oe_drops == 0, $sformatf("%0d cycles low", oe_drops));
        end_case();
    endtask




    task automatic step_cases();
        drift_carry_case("drift_carry_p1", 0.01);
        drift_carry_case("drift_carry_m1", -0.01);
        drift_carry_case("drift_carry_p3", 0.03);
        drift_carry_case("drift_carry_m3", -0.03);
        invalid_entry_case();
        entry_error_case();
        lms_return_case();
        lms_isolated_case();
        band_hop_case();
    endtask
