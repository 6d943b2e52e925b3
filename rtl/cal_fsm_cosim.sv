// =============================================================================
// cal_fsm_cosim.sv : d_cosim wrapper of cal_fsm, simulation only
// =============================================================================

`timescale 1ns / 1ps

// ngspice's Icarus shim keeps each port in one 32-bit word and hangs on a
// wider port, so the outputs are split into ports of at most 32 bits. Node
// lists follow the port order below, each port MSB first.
module cal_fsm_cosim #(
    parameter int NUNITS = 4
) (
    input  logic [2:0]        pins,
    output logic [4:0]        status,
    output logic [NUNITS-1:0] park,
    output logic [NUNITS-1:0] trim_bit7,
    output logic [NUNITS-1:0] trim_bit6,
    output logic [NUNITS-1:0] trim_bit5,
    output logic [NUNITS-1:0] trim_bit4,
    output logic [NUNITS-1:0] trim_bit3,
    output logic [NUNITS-1:0] trim_bit2,
    output logic [NUNITS-1:0] trim_bit1,
    output logic [NUNITS-1:0] trim_bit0
`ifdef DECODED_TRIM
    ,
    // Steering lines of each trim DAC, the function of the trim_decoder
    // block: Uj is high when trim[7:5] > j, Lj follows trim[j], each with its
    // complement. Only the calibration bench takes them, in place of four
    // transistor decoders whose static levels cost device evaluations at
    // every time point.
    output logic [NUNITS-1:0] u0, u0n, u1, u1n, u2, u2n, u3, u3n,
    output logic [NUNITS-1:0] u4, u4n, u5, u5n, u6, u6n,
    output logic [NUNITS-1:0] l4, l4n, l3, l3n, l2, l2n, l1, l1n, l0, l0n
`endif
);

    logic [NUNITS-1:0][7:0] trim;
    logic                   cal_done;
    logic                   hold;
    logic                   swap;
    logic                   cmpclk;
    logic                   parkr;

    logic clk;

`ifdef BENCH_CLOCK
    // The transistor calibration bench builds this image with its own 400 MHz
    // clock, first rising edge at BENCH_CLOCK ns, in place of pins[2]. A clock
    // fed through a bridge would force two analog time points every period.
    initial begin
        clk = 1'b0;
        #(`BENCH_CLOCK);
        forever begin
            clk = 1'b1;
            #1.25;
            clk = 1'b0;
            #1.25;
        end
    end
`else
    assign clk = pins[2];
`endif

    cal_fsm #(.NUNITS(NUNITS)) fsm (
        .clk      (clk),
        .rst_n    (pins[1]),
        .cmp      (pins[0]),
        .trim     (trim),
        .park     (park),
        .parkr    (parkr),
        .swap     (swap),
        .hold     (hold),
        .cmpclk   (cmpclk),
        .cal_done (cal_done)
    );

    // Output planes
    assign status = {cal_done, hold, swap, cmpclk, parkr};

    for (genvar k = 0; k < NUNITS; k++) begin : plane
        assign trim_bit7[k] = trim[k][7];
        assign trim_bit6[k] = trim[k][6];
        assign trim_bit5[k] = trim[k][5];
        assign trim_bit4[k] = trim[k][4];
        assign trim_bit3[k] = trim[k][3];
        assign trim_bit2[k] = trim[k][2];
        assign trim_bit1[k] = trim[k][1];
        assign trim_bit0[k] = trim[k][0];
    end

`ifdef DECODED_TRIM
    for (genvar k = 0; k < NUNITS; k++) begin : lines
        assign u0[k] = trim[k][7:5] > 3'd0;
        assign u1[k] = trim[k][7:5] > 3'd1;
        assign u2[k] = trim[k][7:5] > 3'd2;
        assign u3[k] = trim[k][7:5] > 3'd3;
        assign u4[k] = trim[k][7:5] > 3'd4;
        assign u5[k] = trim[k][7:5] > 3'd5;
        assign u6[k] = trim[k][7:5] > 3'd6;
        assign l4[k] = trim[k][4];
        assign l3[k] = trim[k][3];
        assign l2[k] = trim[k][2];
        assign l1[k] = trim[k][1];
        assign l0[k] = trim[k][0];
    end
    assign u0n = ~u0;
    assign u1n = ~u1;
    assign u2n = ~u2;
    assign u3n = ~u3;
    assign u4n = ~u4;
    assign u5n = ~u5;
    assign u6n = ~u6;
    assign l4n = ~l4;
    assign l3n = ~l3;
    assign l2n = ~l2;
    assign l1n = ~l1;
    assign l0n = ~l0;
`endif

    // Range report
    always @(posedge fsm.gclk)
        if (fsm.pass_end && (fsm.result == 7'd0 || fsm.result == 7'd127))
            $display("range_end cell %0d pass %0d code %0d", fsm.cell_index, fsm.swap, fsm.result);

    initial
        if (NUNITS > 32)
            $fatal(1, "cal_fsm_cosim: NUNITS %0d exceeds the 32-bit port limit", NUNITS);

endmodule
