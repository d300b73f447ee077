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
    real f_range_mhz [4];
    real f_read;
    real band_cap;
    real dac_gain;
    real start_ns;

    initial begin
        f_range_mhz[0] = $value$plusargs("ring_f0=%f", f_read) ? f_read : 794.0;
        f_range_mhz[1] = $value$plusargs("ring_f1=%f", f_read) ? f_read : 1159.0;
        f_range_mhz[2] = $value$plusargs("ring_f2=%f", f_read) ? f_read : 1344.0;
        f_range_mhz[3] = $value$plusargs("ring_f3=%f", f_read) ? f_read : 1658.0;
        if (!$value$plusargs("ring_band_cap=%f", band_cap)) band_cap = 0.0331;
        if (!$value$plusargs("ring_dac_gain=%f", dac_gain)) dac_gain = 7.1e-5;
        if (!$value$plusargs("ring_start_ns=%f", start_ns)) start_ns = 0.3;
    end

    // Each band step switches one unit of capacitance off, so band 31 is the fastest:
    // f = f_range / (1 + band_cap (31 - band)) * (1 + dac_gain (code - 512)) * tail^0.6 * (1 + fast)
    localparam real TAIL_EXPONENT = 0.6;
    localparam int  TOP_BAND = 31;

    function automatic real freq_mhz(input int at_range, input int at_band, input int at_code,
                                     input real at_tail, input real at_fast);
        return f_range_mhz[at_range] / (1.0 + band_cap * (TOP_BAND - at_band))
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
