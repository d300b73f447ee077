// Ring oscillator model

`timescale 1ns/1fs

module wandl_ring_model (
    input  logic       run,
    input  logic       ready,
    input  logic       short,
    input  logic [1:0] range,
    input  logic [4:0] band,
    input  logic [9:0] code,
    input  real        tail,
    input  real        fast,
    output logic       ring
);

    // Fitted at a corner; the defaults are the typical schematic's
    localparam int BANDS = 32;
    localparam int RANGES = 4;

    // Codes at which a band's measured curve may be given
    localparam int CURVE_STEP = 64;
    localparam int CURVE_POINTS = 17;

    real f_range_mhz [RANGES];
    real band_mhz [BANDS];
    real f_read;
    real band_cap;
    real dac_gain;
    real start_ns;
    bit  measured [BANDS];

    // Measured tuning curves: frequency at each listed code, by range and band
    real curve_mhz [RANGES][BANDS][CURVE_POINTS];
    int  curve_code [RANGES][BANDS][CURVE_POINTS];
    int  curve_size [RANGES][BANDS];

    // Lags of band and range, code, fast current and the filter short's
    // opening: each step follows in part at once, and in up to three parts
    // (lag shares) with their own time constants. A zero time constant or share
    // is no lag.
    localparam int PATHS = 4;
    localparam int BAND_PATH = 0, DAC_PATH = 1, FAST_PATH = 2, SHORT_PATH = 3;
    localparam int TERMS = 3;

    real tau_ns [PATHS][TERMS];
    real lag [PATHS][TERMS];
    real short_step;
    bit  lagged;

    initial begin
        f_range_mhz[0] = $value$plusargs("ring_f0=%f", f_read) ? f_read : 794.0;
        f_range_mhz[1] = $value$plusargs("ring_f1=%f", f_read) ? f_read : 1159.0;
        f_range_mhz[2] = $value$plusargs("ring_f2=%f", f_read) ? f_read : 1344.0;
        f_range_mhz[3] = $value$plusargs("ring_f3=%f", f_read) ? f_read : 1658.0;
        if (!$value$plusargs("ring_band_cap=%f", band_cap)) band_cap = 0.0331;
        if (!$value$plusargs("ring_dac_gain=%f", dac_gain)) dac_gain = 7.1e-5;
        if (!$value$plusargs("ring_start_ns=%f", start_ns)) start_ns = 0.3;
        if (!$value$plusargs("ring_short_step=%f", short_step)) short_step = 0.0;
        read_lags();
        fill_bands();
        read_curves();
    end

    // ring_<path>_tau_ns and ring_<path>_lag, then tau2_ns, lag2, tau3_ns and lag3
    task automatic read_lags();
        string path, tau_name, lag_name;
        for (int p = 0; p < PATHS; p++)
            for (int k = 0; k < TERMS; k++) begin
                case (p)
                    BAND_PATH: path = "band";
                    DAC_PATH:  path = "dac";
                    FAST_PATH: path = "fast";
                    default:   path = "short";
                endcase
                if (k == 0) begin
                    tau_name = $sformatf("ring_%s_tau_ns", path);
                    lag_name = $sformatf("ring_%s_lag", path);
                end else begin
                    tau_name = $sformatf("ring_%s_tau%0d_ns", path, k + 1);
                    lag_name = $sformatf("ring_%s_lag%0d", path, k + 1);
                end
                tau_ns[p][k] = $value$plusargs({tau_name, "=%f"}, f_read) ? f_read : 0.0;
                lag[p][k] = $value$plusargs({lag_name, "=%f"}, f_read) ? f_read : 0.0;
                if (tau_ns[p][k] < 0.0)
                    $fatal(1, "ring model: %s is negative", tau_name);
                if (tau_ns[p][k] > 0.0 && lag[p][k] != 0.0)
                    lagged = 1'b1;
            end
    endtask

    // Each band step switches one unit of capacitance off, so band 31 is the
    // fastest: f = f_range / (1 + band_cap (31 - band)) in range 1 at code 512.
    // Bands measured at a corner replace that curve, bands between two
    // measured ones follow 1/f linearly, and bands beyond them the curve
    // scaled to the nearest measured band.
    task automatic fill_bands();
        int below, above;
        for (int b = 0; b < BANDS; b++) begin
            measured[b] = $value$plusargs($sformatf("ring_b%0d=%%f", b), f_read);
            band_mhz[b] = measured[b] ? f_read : f_range_mhz[1] / (1.0 + band_cap * (BANDS - 1 - b));
        end
        for (int b = 0; b < BANDS; b++) begin
            if (measured[b])
                continue;
            below = -1;
            above = -1;
            for (int k = b - 1; k >= 0 && below < 0; k--)
                if (measured[k]) below = k;
            for (int k = b + 1; k < BANDS && above < 0; k++)
                if (measured[k]) above = k;
            if (below >= 0 && above >= 0)
                band_mhz[b] = 1.0 / (1.0 / band_mhz[below]
                                     + (1.0 / band_mhz[above] - 1.0 / band_mhz[below]) * (b - below) / (above - below));
            else if (below >= 0)
                band_mhz[b] = band_mhz[below] * (1.0 + band_cap * (BANDS - 1 - below))
                              / (1.0 + band_cap * (BANDS - 1 - b));
            else if (above >= 0)
                band_mhz[b] = band_mhz[above] * (1.0 + band_cap * (BANDS - 1 - above))
                              / (1.0 + band_cap * (BANDS - 1 - b));
        end
    endtask

    // A curve point is ring_r<range>_b<band>_c<code>, in MHz, at codes that
    // are multiples of 64 or 1023
    task automatic read_curves();
        int at_code;
        for (int r = 0; r < RANGES; r++)
            for (int b = 0; b < BANDS; b++) begin
                curve_size[r][b] = 0;
                for (int k = 0; k < CURVE_POINTS; k++) begin
                    at_code = k * CURVE_STEP < 1024 ? k * CURVE_STEP : 1023;
                    if ($value$plusargs($sformatf("ring_r%0d_b%0d_c%0d=%%f", r, b, at_code), f_read)) begin
                        curve_mhz[r][b][curve_size[r][b]] = f_read;
                        curve_code[r][b][curve_size[r][b]] = at_code;
                        curve_size[r][b]++;
                    end
                end
                if (curve_size[r][b] == 1)
                    $fatal(1, "ring model: range %0d band %0d has one curve point, two needed", r, b);
                for (int k = 1; k < curve_size[r][b]; k++)
                    if (curve_mhz[r][b][k] <= curve_mhz[r][b][k - 1])
                        $fatal(1, "ring model: the curve of range %0d band %0d does not rise with the code", r, b);
            end
    endtask

    // Segment of a measured curve that a code or frequency falls in, the end
    // segments extended
    function automatic int segment_at(input int at_range, input int at_band, input real at_code);
        segment_at = 0;
        for (int k = 1; k < curve_size[at_range][at_band] - 1; k++)
            if (at_code >= curve_code[at_range][at_band][k])
                segment_at = k;
    endfunction

    function automatic int segment_for(input int at_range, input int at_band, input real f_mhz);
        segment_for = 0;
        for (int k = 1; k < curve_size[at_range][at_band] - 1; k++)
            if (f_mhz >= curve_mhz[at_range][at_band][k])
                segment_for = k;
    endfunction

    function automatic real slope_of(input int at_range, input int at_band, input int k);
        return (curve_mhz[at_range][at_band][k + 1] - curve_mhz[at_range][at_band][k])
               / (curve_code[at_range][at_band][k + 1] - curve_code[at_range][at_band][k]);
    endfunction

    // Frequency of a setting without drift or fast current: the measured
    // curve where there is one, else band's frequency scaled by range and
    // (1 + dac_gain (code - 512))
    function automatic real setting_mhz(input int at_range, input int at_band, input real at_code);
        int k;
        if (curve_size[at_range][at_band] >= 2) begin
            k = segment_at(at_range, at_band, at_code);
            return curve_mhz[at_range][at_band][k]
                   + slope_of(at_range, at_band, k) * (at_code - curve_code[at_range][at_band][k]);
        end
        return band_mhz[at_band] * f_range_mhz[at_range] / f_range_mhz[1] * (1.0 + dac_gain * (at_code - 512));
    endfunction

    // f = the setting's frequency, then tail^0.6 (1 + fast)
    localparam real TAIL_EXPONENT = 0.6;

    function automatic real freq_mhz(input int at_range, input int at_band, input int at_code,
                                     input real at_tail, input real at_fast);
        return setting_mhz(at_range, at_band, at_code) * (at_tail ** TAIL_EXPONENT) * (1.0 + at_fast);
    endfunction

    // Code whose frequency is f at this band and range, without drift or fast current
    function automatic int code_for(input real f_mhz, input int at_range, input int at_band);
        real mid, exact;
        int k;
        if (curve_size[at_range][at_band] >= 2) begin
            k = segment_for(at_range, at_band, f_mhz);
            exact = curve_code[at_range][at_band][k]
                    + (f_mhz - curve_mhz[at_range][at_band][k]) / slope_of(at_range, at_band, k);
            return $rtoi(exact >= 0.0 ? exact + 0.5 : exact - 0.5);
        end
        mid = freq_mhz(at_range, at_band, 512, 1.0, 0.0);
        return 512 + $rtoi((f_mhz / mid - 1.0) / dac_gain + (f_mhz >= mid ? 0.5 : -0.5));
    endfunction

    // Band whose mid-code frequency is nearest f at one range
    function automatic int band_nearest(input real f_mhz, input int at_range);
        real best, here;
        band_nearest = 0;
        best = 1.0e9;
        for (int b = 0; b < BANDS; b++) begin
            here = freq_mhz(at_range, b, 512, 1.0, 0.0) / f_mhz - 1.0;
            here = here < 0 ? -here : here;
            if (here < best) begin
                best = here;
                band_nearest = b;
            end
        end
    endfunction

    // Share of a lag left after dt, and its mean over dt
    function automatic real decay(input real dt_ns, input real tau);
        return tau > 0.0 ? $exp(-dt_ns / tau) : 0.0;
    endfunction

    function automatic real mean_decay(input real dt_ns, input real tau);
        return tau > 0.0 ? tau / dt_ns * (1.0 - $exp(-dt_ns / tau)) : 0.0;
    endfunction

    real f_now, half_ns, deficit_now;
    real log_band_moved, short_offset;
    real deficit [PATHS][TERMS];
    int  last_range, last_band, last_code;
    real last_fast;
    logic last_short;

    // The setting's frequency and the tail's factor are kept between the
    // changes that move them, so a half period costs no curve look-up. A
    // bench that rewrites band_mhz or a curve while the ring runs calls
    // retune(), which makes the next half period look them up again.
    real setting_now, tail_now, tail_factor;
    bit  stale;

    function automatic void retune();
        stale = 1'b1;
    endfunction

    // A step of a path in log frequency leaves its lag shares behind as deficits
    task automatic step_path(input int p, input real moved);
        for (int k = 0; k < TERMS; k++)
            deficit[p][k] += lag[p][k] * moved;
    endtask

    // Toggle each half period at the present settings; start from the clamped
    // state a fixed time after release. Each half period runs at the deficits'
    // mean over the previous half period's length, so that a lag shorter than
    // a period leaves the right phase.
    always begin
        ring = 1'b0;
        wait (run && ready);
        #(start_ns);
        for (int p = 0; p < PATHS; p++)
            for (int k = 0; k < TERMS; k++)
                deficit[p][k] = 0.0;
        short_offset = short === 1'b0 ? $ln(1.0 + short_step) : 0.0;
        last_range = range;
        last_band  = band;
        last_code  = code;
        last_fast  = fast;
        last_short = short;
        half_ns = 500.0 / freq_mhz(range, band, code, tail, fast);
        setting_now = setting_mhz(range, band, code);
        tail_now    = tail;
        tail_factor = tail ** TAIL_EXPONENT;
        stale       = 1'b0;
        while (run && ready) begin
            if (range != last_range || band != last_band || code != last_code) begin
                log_band_moved = $ln(setting_mhz(range, band, last_code));
                step_path(BAND_PATH, log_band_moved - $ln(setting_mhz(last_range, last_band, last_code)));
                step_path(DAC_PATH, $ln(setting_mhz(range, band, code)) - log_band_moved);
                last_range = range;
                last_band  = band;
                last_code  = code;
                stale      = 1'b1;
            end
            if (stale) begin
                setting_now = setting_mhz(range, band, code);
                stale       = 1'b0;
            end
            if (tail != tail_now) begin
                tail_now    = tail;
                tail_factor = tail ** TAIL_EXPONENT;
            end
            if (fast != last_fast) begin
                step_path(FAST_PATH, $ln(1.0 + fast) - $ln(1.0 + last_fast));
                last_fast = fast;
            end

            // Opening the short moves the frequency by short_step, closing it takes that back
            if (short !== last_short && (short === 1'b0 || last_short === 1'b0)) begin
                step_path(SHORT_PATH, (short === 1'b0 ? 1.0 : -1.0) * $ln(1.0 + short_step));
                short_offset = short === 1'b0 ? $ln(1.0 + short_step) : 0.0;
            end
            last_short = short;

            // Skip the deficits of a model with no lag, which costs the logic
            // bench's long runs half their time
            deficit_now = 0.0;
            if (lagged)
                for (int p = 0; p < PATHS; p++)
                    for (int k = 0; k < TERMS; k++)
                        deficit_now += deficit[p][k] * mean_decay(half_ns, tau_ns[p][k]);
            // freq_mhz() from the kept factors, in its own order of products
            f_now = setting_now * tail_factor * (1.0 + fast);
            if (short_offset != 0.0 || deficit_now != 0.0)
                f_now = f_now * $exp(short_offset - deficit_now);
            ring = ~ring;
            half_ns = 500.0 / f_now;
            #(half_ns);
            if (lagged)
                for (int p = 0; p < PATHS; p++)
                    for (int k = 0; k < TERMS; k++)
                        deficit[p][k] *= decay(half_ns, tau_ns[p][k]);
        end
    end

endmodule
