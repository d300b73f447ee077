// Ring oscillator model

`timescale 1ns/1fs

module wandl_ring_model (
    input  logic       run,
    input  logic       ready,
    input  logic [1:0] range,
    input  logic [4:0] band,
    input  logic [9:0] code,
    input  real        tail,
    input  real        fast,
    output logic       ring
);

    // Fitted at a corner; the defaults are the typical schematic's
    localparam int BANDS = 32;

    real f_range_mhz [4];
    real band_mhz [BANDS];
    real f_read;
    real band_cap;
    real dac_gain;
    real start_ns;
    bit  measured [BANDS];

    initial begin
        f_range_mhz[0] = $value$plusargs("ring_f0=%f", f_read) ? f_read : 794.0;
        f_range_mhz[1] = $value$plusargs("ring_f1=%f", f_read) ? f_read : 1159.0;
        f_range_mhz[2] = $value$plusargs("ring_f2=%f", f_read) ? f_read : 1344.0;
        f_range_mhz[3] = $value$plusargs("ring_f3=%f", f_read) ? f_read : 1658.0;
        if (!$value$plusargs("ring_band_cap=%f", band_cap)) band_cap = 0.0331;
        if (!$value$plusargs("ring_dac_gain=%f", dac_gain)) dac_gain = 7.1e-5;
        if (!$value$plusargs("ring_start_ns=%f", start_ns)) start_ns = 0.3;
        fill_bands();
    end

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

    // f = band's frequency, scaled by range, then (1 + dac_gain (code - 512)) tail^0.6 (1 + fast)
    localparam real TAIL_EXPONENT = 0.6;

    function automatic real freq_mhz(input int at_range, input int at_band, input int at_code,
                                     input real at_tail, input real at_fast);
        return band_mhz[at_band] * f_range_mhz[at_range] / f_range_mhz[1]
               * (1.0 + dac_gain * (at_code - 512)) * (at_tail ** TAIL_EXPONENT) * (1.0 + at_fast);
    endfunction

    // Code whose frequency is f at this band and range, without drift or fast current
    function automatic int code_for(input real f_mhz, input int at_range, input int at_band);
        real mid;
        mid = freq_mhz(at_range, at_band, 512, 1.0, 0.0);
        return 512 + $rtoi((f_mhz / mid - 1.0) / dac_gain + (f_mhz >= mid ? 0.5 : -0.5));
    endfunction

    real f_now;

    // Toggle each half period at the present settings; start from the clamped
    // state a fixed time after release
    always begin
        ring = 1'b0;
        wait (run && ready);
        #(start_ns);
        while (run && ready) begin
            f_now = freq_mhz(range, band, code, tail, fast);
            ring = ~ring;
            #(500.0 / f_now);
        end
    end

endmodule
