`timescale 1ns / 1fs

// pll_ctrl has no timescale of its own and takes this one
`include "pll_ctrl.sv"

`ifndef HEBE_STROBE_PARAMS
`define HEBE_STROBE_PARAMS "hebe_strobe_tt.svh"
`endif

module hebe_strobe #(
    parameter real BAND_SCALE = 1.0
) (
    input  logic       ref_in,
    input  logic       rst_n,
    input  logic       cfg_we,
    input  logic [1:0] cfg_rate,
    output logic [7:0] ph,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail,
    output logic       drift,
    output logic [3:0] band,
    output logic [3:0] trim
);

    `include `HEBE_STROBE_PARAMS

    localparam int BASE_MODULUS = 5;
    localparam real MAX_STEP_NS = 0.25;
    localparam real EDGE_SLACK = 1e-6;
    localparam real ON_RAIL = 1e-9;

    logic fdiv = 1'b0;
    logic [1:0] n_sel;
    logic hold, pre_lo, pre_ml, pre_mid, pre_mh, pre_hi, en;
    logic vmon_low = 1'b0;
    logic vmon_high = 1'b0;

    pll_ctrl controller (
        .fref(ref_in), .rst_n, .cfg_we, .cfg_rate, .fdiv, .vmon_low, .vmon_high, .band, .trim, .n_sel, .hold,
        .pre_lo, .pre_ml, .pre_mid, .pre_mh, .pre_hi, .en, .lock, .lol, .cal_fail, .drift
    );

    // test hook of the model, not of the IP: scales every band's frequency
    real band_scale = BAND_SCALE;

    initial begin
        if ($value$plusargs("hebe_strobe_band_scale=%f", band_scale))
            $display("hebe_strobe: every band scaled by %0.4f (model test hook)", band_scale);
    end

    // codes in use by the analog model, unknown outputs of the logic read as its reset state
    logic [3:0] band_in_use = '0;
    logic [3:0] trim_in_use = '0;
    logic [1:0] n_sel_in_use = '0;
    logic en_in_use = 1'b0;
    logic hold_in_use = 1'b1;
    real preset_tap = 0.0;
    logic preset_on = 1'b0;

    // analog state
    real time_ns = 0.0;
    real vctrl = 0.0;
    real vzero = 0.0;
    real hertz = 0.0;
    real cycles = 0.0;
    real terminal = BASE_MODULUS;
    logic up = 1'b0;
    logic dn = 1'b0;
    logic resetting = 1'b0;
    int generation = 0;

    function automatic real icp(input logic [3:0] code, input real unit);
        return unit * (code + 1) * PULSE_GAIN;
    endfunction

    function automatic real pump_current();
        real current;
        if (!en_in_use) return 0.0;
        current = IDLE_A;
        if (up) current += icp(trim_in_use, UNIT_UP_A);
        if (dn) current -= icp(trim_in_use, UNIT_DN_A);
        return current;
    endfunction

    // exp(-x) for the short pieces here, without a system call on every piece
    function automatic real decay(input real x);
        if (x > 0.05) return $exp(-x);
        return 1.0 - x * (1.0 - x / 2.0 * (1.0 - x / 3.0 * (1.0 - x / 4.0 * (1.0 - x / 5.0))));
    endfunction

    function automatic real oscillator_hertz();
        return band_scale * band_hertz(band_in_use, vctrl);
    endfunction

    // The modelled pump's own zero offset from idle current and up/down mismatch in the reset
    // overlap is moved to the measured one by delaying one detector input, as the loop model does.
    function automatic real skew_ns();
        real up_a, dn_a, charge;
        up_a = icp(trim_in_use, UNIT_UP_A);
        dn_a = icp(trim_in_use, UNIT_DN_A);
        charge = (up_a - dn_a) * RESET_NS * 1e-9 + IDLE_A * REF_PERIOD_NS * 1e-9;
        return -charge / (charge > 0 ? dn_a : up_a) * 1e9 - ZERO_OFFSET_NS;
    endfunction

    // filter over one piece of constant pump current
    task automatic filter_step(input real step_ns, input real current);
        real step, total, mean, across, final_across, r_preset;
        real a11, a12, a21, a22, b1, b2, m11, m12, m21, m22, r1, r2, det;
        step = step_ns * 1e-9;
        total = C1_F + C2_F;

        if (preset_on) begin
            // trapezoidal step of the two-node network, far below its 20 ns time constants
            r_preset = PRESET_TAU_NS * 1e-9 / total;
            a11 = -1.0 / (R1_OHM * C2_F);
            a12 = 1.0 / (R1_OHM * C2_F);
            a21 = 1.0 / (R1_OHM * C1_F);
            a22 = -(1.0 / R1_OHM + 1.0 / r_preset) / C1_F;
            b1 = current / C2_F;
            b2 = preset_tap / (r_preset * C1_F);
            m11 = 1.0 - 0.5 * step * a11;
            m12 = -0.5 * step * a12;
            m21 = -0.5 * step * a21;
            m22 = 1.0 - 0.5 * step * a22;
            r1 = vctrl + 0.5 * step * (a11 * vctrl + a12 * vzero) + step * b1;
            r2 = vzero + 0.5 * step * (a21 * vctrl + a22 * vzero) + step * b2;
            det = m11 * m22 - m12 * m21;
            vctrl = (r1 * m22 - m12 * r2) / det;
            vzero = (m11 * r2 - m21 * r1) / det;
            return;
        end

        // a pump pushing past a rail leaves compliance, so vctrl stays there while C1 discharges
        if ((vctrl < ON_RAIL && current - (vctrl - vzero) / R1_OHM < 0.0)
                || (vctrl > VDDA - ON_RAIL && current - (vctrl - vzero) / R1_OHM > 0.0)) begin
            vzero = vctrl + (vzero - vctrl) * decay(step / (R1_OHM * C1_F));
            return;
        end

        mean = (C1_F * vzero + C2_F * vctrl) / total + current * step / total;
        across = vctrl - vzero;
        final_across = current * R1_OHM * C1_F / total;
        across = final_across + (across - final_across) * decay(step / (R1_OHM * C1_F * C2_F / total));
        vctrl = mean + across * C1_F / total;
        vzero = mean - across * C2_F / total;
        if (vctrl < 0.0) vctrl = 0.0;
        if (vctrl > VDDA) vctrl = VDDA;
    endtask

    // bring the filter and the oscillator phase up to the present time
    task automatic advance();
        real now, step, current, next_hertz;
        now = $realtime;
        while (time_ns < now) begin
            step = now - time_ns < MAX_STEP_NS ? now - time_ns : MAX_STEP_NS;
            current = pump_current();
            filter_step(step, current);
            next_hertz = oscillator_hertz();
            cycles += 0.5 * (hertz + next_hertz) * step * 1e-9;
            hertz = next_hertz;
            time_ns += step;
        end

        // window monitor, ideal comparators on its taps
        vmon_low = vctrl < VMON_LOW_V;
        vmon_high = vctrl > VMON_HIGH_V;
    endtask

    // controls from the logic
    always @(band, trim, n_sel, en, hold, pre_lo, pre_ml, pre_mid, pre_mh, pre_hi) begin
        advance();
        band_in_use = $isunknown(band) ? 4'd0 : band;
        trim_in_use = $isunknown(trim) ? 4'd0 : trim;
        n_sel_in_use = $isunknown(n_sel) ? 2'd0 : n_sel;
        en_in_use = en === 1'b1;
        hold_in_use = hold !== 1'b0;
        preset_on = 1'b1;
        if (pre_lo === 1'b1) preset_tap = VC_LO;
        else if (pre_ml === 1'b1) preset_tap = VC_ML;
        else if (pre_mid === 1'b1) preset_tap = VC_MID;
        else if (pre_mh === 1'b1) preset_tap = VC_MH;
        else if (pre_hi === 1'b1) preset_tap = VC_HI;
        else preset_on = 1'b0;
        if (hold_in_use) begin
            up = 1'b0;
            dn = 1'b0;
            resetting = 1'b0;
            generation++;
        end
        hertz = oscillator_hertz();
    end

    // detector
    task automatic detector_edge(input logic from_reference);
        advance();
        if (hold_in_use || resetting) return;
        if (from_reference) up = 1'b1;
        else dn = 1'b1;
        if (up && dn) begin
            resetting = 1'b1;
            fork
                end_reset(generation);
            join_none
        end
    endtask

    task automatic end_reset(input int started);
        #(RESET_NS);
        if (started != generation) return;
        advance();
        up = 1'b0;
        dn = 1'b0;
        resetting = 1'b0;
    endtask

    always @(posedge ref_in) begin
        real lag;
        lag = skew_ns() < 0.0 ? -skew_ns() : 0.0;
        fork
            begin
                #(lag);
                detector_edge(1'b1);
            end
        join_none
    end

    task automatic divider_edge();
        real lag, width;
        lag = DIVIDER_DELAY_NS + (skew_ns() > 0.0 ? skew_ns() : 0.0);
        width = 0.4 * (BASE_MODULUS + n_sel_in_use) / hertz * 1e9;
        fdiv <= #(DIVIDER_DELAY_NS) 1'b1;
        fdiv <= #(DIVIDER_DELAY_NS + width) 1'b0;
        fork
            begin
                #(lag);
                detector_edge(1'b0);
            end
        join_none
    endtask

    // oscillator, phases and divider, woken at every sixteenth of a cycle
    initial begin
        logic [7:0] pattern [16];
        real wait_ns;
        int sixteenths;
        for (int s = 0; s < 16; s++)
            for (int k = 0; k < 8; k++) pattern[s][k] = ((s - 2 * k + 16) % 16) < 8;
        hertz = oscillator_hertz();
        forever begin
            advance();
            if (cycles >= terminal - EDGE_SLACK) begin
                terminal += BASE_MODULUS + n_sel_in_use;
                divider_edge();
            end
            sixteenths = $rtoi(16.0 * (cycles + EDGE_SLACK));
            ph = pattern[sixteenths % 16];
            wait_ns = hertz > 1e6 ? ((sixteenths + 1) / 16.0 - cycles) / hertz * 1e9 : 1.0;
            if (wait_ns < 1e-5) wait_ns = 1e-5;
            #(wait_ns);
        end
    end

endmodule
