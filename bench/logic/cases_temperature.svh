// Temperature cases: the die warms and cools after a cold start

    // The ring's frequency at held codes moves with temperature as the
    // ring_span runs of the fitted corner's process, supply and passives at
    // -40, 27 and 125 C show at each range's lowest and highest setting
    // (cold_r<range>_low, room_r<range>_high and so on, from the fitted
    // model's arguments, each the change from the conditions of the fit,
    // +fit_celsius; a ring carried to another supply, +carried=1, has no
    // point at the fit's conditions). A setting between them takes the
    // share of its range in log frequency, and each share is linear in
    // temperature between those three points.
    localparam real COLD_CELSIUS = -40.0;
    localparam real ROOM_CELSIUS = 27.0;
    localparam real HOT_CELSIUS  = 125.0;

    // 1 C every 5000 reference cycles (10 C a millisecond) is slow against
    // a calibration of one N, and moves the ring at held codes by less than
    // the integral path's slew at the default ki_shift at every corner
    localparam real CELSIUS_PER_CYCLE = 0.0002;
    localparam int  TEMPERATURE_CAL_LIMIT = 400000;
    localparam int  TEMPERATURE_HOLD = 2000;
    localparam int  FREQUENCY_WINDOW = 256;

    // Change of each range's ends at the three points: [point][range], with
    // the points cold, room and hot
    real end_low [3][4], end_high [3][4];
    real fit_celsius;
    int  carried;

    task automatic read_temperature();
        real value;
        string points [3];
        points = '{"cold", "room", "hot"};
        if (!$value$plusargs("carried=%d", carried))
            carried = 0;
        if (!$value$plusargs("fit_celsius=%f", fit_celsius))
            $fatal(1, "logic bench: the temperature case needs +fit_celsius");
        if (fit_celsius != COLD_CELSIUS && fit_celsius != ROOM_CELSIUS && fit_celsius != HOT_CELSIUS)
            $fatal(1, "logic bench: +fit_celsius=%0.1f is none of -40, 27 and 125", fit_celsius);
        for (int k = 0; k < 3; k++)
            for (int r = 0; r < 4; r++) begin
                if (!$value$plusargs({$sformatf("%s_r%0d_low", points[k], r), "=%f"}, value))
                    $fatal(1, "logic bench: the temperature case needs +%s_r%0d_low", points[k], r);
                end_low[k][r] = value;
                if (!$value$plusargs({$sformatf("%s_r%0d_high", points[k], r), "=%f"}, value))
                    $fatal(1, "logic bench: the temperature case needs +%s_r%0d_high", points[k], r);
                end_high[k][r] = value;
                // The point of the fit is the ring itself
                if (carried == 0 && celsius_of(k) == fit_celsius && (end_low[k][r] != 0.0 || end_high[k][r] != 0.0))
                    $fatal(1, "logic bench: range %0d changes at the fit's own %0.0f C", r, fit_celsius);
            end
    endtask

    function automatic real celsius_of(input int point);
        return point == 0 ? COLD_CELSIUS : point == 1 ? ROOM_CELSIUS : HOT_CELSIUS;
    endfunction

    // The setting's change at each point is worked out again only when the
    // applied setting changes, since the case asks for it every cycle
    int  share_range = -1, share_band = -1, share_code = -1;
    real at_point [3];

    function automatic real fraction_at(input real celsius);
        real low, high, share;
        if (range != share_range || band != share_band || code != share_code) begin
            low   = ring_model.setting_mhz(range, 0, 0);
            high  = ring_model.setting_mhz(range, 31, 1023);
            share = $ln(ring_model.setting_mhz(range, band, code) / low) / $ln(high / low);
            for (int k = 0; k < 3; k++)
                at_point[k] = end_low[k][range] + share * (end_high[k][range] - end_low[k][range]);
            share_range = range;
            share_band  = band;
            share_code  = code;
        end
        if (celsius >= ROOM_CELSIUS)
            return at_point[1] + (at_point[2] - at_point[1]) * (celsius - ROOM_CELSIUS) / (HOT_CELSIUS - ROOM_CELSIUS);
        return at_point[1] + (at_point[0] - at_point[1]) * (ROOM_CELSIUS - celsius) / (ROOM_CELSIUS - COLD_CELSIUS);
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

    // Cold enable at N with the LMS on at one temperature, then on to the
    // other ends of the range: from 27 C to 125 C and on to -40 C, or from
    // one end to the other. The temperature waits while oe is low, as a
    // change slow against a calibration would.
    task automatic temperature_case(input string model, input int n, input real enable_celsius);
        int    cycles, oe_low, lol_set, unlocked, hops, leg_cycles, legs;
        int    band_seen, code_low, code_high;
        real   celsius, goal, error_pct, goals [2];
        string end_name;
        logic [15:0] status;
        if (enable_celsius == ROOM_CELSIUS) begin
            begin_case($sformatf("temperature_%s_n%0d", model, n));
            goals = '{HOT_CELSIUS, COLD_CELSIUS};
            legs  = 2;
        end else if (enable_celsius == HOT_CELSIUS || enable_celsius == COLD_CELSIUS) begin
            end_name = enable_celsius == HOT_CELSIUS ? "hot" : "cold";
            begin_case($sformatf("temperature_%s_n%0d_enabled_%s", model, n, end_name));
            goals = '{enable_celsius == HOT_CELSIUS ? COLD_CELSIUS : HOT_CELSIUS, 0.0};
            legs  = 1;
        end else
            $fatal(1, "logic bench: an enable at %0.1f C is none of -40, 27 and 125", enable_celsius);
        reset_all();
        celsius = enable_celsius;
        set_frequency_drift(fraction_at(celsius));
        write(NDIV, 16'(n));
        write(CTRL, 16'h0005);
        cycles = 0;
        while (!dut.seq_locked && cycles < TEMPERATURE_CAL_LIMIT) begin
            @(posedge clk_ref);
            #1 cycles++;
            set_frequency_drift(fraction_at(celsius));
        end
        read(STATUS, status);
        $display("  locked %0d cycles after the enable at %0.0f C in range %0d, band %0d, code %0d",
                 cycles, celsius, range, band, code);
        check("cold start locked, cal_done", status[3:0] == 4'b0011, $sformatf("STATUS %h", status));
        repeat (TEMPERATURE_HOLD) begin
            @(posedge clk_ref);
            #1 set_frequency_drift(fraction_at(celsius));
        end

        for (int leg = 0; leg < legs; leg++) begin
            goal       = goals[leg];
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
            check($sformatf("oe never low from %0.0f C", leg == 0 ? enable_celsius : goals[0]), oe_low == 0 && lol_set == 0,
                  $sformatf("%0d cycles low, %0d with lol", oe_low, lol_set));
            frequency_error(n, error_pct);
            check($sformatf("divided frequency within 0.1%% at %0.0f C", goal),
                  error_pct <= 0.1 && error_pct >= -0.1, $sformatf("%+.4f %%", error_pct));
            worst_phase(100, worst);
            check($sformatf("phase error within 50 ps at %0.0f C", goal), worst <= 50.0, $sformatf("%.1f ps", worst));
        end
        end_case();
    endtask
