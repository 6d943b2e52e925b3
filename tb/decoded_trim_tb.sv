// =============================================================================
// decoded_trim_tb.sv : steering lines of the calibration bench's FSM image
// =============================================================================

`timescale 1ns / 1ps

// Holds the FSM in reset, forces one unit's trim code through all 256 values
// and prints the 24 steering lines of each in the order of the trim_decoder
// block's ports. tests/test_logic.py compares them with the transistor decoder.
module decoded_trim_tb;

    logic [2:0] pins = 3'b000;
    logic [4:0] status;
    logic [0:0] park;
    logic [0:0] b7, b6, b5, b4, b3, b2, b1, b0;
    logic [0:0] u0, u0n, u1, u1n, u2, u2n, u3, u3n, u4, u4n, u5, u5n, u6, u6n;
    logic [0:0] l4, l4n, l3, l3n, l2, l2n, l1, l1n, l0, l0n;

    cal_fsm_cosim #(.NUNITS(1)) image (
        .pins(pins), .status(status), .park(park),
        .trim_bit7(b7), .trim_bit6(b6), .trim_bit5(b5), .trim_bit4(b4),
        .trim_bit3(b3), .trim_bit2(b2), .trim_bit1(b1), .trim_bit0(b0),
        .u0(u0), .u0n(u0n), .u1(u1), .u1n(u1n), .u2(u2), .u2n(u2n), .u3(u3), .u3n(u3n),
        .u4(u4), .u4n(u4n), .u5(u5), .u5n(u5n), .u6(u6), .u6n(u6n),
        .l4(l4), .l4n(l4n), .l3(l3), .l3n(l3n), .l2(l2), .l2n(l2n),
        .l1(l1), .l1n(l1n), .l0(l0), .l0n(l0n)
    );

    initial begin
        for (int code = 0; code < 256; code++) begin
            force image.trim = code[7:0];
            #1;
            $display("code %0d lines %b%b%b%b%b%b%b%b%b%b%b%b%b%b%b%b%b%b%b%b%b%b%b%b", code,
                     u0, u0n, u1, u1n, u2, u2n, u3, u3n, u4, u4n, u5, u5n, u6, u6n,
                     l4, l4n, l3, l3n, l2, l2n, l1, l1n, l0, l0n);
        end
        $display("end of decoded_trim_tb");
        $finish;
    end

endmodule
