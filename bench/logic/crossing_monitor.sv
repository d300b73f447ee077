// Crossing monitor

`timescale 1ns/1fs

module crossing_monitor #(
    parameter int WIDTH = 37
) (
    input logic             div_clk,
    input logic             div_rst,
    input logic [WIDTH-1:0] staged,
    input logic             request,
    input logic             pending,
    input logic             started,
    input logic [WIDTH-1:0] applied,
    input logic [9:0]       code,
    input logic [14:0]      dac_unit
);

    // Setup and hold window of a capture flop
    localparam realtime WINDOW = 0.15;

    real staged_changed = -1.0e9;
    int  unsafe_captures;
    int  unstaged;
    int  unit_mismatch;
    int  bundle_writes;
    int  captures;
    int  divided_edges;
    real first_edge, last_edge;
    int  recent_count;

    // The last RECENT staged bundles; a capture is always one of them
    localparam int RECENT = 64;

    logic [WIDTH-1:0] recent [RECENT];

    function automatic bit was_staged(input logic [WIDTH-1:0] bundle);
        for (int i = 0; i < RECENT && i < recent_count; i++)
            if (recent[i] === bundle)
                return 1'b1;
        return 1'b0;
    endfunction

    task automatic note_staged(input logic [WIDTH-1:0] bundle);
        recent[recent_count % RECENT] = bundle;
        recent_count++;
    endtask

    // Forget what was seen so far, except the bundle staged now
    task automatic clear();
        unsafe_captures = 0;
        unstaged = 0;
        unit_mismatch = 0;
        bundle_writes = 0;
        captures = 0;
        divided_edges = 0;
        recent_count = 0;
        note_staged(staged);
    endtask

    initial clear();

    // Note every staged bundle and each request sent with the divider running
    always @(staged) begin
        staged_changed = $realtime;
        note_staged(staged);
    end

    always @(request)
        if (!div_rst)
            bundle_writes++;

    // Every capture takes a bundle that stood still around the divided edge,
    // and every applied bundle is whole, with its own units
    // Mean divided period since the last clear
    function automatic real divided_period();
        return divided_edges > 1 ? (last_edge - first_edge) / (divided_edges - 1) : 0.0;
    endfunction

    always @(posedge div_clk) begin
        if (divided_edges == 0)
            first_edge = $realtime;
        last_edge = $realtime;
        divided_edges++;
        if (pending) begin
            captures++;
            if ($realtime - staged_changed < WINDOW)
                unsafe_captures++;
            #(WINDOW);
            if ($realtime - staged_changed < 2 * WINDOW)
                unsafe_captures++;
        end else begin
            #(WINDOW);
        end
        if (started) begin
            if (!was_staged(applied))
                unstaged++;
            if (dac_unit != 15'((1 << code[9:6]) - 1))
                unit_mismatch++;
        end
    end

endmodule
