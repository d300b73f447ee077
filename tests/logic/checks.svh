// Counted checks and a register write for the logic tests

    int passed = 0;
    int failed = 0;

    task automatic check(input string what, input int got, input int want);
        if (got == want) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: got %0d, want %0d", what, got, want);
        end
    endtask

    // One register write, set up on the falling edge and taken on the rising one
    task automatic write(input logic [2:0] a, input logic [15:0] d);
        @(negedge clk_ref);
        addr = a;
        wdata = d;
        we = 1'b1;
        @(posedge clk_ref);
        #1 we = 1'b0;
    endtask
