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
    localparam int CELL_CLOCKS  = 16;
    localparam int TOTAL_CLOCKS = WAIT_CLOCKS + CELL_CLOCKS * NUNITS;
    localparam int COUNT_BITS   = $clog2(TOTAL_CLOCKS + 1);
    localparam int CELL_BITS    = COUNT_BITS - 4;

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
    logic [COUNT_BITS-1:0] index;
    logic [COUNT_BITS-1:0] count_next;
    logic [COUNT_BITS-1:0] index_next;
    logic [4:0]            phase_next;
    logic                  boundary;
    logic                  active;
    logic                  active_next;
    logic [3:0]            slot;
    logic [CELL_BITS-1:0]  cell_index;
    logic [CELL_BITS-1:0]  cell_index_next;
    logic                  deciding;
    logic                  finishing;

    assign phase_next  = phase + 5'd1;
    assign boundary    = (phase == 5'd31);
    assign count_next  = count + 1'b1;
    assign index       = count - WAIT_CLOCKS;
    assign index_next  = count_next - WAIT_CLOCKS;
    assign active      = (count >= WAIT_CLOCKS) && (count < TOTAL_CLOCKS);
    assign active_next = (count_next >= WAIT_CLOCKS) && (count_next < TOTAL_CLOCKS);
    assign slot        = index[3:0];
    assign cell_index        = index[COUNT_BITS-1:4];
    assign cell_index_next   = index_next[COUNT_BITS-1:4];

    // Slots 0 and 8 settle after a park or swap change, and fire no comparator.
    assign deciding  = active && (slot[2:0] != 3'd0);
    assign finishing = boundary && (count_next == TOTAL_CLOCKS);

    // -------------------------------------------------------------------------
    // Successive approximation
    // -------------------------------------------------------------------------
    logic [6:0] code;
    logic [6:0] mask;
    logic [6:0] result;
    logic [6:0] code_next;
    logic [6:0] pass0;
    logic [2:0] samples;
    logic       majority;
    logic       clear;
    logic       pass_end;

    assign mask      = 7'd1 << (3'd7 - slot[2:0]);
    assign majority  = (samples[0] & samples[1]) | (samples[0] & samples[2]) | (samples[1] & samples[2]);

    // CMP high means the cell is too large in pass 0 and too small in pass 1.
    assign clear     = majority ^ swap;
    assign result    = clear ? (code & ~mask) : code;
    assign code_next = result | (mask >> 1);

    // Pass end, watched by the cosim wrapper
    assign pass_end  = boundary && deciding && (slot[2:0] == 3'd7);

    // -------------------------------------------------------------------------
    // Registers behind the gate
    // -------------------------------------------------------------------------
    always_ff @(posedge gclk or negedge reset_n)
        if (!reset_n) begin
            phase    <= '0;
            count    <= '0;
            code     <= FIRST_TRIAL;
            pass0    <= '0;
            samples  <= '0;
            trim     <= {NUNITS{8'd128}};
            park     <= '0;
            parkr    <= 1'b0;
            swap     <= 1'b0;
            hold     <= 1'b0;
            cmpclk   <= 1'b0;
            cal_done <= 1'b0;
        end else begin
            phase <= phase_next;
            hold  <= ~finishing;
            parkr <= ~finishing;

            // Three firings at phases 16, 20 and 24, each sampled 7.5 ns later
            cmpclk <= deciding && (phase_next >= 5'd16) && (phase_next <= 5'd27) && !phase_next[1];

            case (phase)
                5'd18:   samples[0] <= cmp;
                5'd22:   samples[1] <= cmp;
                5'd26:   samples[2] <= cmp;
                default: ;
            endcase

            if (boundary) begin
                count    <= count_next;
                cal_done <= finishing;
                swap     <= active_next && index_next[3];
                park     <= '0;
                if (active_next)
                    park[cell_index_next] <= 1'b1;

                if (deciding) begin
                    if (slot[2:0] != 3'd7) begin
                        code       <= code_next;
                        trim[cell_index] <= {code_next, 1'b0};
                    end else if (!slot[3]) begin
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
