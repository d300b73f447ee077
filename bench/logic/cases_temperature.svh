// Temperature cases: the die warms and cools after a cold start

    // The ring's frequency at held codes moves with temperature as the
    // ring_span runs of the corner's process at 1.8 V and -40, 27 and 125 C
    // show at each range's lowest and highest setting (heat_r<range>_low and
    // so on, from the fitted model's arguments). A setting between them
    // takes the share of its range in log frequency, and each share is
    // linear in temperature on either side of 27 C.
    localparam real CAL_CELSIUS  = 27.0;
    localparam real HOT_CELSIUS  = 125.0;
    localparam real COLD_CELSIUS = -40.0;

    // 1 C every 5000 reference cycles (10 C a millisecond) is slow against
    // a calibration of one N, and moves the ring at held codes by less than
    // the integral path's slew at the default ki_shift at every corner
    localparam real CELSIUS_PER_CYCLE = 0.0002;
    localparam int  TEMPERATURE_CAL_LIMIT = 400000;
    localparam int  TEMPERATURE_HOLD = 2000;
    localparam int  FREQUENCY_WINDOW = 256;

    real heat_low [4], heat_high [4], cool_low [4], cool_high [4];

    task automatic read_temperature();
        real value;
        string names [4];
        for (int r = 0; r < 4; r++) begin
            names = '{$sformatf("heat_r%0d_low", r), $sformatf("heat_r%0d_high", r),
                      $sformatf("cool_r%0d_low", r), $sformatf("cool_r%0d_high", r)};
            for (int k = 0; k < 4; k++) begin
                if (!$value$plusargs({names[k], "=%f"}, value))
                    $fatal(1, "logic bench: the temperature case needs +%s", names[k]);
                case (k)
                    0:       heat_low[r]  = value;
                    1:       heat_high[r] = value;
                    2:       cool_low[r]  = value;
                    default: cool_high[r] = value;
                endcase
            end
        end
    endtask

    // The setting's share is worked out again only when the applied setting
    // changes, since the case asks for it every cycle
    int  share_range = -1, share_band = -1, share_code = -1;
    real heat, cool;

    function automatic real fraction_at(input real celsius);
        real low, high, share;
        if (range != share_range || band != share_band || code != share_code) begin
            low   = ring_model.setting_mhz(range, 0, 0);
            high  = ring_model.setting_mhz(range, 31, 1023);
            share = $ln(ring_model.setting_mhz(range, band, code) / low) / $ln(high / low);
            heat  = heat_low[range] + share * (heat_high[range] - heat_low[range]);
            cool  = cool_low[range] + share * (cool_high[range] - cool_low[range]);
            share_range = range;
            share_band  = band;
            share_code  = code;
        end
        if (celsius >= CAL_CELSIUS)
            return heat * (celsius - CAL_CELSIUS) / (HOT_CELSIUS - CAL_CELSIUS);
        return cool * (CAL_CELSIUS - celsius) / (CAL_CELSIUS - COLD_CELSIUS);
    endfunction

    // Mean divided frequency over a window, against N x 50 MHz in percent
    task automatic frequency_error(input int n, output real error_pct);
        real span_ns;
        int  counts;
        div_times.delete();
        div_ratios.delete();
        repeat (FREQUENCY_WINDOW) @(posedge clk_ref);
        counts = 0;
        for (int i = 1; i < div_times.size(); i++)
            counts += div_ratios[i];
        span_ns = div_times.size() > 1 ? div_times[div_times.size() - 1] - div_times[0] : 0.0;
        error_pct = span_ns > 0.0 ? 100.0 * (counts * 1000.0 / span_ns / (n * FREF_MHZ) - 1.0) : 100.0;
    endtask

    // Cold enable at N with the LMS on, then 27 to 125 C and on to -40 C.
    // The temperature waits while oe is low, as a heating slow against a
    // calibration would.
    task automatic temperature_case(input string model, input int n);
        int    cycles, oe_low, lol_set, unlocked, hops, leg_cycles;
        int    band_seen, code_low, code_high;
        real   celsius, goal, error_pct;
        logic [15:0] status;
        begin_case($sformatf("temperature_%s_n%0d", model, n));
        reset_all();
        write(NDIV, 16'(n));
        write(CTRL, 16'h0005);
        cycles = 0;
        while (!dut.seq_locked && cycles < TEMPERATURE_CAL_LIMIT) begin
            @(posedge clk_ref);
            #1 cycles++;
        end
        read(STATUS, status);
        $display("  locked %0d cycles after the enable in range %0d, band %0d, code %0d", cycles, range, band, code);
        check("cold start locked, cal_done", status[3:0] == 4'b0011, $sformatf("STATUS %h", status));
        repeat (TEMPERATURE_HOLD) @(posedge clk_ref);

        celsius = CAL_CELSIUS;
        for (int leg = 0; leg < 2; leg++) begin
            goal       = leg == 0 ? HOT_CELSIUS : COLD_CELSIUS;
            oe_low     = 0;
            lol_set    = 0;
            unlocked   = 0;
            hops       = 0;
            leg_cycles = 0;
            band_seen  = band;
            code_low   = 1023;
            code_high  = 0;
            while (celsius != goal && leg_cycles < 4 * TEMPERATURE_CAL_LIMIT
                   && dut.sequencer_inst.state != dut.sequencer_inst.HOLD) begin
                @(posedge clk_ref);
                #1 leg_cycles++;
                if (oe) begin
                    if (goal > celsius)
                        celsius = celsius + CELSIUS_PER_CYCLE > goal ? goal : celsius + CELSIUS_PER_CYCLE;
                    else
                        celsius = celsius - CELSIUS_PER_CYCLE < goal ? goal : celsius - CELSIUS_PER_CYCLE;
                end
                set_frequency_drift(fraction_at(celsius));
                if (!oe)
                    oe_low++;
                if (dut.seq_lol && lol_set == 0)
                    $display("  lol at %0.1f C in band %0d at code %0d", celsius, band, code);
                if (dut.seq_lol)
                    lol_set++;
                if (!dut.seq_locked)
                    unlocked++;
                if (band != band_seen) begin
                    hops++;
                    if (oe)
                        $display("  %0.1f C: band %0d to %0d, code %0d", celsius, band_seen, band, code);
                    band_seen = band;
                end
                if (code < code_low)  code_low = code;
                if (code > code_high) code_high = code;
            end
            repeat (TEMPERATURE_HOLD) begin
                @(posedge clk_ref);
                #1 set_frequency_drift(fraction_at(celsius));
                if (!oe)
                    oe_low++;
                if (dut.seq_lol)
                    lol_set++;
            end
            $display("  %0.0f C after %0d cycles: ring x%.4f at the applied setting, range %0d, band %0d, code %0d, %0d band changes, codes %0d to %0d",
                     celsius, leg_cycles, 1.0 + fraction_at(celsius), range, band, code, hops, code_low, code_high);
            $display("  %0d cycles with oe low, %0d with lol, %0d unlocked, %0d reruns", oe_low, lol_set, unlocked,
                     dut.sequencer_inst.retries);
            read(STATUS, status);
            check($sformatf("locked at %0.0f C, lol low", goal), celsius == goal && status[0] && !status[3],
                  $sformatf("STATUS %h at %0.1f C", status, celsius));
            check($sformatf("oe never low from %0.0f C", leg == 0 ? CAL_CELSIUS : HOT_CELSIUS), oe_low == 0 && lol_set == 0,
                  $sformatf("%0d cycles low, %0d with lol", oe_low, lol_set));
            frequency_error(n, error_pct);
            check($sformatf("divided frequency within 0.1%% at %0.0f C", goal),
                  error_pct <= 0.1 && error_pct >= -0.1, $sformatf("%+.4f %%", error_pct));
            worst_phase(100, worst);
            check($sformatf("phase error within 50 ps at %0.0f C", goal), worst <= 50.0, $sformatf("%.1f ps", worst));
        end
        end_case();
    endtask
