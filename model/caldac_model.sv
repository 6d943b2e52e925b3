// =============================================================================
// caldac_model.sv : real-number model of the caldac core
// =============================================================================

`timescale 1ns / 1ps

module caldac_model (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [4:0] D,
    output logic       CAL_DONE,
    output real        IOUTP,
    output real        IOUTN,
    output real        CHARGE_P,
    output real        CHARGE_N
);

    localparam int  UNITS     = 31;
    localparam int  ELEMENTS  = 12;
    localparam int  MID_CODE  = 128;
    localparam real PERIOD_NS = 2.5;
    localparam real NOT_SET   = 0.0 / 0.0;

    // Firings of one decision are 15 ns apart and decisions at least 50 ns,
    // so a longer gap than this starts the noise of a new decision.
    localparam real DECISION_GAP_NS = 30.0;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------
    real unit_out_amps     [UNITS];
    real unit_park_amps    [UNITS];
    real ref_out_amps;
    real ref_park_amps;
    real trim_element_amps [UNITS][ELEMENTS];
    real bleed_p_amps;
    real bleed_n_amps;
    real out_g_siemens     [2];
    real out_c_farads      [2];
    real load_ohms;
    real load_farads;
    real on_delay_s;
    real off_delay_s;
    real cmp_offset_amps   [2];
    real cmp_sense_tau_s;
    real cmp_preamp_tau_s;
    real cmp_noise_amps;
    real cmp_noise_corr;
    real cmp_latch_delay_s;

    integer noise_seed   = 1;
    bit     params_ready = 1'b0;

    task automatic clear_params();
        params_ready = 1'b0;
        for (int k = 0; k < UNITS; k++) begin
            unit_out_amps[k]  = NOT_SET;
            unit_park_amps[k] = NOT_SET;
            for (int e = 0; e < ELEMENTS; e++)
                trim_element_amps[k][e] = NOT_SET;
        end
        for (int i = 0; i < 2; i++) begin
            out_g_siemens[i]   = NOT_SET;
            out_c_farads[i]    = NOT_SET;
            cmp_offset_amps[i] = NOT_SET;
        end
        ref_out_amps      = NOT_SET;
        ref_park_amps     = NOT_SET;
        bleed_p_amps      = NOT_SET;
        bleed_n_amps      = NOT_SET;
        load_ohms         = NOT_SET;
        load_farads       = NOT_SET;
        on_delay_s        = NOT_SET;
        off_delay_s       = NOT_SET;
        cmp_sense_tau_s   = NOT_SET;
        cmp_preamp_tau_s  = NOT_SET;
        cmp_noise_amps    = NOT_SET;
        cmp_noise_corr    = NOT_SET;
        cmp_latch_delay_s = NOT_SET;
    endtask

    function automatic int unset(string name, real value);
        if (value == value)
            return 0;
        $display("error: model parameter %s is not set", name);
        return 1;
    endfunction

    task automatic check_params();
        int missing;
        missing = 0;
        for (int k = 0; k < UNITS; k++) begin
            missing += unset($sformatf("unit_out_amps[%0d]", k), unit_out_amps[k]);
            missing += unset($sformatf("unit_park_amps[%0d]", k), unit_park_amps[k]);
            for (int e = 0; e < ELEMENTS; e++)
                missing += unset($sformatf("trim_element_amps[%0d][%0d]", k, e), trim_element_amps[k][e]);
        end
        for (int i = 0; i < 2; i++) begin
            missing += unset($sformatf("out_g_siemens[%0d]", i), out_g_siemens[i]);
            missing += unset($sformatf("out_c_farads[%0d]", i), out_c_farads[i]);
            missing += unset($sformatf("cmp_offset_amps[%0d]", i), cmp_offset_amps[i]);
        end
        missing += unset("ref_out_amps", ref_out_amps);
        missing += unset("ref_park_amps", ref_park_amps);
        missing += unset("bleed_p_amps", bleed_p_amps);
        missing += unset("bleed_n_amps", bleed_n_amps);
        missing += unset("load_ohms", load_ohms);
        missing += unset("load_farads", load_farads);
        missing += unset("on_delay_s", on_delay_s);
        missing += unset("off_delay_s", off_delay_s);
        missing += unset("cmp_sense_tau_s", cmp_sense_tau_s);
        missing += unset("cmp_preamp_tau_s", cmp_preamp_tau_s);
        missing += unset("cmp_noise_amps", cmp_noise_amps);
        missing += unset("cmp_noise_corr", cmp_noise_corr);
        missing += unset("cmp_latch_delay_s", cmp_latch_delay_s);
        if (missing != 0)
            $fatal(1, "caldac_model: %0d parameters are not set", missing);
        params_ready = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Decoder and calibration FSM
    // -------------------------------------------------------------------------
    logic [30:0]      t;
    logic [30:0][7:0] trim;
    logic [30:0]      park;
    logic             parkr;
    logic             swap;
    logic             cmpclk;
    logic             cmp = 1'b0;

    // The model has no clock tree, so CLK_DAC is CLK itself.
    caldac_logic logic_core (
        .CLK_DAC  (CLK),
        .CLK      (CLK),
        .RST_N    (RST_N),
        .D        (D),
        .CMP      (cmp),
        .T        (t),
        .TRIM     (trim),
        .PARK     (park),
        .PARKR    (parkr),
        .SWAP     (swap),
        .CMPCLK   (cmpclk),
        .CAL_DONE (CAL_DONE)
    );

    // -------------------------------------------------------------------------
    // Trim DAC
    // -------------------------------------------------------------------------
    // Unary element e sinks while code[7:5] <= e, binary group e while its bit
    // (11 - e) is low.
    function automatic logic [11:0] sink_mask(int code);
        logic [11:0] mask;
        for (int e = 0; e <= 6; e++)
            mask[e] = (code >> 5) <= e;
        for (int e = 7; e < ELEMENTS; e++)
            mask[e] = ((code >> (11 - e)) & 1) == 0;
        return mask;
    endfunction

    function automatic real trim_shift(int k, int code);
        logic [11:0] mid, now;
        real         shift;
        mid   = sink_mask(MID_CODE);
        now   = sink_mask(code);
        shift = 0.0;
        for (int e = 0; e < ELEMENTS; e++)
            if (mid[e] && !now[e])
                shift += trim_element_amps[k][e];
            else if (!mid[e] && now[e])
                shift -= trim_element_amps[k][e];
        return shift;
    endfunction

    function automatic real out_amps(int k, int code);
        return unit_out_amps[k] + trim_shift(k, code);
    endfunction

    function automatic real park_amps(int k, int code);
        return unit_park_amps[k] + trim_shift(k, code);
    endfunction

    function automatic real trim_error_pct();
        real worst;
        real error;
        worst = 0.0;
        for (int k = 0; k < UNITS; k++) begin
            error = (out_amps(k, trim[k]) - ref_out_amps) / ref_out_amps * 100.0;
            if (error < 0.0)
                error = -error;
            if (error > worst)
                worst = error;
        end
        return worst;
    endfunction

    // -------------------------------------------------------------------------
    // Drivers
    // -------------------------------------------------------------------------
    logic [30:0] driver;
    real         last_rise_ns = -1.0;

    always @(posedge CLK) begin
        driver <= t;
        if (last_rise_ns >= 0.0 && ($realtime - last_rise_ns - PERIOD_NS > 1.0e-3 ||
                                    last_rise_ns + PERIOD_NS - $realtime > 1.0e-3))
            $fatal(1, "caldac_model: CLK period %0.4f ns, the charge assumes %0.1f ns",
                   $realtime - last_rise_ns, PERIOD_NS);
        last_rise_ns = $realtime;
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------
    // Each period is evaluated at its falling edge, when the drivers, parks and
    // trims of the period are stable. A sample at the next rising edge then
    // reads it without a race.
    logic [30:0][7:0] cell_trim;
    real              cell_amps [UNITS];
    real              sum_p;
    real              sum_n;
    logic [30:0]      last_steer_p;
    logic [30:0]      last_steer_n;
    int               cells_on;
    bit               started = 1'b0;
    real              volts_p_last;
    real              volts_n_last;
    real              cap_p_last;
    real              cap_n_last;

    always @(negedge CLK) if (params_ready) begin : output_period
        logic [30:0] steer_p, steer_n, moved;
        real         current_p, current_n;
        real         delay_p, delay_n;
        real         g_p, g_n, cap_p, cap_n;
        real         volts_p, volts_n;
        real         period_s;
        int          on_p, on_n;

        // A parked cell leaves both outputs for CALA
        steer_p = driver & ~park;
        steer_n = ~driver & ~park;
        moved   = started ? (steer_p ^ last_steer_p) | (steer_n ^ last_steer_n) : '0;
        on_p    = $countones(steer_p);
        on_n    = $countones(steer_n);

        // Steered currents and switching delays. The loop sets the model's
        // run time, so it runs only when a cell moves or a trim changes.
        delay_p = 0.0;
        delay_n = 0.0;
        if (!started || moved != '0 || trim !== cell_trim) begin
            if (trim !== cell_trim) begin
                for (int k = 0; k < UNITS; k++)
                    if (!started || trim[k] !== cell_trim[k])
                        cell_amps[k] = out_amps(k, trim[k]);
                cell_trim = trim;
            end
            sum_p = 0.0;
            sum_n = 0.0;
            for (int k = 0; k < UNITS; k++) begin
                if (steer_p[k])
                    sum_p += cell_amps[k];
                else if (steer_n[k])
                    sum_n += cell_amps[k];

                if (moved[k]) begin
                    if (steer_p[k])
                        delay_p -= cell_amps[k] * on_delay_s;
                    if (steer_n[k])
                        delay_n -= cell_amps[k] * on_delay_s;
                    if (last_steer_p[k])
                        delay_p += cell_amps[k] * off_delay_s;
                    if (last_steer_n[k])
                        delay_n += cell_amps[k] * off_delay_s;
                end
            end
        end
        current_p    = sum_p + bleed_p_amps;
        current_n    = sum_n + bleed_n_amps;
        last_steer_p = steer_p;
        last_steer_n = steer_n;

        // Array conductance and capacitance, linear in the cells on each side
        g_p   = out_g_siemens[0] + on_p * (out_g_siemens[1] - out_g_siemens[0]) / UNITS;
        g_n   = out_g_siemens[0] + on_n * (out_g_siemens[1] - out_g_siemens[0]) / UNITS;
        cap_p = out_c_farads[0] + on_p * (out_c_farads[1] - out_c_farads[0]) / UNITS;
        cap_n = out_c_farads[0] + on_n * (out_c_farads[1] - out_c_farads[0]) / UNITS;

        // Settled load currents
        volts_p = current_p / (1.0 / load_ohms + g_p);
        volts_n = current_n / (1.0 / load_ohms + g_n);
        IOUTP   = volts_p / load_ohms;
        IOUTN   = volts_n / load_ohms;

        if (!started) begin
            volts_p_last = volts_p;
            volts_n_last = volts_n;
            cap_p_last   = cap_p;
            cap_n_last   = cap_n;
        end

        // Charge balance of each output node over the period. It holds when
        // the node settles within the period and R_L takes no part in the
        // charge sharing at the edge. The rest divides between R_L and the
        // array conductance, so a held code gives exactly IOUTP times T.
        period_s = PERIOD_NS * 1.0e-9;
        CHARGE_P = (current_p * period_s - (load_farads + cap_p) * volts_p
                    + (load_farads + cap_p_last) * volts_p_last + delay_p) / (1.0 + load_ohms * g_p);
        CHARGE_N = (current_n * period_s - (load_farads + cap_n) * volts_n
                    + (load_farads + cap_n_last) * volts_n_last + delay_n) / (1.0 + load_ohms * g_n);

        volts_p_last = volts_p;
        volts_n_last = volts_n;
        cap_p_last   = cap_p;
        cap_n_last   = cap_n;
        cells_on     = on_p;
        started      = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Calibration buses and preamplifier
    // -------------------------------------------------------------------------
    // The bus difference is constant between CLK edges, so both lags are
    // advanced exactly over each half period with the difference that held
    // during it. The logic's registers move after this block has read them.
    real sense_amps   = 0.0;
    real preamp_amps  = 0.0;
    real last_edge_ns = -1.0;

    task automatic advance_lags(real difference, real step_s);
        real decay_sense, decay_preamp;
        real sense_rest, preamp_rest, coupled, gap;
        decay_sense  = $exp(-step_s / cmp_sense_tau_s);
        decay_preamp = $exp(-step_s / cmp_preamp_tau_s);
        sense_rest   = sense_amps - difference;
        preamp_rest  = preamp_amps - difference;
        sense_amps   = difference + sense_rest * decay_sense;
        gap          = cmp_sense_tau_s - cmp_preamp_tau_s;
        if (gap > 1.0e-6 * cmp_preamp_tau_s || gap < -1.0e-6 * cmp_preamp_tau_s) begin
            coupled     = sense_rest * cmp_sense_tau_s / gap;
            preamp_amps = difference + coupled * decay_sense + (preamp_rest - coupled) * decay_preamp;
        end else
            preamp_amps = difference + (preamp_rest + sense_rest * step_s / cmp_preamp_tau_s) * decay_preamp;
    endtask

    logic [30:0]      bus_park;
    logic [30:0][7:0] bus_trim;
    real              bus_a;

    always @(posedge CLK or negedge CLK) if (params_ready) begin : buses
        real bus_b;
        if (park !== bus_park || trim !== bus_trim) begin
            bus_a = 0.0;
            for (int k = 0; k < UNITS; k++)
                if (park[k] === 1'b1)
                    bus_a += park_amps(k, trim[k]);
            bus_park = park;
            bus_trim = trim;
        end
        bus_b = (parkr === 1'b1) ? ref_park_amps : 0.0;
        if (last_edge_ns >= 0.0)
            advance_lags(bus_a - bus_b, ($realtime - last_edge_ns) * 1.0e-9);
        last_edge_ns = $realtime;
    end

    // -------------------------------------------------------------------------
    // Comparator
    // -------------------------------------------------------------------------
    // The noise sigma is an estimate from a .noise analysis of the comparator,
    // input referred. It is correlated from firing to firing within a decision
    // (AR(1)) and drawn afresh for each decision.
    real noise_amps     = 0.0;
    real last_firing_ns = -1.0e9;

    always @(posedge cmpclk) if (params_ready) begin : firing
        real draw;
        bit  decision;
        draw = $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
        if ($realtime - last_firing_ns > DECISION_GAP_NS)
            noise_amps = cmp_noise_amps * draw;
        else
            noise_amps = cmp_noise_corr * noise_amps
                         + $sqrt(1.0 - cmp_noise_corr * cmp_noise_corr) * cmp_noise_amps * draw;
        last_firing_ns = $realtime;

        // High when the cell is too large with SWAP low, too small with SWAP high
        if (swap)
            decision = (preamp_amps + noise_amps < cmp_offset_amps[1]);
        else
            decision = (preamp_amps + noise_amps > cmp_offset_amps[0]);
        cmp <= #(cmp_latch_delay_s * 1.0e9) decision;
    end

endmodule
