// Standby machine and logic clock gate

`timescale 1ns/1ps

module wandl_standby (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic enable,
    input  logic standby,
    input  logic we,
    input  logic run,
    output logic clk_logic,
    output logic asleep,
    output logic keep_running,
    output logic leaving,
    output logic stby
);

    localparam logic [1:0] LEAD = 2'd2;

    logic       standby_sync1, standby_sync2;
    logic [1:0] lead;
    logic       gate_open;

    // Wake synchroniser, on the free-running clock
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            standby_sync1 <= 1'b0;
            standby_sync2 <= 1'b0;
        end else begin
            standby_sync1 <= standby;
            standby_sync2 <= standby_sync1;
        end
    end
    assign asleep = standby_sync2;

    // Open the gate except in standby; a register write opens it for its own cycle
    assign gate_open = run || !stby || !asleep || we;

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 gate_inst (.CLK(clk_ref), .GATE(gate_open), .GCLK(clk_logic));
`else
    logic gate_latched;

    always_latch
        if (!clk_ref)
            gate_latched <= gate_open;

    assign clk_logic = clk_ref & gate_latched;
`endif

    // Entry drops oe and freezes the accumulator, raises stby a cycle later
    // and clamps the ring LEAD cycles later. The bias cuts its outputs on
    // stby a cycle ahead of the DAC's enable at both ends of standby, and
    // its core has an enable of its own that stays high throughout.
    assign keep_running = asleep && enable && run && lead != LEAD;

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) begin
            lead <= '0;
            stby <= 1'b0;
        end else begin
            lead <= keep_running ? lead + 2'd1 : 2'd0;
            stby <= asleep && !(keep_running && lead == 2'd0);
        end
    end
    assign leaving = lead != 2'd0;

endmodule
