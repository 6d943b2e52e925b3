// =============================================================================
// cal_fsm_tb.sv : calibration FSM against a behavioural comparator
// =============================================================================

`timescale 1ns / 1ps

module cal_fsm_tb;

    parameter int NUNITS = 4;

    localparam real CLK_PERIOD    = 2.5;
    localparam real CALCLK_PERIOD = 32 * CLK_PERIOD;

    // -------------------------------------------------------------------------
    // Stimulus and wrapper
    // -------------------------------------------------------------------------
    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic cmp   = 1'b0;

    logic [4:0]        status;
    logic [NUNITS-1:0] park;
    logic [8*NUNITS-1:0] trim_plane;

    always #(CLK_PERIOD / 2) clk = ~clk;

    cal_fsm_cosim #(.NUNITS(NUNITS)) dut (
        .pins      ({clk, rst_n, cmp}),
        .status    (status),
        .park      (park),
        .trim_bit7 (trim_plane[7*NUNITS +: NUNITS]),
        .trim_bit6 (trim_plane[6*NUNITS +: NUNITS]),
        .trim_bit5 (trim_plane[5*NUNITS +: NUNITS]),
        .trim_bit4 (trim_plane[4*NUNITS +: NUNITS]),
        .trim_bit3 (trim_plane[3*NUNITS +: NUNITS]),
        .trim_bit2 (trim_plane[2*NUNITS +: NUNITS]),
        .trim_bit1 (trim_plane[1*NUNITS +: NUNITS]),
        .trim_bit0 (trim_plane[0*NUNITS +: NUNITS])
    );

    wire cal_done = status[4];
    wire hold     = status[3];
    wire swap     = status[2];
    wire cmpclk   = status[1];
    wire parkr    = status[0];

    function automatic int trim_of(int k);
        trim_of = 0;
        for (int b = 0; b < 8; b++)
            trim_of += trim_plane[b * NUNITS + k] << b;
    endfunction

    // -------------------------------------------------------------------------
    // Behavioural comparator
    // -------------------------------------------------------------------------
    // Balance points and offset are in search steps (two trim LSB). The offset
    // sits at the comparator input, so the swap reverses its sign on the cell.
    // A firing less than 100 ns after the previous trial's carries the memory
    // fraction of that trial's difference, as the preamplifier does.
    real balance [NUNITS];
    real offset;
    real memory;
    int  flip_second;
    int  unknown_cmp;
    int  firing;
    int  firings;
    real trial_difference;
    real prior_difference;
    real last_firing;

    function automatic int parked_cell();
        parked_cell = -1;
        for (int k = 0; k < NUNITS; k++)
            if (park[k])
                parked_cell = k;
    endfunction

    // The SR latch shows the wrong answer until 5 ns after the firing, so an
    // early sample fails the search.
    always @(posedge cmpclk) begin : latch
        logic decision;
        real  difference;
        int   parked;
        parked     = parked_cell();
        difference = (parked < 0) ? 0.0 : trim_of(parked) / 2.0 - balance[parked];
        if (swap)
            difference = -difference;
        if ($realtime - last_firing > 30.0) begin
            prior_difference = ($realtime - last_firing < 100.0) ? trial_difference : difference;
            trial_difference = difference;
        end
        last_firing = $realtime;
        difference  = difference + memory * (prior_difference - difference);
        decision    = (parked >= 0) && (difference + offset) > 0.0;
        firing      = (firing + 1) % 3;
        firings++;
        if (flip_second != 0 && firing == 2)
            decision = ~decision;
        cmp = ~decision;
        #4.0;
        cmp = unknown_cmp ? 1'bx : decision;
    end

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------
    int  gated_edges = 0;
    int  unknown_outputs = 0;
    bit  watch_unknown = 1'b0;

    always @(posedge dut.fsm.gclk)
        gated_edges++;

    // A reduction XOR stands in for $isunknown, which Icarus 13 reads as true
    // inside an if condition.
    always @(negedge clk)
        if (watch_unknown && (^{status, park, trim_plane}) === 1'bx) begin
            if (unknown_outputs == 0)
                $display("first unknown output at %0.3f ns", $realtime);
            unknown_outputs++;
        end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    int  failures = 0;
    real released;
    real finished;
    int  edges_reset;
    int  edges_cal;
    int  edges_done;
    int  limit;

    task automatic expect_reset_state(string where);
        for (int k = 0; k < NUNITS; k++)
            if (trim_of(k) !== 128) begin
                $display("fail %s trim cell %0d is %0d", where, k, trim_of(k));
                failures++;
            end
        if (park !== '0 || status !== 5'b00000) begin
            $display("fail %s park %b status %b", where, park, status);
            failures++;
        end
    endtask

    initial begin
        string text;
        offset           = 0.0;
        memory           = 0.0;
        flip_second      = 0;
        unknown_cmp      = 0;
        firing           = 0;
        firings          = 0;
        trial_difference = 0.0;
        prior_difference = 0.0;
        last_firing      = -1000.0;
        for (int k = 0; k < NUNITS; k++) begin
            real value;
            value = 64.0;
            void'($value$plusargs($sformatf("balance%0d=%%f", k), value));
            balance[k] = value;
        end
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("memory=%f", memory));
        void'($value$plusargs("flip_second=%d", flip_second));
        void'($value$plusargs("unknown_cmp=%d", unknown_cmp));

        // Reset asserted between clock edges
        #3.1 rst_n = 1'b0;
        #0.1 watch_unknown = 1'b1;
        gated_edges = 0;
        expect_reset_state("at assertion");
        #200;
        expect_reset_state("in reset");
        edges_reset = gated_edges;

        // Release off the clock grid
        #0.7 rst_n = 1'b1;
        released    = $realtime;
        gated_edges = 0;
        limit = 4 + 20 * NUNITS + 8;
        fork
            wait (cal_done === 1'b1);
            #(limit * CALCLK_PERIOD);
        join_any
        disable fork;
        finished  = $realtime;
        edges_cal = gated_edges;
        if (cal_done !== 1'b1) begin
            $display("fail no CAL_DONE within %0d CALCLK", limit);
            failures++;
        end

        // Idle after done
        gated_edges = 0;
        #1000;
        edges_done = gated_edges;
        if (hold !== 1'b0 || park !== '0 || parkr !== 1'b0 || swap !== 1'b0 || cmpclk !== 1'b0) begin
            $display("fail after done park %b status %b", park, status);
            failures++;
        end
        for (int k = 0; k < NUNITS; k++)
            $display("trim cell %0d code %0d", k, trim_of(k));

        // Second reset, asserted asynchronously after calibration
        gated_edges = 0;
        #0.6 rst_n = 1'b0;
        #0.1 expect_reset_state("after done");
        #200;

        $display("clocks = %0d", $rtoi((finished - released) / CALCLK_PERIOD));
        $display("clocks_exact = %0.3f", (finished - released) / CALCLK_PERIOD);
        $display("gated_edges_reset = %0d", edges_reset + gated_edges);
        $display("gated_edges_cal = %0d", edges_cal);
        $display("gated_edges_done = %0d", edges_done);
        $display("firings = %0d", firings);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $display("end of cal_fsm_tb");
        $finish;
    end

endmodule
