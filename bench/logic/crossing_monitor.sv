// Crossing monitor

`timescale 1ns/1fs

module crossing_monitor (
    input logic        clk_ref,
    input logic        rst_n,
    input logic        div_clk,
    input logic [2:0]  head,
    input logic [2:0]  head_gray,
    input logic [2:0]  head_sync2,
    input logic [1:0]  release_count,
    input logic [9:0]  staged_code,
    input logic [9:0]  code,
    input logic [14:0] dac_unit
);

    // Setup and hold window of a capture flop
    localparam realtime WINDOW = 0.15;

    real        bank_changed [8];
    int         unsafe_captures;
    int         gray_moves;
    int         unstaged;
    int         unit_mismatch;
    int         bundle_writes;
    logic [2:0] head_gray_last = '0;
    logic [2:0] gray_change;
    bit         staged_seen [1024];
    int         read_bank;

    // Forget what was seen so far; the reset code counts as staged
    task automatic clear();
        unsafe_captures = 0;
        gray_moves = 0;
        unstaged = 0;
        unit_mismatch = 0;
        bundle_writes = 0;
        foreach (staged_seen[i])
            staged_seen[i] = 1'b0;
        staged_seen[512] = 1'b1;
    endtask

    initial begin
        clear();
        for (int i = 0; i < 8; i++)
            bank_changed[i] = -1.0e9;
    end

    // Note each written bank and check that the pointer moves one bit
    always @(negedge clk_ref) begin
        #0.001;
        staged_seen[staged_code] = 1'b1;
        gray_change = head_gray ^ head_gray_last;
        if (gray_change != '0) begin
            bank_changed[head] = $realtime;
            bundle_writes++;
        end
        if (int'(gray_change[0]) + int'(gray_change[1]) + int'(gray_change[2]) > 1 && rst_n)
            gray_moves++;
        head_gray_last = head_gray;
    end

    function automatic logic [2:0] from_gray(input logic [2:0] gray);
        return {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
    endfunction

    // Every capture reads a bank that stood still around the divided edge,
    // and every applied code was staged with its own units
    always @(posedge div_clk) begin
        read_bank = from_gray(head_sync2);
        if ($realtime - bank_changed[read_bank] < WINDOW)
            unsafe_captures++;
        #(WINDOW);
        if ($realtime - bank_changed[read_bank] < 2 * WINDOW)
            unsafe_captures++;
        if (release_count == 2'd3) begin
            if (!staged_seen[code])
                unstaged++;
            if (dac_unit != 15'((1 << code[9:6]) - 1))
                unit_mismatch++;
        end
    end

endmodule
