// =============================================================================
// thermo_decoder_tb.sv : decoder truth table and input hold
// =============================================================================

`timescale 1ns / 1ps

module thermo_decoder_tb;

    logic        clk  = 1'b0;
    logic        hold = 1'b0;
    logic [4:0]  d    = '0;
    logic [30:0] t;

    int checked  = 0;
    int failures = 0;

    always #1.25 clk = ~clk;

    thermo_decoder dut (.clk(clk), .hold(hold), .d(d), .t(t));

    function automatic logic [30:0] thermometer(int code);
        return (31'h1 << code) - 31'h1;
    endfunction

    task automatic expect_code(int code, string where);
        checked++;
        if (t !== thermometer(code)) begin
            $display("fail %s code %0d t %b", where, code, t);
            failures++;
        end
    endtask

    initial begin
        // Truth table, new code on every edge
        for (int code = 0; code < 32; code++) begin
            @(negedge clk) d = code[4:0];
            @(posedge clk) #0.5;
            expect_code(code, "load");
        end

        // Hold keeps the registered code while D walks
        for (int code = 0; code < 32; code++) begin
            @(negedge clk) begin
                hold = 1'b0;
                d    = code[4:0];
            end
            @(negedge clk) begin
                hold = 1'b1;
                d    = ~code[4:0];
            end
            repeat (3) @(posedge clk);
            #0.5;
            expect_code(code, "hold");
        end

        // Release takes the next code on the next edge
        @(negedge clk) begin
            hold = 1'b0;
            d    = 5'd7;
        end
        @(posedge clk) #0.5;
        expect_code(7, "release");

        $display("checked = %0d", checked);
        $display("failures = %0d", failures);
        $display("end of thermo_decoder_tb");
        $finish;
    end

endmodule
