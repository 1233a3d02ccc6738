// ============================================================================
// tb_model_logic.sv: self-checking testbench of the logic around the model
// ============================================================================

`timescale 1ns/10ps

module tb_model_logic;

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam real PERIOD         = 50.0;
    localparam int  RESET_CYCLES   = 4;
    localparam int  CYCLE_LIMIT    = 100;
    localparam int  TIMEOUT_CYCLES = 200;
    localparam int  SUPPLY_CYCLES  = 10000;
    localparam int  SETTLE_CYCLES  = 4;
    localparam int  LATENCY        = 3;
    localparam int  BITS           = 5;
    localparam int  CAL_STEPS      = 8;
    localparam int  SUM_TARGET     = 128;
    localparam int  TRIM_FIRST     = 16;
    localparam int  RAMP_LEVELS    = 331;
    localparam real RAMP_LOW       = -66.0;
    localparam real RAMP_HIGH      = 66.0;
    localparam int  RUNS           = 3;
    localparam int  REPORT_LIMIT   = 40;

    real gain_errors[RUNS] = '{-0.03, 0.0, 0.03};

    // ------------------------------------------------------------------------
    // Model and logic
    // ------------------------------------------------------------------------

    real        input_ua = 0.0;
    real        vdd;
    logic       clk      = 1'b0;
    logic       rst_n    = 1'b0;
    logic       cal_skip = 1'b0;
    logic [4:0] trim_in  = 5'd16;

    logic       s1a, s1b, s2a, s2b, s3a, s3b, s4a, s4b, f1, f2, f3;
    logic [5:0] code;
    logic       code_valid;
    logic [4:0] trim;
    logic       cal_en;
    logic [2:0] cal_k;
    logic       force_en;
    logic       force_hi;
    logic       cal_done;

    adc_model   model (.*);
    adc_digital dut (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // Noiseless transfer of the model
    // ------------------------------------------------------------------------

    // The stage equations are written out again from the model's parameters,
    // in the model's own order of operations, so that both round alike and
    // the comparison can be exact. The supply shift is read once and must be
    // zero, because the bench does not follow the supply filter in time.

    real shift = 0.0;

    function automatic real over_trim(real at0, real at16, real at31, int trim_code);
        if (trim_code <= 16)
            return at0 + (at16 - at0) * trim_code / 16.0;
        return at16 + (at31 - at16) * (trim_code - 16) / 15.0;
    endfunction

    function automatic real held(int k, real x);
        return model.sh_gain[k] * x + model.sh_pedestal[k] + model.sh_supply[k] * shift;
    endfunction

    function automatic int decide(int k, real h);
        if (h > model.threshold_high[k] + model.threshold_high_supply[k] * shift)
            return 1;
        else if (h > model.threshold_low[k] + model.threshold_low_supply[k] * shift)
            return 0;
        else
            return -1;
    endfunction

    function automatic real residue(int k, real h, int digit, int trim_code, real gain_error);
        real gain, offset, high, low;
        if (k == 1) begin
            gain   = over_trim(model.trim_gain[0],   model.trim_gain[1],   model.trim_gain[2],   trim_code)
                   * (1.0 + gain_error);
            offset = over_trim(model.trim_offset[0], model.trim_offset[1], model.trim_offset[2], trim_code);
            high   = over_trim(model.trim_high[0],   model.trim_high[1],   model.trim_high[2],   trim_code)
                   * (1.0 + gain_error);
            low    = over_trim(model.trim_low[0],    model.trim_low[1],    model.trim_low[2],    trim_code)
                   * (1.0 + gain_error);
        end else begin
            gain   = model.residue_gain[k];
            offset = model.residue_offset[k];
            high   = model.jump_high[k];
            low    = model.jump_low[k];
        end
        return gain * h + offset - (digit > 0 ? high : 0.0) + (digit < 0 ? low : 0.0)
             + model.residue_supply[k] * shift;
    endfunction

    // Corrected code of one conversion. The back-end code with offset
    // digits, which the logic sums during calibration, is left in backend,
    // because Icarus functions take inputs only.
    int backend;

    function automatic int transfer(real x1, int trim_code, real gain_error, bit forced, bit forced_high);
        real x, h;
        int  digit[1:4];
        int  flash, sum;

        x = x1;
        for (int k = 1; k <= 4; k++) begin
            h        = held(k, x);
            digit[k] = decide(k, h);
            if (k == 1 && forced)
                digit[k] = forced_high ? 1 : 0;
            x = residue(k, h, digit[k], trim_code, gain_error);
        end

        flash = 0;
        for (int i = 1; i <= 3; i++)
            if (x > model.flash_threshold[i] + model.flash_threshold_supply[i] * shift)
                flash++;

        backend = 8 * (digit[2] + 1) + 4 * (digit[3] + 1) + 2 * (digit[4] + 1) + flash;
        sum     = 32 + 16 * digit[1] + 8 * digit[2] + 4 * digit[3] + 2 * digit[4] + flash - 2;
        return sum < 0 ? 0 : (sum > 63 ? 63 : sum);
    endfunction

    // ------------------------------------------------------------------------
    // Replay of the trim search
    // ------------------------------------------------------------------------

    int replay_sum[BITS];

    function automatic int replay_trim(real gain_error);
        int trim_code, sum, bit_index;

        trim_code = TRIM_FIRST;
        for (int b = 0; b < BITS; b++) begin
            bit_index = BITS - 1 - b;
            sum       = 0;
            for (int k = 0; k < CAL_STEPS; k++) begin
                void'(transfer(model.cal_base + model.cal_step * k, trim_code, gain_error, 1'b1, 1'b0));
                sum += backend;
                void'(transfer(model.cal_base + model.cal_step * k, trim_code, gain_error, 1'b1, 1'b1));
                sum -= backend;
            end
            replay_sum[b] = sum;
            if (sum > SUM_TARGET)
                trim_code &= ~(1 << bit_index);
            if (bit_index > 0)
                trim_code |= 1 << (bit_index - 1);
        end
        return trim_code;
    endfunction

    // ------------------------------------------------------------------------
    // Scoreboard
    // ------------------------------------------------------------------------

    int failed = 0;

    task automatic record(bit ok, string what);
        if (!ok) begin
            failed++;
            if (failed <= REPORT_LIMIT)
                $display("FAIL t=%0t %s", $time, what);
        end
    endtask

    // Sums of the logic, read at the edge that decides each bit
    int logic_sum[BITS];
    int decided_bits = 0;

    always @(posedge clk) begin
        if (dut.calibrating && dut.started && dut.bit_cycle == 5'd18 && decided_bits < BITS) begin
            logic_sum[decided_bits] = dut.difference_sum;
            decided_bits++;
        end
    end

    // ------------------------------------------------------------------------
    // One reset, calibration and ramp
    // ------------------------------------------------------------------------

    int    run_trim   [RUNS];
    int    run_replay [RUNS];
    int    run_cycles [RUNS];
    int    run_misses [RUNS];
    int    run_codes  [RUNS];
    string run_sums   [RUNS];

    task automatic run(int index);
        real gain_error, level;
        real levels[RAMP_LEVELS];
        int  expected[RAMP_LEVELS];
        int  cycles, misses, compared;

        gain_error = gain_errors[index];

        // reset and calibration
        @(posedge clk);
        #7.0 rst_n = 1'b0;
        input_ua         = 0.0;
        model.gain_error = gain_error;
        decided_bits     = 0;
        repeat (RESET_CYCLES) @(posedge clk);
        #10.0 rst_n = 1'b1;

        cycles = -1;
        for (int i = 1; i <= TIMEOUT_CYCLES && cycles < 0; i++) begin
            @(posedge clk);
            #1.0;
            if (cal_done)
                cycles = i;
        end

        run_cycles[index] = cycles;
        run_trim[index]   = trim;
        run_replay[index] = replay_trim(gain_error);
        run_sums[index]   = "";
        for (int b = 0; b < BITS; b++)
            run_sums[index] = {run_sums[index], $sformatf(" %4d", replay_sum[b])};

        record(cycles >= 0 && cycles <= CYCLE_LIMIT,
               $sformatf("gain error %+.3f: cal_done after %0d cycles", gain_error, cycles));
        record(!$isunknown(trim) && int'(trim) == run_replay[index],
               $sformatf("gain error %+.3f: trim %0d, replay %0d", gain_error, trim, run_replay[index]));
        for (int b = 0; b < BITS; b++)
            record(b < decided_bits && logic_sum[b] == replay_sum[b],
                   $sformatf("gain error %+.3f: bit %0d sum %0d, replay %0d", gain_error, BITS - 1 - b,
                             b < decided_bits ? logic_sum[b] : 0, replay_sum[b]));

        // ramp at the calibrated trim
        for (int m = 0; m < RAMP_LEVELS; m++) begin
            levels[m]   = RAMP_LOW + (RAMP_HIGH - RAMP_LOW) * m / (RAMP_LEVELS - 1);
            expected[m] = transfer(levels[m], int'(trim), gain_error, 1'b0, 1'b0);
        end
        repeat (SETTLE_CYCLES) @(posedge clk);

        // One level a period, set half a period before stage 1 holds it, so
        // that its code leaves the logic on the third rising edge after.
        misses   = 0;
        compared = 0;
        for (int m = 0; m < RAMP_LEVELS + LATENCY; m++) begin
            #1.0;
            if (m < RAMP_LEVELS)
                input_ua = levels[m];
            if (m >= LATENCY) begin
                level = levels[m - LATENCY];
                compared++;
                if (code_valid !== 1'b1 || $isunknown(code) || int'(code) != expected[m - LATENCY]) begin
                    misses++;
                    record(1'b0, $sformatf("gain error %+.3f: %.4f uA gives code %0d (valid %b), model %0d",
                                           gain_error, level, code, code_valid, expected[m - LATENCY]));
                end
            end
            @(posedge clk);
        end
        input_ua = 0.0;

        run_misses[index] = misses;
        run_codes[index]  = compared;
    endtask

    // ------------------------------------------------------------------------
    // Main sequence
    // ------------------------------------------------------------------------

    initial begin
        string corner;
        int    cycles_worst, codes, misses;

        // The parameters load at time zero, so the supply is set just after
        #0.1;
        model.noise_scale = 0.0;
        vdd               = model.vdd_nominal;

        // The bias filter starts from zero volts. The bench waits until its
        // shift has decayed to exactly zero, which the replay assumes.
        for (int i = 0; i < SUPPLY_CYCLES && model.supply_shift() != 0.0; i++)
            @(posedge clk);
        shift = model.supply_shift();
        if (shift != 0.0) begin
            $display("tb_model_logic: supply shift still %g uA after %0d cycles", shift, SUPPLY_CYCLES);
            $fatal(1);
        end

        for (int r = 0; r < RUNS; r++)
            run(r);

        // summary
        cycles_worst = 0;
        codes        = 0;
        misses       = 0;
        if ($value$plusargs("corner=%s", corner))
            $display("model corner %0s", corner);
        $display("gain error   trim   replay   cycles   codes   misses   replayed sums, bit 4 to 0");
        for (int r = 0; r < RUNS; r++) begin
            $display("%+8.1f %%   %4d   %6d   %6d   %5d   %6d  %0s", 100.0 * gain_errors[r], run_trim[r],
                     run_replay[r], run_cycles[r], run_codes[r], run_misses[r], run_sums[r]);
            if (run_cycles[r] > cycles_worst)
                cycles_worst = run_cycles[r];
            codes  += run_codes[r];
            misses += run_misses[r];
        end
        $display("calibration_cycles_worst = %0d", cycles_worst);
        $display("codes_compared = %0d", codes);
        $display("codes_mismatched = %0d", misses);
        $display("corner_failures = %0d", failed);

        // +strict turns a failure into a non-zero exit for make
        if (failed != 0 && $test$plusargs("strict"))
            $fatal(1, "model and logic testbench failed");
        $finish;
    end

endmodule
