// Model loop from a loop-bench preset

`timescale 1ns/1fs

module tb_model_loop;

    localparam int  OUTPUTS = 43;
    localparam real FIRST_REF_NS = 5.0;
    localparam real TREF_NS = 20.0;

    logic        clk_ref = 1'b0;
    logic        div_clk;
    logic        early;
    logic [OUTPUTS-1:0] changes;
    logic [OUTPUTS-1:0] levels;
    logic [14:0] unit;
    logic [5:0]  fine;
    logic [4:0]  band;
    logic [1:0]  range;
    logic [3:0]  p;
    logic        s;
    logic [2:0]  kp;
    logic        bias_en, analog_en, stby, wake, run, div_rst, oe;
    logic [9:0]  code;

    // The loop deck's own logic wrapper, preset and step writes included
    wandl_cosim logic_wrapper (
        .clk_ref (clk_ref), .div_clk (div_clk), .early (early),
        .unit (changes[42:28]), .fine (changes[27:22]), .band (changes[21:17]), .range (changes[16:15]),
        .p (changes[14:11]), .s (changes[10]), .kp (changes[9:7]), .bias_en (changes[6]), .analog_en (changes[5]),
        .stby (changes[4]), .wake (changes[3]), .run (changes[2]), .div_rst (changes[1]), .oe (changes[0]));

    assign {unit, fine, band, range, p, s, kp, bias_en, analog_en, stby, wake, run, div_rst, oe} = changes ^ levels;
    assign code = 10'($countones(unit)) * 10'd64 + 10'(fine);

    // Block models
    real  tail, fast;
    logic ready, ring;

    wandl_bias_model bias_model (
        .en (analog_en), .stby (stby), .drift (1.0), .ready (ready), .tail (tail));
    wandl_ring_model ring_model (
        .run (run), .ready (ready), .short (wake), .range (range), .band (band), .code (code),
        .tail (tail), .fast (fast), .ring (ring));
    wandl_divider_model divider_model (
        .ring (ring), .rst (div_rst), .p (p), .s (s), .div (div_clk));
    wandl_detector_model detector_model (
        .clk_ref (clk_ref), .div (div_clk), .stby (stby), .offset_ns (0.0), .early (early));
    wandl_prop_model prop_model (
        .early (early), .kp (kp), .stby (stby), .fast (fast));

    int    shift_from, phase_from, query_range, query_band, query_code, query_open;
    real   shift_ns, phase_ps, stop_ns, query_mhz;
    string events_path, levels_text;
    int    events;

    // Reference edges as the loop deck places them
    function automatic real ref_edge(input int k);
        return FIRST_REF_NS + k * TREF_NS + (k >= shift_from ? shift_ns : 0.0)
               + (k >= phase_from ? phase_ps / 1000.0 : 0.0);
    endfunction

    initial begin
        real next, high;
        if (!$value$plusargs("levels=%s", levels_text)) $fatal(1, "model loop: no +levels");
        if (levels_text.len() != OUTPUTS)
            $fatal(1, "model loop: +levels has %0d bits, the wrapper %0d outputs", levels_text.len(), OUTPUTS);
        if (!$value$plusargs("levels=%b", levels)) $fatal(1, "model loop: unreadable +levels");
        if (!$value$plusargs("shift_from=%d", shift_from)) shift_from = 1 << 30;
        if (!$value$plusargs("shift_ns=%f", shift_ns))     shift_ns = 0.0;
        if (!$value$plusargs("phase_from=%d", phase_from)) phase_from = 1 << 30;
        if (!$value$plusargs("phase_ps=%f", phase_ps))     phase_ps = 0.0;
        if (!$value$plusargs("stop_ns=%f", stop_ns))       $fatal(1, "model loop: no +stop_ns");
        if (!$value$plusargs("events=%s", events_path))    $fatal(1, "model loop: no +events");

        // Band, code and frequency of the fitted ring model, then stop. The
        // frequency is the one with the filters shorted, or with them open
        // (+query_open=1), since the model steps by short_step when they open.
        // The range is the preset's, because the logic's outputs are not
        // driven yet at time 0.
        if ($value$plusargs("query_mhz=%f", query_mhz)) begin
            real open_factor;
            #0;
            if (!$value$plusargs("range=%d", query_range)) $fatal(1, "model loop: no +range");
            if (!$value$plusargs("query_open=%d", query_open)) query_open = 1;
            open_factor = query_open != 0 ? 1.0 + ring_model.short_step : 1.0;
            if (!$value$plusargs("query_band=%d", query_band))
                query_band = ring_model.band_nearest(query_mhz, query_range);
            if (!$value$plusargs("query_code=%d", query_code))
                query_code = ring_model.code_for(query_mhz / open_factor, query_range, query_band);
            $display("model loop: query range %0d band %0d code %0d runs %.6f MHz", query_range, query_band,
                     query_code, ring_model.freq_mhz(query_range, query_band, query_code, 1.0, 0.0) * open_factor);
            $finish;
        end

        events = $fopen(events_path, "w");
        if (events == 0) $fatal(1, "model loop: cannot open %s", events_path);

        // Reference clock
        for (int k = 0; ref_edge(k) < stop_ns; k++) begin
            next = ref_edge(k);
            #(next - $realtime);
            clk_ref = 1'b1;
            $fdisplay(events, "ref %0d %.6f", k, $realtime);
            high = (ref_edge(k + 1) - next) / 2.0;
            #(high < TREF_NS / 2.0 ? high : TREF_NS / 2.0);
            clk_ref = 1'b0;
        end
        if (stop_ns > $realtime)
            #(stop_ns - $realtime);
        $fdisplay(events, "end %.6f", $realtime);
        $fclose(events);
        $finish;
    end

    // Edges and decisions for the bench
    always @(posedge div_clk) $fdisplay(events, "div %.6f", $realtime);
    always @(posedge ring)    $fdisplay(events, "ring %.6f", $realtime);
    always @(early)           $fdisplay(events, "early %0d %.6f", early, $realtime);
    always @(code or band)    $fdisplay(events, "code %0d band %0d %.6f", code, band, $realtime);

endmodule
