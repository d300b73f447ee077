// Bias and tail-current model

`timescale 1ns/1fs

module wandl_bias_model (
    input  logic en,
    input  logic stby,
    input  real  drift,
    output logic ready,
    output real  tail
);

    // The core keeps running in standby, so only a cold enable waits
    real settle_ns;

    initial begin
        if (!$value$plusargs("bias_settle_ns=%f", settle_ns)) settle_ns = 200.0;
        ready = 1'b0;
    end

    always @(posedge en) begin
        if (!ready) begin
            #(settle_ns);
            ready = en;
        end
    end

    always @(negedge en)
        if (!stby)
            ready = 1'b0;

    assign tail = ready ? drift : 0.0;

endmodule
