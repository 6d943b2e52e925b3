// =============================================================================
// thermo_decoder.sv : held input registers and thermometer decoder
// =============================================================================

module thermo_decoder (
    input  logic        clk,
    input  logic        hold,
    input  logic [4:0]  d,
    output logic [30:0] t
);

    logic [4:0] code;

    // Input registers
    // No reset on purpose: the DAC must keep converting while the FSM is in reset.
    always_ff @(posedge clk)
        if (!hold)
            code <= d;

    // Thermometer decode, t[i] steers cell i to IOUTP
    always_comb
        for (int i = 0; i < 31; i++)
            t[i] = (code > i);

endmodule
