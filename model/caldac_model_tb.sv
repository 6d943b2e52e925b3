// =============================================================================
// caldac_model_tb.sv : run harness of the caldac real-number model
// =============================================================================

`timescale 1ns / 1ps

module caldac_model_tb;

    localparam real PERIOD_NS  = 2.5;
    localparam real CALCLK_NS  = 32 * PERIOD_NS;
    localparam real LAUNCH_NS  = 0.1;
    localparam int  UNITS      = 31;
    localparam int  LATENCY    = 2;
    localparam int  LEAD_IN    = 4;
    localparam int  STEP_LIMIT = 8;
    localparam int  MAX_CODES  = 1 << 20;

    // -------------------------------------------------------------------------
    // Clock, pins and model
    // -------------------------------------------------------------------------
    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic [4:0] d     = 5'd0;
    logic       cal_done;
    real        ioutp;
    real        ioutn;
    real        charge_p;
    real        charge_n;

    always #(PERIOD_NS / 2) clk = ~clk;

    caldac_model dut (
        .CLK      (clk),
        .RST_N    (rst_n),
        .D        (d),
        .CAL_DONE (cal_done),
        .IOUTP    (ioutp),
        .IOUTN    (ioutn),
        .CHARGE_P (charge_p),
        .CHARGE_N (charge_n)
    );

    task automatic load_params();
`include "caldac_model_params.svh"
    endtask

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------
    bit  watch_unknown = 1'b0;
    real done_ns       = -1.0;
    int  pass_code [UNITS][2];

    // A reduction XOR stands in for $isunknown, which Icarus 13 reads as true
    // inside an if condition.
    always @(posedge clk)
        if (watch_unknown && (^{cal_done, dut.t, dut.trim, dut.park, dut.parkr, dut.swap, dut.cmpclk}) === 1'bx)
            $fatal(1, "unknown on CAL_DONE, T, TRIM or the calibration lines at %0.3f ns", $realtime);

    always @(posedge cal_done)
        if (done_ns < 0.0)
            done_ns = $realtime;

    always @(posedge dut.logic_core.fsm.gclk)
        if (dut.logic_core.fsm.pass_end) begin
            pass_code[dut.logic_core.fsm.cell_index][dut.logic_core.fsm.swap] = dut.logic_core.fsm.result;
            if (dut.logic_core.fsm.result == 7'd0 || dut.logic_core.fsm.result == 7'd127)
                $display("range_end cell %0d pass %0d code %0d", dut.logic_core.fsm.cell_index,
                         dut.logic_core.fsm.swap, dut.logic_core.fsm.result);
        end

    // -------------------------------------------------------------------------
    // Conversion
    // -------------------------------------------------------------------------
    logic [4:0] codes [0:MAX_CODES-1];
    int         code_count = 0;

    task automatic launch(logic [4:0] code);
        @(negedge clk);
        #(LAUNCH_NS) d = code;
    endtask

    // Rising edges from the one that takes a step of D to the first that
    // reads the new output
    task automatic measure_latency();
        real start_level;
        int  clocks;
        for (int j = 0; j < LEAD_IN; j++)
            launch(5'd0);
        launch(5'd31);
        @(posedge clk);
        start_level = ioutp;
        clocks = 0;
        while (ioutp == start_level) begin
            if (clocks == STEP_LIMIT)
                $fatal(1, "output still unchanged %0d clocks after a step of D", STEP_LIMIT);
            @(posedge clk);
            clocks++;
        end
        $display("latency_clocks = %0d", clocks);
    endtask

    task automatic convert(int count, string path);
        int file;
        int index;
        if (count > code_count)
            $fatal(1, "%0d codes requested, the code file holds %0d", count, code_count);
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot open record %s", path);
        $fdisplay(file, "index code settled_p settled_n charge_p charge_n");

        // Lead-in on the first code, so row 0 follows a settled period
        for (int j = 0; j < LEAD_IN; j++)
            launch(codes[0]);

        for (int j = 0; j < count + LATENCY; j++) begin
            if (j < count)
                launch(codes[j]);
            else
                @(negedge clk);
            @(posedge clk);
            if (j >= LATENCY) begin
                index = j - LATENCY;
                if (dut.cells_on != codes[index])
                    $fatal(1, "row %0d: code %0d, output holds %0d cells", index, codes[index], dut.cells_on);
                $fdisplay(file, "%0d %0d %.9e %.9e %.9e %.9e", index, codes[index], ioutp, ioutn,
                          charge_p, charge_n);
            end
        end
        $fclose(file);
    endtask

    // -------------------------------------------------------------------------
    // Calibration
    // -------------------------------------------------------------------------
    task automatic calibrate(int limit);
        real released;
        int  clocks;
        for (int k = 0; k < UNITS; k++) begin
            pass_code[k][0] = -1;
            pass_code[k][1] = -1;
        end

        @(negedge clk);
        rst_n    = 1'b1;
        released = $realtime;
        clocks   = 0;
        while (cal_done !== 1'b1) begin
            if (clocks == 32 * limit) begin
                $display("error: no CAL_DONE within %0d calibration clocks", limit);
                $fatal(1, "calibration did not finish");
            end
            @(posedge clk);
            clocks++;
        end
        $display("cal_clocks = %0.6f", (done_ns - released) / CALCLK_NS);

        @(posedge clk);
        for (int k = 0; k < UNITS; k++) begin
            if (pass_code[k][0] < 0 || pass_code[k][1] < 0)
                $fatal(1, "cell %0d finished without both passes", k);
            $display("trim cell %0d code %0d pass0 %0d pass1 %0d", k, dut.trim[k], pass_code[k][0],
                     pass_code[k][1]);
        end
        $display("trim_error_all_pct = %0.6f", dut.trim_error_pct());
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        string codes_path;
        string pre_path;
        string post_path;
        int    pre;
        int    post;
        int    calibration;
        int    limit;
        int    seed;

        pre         = 0;
        post        = 0;
        calibration = 0;
        limit       = 8192;
        seed        = 1;
        void'($value$plusargs("pre=%d", pre));
        void'($value$plusargs("post=%d", post));
        void'($value$plusargs("calibrate=%d", calibration));
        void'($value$plusargs("cal_limit=%d", limit));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("code_count=%d", code_count));

        // Parameters
        dut.clear_params();
        load_params();
        dut.check_params();
        dut.noise_seed = seed;

        // Codes
        if (pre > 0 || post > 0) begin
            if (!$value$plusargs("codes=%s", codes_path) || code_count < 1 || code_count > MAX_CODES)
                $fatal(1, "conversion needs +codes=PATH and +code_count=N (1 to %0d)", MAX_CODES);
            $readmemh(codes_path, codes, 0, code_count - 1);
            for (int i = 0; i < code_count; i++)
                if ((^codes[i]) === 1'bx)
                    $fatal(1, "code %0d of %s is not a hex number", i, codes_path);
        end
        if (pre > 0 && !$value$plusargs("pre_record=%s", pre_path))
            $fatal(1, "+pre needs +pre_record=PATH");
        if (post > 0 && !$value$plusargs("post_record=%s", post_path))
            $fatal(1, "+post needs +post_record=PATH");

        // The FSM stays in reset until calibration
        launch(5'd0);
        @(posedge clk);
        @(negedge clk);
        watch_unknown = 1'b1;
        measure_latency();

        if (pre > 0)
            convert(pre, pre_path);
        if (calibration != 0)
            calibrate(limit);
        if (post > 0)
            convert(post, post_path);

        $display("end of caldac_model_tb");
        $finish;
    end

endmodule
