// Loop settings into the divided-clock domain

`timescale 1ns/1ps

module wandl_crossing #(
    parameter int               WIDTH = 37,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             clk_ref,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] staged_next,
    output logic [WIDTH-1:0] staged,
    output logic [WIDTH-1:0] shown,

    input  logic             div_clk,
    input  logic             div_rst,
    output logic [WIDTH-1:0] reload_next,
    output logic [WIDTH-1:0] applied
);

    logic             request, ack_sync1, ack_sync2, idle;
    logic             request_sync1, request_sync2, taken, started, pending;
    logic [WIDTH-1:0] held;

    // Writer on the falling reference edge
    assign idle = ack_sync2 == request;

    // While the divider is held, take every change and leave one request
    // open, which the divided side's synchroniser already holds. The divided
    // side shows the staged bundle and takes it at its first edge after the
    // release, so the release changes nothing.
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            staged    <= RESET_VALUE;
            shown     <= RESET_VALUE;
            request   <= 1'b1;
            ack_sync1 <= 1'b0;
            ack_sync2 <= 1'b0;
        end else if (div_rst) begin
            staged    <= staged_next;
            shown     <= staged_next;
            request   <= 1'b1;
            ack_sync1 <= 1'b0;
            ack_sync2 <= 1'b0;
        end else begin
            ack_sync1 <= taken;
            ack_sync2 <= ack_sync1;
            if (idle) begin
                shown <= staged;
                if (staged_next != staged) begin
                    staged  <= staged_next;
                    request <= !request;
                end
            end
        end
    end

    // Reader: follow the request through two flops, then take the bundle,
    // which stands still from the request until the acknowledge returns
    assign pending = request_sync2 != taken;

    always_ff @(posedge div_clk or posedge div_rst) begin
        if (div_rst) begin
            request_sync1 <= 1'b1;
            request_sync2 <= 1'b1;
            taken         <= 1'b0;
            started       <= 1'b0;
        end else begin
            request_sync1 <= request;
            request_sync2 <= request_sync1;
            if (pending) begin
                taken   <= request_sync2;
                started <= 1'b1;
            end
        end
    end

    always_ff @(posedge div_clk)
        if (pending)
            held <= staged;

    // The counters copy P and S one prescaler cycle before the reload that
    // takes the same bundle into the DAC and band registers
    assign applied     = started ? held : staged;
    assign reload_next = (pending || !started) ? staged : held;

endmodule
