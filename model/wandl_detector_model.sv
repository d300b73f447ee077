// Bang-bang phase detector model

`timescale 1ns/1fs

module wandl_detector_model (
    input  logic clk_ref,
    input  logic div,
    input  logic stby,
    input  real  offset_ns,
    output logic early
);

    real resolve_ns;

    initial begin
        if (!$value$plusargs("pd_resolve_ns=%f", resolve_ns)) resolve_ns = 0.5;
        early = 1'b0;
    end

    real last_div, previous_div;

    initial begin
        last_div = -1.0e9;
        previous_div = -1.0e9;
    end

    always @(posedge div) begin
        previous_div = last_div;
        last_div = $realtime;
    end

    // The divided clock is early if its edge came within half a reference
    // period before the reference edge, moved by the detector's offset
    localparam real HALF_REF_NS = 10.0;

    real sample_at, edge_seen;
    logic decision;

    always @(posedge clk_ref) begin
        if (!stby) begin
            sample_at = $realtime + offset_ns;
            if (offset_ns > 0.0)
                #(offset_ns);
            edge_seen = (last_div <= sample_at) ? last_div : previous_div;
            decision = (sample_at - edge_seen) < HALF_REF_NS;
            #(resolve_ns);
            early = decision;
        end
    end

endmodule
