// ============================================================================
// adc_model.sv: real-number model of the current-input pipelined converter
// ============================================================================

`timescale 1ns/10ps

module adc_model (
    input  real        input_ua,
    input  real        vdd,
    input  logic       clk,

    input  logic [4:0] trim,
    input  logic       cal_en,
    input  logic [2:0] cal_k,
    input  logic       force_en,
    input  logic       force_hi,

    output logic       s1a = 1'b0,
    output logic       s1b = 1'b0,
    output logic       s2a = 1'b0,
    output logic       s2b = 1'b0,
    output logic       s3a = 1'b0,
    output logic       s3b = 1'b0,
    output logic       s4a = 1'b0,
    output logic       s4b = 1'b0,
    output logic       f1  = 1'b0,
    output logic       f2  = 1'b0,
    output logic       f3  = 1'b0
);

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    // Currents are in uA, referred to the input of their own stage, supply
    // sensitivities in uA/V and times in ns. The values of one corner come
    // from model_parameters.svh, which the fit of the block simulations
    // writes (python/rawcurrent/model_fit.py).

    localparam int  STAGES         = 4;
    localparam real DECISION_DELAY = 3.5;
    localparam real UNSET          = -1.0e30;

    real vdd_nominal   = UNSET;
    real supply_tau    = UNSET;
    real cal_base      = UNSET;
    real cal_step      = UNSET;
    int  noise_seed    = 1;

    real sh_gain              [1:STAGES];
    real sh_pedestal          [1:STAGES];
    real sh_supply            [1:STAGES];
    real threshold_high       [1:STAGES];
    real threshold_low        [1:STAGES];
    real threshold_high_supply[1:STAGES];
    real threshold_low_supply [1:STAGES];
    real residue_gain         [1:STAGES];
    real residue_offset       [1:STAGES];
    real jump_high            [1:STAGES];
    real jump_low             [1:STAGES];
    real residue_supply       [1:STAGES];
    real noise_sh             [1:STAGES];
    real noise_comparator     [1:STAGES];

    // stage 1 at trim codes 0, 16 and 31
    real trim_gain  [0:2];
    real trim_offset[0:2];
    real trim_high  [0:2];
    real trim_low   [0:2];

    real flash_threshold       [1:3];
    real flash_threshold_supply[1:3];
    real noise_flash = UNSET;

    // Stage-1 gain error on top of the fit and a noise switch, both for the
    // logic testbench; the converter benches leave them at 0 and 1.
    real gain_error  = 0.0;
    real noise_scale = 1.0;

    function automatic logic unset(input real value);
        return value <= 0.5 * UNSET;
    endfunction

    initial begin : load
        int k, missing;

        for (k = 1; k <= STAGES; k++) begin
            sh_gain[k]               = UNSET;
            sh_pedestal[k]           = UNSET;
            sh_supply[k]             = UNSET;
            threshold_high[k]        = UNSET;
            threshold_low[k]         = UNSET;
            threshold_high_supply[k] = UNSET;
            threshold_low_supply[k]  = UNSET;
            residue_gain[k]          = UNSET;
            residue_offset[k]        = UNSET;
            jump_high[k]             = UNSET;
            jump_low[k]              = UNSET;
            residue_supply[k]        = UNSET;
            noise_sh[k]              = UNSET;
            noise_comparator[k]      = UNSET;
        end
        for (k = 0; k <= 2; k++) begin
            trim_gain[k]   = UNSET;
            trim_offset[k] = UNSET;
            trim_high[k]   = UNSET;
            trim_low[k]    = UNSET;
        end
        for (k = 1; k <= 3; k++) begin
            flash_threshold[k]        = UNSET;
            flash_threshold_supply[k] = UNSET;
        end

        `include "model_parameters.svh"

        missing = unset(vdd_nominal) + unset(supply_tau) + unset(cal_base) + unset(cal_step) + unset(noise_flash);
        for (k = 1; k <= STAGES; k++)
            missing += unset(sh_gain[k]) + unset(sh_pedestal[k]) + unset(sh_supply[k]) + unset(threshold_high[k])
                     + unset(threshold_low[k]) + unset(threshold_high_supply[k]) + unset(threshold_low_supply[k])
                     + unset(residue_supply[k]) + unset(noise_sh[k]) + unset(noise_comparator[k])
                     + (k > 1 ? unset(residue_gain[k]) + unset(residue_offset[k]) + unset(jump_high[k])
                                + unset(jump_low[k]) : 0);
        for (k = 0; k <= 2; k++)
            missing += unset(trim_gain[k]) + unset(trim_offset[k]) + unset(trim_high[k]) + unset(trim_low[k]);
        for (k = 1; k <= 3; k++)
            missing += unset(flash_threshold[k]) + unset(flash_threshold_supply[k]);
        if (missing != 0) begin
            $display("adc_model: %0d parameters are not set", missing);
            $fatal(1);
        end
        if (supply_tau <= 0.0) begin
            $display("adc_model: the supply time constant must be positive");
            $fatal(1);
        end
    end

    // ------------------------------------------------------------------------
    // Supply seen by the held currents
    // ------------------------------------------------------------------------

    // The bias lines follow the supply with one time constant. The supply is
    // taken as constant between two of its changes, so the filter is exact.
    // The first value counts as settled, as after the benches' supply ramp.

    real supply_filtered = UNSET;
    real supply_held     = 0.0;
    real supply_time     = 0.0;

    function automatic real supply_filter(input real now);
        if (unset(supply_filtered))
            return supply_held;
        return supply_held + (supply_filtered - supply_held) * $exp(-(now - supply_time) / supply_tau);
    endfunction

    always @(vdd) begin
        supply_filtered = unset(supply_filtered) ? vdd : supply_filter($realtime);
        supply_held     = vdd;
        supply_time     = $realtime;
    end

    function automatic real supply_shift();
        return supply_filter($realtime) - vdd_nominal;
    endfunction

    // ------------------------------------------------------------------------
    // Stage equations
    // ------------------------------------------------------------------------

    // Transient devices are silent, so the noise is an estimate: a fixed-seed
    // Gaussian whose sigma comes from .noise of a tracking stage at the corner.
    function automatic real gaussian(input real sigma);
        return noise_scale * sigma * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    endfunction

    // Piecewise-linear in the trim code between codes 0, 16 and 31
    function automatic real over_trim(input real at0, input real at16, input real at31, input int code);
        if (code <= 16)
            return at0 + (at16 - at0) * code / 16.0;
        return at16 + (at31 - at16) * (code - 16) / 15.0;
    endfunction

    // held current: h = G_sh x + pedestal + S_sh dV + noise
    function automatic real held(input int k, input real x, input real shift);
        return sh_gain[k] * x + sh_pedestal[k] + sh_supply[k] * shift + gaussian(noise_sh[k]);
    endfunction

    function automatic logic above(input int k, input real h, input real threshold, input real supply, input real shift);
        return h > threshold + supply * shift + gaussian(noise_comparator[k]);
    endfunction

    // residue: r = G h + R0 - d J(d) + S_r dV, with J(+1) the jump at the
    // upper threshold and J(-1) the one at the lower threshold
    function automatic real residue(input int k, input real h, input int d, input real shift);
        real gain, offset, high, low;
        if (k == 1) begin
            gain   = over_trim(trim_gain[0],   trim_gain[1],   trim_gain[2],   trim) * (1.0 + gain_error);
            offset = over_trim(trim_offset[0], trim_offset[1], trim_offset[2], trim);
            high   = over_trim(trim_high[0],   trim_high[1],   trim_high[2],   trim) * (1.0 + gain_error);
            low    = over_trim(trim_low[0],    trim_low[1],    trim_low[2],    trim) * (1.0 + gain_error);
        end else begin
            gain   = residue_gain[k];
            offset = residue_offset[k];
            high   = jump_high[k];
            low    = jump_low[k];
        end
        return gain * h + offset - (d > 0 ? high : 0.0) + (d < 0 ? low : 0.0) + residue_supply[k] * shift;
    endfunction

    // ------------------------------------------------------------------------
    // Pipeline
    // ------------------------------------------------------------------------

    // Stages 1 and 3 and the flash hold on the falling clock edge and stages
    // 2 and 4 on the rising edge, so every digit reaches the logic on the edge
    // at which adc_digital takes it. Stage 1 holds the input with the
    // calibration current, and the forcing inputs replace its digit in the
    // residue.

    real residue_out[1:STAGES];

    initial
        for (int k = 1; k <= STAGES; k++)
            residue_out[k] = 0.0;

    task automatic convert(input int k, input real x, input real shift, output logic a, output logic b);
        real h;
        int  d;
        h = held(k, x, shift);
        a = above(k, h, threshold_high[k], threshold_high_supply[k], shift);
        b = above(k, h, threshold_low[k],  threshold_low_supply[k],  shift);
        d = a ? 1 : (b ? 0 : -1);
        if (k == 1 && force_en)
            d = force_hi ? 1 : 0;
        residue_out[k] = residue(k, h, d, shift);
    endtask

    always @(negedge clk) begin : odd_stages
        real shift, x1, x5;
        logic a1, b1, a3, b3, h1, h2, h3;

        shift = supply_shift();
        x1    = input_ua + (cal_en ? cal_base + cal_step * cal_k : 0.0);
        x5    = residue_out[4];
        convert(3, residue_out[2], shift, a3, b3);
        convert(1, x1, shift, a1, b1);
        h1 = x5 > flash_threshold[1] + flash_threshold_supply[1] * shift + gaussian(noise_flash);
        h2 = x5 > flash_threshold[2] + flash_threshold_supply[2] * shift + gaussian(noise_flash);
        h3 = x5 > flash_threshold[3] + flash_threshold_supply[3] * shift + gaussian(noise_flash);

        { s1a, s1b, s3a, s3b, f1, f2, f3 } <= #(DECISION_DELAY) { a1, b1, a3, b3, h1, h2, h3 };
    end

    always @(posedge clk) begin : even_stages
        real shift;
        logic a2, b2, a4, b4;

        shift = supply_shift();
        convert(4, residue_out[3], shift, a4, b4);
        convert(2, residue_out[1], shift, a2, b2);

        { s2a, s2b, s4a, s4b } <= #(DECISION_DELAY) { a2, b2, a4, b4 };
    end

endmodule
