// Proportional path model

`timescale 1ns/1fs

module wandl_prop_model (
    input  logic       early,
    input  logic [2:0] kp,
    input  logic       stby,
    output real        fast
);

    // Relative frequency step of one decision at kp = 0: beta / Tref. The
    // default is the loop bench's fit runs at tt (band 25, 1004 MHz, 2.93 ps
    // at kp = 1, schematic) over the 1.40 from kp = 0 to kp = 1 that the
    // prop_path block bench gives.
    localparam real BETA_DEFAULT_PS = 2.09;

    real beta_ps;

    initial begin
        if (!$value$plusargs("prop_beta_ps=%f", beta_ps)) beta_ps = BETA_DEFAULT_PS;
    end

    localparam real TREF_PS = 20000.0;

    // Current of each trim in prop_path's units of about 0.2 uA
    function automatic real units(input logic [2:0] index);
        case (index)
            3'd0:    units = 5.0;
            3'd1:    units = 7.0;
            3'd2:    units = 10.0;
            3'd3:    units = 14.0;
            3'd4:    units = 20.0;
            3'd5:    units = 28.0;
            3'd6:    units = 40.0;
            default: units = 56.0;
        endcase
    endfunction

    assign fast = stby ? 0.0 : (early ? -1.0 : 1.0) * units(kp) / units(3'd0) * beta_ps / TREF_PS;

endmodule
