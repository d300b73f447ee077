// Divider model: N = 2P + S ring cycles a count

`timescale 1ns/1fs

module wandl_divider_model (
    input  logic       ring,
    input  logic       rst,
    input  logic [3:0] p,
    input  logic       s,
    output logic       div
);

    int count;
    int ratio;
    int next_ratio;
    int length;
    bit fresh;

    // P and S are copied two ring cycles (one prescaler cycle) before the
    // reload, and the copy is loaded where a count starts, with the output's
    // rising edge; the first count after reset takes them at the first ring edge
    always @(posedge ring or posedge rst) begin
        if (rst) begin
            count = 0;
            fresh = 1'b1;
            div   = 1'b0;
        end else begin
            if (fresh)
                ratio = 2 * p + s;
            fresh  = 1'b0;
            length = ratio;
            if (count == length - 3)
                next_ratio = 2 * p + s;
            if (count == length - 1) begin
                count = 0;
                ratio = next_ratio;
                div   = 1'b1;
            end else begin
                count = count + 1;
                if (count == length / 2)
                    div = 1'b0;
            end
        end
    end

endmodule
