// =============================================================================
// cal_fsm.sv : chopped successive-approximation trim of the unit cells
// =============================================================================

module cal_fsm #(
    parameter int NUNITS = 31
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   cmp,
    output logic [NUNITS-1:0][7:0] trim,
    output logic [NUNITS-1:0]      park,
    output logic                   parkr,
    output logic                   swap,
    output logic                   hold,
    output logic                   cmpclk,
    output logic                   cal_done
);

    // -------------------------------------------------------------------------
    // Schedule in CALCLK periods (32 clk each)
    // -------------------------------------------------------------------------
    localparam int WAIT_CLOCKS  = 4;
    localparam int PASS_SLOTS   = 10;
    localparam int CELL_CLOCKS  = 2 * PASS_SLOTS;
    localparam int TOTAL_CLOCKS = WAIT_CLOCKS + CELL_CLOCKS * NUNITS;
    localparam int COUNT_BITS   = $clog2(TOTAL_CLOCKS + 1);
    localparam int CELL_BITS    = $clog2(NUNITS + 1);

    localparam logic [6:0] FIRST_TRIAL = 7'd64;

    // -------------------------------------------------------------------------
    // Reset synchroniser and clock gate
    // -------------------------------------------------------------------------
    logic [1:0] sync;
    logic       reset_n;
    logic       enable;
    logic       gclk;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};

    assign reset_n = sync[1];
    assign enable  = reset_n & ~cal_done;

    // The gate is a kit cell so that the flow keeps it as a glitch-free latch gate.
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .GCLK (gclk),
        .GATE (enable),
        .CLK  (clk)
    );

    // -------------------------------------------------------------------------
    // Dividers and slot decode
    // -------------------------------------------------------------------------
    logic [4:0]            phase;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] count_next;
    logic [4:0]            phase_next;
    logic                  boundary;
    logic                  active;
    logic                  active_next;
    logic [4:0]            slot;
    logic [4:0]            slot_next;
    logic                  last_slot;
    logic                  second_pass;
    logic                  second_pass_next;
    logic [3:0]            position;
    logic [CELL_BITS-1:0]  cell_index;
    logic [CELL_BITS-1:0]  cell_index_next;
    logic                  deciding;
    logic                  finishing;

    assign phase_next  = phase + 5'd1;
    assign boundary    = (phase == 5'd31);
    assign count_next  = count + 1'b1;
    assign active      = (count >= WAIT_CLOCKS) && (count < TOTAL_CLOCKS);
    assign active_next = (count_next >= WAIT_CLOCKS) && (count_next < TOTAL_CLOCKS);

    assign last_slot        = (slot == CELL_CLOCKS - 1);
    assign slot_next        = (active && !last_slot) ? slot + 5'd1 : 5'd0;
    assign cell_index_next  = (active && last_slot) ? cell_index + 1'b1 : cell_index;
    assign second_pass      = (slot >= PASS_SLOTS);
    assign second_pass_next = (slot_next >= PASS_SLOTS);
    assign position         = second_pass ? 4'(slot - PASS_SLOTS) : slot[3:0];

    // Position 0 of each pass settles after a park or swap change. Positions 2
    // and 4 hold the trial after the 32 and 16 steps for one more slot,
    // because 50 ns after a step the preamplifier still carries about a tenth
    // of the previous trial's difference, which a binary search cannot take
    // back. None of the three fires the comparator.
    assign deciding  = active && (position != 4'd0) && (position != 4'd2) && (position != 4'd4);
    assign finishing = boundary && (count_next == TOTAL_CLOCKS);

    // -------------------------------------------------------------------------
    // Successive approximation
    // -------------------------------------------------------------------------
    logic [6:0] code;
    logic [6:0] mask;
    logic [6:0] result;
    logic [6:0] code_next;
    logic [6:0] pass0;
    logic [2:0] bit_index;
    logic [2:0] samples;
    logic       majority;
    logic       clear;
    logic       pass_end;

    always_comb
        case (position)
            4'd1:    bit_index = 3'd6;
            4'd3:    bit_index = 3'd5;
            4'd5:    bit_index = 3'd4;
            4'd6:    bit_index = 3'd3;
            4'd7:    bit_index = 3'd2;
            4'd8:    bit_index = 3'd1;
            default: bit_index = 3'd0;
        endcase

    assign mask      = 7'd1 << bit_index;
    assign majority  = (samples[0] & samples[1]) | (samples[0] & samples[2]) | (samples[1] & samples[2]);

    // CMP high means the cell is too large in pass 0 and too small in pass 1.
    assign clear     = majority ^ swap;
    assign result    = clear ? (code & ~mask) : code;
    assign code_next = result | (mask >> 1);

    // Pass end, watched by the cosim wrapper
    assign pass_end  = boundary && deciding && (position == 4'd9);

    // -------------------------------------------------------------------------
    // Registers behind the gate
    // -------------------------------------------------------------------------
    always_ff @(posedge gclk or negedge reset_n)
        if (!reset_n) begin
            phase      <= '0;
            count      <= '0;
            slot       <= '0;
            cell_index <= '0;
            code       <= FIRST_TRIAL;
            pass0      <= '0;
            samples    <= '0;
            trim       <= {NUNITS{8'd128}};
            park       <= '0;
            parkr      <= 1'b0;
            swap       <= 1'b0;
            hold       <= 1'b0;
            cmpclk     <= 1'b0;
            cal_done   <= 1'b0;
        end else begin
            phase <= phase_next;
            hold  <= ~finishing;
            parkr <= ~finishing;

            // Three firings at phases 16, 22 and 28, each sampled 7.5 ns later.
            // They are 15 ns apart because the latch's reset kicks the
            // preamplifier outputs by about 3 search steps at ff_1v98_85c,
            // enough to turn a firing 10 ns later.
            cmpclk <= deciding && ((phase_next[4:1] == 4'd8) || (phase_next[4:1] == 4'd11) ||
                                   (phase_next[4:1] == 4'd14));

            case (phase)
                5'd18:   samples[0] <= cmp;
                5'd24:   samples[1] <= cmp;
                5'd30:   samples[2] <= cmp;
                default: ;
            endcase

            if (boundary) begin
                count      <= count_next;
                slot       <= slot_next;
                cell_index <= cell_index_next;
                cal_done   <= finishing;
                swap       <= active_next && second_pass_next;
                park       <= '0;
                if (active_next)
                    park[cell_index_next] <= 1'b1;

                if (deciding) begin
                    if (position != 4'd9) begin
                        code       <= code_next;
                        trim[cell_index] <= {code_next, 1'b0};
                    end else if (!second_pass) begin
                        pass0      <= result;
                        code       <= FIRST_TRIAL;
                        trim[cell_index] <= {FIRST_TRIAL, 1'b0};
                    end else begin
                        code       <= FIRST_TRIAL;
                        trim[cell_index] <= {1'b0, pass0} + {1'b0, result} + 8'd1;
                    end
                end
            end
        end

endmodule
