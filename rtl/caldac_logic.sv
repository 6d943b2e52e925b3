// =============================================================================
// caldac_logic.sv : decoder and calibration FSM of caldac
// =============================================================================

module caldac_logic (
    input  logic              CLK_DAC,
    input  logic              CLK,
    input  logic              RST_N,
    input  logic [4:0]        D,
    input  logic              CMP,
    output logic [30:0]       T,
    output logic [30:0][7:0]  TRIM,
    output logic [30:0]       PARK,
    output logic              PARKR,
    output logic              SWAP,
    output logic              CMPCLK,
    output logic              CAL_DONE
);

    logic hold;

    // HOLD crosses from the gated CLK domain to CLK_DAC. Both are leaves of
    // one tree and HOLD moves only at the ends of calibration.
    thermo_decoder decoder (
        .clk  (CLK_DAC),
        .hold (hold),
        .d    (D),
        .t    (T)
    );

    cal_fsm #(.NUNITS(31)) fsm (
        .clk      (CLK),
        .rst_n    (RST_N),
        .cmp      (CMP),
        .trim     (TRIM),
        .park     (PARK),
        .parkr    (PARKR),
        .swap     (SWAP),
        .hold     (hold),
        .cmpclk   (CMPCLK),
        .cal_done (CAL_DONE)
    );

endmodule
