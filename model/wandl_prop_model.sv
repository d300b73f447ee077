// Proportional path model

`timescale 1ns/1fs

module wandl_prop_model (
    input  logic       early,
    input  logic [1:0] kp,
    input  logic       stby,
    output real        fast
);

    // Relative frequency step of one decision at x1: beta / Tref
    real beta_ps;

    initial begin
        if (!$value$plusargs("prop_beta_ps=%f", beta_ps)) beta_ps = 3.22;
    end

    localparam real TREF_PS = 20000.0;

    assign fast = stby ? 0.0 : (early ? -1.0 : 1.0) * (2.0 ** kp) * beta_ps / TREF_PS;

endmodule
