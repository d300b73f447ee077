// Logic-bench cases of the sequencer, lock detect and relock

        begin : sequencer_cases
            localparam int CAL_LIMIT = 400000;

            int   n, cycles, oe_off, oe_busy, expect_code, attempts, held_code;
            int   neighbour_band, neighbour_code, neighbour_bad;
            int   expect_band;
            real  f_target, band_scale, top_mhz, best, here;
            real  saved_bands [32];
            logic [15:0] status, entry_value;
            logic [4:0]  band_before;
            logic [1:0]  range_before;
            bit   lol_seen, oe_low_in_relock;

            // Cold start at N = 12, 16 and 20: every entry calibrated, then
            // lock at the N written before the enable
            for (int k = 0; k < 3; k++) begin
                n = 12 + 4 * k;
                f_target = n * FREF_MHZ;
                begin_case($sformatf("cold_start_n%0d", n));
                reset_all();
                write(NDIV, 16'(n));
                write(CTRL, 16'h0001);
                cycles  = 0;
                oe_off  = 0;
                oe_busy = 0;
                while (!dut.seq_locked && cycles < CAL_LIMIT) begin
                    @(posedge clk_ref);
                    #1 cycles++;
                    if (oe && dut.seq_busy)
                        oe_busy++;
                    if (oe && (ring_model.f_now > 1.01 * f_target || ring_model.f_now < 0.99 * f_target))
                        oe_off++;
                end
                $display("  locked %0d cycles after the enable", cycles);
                read(STATUS, status);
                check("locked, cal_done, no cal_fail or lol", status[3:0] == 4'b0011,
                      $sformatf("STATUS %h", status));
                check("oe low until lock", oe_busy == 0 && oe_off == 0,
                      $sformatf("%0d cycles calibrating, %0d off frequency", oe_busy, oe_off));
                check("range with the most room at N", range == cal_range(f_target), $sformatf("range %0d", range));
                check("band nearest the target at mid code", band == cal_band(f_target),
                      $sformatf("band %0d, model %0d", band, cal_band(f_target)));
                worst_phase(100, worst);
                check("phase error within 50 ps over 100 cycles after lock", worst <= 50.0,
                      $sformatf("%.1f ps", worst));
                check("oe high in lock", oe == 1'b1, $sformatf("oe %b", oe));

                // Every entry valid, in the nearest band, within four codes of the model
                neighbour_bad = 0;
                for (int m = 12; m <= 20; m++) begin
                    write(INDEX, 16'(m - 12));
                    read(TABLE, entry_value);
                    expect_code = cal_code(m);
                    if (!entry_value[15] || entry_value[14:10] != cal_band(m * FREF_MHZ)
                            || entry_value[9:0] > expect_code + 4 || entry_value[9:0] + 4 < expect_code) begin
                        neighbour_bad++;
                        $display("  entry of N = %0d: %h, model band %0d code %0d", m, entry_value,
                                 cal_band(m * FREF_MHZ), expect_code);
                    end
                end
                check("every entry valid and within four codes", neighbour_bad == 0,
                      $sformatf("%0d entries off", neighbour_bad));

                // The neighbouring bands: valid where the DAC reaches N, within 0.1%
                neighbour_bad = 0;
                for (int side = 1; side <= 2; side++) begin
                    write(INDEX, {10'd0, 2'(side), 4'(n - 12)});
                    read(TABLE, entry_value);
                    neighbour_band = cal_band(f_target) + (side == 1 ? -1 : 1);
                    neighbour_code = ring_model.code_for(f_target, cal_range(f_target), neighbour_band);
                    $display("  neighbour band %0d: entry %h, model code %0d", neighbour_band,
                             entry_value, neighbour_code);
                    if (neighbour_code >= 16 && neighbour_code <= 1007
                            && (!entry_value[15] || entry_value[14:10] != neighbour_band
                                || entry_value[9:0] > neighbour_code + 16
                                || entry_value[9:0] + 16 < neighbour_code))
                        neighbour_bad++;
                    if ((neighbour_code < -16 || neighbour_code > 1039) && entry_value[15])
                        neighbour_bad++;
                end
                read(INDEX, status);
                check("INDEX reads back the band above", status == {10'd0, 2'd2, 4'(n - 12)},
                      $sformatf("INDEX %h", status));
                write(INDEX, 16'(n - 12));
                check("neighbouring bands calibrated where they reach N", neighbour_bad == 0,
                      $sformatf("%0d wrong", neighbour_bad));
                end_case();
            end

            // A step onto an entry 40 codes high: no lock within 512 cycles,
            // so the frequency loop runs from that code and the entry moves
            begin_case("relock_after_step");
            write(INDEX, 16'd4);
            write(TABLE, {1'b1, 5'(cal_band(16 * FREF_MHZ)), 10'(cal_code(16) + 40)});
            write(NDIV, 16'd16);
            cycles = 0;
            while (dut.seq_locked && cycles < 2000) begin
                @(posedge clk_ref);
                #1 cycles++;
            end
            check("relock started 512 cycles after the step", !dut.seq_locked && cycles >= 500 && cycles <= 520,
                  $sformatf("%0d cycles", cycles));
            cycles           = 0;
            oe_low_in_relock = 1'b1;
            lol_seen         = 1'b0;
            while (!dut.seq_locked && cycles < 50000) begin
                if (oe)
                    oe_low_in_relock = 1'b0;
                if (dut.seq_lol)
                    lol_seen = 1'b1;
                @(posedge clk_ref);
                #1 cycles++;
            end
            $display("  locked again %0d cycles after the relock started", cycles);
            check("locked after the frequency loop", dut.seq_locked, $sformatf("%0d cycles", cycles));
            check("oe low through the relock, and no loss of lock", oe_low_in_relock && !lol_seen,
                  $sformatf("oe low %b, lol %b", oe_low_in_relock, lol_seen));
            write(INDEX, 16'd4);
            read(TABLE, entry_value);
            check("entry updated within four codes of the model", entry_value[15]
                  && entry_value[9:0] <= cal_code(16) + 4 && entry_value[9:0] + 4 >= cal_code(16),
                  $sformatf("entry %h, model code %0d", entry_value, cal_code(16)));
            write(NDIV, 16'd20);
            attempts = 0;
            repeat (1000) begin
                @(posedge clk_ref);
                #1;
                if (!dut.seq_locked)
                    attempts++;
            end
            worst_phase(100, worst);
            check("step back to N = 20 stays in lock", attempts == 0 && dut.seq_locked && worst <= 50.0,
                  $sformatf("%0d cycles unlocked, %.1f ps", attempts, worst));
            end_case();

            // Loss of lock: the ring 5.9% fast in lock at N = 20 (tail 10% up),
            // found by the count, and the calibration of N = 20 run again
            begin_case("loss_of_lock_relock");
            f_target = 20 * FREF_MHZ;
            drift    = 1.10;
            cycles   = 0;
            while (!dut.seq_lol && cycles < 2000) begin
                @(posedge clk_ref);
                #1 cycles++;
            end
            check("lol within 1100 cycles of the disturbance", dut.seq_lol && cycles <= 1100,
                  $sformatf("%0d cycles", cycles));
            check("oe dropped with the loss", oe == 1'b0, $sformatf("oe %b", oe));
            cycles = 0;
            oe_off = 0;
            while (!dut.seq_locked && cycles < CAL_LIMIT) begin
                @(posedge clk_ref);
                #1 cycles++;
                if (oe && (ring_model.f_now > 1.01 * f_target || ring_model.f_now < 0.99 * f_target))
                    oe_off++;
            end
            $display("  locked again %0d cycles after the loss", cycles);
            read(STATUS, status);
            check("locked again, lol cleared", status[3:0] == 4'b0011, $sformatf("STATUS %h", status));
            check("oe never high off frequency", oe_off == 0, $sformatf("%0d cycles", oe_off));
            check("count of reruns cleared once the rerun locked", dut.sequencer_inst.retries == 0,
                  $sformatf("%0d", dut.sequencer_inst.retries));
            best = 1.0e9;
            for (int b = 0; b < 32; b++) begin
                here = ring_model.freq_mhz(range, b, 512, drift, 0.0) / f_target - 1.0;
                here = here < 0 ? -here : here;
                if (here < best) begin
                    best        = here;
                    expect_band = b;
                end
            end
            check("band nearest the target with the disturbance", band == expect_band,
                  $sformatf("band %0d, model %0d", band, expect_band));
            worst_phase(100, worst);
            check("phase error within 50 ps after the relock", worst <= 50.0, $sformatf("%.1f ps", worst));
            write(INDEX, 16'd8);
            read(TABLE, entry_value);
            check("entry of N = 20 rewritten in the new band", entry_value[15] && entry_value[14:10] == band,
                  $sformatf("entry %h", entry_value));
            end_case();

            // A held code 0.5% off after a wake: no loss of lock, so the
            // frequency loop runs again from the present code and the entry moves
            begin_case("relock_after_wake");
            write(CTRL, 16'h0003);
            repeat (50) @(posedge clk_ref);
            drift = drift * 1.00835;
            write(CTRL, 16'h0001);
            wait (run);
            cycles           = 0;
            oe_low_in_relock = 1'b1;
            lol_seen         = 1'b0;
            while (dut.seq_locked && cycles < 2000) begin
                @(posedge clk_ref);
                #1 cycles++;
            end
            check("relock started 512 cycles after the release", !dut.seq_locked && cycles >= 500 && cycles <= 520,
                  $sformatf("%0d cycles", cycles));
            cycles = 0;
            while (!dut.seq_locked && cycles < 50000) begin
                if (oe)
                    oe_low_in_relock = 1'b0;
                if (dut.seq_lol)
                    lol_seen = 1'b1;
                @(posedge clk_ref);
                #1 cycles++;
            end
            $display("  locked again %0d cycles after the relock started", cycles);
            check("locked after the frequency loop", dut.seq_locked, $sformatf("%0d cycles", cycles));
            check("oe low through the relock, and no loss of lock", oe_low_in_relock && !lol_seen,
                  $sformatf("oe low %b, lol %b", oe_low_in_relock, lol_seen));
            best = 1.0e9;
            for (int c = 0; c < 1024; c++) begin
                here = ring_model.freq_mhz(range, band, c, drift, 0.0) / f_target - 1.0;
                here = here < 0 ? -here : here;
                if (here < best) begin
                    best        = here;
                    expect_code = c;
                end
            end
            write(INDEX, 16'd8);
            read(TABLE, entry_value);
            check("entry updated within four codes of the model", entry_value[15] && entry_value[14:10] == band
                  && entry_value[9:0] <= expect_code + 4 && entry_value[9:0] + 4 >= expect_code,
                  $sformatf("entry %h, model code %0d", entry_value, expect_code));
            worst_phase(100, worst);
            check("phase error within 50 ps after the relock", worst <= 50.0, $sformatf("%.1f ps", worst));
            end_case();

            // Writes while calibrating: BAND, CODE and TABLE are refused, N is
            // kept and applied when the calibration ends
            begin_case("writes_while_calibrating");
            reset_all();
            write(NDIV, 16'd20);
            write(CTRL, 16'h0001);
            repeat (20000) @(posedge clk_ref);
            check("calibrating", dut.seq_busy, $sformatf("busy %b", dut.seq_busy));
            band_before  = dut.band_reg;
            range_before = dut.range_reg;
            write(BAND, {9'd0, 2'(range_before + 2'd1), 5'(band_before + 5'd1)});
            check("BAND refused", dut.band_reg == band_before && dut.range_reg == range_before,
                  $sformatf("band %0d range %0d", dut.band_reg, dut.range_reg));
            write(CODE, 16'd100);
            @(negedge clk_ref);
            #1 check("CODE refused", dut.acc[15:6] != 10'd100, $sformatf("code %0d", dut.acc[15:6]));
            write(INDEX, 16'd4);
            write(TABLE, {1'b1, 5'd3, 10'd7});
            write(NDIV, 16'd16);
            read(STATUS, status);
            check("N = 16 taken without err_n", status[4] == 1'b0, $sformatf("STATUS %h", status));
            read(NDIV, status);
            check("N = 16 kept", status == 16'd16, $sformatf("NDIV %0d", status));
            write(NDIV, 16'd21);
            read(STATUS, status);
            check("N = 21 refused with err_n", status[4] == 1'b1 && dut.n_div == 5'd16,
                  $sformatf("STATUS %h, N %0d", status, dut.n_div));
            cycles = 0;
            while (!dut.seq_locked && cycles < CAL_LIMIT) begin
                @(posedge clk_ref);
                #1 cycles++;
            end
            read(STATUS, status);
            check("calibration ends in lock", status[3:0] == 4'b0011, $sformatf("STATUS %h", status));
            check("locked at the N written during calibration", divider_model.ratio == 16
                  && band == cal_band(16 * FREF_MHZ), $sformatf("ratio %0d band %0d", divider_model.ratio, band));
            write(INDEX, 16'd4);
            read(TABLE, entry_value);
            check("TABLE write refused, entry calibrated", entry_value != {1'b1, 5'd3, 10'd7}
                  && entry_value[15] && entry_value[14:10] == cal_band(16 * FREF_MHZ), $sformatf("entry %h", entry_value));
            end_case();

            // The ring scaled to top out at 990 MHz: N = 20 fails, is rerun
            // three times, then held with lol and refused
            begin_case("unreachable_target");
            reset_all();
            for (int b = 0; b < 32; b++)
                saved_bands[b] = ring_model.band_mhz[b];
            top_mhz    = ring_model.freq_mhz(3, 31, 1023, 1.0, 0.0);
            band_scale = 990.0 / top_mhz;
            for (int b = 0; b < 32; b++)
                ring_model.band_mhz[b] = saved_bands[b] * band_scale;
            ring_model.retune();
            $display("  highest setting %.1f MHz", ring_model.freq_mhz(3, 31, 1023, 1.0, 0.0));
            write(NDIV, 16'd20);
            write(CTRL, 16'h0001);
            cycles   = 0;
            attempts = 0;
            oe_off   = 0;
            while (dut.sequencer_inst.state != dut.sequencer_inst.HOLD && cycles < CAL_LIMIT) begin
                @(posedge clk_ref);
                #1 cycles++;
                if (dut.sequencer_inst.state == dut.sequencer_inst.N_BEGIN
                        && dut.sequencer_inst.n_cal == 5'd20)
                    attempts++;
                if (oe)
                    oe_off++;
            end
            $display("  held %0d cycles after the enable", cycles);
            read(STATUS, status);
            check("held with lol and cal_fail, not locked", status[3:0] == 4'b1110,
                  $sformatf("STATUS %h", status));
            check("N = 20 calibrated once and rerun three times", attempts == 4, $sformatf("%0d", attempts));
            check("oe never high", oe_off == 0, $sformatf("%0d cycles", oe_off));
            write(INDEX, 16'd8);
            read(TABLE, entry_value);
            check("entry of N = 20 not valid", entry_value[15] == 1'b0, $sformatf("entry %h", entry_value));

            // Each N has the range with the most room among those that reach it
            neighbour_bad = 0;
            for (int m = 12; m <= 19; m++) begin
                write(INDEX, 16'(m - 12));
                read(TABLE, entry_value);
                if (!entry_value[15] || entry_value[14:10] != cal_band(m * FREF_MHZ)
                        || dut.sequencer_inst.range_of[m - 12] != cal_range(m * FREF_MHZ)) begin
                    neighbour_bad++;
                    $display("  entry of N = %0d: %h in range %0d, model band %0d in range %0d", m, entry_value,
                             dut.sequencer_inst.range_of[m - 12], cal_band(m * FREF_MHZ), cal_range(m * FREF_MHZ));
                end
            end
            check("N = 12 to 19 calibrated, each in its own range", neighbour_bad == 0,
                  $sformatf("%0d entries off", neighbour_bad));
            held_code = dut.acc[15:6];
            attempts  = 0;
            repeat (20000) begin
                @(posedge clk_ref);
                #1;
                if (dut.sequencer_inst.state != dut.sequencer_inst.HOLD || oe)
                    attempts++;
            end
            check("held for 20000 cycles with oe low", attempts == 0, $sformatf("%0d cycles not held", attempts));
            check("code held", dut.acc[15:6] == held_code, $sformatf("%0d against %0d", dut.acc[15:6], held_code));
            write(NDIV, 16'd20);
            read(STATUS, status);
            check("N = 20 refused with err_n", status[4] == 1'b1, $sformatf("STATUS %h", status));

            // N = 19 reaches lock at 950 MHz in range 3, and 20 is refused there
            f_target = 19 * FREF_MHZ;
            write(NDIV, 16'd19);
            read(STATUS, status);
            check("N = 19 taken", status[4] == 1'b0, $sformatf("STATUS %h", status));
            cycles = 0;
            oe_off = 0;
            while (!dut.seq_locked && cycles < 20000) begin
                @(posedge clk_ref);
                #1 cycles++;
            end
            repeat (200) begin
                @(posedge clk_ref);
                #1;
                if (oe && (ring_model.f_now > 1.01 * f_target || ring_model.f_now < 0.99 * f_target))
                    oe_off++;
            end
            read(STATUS, status);
            check("locked at N = 19 in range 3", status[0] && !status[3] && range == 2'd3 && divider_model.ratio == 19,
                  $sformatf("STATUS %h range %0d ratio %0d", status, range, divider_model.ratio));
            write(NDIV, 16'd20);
            read(STATUS, status);
            check("N = 20 refused in lock", status[4] == 1'b1 && dut.n_div == 5'd19, $sformatf("STATUS %h", status));
            repeat (5) @(posedge clk_ref);
            check("ratio kept", divider_model.ratio == 19, $sformatf("ratio %0d", divider_model.ratio));
            check("oe only within 1% of 950 MHz", oe && oe_off == 0, $sformatf("oe %b, %0d cycles off", oe, oe_off));
            for (int b = 0; b < 32; b++)
                ring_model.band_mhz[b] = saved_bands[b];
            ring_model.retune();
            end_case();
        end
