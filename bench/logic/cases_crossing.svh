// Logic-bench cases of the crossing

    // Copy of the crossing, fed with random bundles
    localparam int COPY_WIDTH = 37;
    localparam realtime COPY_PERIOD = 51.2;
    localparam realtime APERTURE = 2.0;

    logic                  copy_div_clk = 1'b0;
    logic                  copy_div_rst = 1'b1;
    logic [COPY_WIDTH-1:0] copy_next = '0;
    logic [COPY_WIDTH-1:0] copy_staged, copy_shown, copy_reload, copy_applied;
    bit                    copy_running = 1'b0;

    wandl_crossing #(.WIDTH (COPY_WIDTH), .RESET_VALUE ('0)) crossing_copy (
        .clk_ref (clk_ref), .rst_n (rst_n), .staged_next (copy_next), .staged (copy_staged),
        .shown (copy_shown), .div_clk (copy_div_clk), .div_rst (copy_div_rst),
        .reload_next (copy_reload), .applied (copy_applied));

    crossing_monitor copy_monitor (
        .div_clk (copy_div_clk), .div_rst (copy_div_rst), .staged (copy_staged),
        .request (crossing_copy.request), .pending (crossing_copy.pending),
        .started (crossing_copy.started), .applied (copy_applied),
        .code (copy_applied[24:15]), .dac_unit (copy_applied[14:0]));

    // Slowest divided clock, its edges moved by up to 1 ns so that they meet
    // the reference at every phase
    int unsigned jitter_seed = 7;

    initial
        forever begin
            #(COPY_PERIOD / 2.0) copy_div_clk = 1'b1;
            #(COPY_PERIOD / 2.0 + (int'($urandom(jitter_seed) % 2001) - 1000) * 1.0e-3) copy_div_clk = 1'b0;
        end

    // A new random bundle in two of three reference cycles, with units that
    // match its code
    int unsigned copy_seed = 20261;
    logic [9:0]  copy_code;

    always @(posedge clk_ref)
        if (copy_running && $urandom(copy_seed) % 3 != 0) begin
            copy_code = 10'($urandom(copy_seed));
            copy_next = {5'($urandom(copy_seed)), 5'($urandom(copy_seed)), 2'($urandom(copy_seed)),
                         copy_code, 15'((1 << copy_code[9:6]) - 1)};
        end

    // Metastable captures: a synchroniser flop whose input moved within the
    // aperture before its edge resolves to the old value, and a data flop
    // takes each bit from either bundle
    real  request_moved = -1.0e9, taken_moved = -1.0e9, copy_staged_moved = -1.0e9;
    logic request_before, ack_before, pending_before;
    logic [COPY_WIDTH-1:0] staged_now = '0, staged_last = '0;
    int   wrong_request = 0, wrong_ack = 0, mid_change = 0;
    int   ratio_apart = 0;
    logic [4:0] ratio_offered;

    always @(crossing_copy.request) request_moved = $realtime;
    always @(crossing_copy.taken) taken_moved = $realtime;
    always @(copy_staged) begin
        copy_staged_moved = $realtime;
        staged_last = staged_now;
        staged_now = copy_staged;
    end

    always @(posedge copy_div_clk) begin
        request_before = crossing_copy.request_sync1;
        pending_before = crossing_copy.pending;
        ratio_offered  = copy_reload[36:32];
        #0.01;
        if (copy_running && !copy_div_rst && $realtime - request_moved < APERTURE
                && crossing_copy.request_sync1 != request_before) begin
            crossing_copy.request_sync1 = request_before;
            wrong_request++;
        end
        if (copy_running && pending_before && $realtime - copy_staged_moved < APERTURE) begin
            for (int i = 0; i < COPY_WIDTH; i++)
                if ($urandom(copy_seed) % 2)
                    crossing_copy.held[i] = staged_last[i];
            mid_change++;
            $display("  data flop of the copy sampled %.3f ns after its bundle moved",
                     $realtime - copy_staged_moved);
        end
        if (copy_running && crossing_copy.started && copy_applied[36:32] != ratio_offered)
            ratio_apart++;
    end

    always @(negedge clk_ref) begin
        ack_before = crossing_copy.ack_sync1;
        #0.01;
        if (copy_running && $realtime - taken_moved < APERTURE
                && crossing_copy.ack_sync1 != ack_before) begin
            crossing_copy.ack_sync1 = ack_before;
            wrong_ack++;
        end
    end

    // W16 and W17: 2000 reference cycles of new bundles into a divided clock
    // of 51.2 ns, every synchroniser flop that sees its input move within
    // 2 ns of its edge resolving to the old value
    task automatic slow_divided_mix_case();
        begin_case("slow_divided_mix");
        reset_all();
        copy_div_rst = 1'b1;
        copy_running = 1'b1;
        repeat (4) @(posedge clk_ref);
        copy_monitor.clear();
        copy_div_rst = 1'b0;
        repeat (2000) @(posedge clk_ref);
        check("synchroniser flops resolved the wrong way", wrong_request + wrong_ack >= 20,
              $sformatf("%0d request, %0d acknowledge", wrong_request, wrong_ack));
        check("no data flop sampled while its bundle moved", mid_change == 0, $sformatf("%0d", mid_change));
        check("no capture of a bundle that moved within 150 ps", copy_monitor.unsafe_captures == 0,
              $sformatf("%0d", copy_monitor.unsafe_captures));
        check("every applied bundle whole and staged", copy_monitor.unstaged == 0,
              $sformatf("%0d mixed of %0d captures", copy_monitor.unstaged, copy_monitor.captures));
        check("units of every applied bundle match its code", copy_monitor.unit_mismatch == 0,
              $sformatf("%0d", copy_monitor.unit_mismatch));
        check("ratio offered before each reload is the one applied at it", ratio_apart == 0,
              $sformatf("%0d reloads apart", ratio_apart));
        check("bundles crossed", copy_monitor.captures >= 150, $sformatf("%0d captures", copy_monitor.captures));

        // Plant one mix in the copy, once its last bundle has crossed, to
        // show that the check sees it
        copy_running = 1'b0;
        repeat (20) @(posedge clk_ref);
        @(negedge copy_div_clk);
        crossing_copy.held = {copy_staged[36:19], ~copy_staged[18:15], copy_staged[14:0]};
        @(posedge copy_div_clk);
        #1 check("a mix planted in the copy is seen", copy_monitor.unstaged > 0,
              $sformatf("%0d", copy_monitor.unstaged));
        copy_div_rst = 1'b1;
        end_case();
    endtask

    // W12: eight writes of N in standby ending at 16, then a wake. N = 16's
    // ratio, band and code apply from the first reload after the release.
    int standby_n [8] = '{12, 19, 13, 18, 14, 17, 15, 16};
    int wrong_reloads;

    task automatic standby_writes_case();
        begin_case("standby_writes");
        reset_all();
        for (int n = 12; n <= 20; n++)
            train(n, 0);
        start(20, 1'b0);
        repeat (300) @(posedge clk_ref);
        write(CTRL, 16'h0003);
        wait (stby);
        repeat (5) @(posedge clk_ref);
        foreach (standby_n[i])
            write(NDIV, 16'(standby_n[i]));
        read(NDIV, value);
        check("N = 16 held", value == 16'd16, $sformatf("NDIV %0d", value));
        repeat (5) @(posedge clk_ref);
        check("N = 16's ratio, band and code offered while the divider is held",
              2 * p + s == 16 && band == band_for(800.0) && code == code_at(16),
              $sformatf("ratio %0d, band %0d, code %0d", 2 * p + s, band, code));
        write(CTRL, 16'h0001);
        wait (run);
        wrong_reloads = 0;
        for (int reload = 1; reload <= 8; reload++) begin
            @(posedge div_clk);
            #0.5;
            if (divider_model.ratio != 16 || band != band_for(800.0) || code != code_at(16))
                wrong_reloads++;
            if (reload == 1)
                check("N = 16's ratio, band and code at the first reload",
                      divider_model.ratio == 16 && band == band_for(800.0) && code == code_at(16),
                      $sformatf("ratio %0d, band %0d, code %0d", divider_model.ratio, band, code));
        end
        check("N = 16 at each of the first eight reloads", wrong_reloads == 0,
              $sformatf("%0d reloads otherwise", wrong_reloads));
        end_case();
    endtask
