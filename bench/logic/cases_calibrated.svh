// Drift after a cold start: the ring fitted at a corner moves in lock after
// the sequencer has calibrated the part, with no write of N before it

    localparam int  CALIBRATED_LIMIT = 400000;
    localparam int  CALIBRATED_HOLD  = 2000;
    // 4% over 50 000 reference cycles (1 ms), slow against a calibration
    localparam int  DRIFT_LEG_CYCLES = 50000;
    localparam real DRIFT_LEG        = 0.04;
    // A jump of 6% at held codes, which the loop cannot follow, for a loss of lock
    localparam real LOSS_JUMP        = 0.06;
    localparam real CLK_OUT_LIMIT_PCT = 0.1;
    // clk_out's frequency is read over windows as long as the temperature
    // cases' (5.12 us), against which the proportional path's dither is short
    localparam int  CLK_OUT_WINDOW    = 256;
    localparam real TREF_PS          = 20000.0;

    // Relative frequency step of one decision at the kp in use
    function automatic real proportional_step();
        return prop_model.units(kp) / prop_model.units(3'd0) * prop_model.beta_ps / TREF_PS;
    endfunction

    // One leg of drift at N from one fraction to another, then a hold. Each
    // band change of the applied setting outside a calibration is a hop, whose landing is the
    // ring's frequency at the setting it applies, without the proportional
    // path, against N x 50 MHz. clk_out's frequency is the mean over each
    // window of divided periods that oe keeps high throughout.
    task automatic drift_leg(input string name, input int n, input real from, input real to);
        int  oe_low, lol_set, unlocked, hops, landed_out, windows_out, edges_seen;
        int  band_seen, window_counts;
        bit  window_whole;
        real fraction, landing, step_now, worst_landing, worst_step, error_pct, worst_pct, window_ns;
        oe_low        = 0;
        lol_set       = 0;
        unlocked      = 0;
        hops          = 0;
        landed_out    = 0;
        windows_out   = 0;
        window_counts = 0;
        window_ns     = 0.0;
        window_whole  = 1'b1;
        worst_landing = 0.0;
        worst_step    = 0.0;
        worst_pct     = 0.0;
        band_seen     = band;
        edges_seen    = div_edges;
        for (int cycle = 0; cycle < DRIFT_LEG_CYCLES + CALIBRATED_HOLD; cycle++) begin
            fraction = cycle < DRIFT_LEG_CYCLES ? from + (to - from) * cycle / DRIFT_LEG_CYCLES : to;
            set_frequency_drift(fraction);
            @(posedge clk_ref);
            #6;
            if (!oe)
                oe_low++;
            if (dut.seq_lol)
                lol_set++;
            if (!dut.seq_locked)
                unlocked++;
            if (band != band_seen && dut.seq_busy)
                band_seen = band;
            if (band != band_seen) begin
                hops++;
                landing  = ring_model.freq_mhz(range, band, code, tail, 0.0) / (n * FREF_MHZ) - 1.0;
                step_now = proportional_step();
                $display("  %s: hop at cycle %0d from band %0d to %0d, code %0d: %+.4f %% against a step of %.4f %%",
                         name, cycle, band_seen, band, code, 100.0 * landing, 100.0 * step_now);
                if ((landing < 0 ? -landing : landing) > step_now)
                    landed_out++;
                if ((landing < 0 ? -landing : landing) > (worst_landing < 0 ? -worst_landing : worst_landing)) begin
                    worst_landing = landing;
                    worst_step    = step_now;
                end
                band_seen = band;
            end
            if (!oe)
                window_whole = 1'b0;
            if (div_edges != edges_seen) begin
                edges_seen     = div_edges;
                window_counts += divider_model.ratio;
                window_ns     += div_period_ns;
            end
            if (cycle % CLK_OUT_WINDOW == CLK_OUT_WINDOW - 1) begin
                if (window_whole && cycle >= CLK_OUT_WINDOW && window_ns > 0.0) begin
                    error_pct = 100.0 * (window_counts * 1000.0 / window_ns / (n * FREF_MHZ) - 1.0);
                    error_pct = error_pct < 0 ? -error_pct : error_pct;
                    if (error_pct > worst_pct)
                        worst_pct = error_pct;
                    if (error_pct > CLK_OUT_LIMIT_PCT)
                        windows_out++;
                end
                window_counts = 0;
                window_ns     = 0.0;
                window_whole  = 1'b1;
            end
        end
        $display("  %s: %+.0f %% to %+.0f %%, %0d hops, band %0d, code %0d, %0d cycles with oe low, %0d with lol, %0d unlocked",
                 name, 100.0 * from, 100.0 * to, hops, band, code, oe_low, lol_set, unlocked);
        check($sformatf("%s: at least one hop", name), hops >= 1, $sformatf("%0d hops", hops));
        check($sformatf("%s: each hop lands within the proportional step's pull-in", name), landed_out == 0,
              $sformatf("%0d of %0d outside, worst %+.4f %% against %.4f %%", landed_out, hops,
                        100.0 * worst_landing, 100.0 * worst_step));
        check($sformatf("%s: locked throughout, lol low", name), unlocked == 0 && lol_set == 0,
              $sformatf("%0d cycles unlocked, %0d with lol", unlocked, lol_set));
        check($sformatf("%s: oe never low", name), oe_low == 0, $sformatf("%0d cycles low", oe_low));
        check($sformatf("%s: clk_out within 0.1%% over every window of %0d cycles with oe high", name, CLK_OUT_WINDOW),
              windows_out == 0, $sformatf("%0d windows outside, worst %.4f %%", windows_out, worst_pct));
    endtask

    // A drift of 4% that takes the code toward its nearer DAC end. At the tt
    // fitted ring, 4% at held codes is about 600 codes in range 2, more than
    // half the DAC, so it needs a hop.
    function automatic real toward_nearer_end();
        return code < 512 ? DRIFT_LEG : -DRIFT_LEG;
    endfunction

    // Cold enable at the reset N of 20 with the LMS on and no write of N;
    // 4% in lock through a hop; a jump that loses lock and the
    // recalibration of N = 20; then 4% more in lock through a hop
    task automatic calibrated_drift_case(input string model);
        int  cycles;
        real base, leg;
        logic [15:0] status;
        begin_case($sformatf("calibrated_drift_%s", model));
        reset_all();
        write(CTRL, 16'h0005);
        cycles = 0;
        while (!dut.seq_locked && cycles < CALIBRATED_LIMIT) begin
            @(posedge clk_ref);
            #1 cycles++;
        end
        read(STATUS, status);
        $display("  locked %0d cycles after the enable at N = %0d in range %0d, band %0d, code %0d",
                 cycles, dut.n_div, range, band, code);
        check("cold start locked at N = 20, cal_done", status[3:0] == 4'b0011 && dut.n_div == 5'd20,
              $sformatf("STATUS %h, N %0d", status, dut.n_div));
        repeat (CALIBRATED_HOLD) @(posedge clk_ref);

        leg = toward_nearer_end();
        drift_leg("first drift", 20, 0.0, leg);

        base = leg + LOSS_JUMP;
        set_frequency_drift(base);
        cycles = 0;
        while (!dut.seq_lol && cycles < 2000) begin
            @(posedge clk_ref);
            #1 cycles++;
        end
        check("lol after the jump", dut.seq_lol, $sformatf("%0d cycles", cycles));
        cycles = 0;
        while (!dut.seq_locked && cycles < CALIBRATED_LIMIT) begin
            @(posedge clk_ref);
            #1 cycles++;
        end
        read(STATUS, status);
        $display("  recalibrated and locked %0d cycles after the loss in band %0d, code %0d", cycles, band, code);
        check("recalibrated and locked, lol low", status[0] && !status[3], $sformatf("STATUS %h", status));
        repeat (CALIBRATED_HOLD) @(posedge clk_ref);

        leg = toward_nearer_end();
        drift_leg("second drift", 20, base, base + leg);
        end_case();
    endtask
