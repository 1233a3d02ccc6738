// ============================================================================
// tb_adc_digital.sv: self-checking testbench with a converter stand-in
// ============================================================================

`timescale 1ns/1ps

module tb_adc_digital;

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam real PERIOD         = 50.0;
    localparam real SAMPLE_TIME    = 24.0;
    localparam real THRESHOLD      = 16.0;
    localparam real DAC_UNIT       = 32.0;
    localparam real FLASH_STEP     = 32.0;
    localparam real TRIM_STEP      = 0.0025;
    localparam real CAL_STEP       = 0.32;
    localparam int  CYCLE_LIMIT    = 97;
    localparam int  LATENCY        = 3;
    localparam int  SKIP_LIMIT     = 3;
    localparam int  HISTORY        = 1024;
    localparam int  TIMEOUT_CYCLES = 200;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic       cal_skip = 1'b1;
    logic [4:0] trim_in = 5'd16;
    logic       s1a = 1'b0, s1b = 1'b0, s2a = 1'b0, s2b = 1'b0;
    logic       s3a = 1'b0, s3b = 1'b0, s4a = 1'b0, s4b = 1'b0;
    logic       f1 = 1'b0, f2 = 1'b0, f3 = 1'b0;

    logic [5:0] code;
    logic       code_valid;
    logic [4:0] trim;
    logic       cal_en;
    logic [2:0] cal_k;
    logic       force_en;
    logic       force_hi;
    logic       cal_done;

    adc_digital dut (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // Converter stand-in
    // ------------------------------------------------------------------------

    // Index 1 to 4 are the stages and index 0 is unused. Every expression
    // is evaluated in the same order as in the case generator, so that both
    // round identically.

    real input_current = 0.0;
    real cal_base      = 15.15;
    real gain_error  [0:4];
    real offset_high [0:4];
    real offset_low  [0:4];
    real offset_flash[1:3];

    function automatic int decide(real x, real high, real low);
        if (x > THRESHOLD + high)
            return 1;
        else if (x > -THRESHOLD + low)
            return 0;
        else
            return -1;
    endfunction

    function automatic int ideal_code(real x);
        int value;
        value = $floor((x + 64.0) / 2.0);
        return value < 0 ? 0 : (value > 63 ? 63 : value);
    endfunction

    task automatic reset_standin();
        for (int i = 0; i <= 4; i++) begin
            gain_error[i]  = 0.0;
            offset_high[i] = 0.0;
            offset_low[i]  = 0.0;
        end
        for (int i = 1; i <= 3; i++)
            offset_flash[i] = 0.0;
        cal_base      = 15.15;
        input_current = 0.0;
    endtask

    // ------------------------------------------------------------------------
    // Per-sample record
    // ------------------------------------------------------------------------

    int  edge_count = 0;
    int  expected_code [HISTORY];
    int  quantized_code[HISTORY];
    bit  forced        [HISTORY];
    bit  checked       [HISTORY];
    int  tolerance     [HISTORY];

    bit  armed           = 1'b0;
    bit  check_request   = 1'b0;
    int  check_tolerance = 0;

    task automatic convert(int sample);
        real x1, x2, x3, x4, x5, gain1;
        int  digit1, digit2, digit3, digit4, flash;
        bit  a1, b1;
        int  slot;

        x1 = input_current;
        if (cal_en)
            x1 = input_current + (cal_base + CAL_STEP * cal_k);

        a1 = x1 > THRESHOLD + offset_high[1];
        b1 = x1 > -THRESHOLD + offset_low[1];
        digit1 = decide(x1, offset_high[1], offset_low[1]);
        if (force_en)
            digit1 = force_hi ? 1 : 0;

        gain1  = 2.0 * (1.0 + (int'(trim) - 16) * TRIM_STEP + gain_error[1]);
        x2     = gain1 * (x1 - DAC_UNIT * digit1);
        digit2 = decide(x2, offset_high[2], offset_low[2]);
        x3     = 2.0 * (1.0 + gain_error[2]) * (x2 - DAC_UNIT * digit2);
        digit3 = decide(x3, offset_high[3], offset_low[3]);
        x4     = 2.0 * (1.0 + gain_error[3]) * (x3 - DAC_UNIT * digit3);
        digit4 = decide(x4, offset_high[4], offset_low[4]);
        x5     = 2.0 * (1.0 + gain_error[4]) * (x4 - DAC_UNIT * digit4);
        flash  = (x5 > -FLASH_STEP + offset_flash[1]) + (x5 > offset_flash[2])
               + (x5 > FLASH_STEP + offset_flash[3]);

        // Decisions leave the latches at their own evaluate phase
        s1a <= #2.0   a1;
        s1b <= #2.0   b1;
        s2a <= #27.0  digit2 == 1;
        s2b <= #27.0  digit2 >= 0;
        s3a <= #52.0  digit3 == 1;
        s3b <= #52.0  digit3 >= 0;
        s4a <= #77.0  digit4 == 1;
        s4b <= #77.0  digit4 >= 0;
        f1  <= #102.0 flash >= 1;
        f2  <= #102.0 flash >= 2;
        f3  <= #102.0 flash >= 3;

        slot = sample % HISTORY;
        expected_code[slot]  = 32 + 16 * digit1 + 8 * digit2 + 4 * digit3 + 2 * digit4 + flash - 2;
        quantized_code[slot] = ideal_code(input_current);
        forced[slot]         = force_en;
        checked[slot]        = check_request;
        tolerance[slot]      = check_tolerance;
    endtask

    // ------------------------------------------------------------------------
    // Scoreboard
    // ------------------------------------------------------------------------

    int passed           = 0;
    int failed           = 0;
    int exact_codes      = 0;
    int off_by_one_codes = 0;

    task automatic record(bit ok, string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 40)
                $display("FAIL t=%0t %s", $time, what);
        end
    endtask

    task automatic check_code(int sample);
        int slot;
        int error;
        if (sample < 0)
            return;

        slot = sample % HISTORY;
        if (armed && forced[slot])
            record(code_valid === 1'b0, $sformatf("sample %0d: code_valid high on a forced conversion", sample));
        if (!checked[slot])
            return;

        record(code == expected_code[slot],
               $sformatf("sample %0d: code %0d, corrected digits give %0d", sample, code, expected_code[slot]));
        record(code_valid == 1'b1, $sformatf("sample %0d: code_valid low on a normal conversion", sample));

        error = int'(code) - quantized_code[slot];
        if (error == 0)
            exact_codes++;
        else
            off_by_one_codes++;
        record(error >= -tolerance[slot] && error <= tolerance[slot],
               $sformatf("sample %0d: code %0d, ideal %0d, tolerance %0d",
                         sample, code, quantized_code[slot], tolerance[slot]));
    endtask

    // Conversions start on every rising edge and are sampled 24 ns later
    always @(posedge clk) begin
        edge_count++;
        #1.0;
        check_code(edge_count - LATENCY);
        #(SAMPLE_TIME - 1.0);
        convert(edge_count);
    end

    // ------------------------------------------------------------------------
    // Sequencing helpers
    // ------------------------------------------------------------------------

    task automatic next_conversion();
        @(posedge clk);
        #2.0;
    endtask

    task automatic drain_pipeline();
        check_request = 1'b0;
        repeat (LATENCY + 2) next_conversion();
    endtask

    // Returns the number of rising edges from reset release to cal_done
    task automatic reset_and_wait(output int cycles);
        int release_edge;

        @(posedge clk);
        #7.0 rst_n = 1'b0;
        armed = 1'b1;
        repeat (3) @(posedge clk);
        #10.0 rst_n = 1'b1;
        release_edge = edge_count;

        cycles = -1;
        for (int i = 0; i < TIMEOUT_CYCLES && cycles < 0; i++) begin
            @(posedge clk);
            #1.0;
            if (cal_done)
                cycles = edge_count - release_edge;
        end
    endtask

    // ------------------------------------------------------------------------
    // Correction checks
    // ------------------------------------------------------------------------

    real overrange[4] = '{80.0, -80.0, 63.999, -64.0};

    task automatic run_staircase(int tolerance_lsb);
        check_tolerance = tolerance_lsb;
        for (int c = 0; c < 64; c++) begin
            next_conversion();
            check_request = 1'b1;
            input_current = -64.0 + 2.0 * c + 1.0;
        end
        foreach (overrange[i]) begin
            next_conversion();
            input_current = overrange[i];
        end
        next_conversion();
        drain_pipeline();
    endtask

    task automatic set_offsets(real high, real low, int stage_mask);
        for (int i = 1; i <= 4; i++) begin
            offset_high[i] = stage_mask[i] ? high : 0.0;
            offset_low[i]  = stage_mask[i] ? low  : 0.0;
        end
    endtask

    // Fixed-seed generator so that every run sees the same offsets
    int unsigned seed = 32'h1234_5678;

    function automatic real random_offset(real span);
        seed = seed * 32'd1664525 + 32'd1013904223;
        return span * (2.0 * (seed >> 8) / real'(1 << 24) - 1.0);
    endfunction

    task automatic correction_checks();
        int cycles;

        // Ideal converter, trim taken from trim_in
        reset_standin();
        cal_skip = 1'b1;
        trim_in  = 5'd16;
        reset_and_wait(cycles);
        record(cycles >= 0 && cycles <= SKIP_LIMIT,
               $sformatf("cal_skip: cal_done after %0d cycles", cycles));
        record(trim == trim_in && !cal_en && !force_en,
               $sformatf("cal_skip: trim %0d, cal_en %b, force_en %b", trim, cal_en, force_en));
        run_staircase(0);

        // Comparator offsets within the redundancy
        set_offsets(12.0, 12.0, 5'b11110);
        run_staircase(1);
        set_offsets(-12.0, -12.0, 5'b11110);
        run_staircase(1);
        set_offsets(12.0, -12.0, 5'b11110);
        run_staircase(1);
        set_offsets(-12.0, 12.0, 5'b11110);
        run_staircase(1);
        for (int set = 0; set < 4; set++) begin
            for (int i = 1; i <= 4; i++) begin
                offset_high[i] = random_offset(12.0);
                offset_low[i]  = random_offset(12.0);
            end
            run_staircase(1);
        end

        // Trim follows trim_in while calibration is skipped
        reset_standin();
        trim_in = 5'd7;
        repeat (2) next_conversion();
        record(trim == 5'd7, $sformatf("cal_skip: trim %0d after trim_in changed to 7", trim));
        trim_in = 5'd16;
    endtask

    // ------------------------------------------------------------------------
    // Calibration checks
    // ------------------------------------------------------------------------

    int cases_run       = 0;
    int trims_exact     = 0;
    int sums_mismatched = 0;
    int worst_cycles    = 0;

    int decided_sum[5];
    int decided_bits = 0;

    // Each bit's sum is read at the edge that decides it
    always @(posedge clk) begin
        if (dut.calibrating && dut.started && dut.bit_cycle == 5'd18 && decided_bits < 5) begin
            decided_sum[decided_bits] = dut.difference_sum;
            decided_bits++;
        end
    end

    real case_values[15];
    int  case_trim;
    int  case_sum[5];

    task automatic calibration_case();
        int cycles;

        reset_standin();
        cal_base       = case_values[0];
        input_current  = case_values[1];
        for (int i = 1; i <= 4; i++)
            gain_error[i] = case_values[1 + i];
        offset_high[2]  = case_values[6];
        offset_low[2]   = case_values[7];
        offset_high[3]  = case_values[8];
        offset_low[3]   = case_values[9];
        offset_high[4]  = case_values[10];
        offset_low[4]   = case_values[11];
        offset_flash[1] = case_values[12];
        offset_flash[2] = case_values[13];
        offset_flash[3] = case_values[14];

        cal_skip     = 1'b0;
        decided_bits = 0;
        reset_and_wait(cycles);
        cases_run++;
        if (cycles > worst_cycles)
            worst_cycles = cycles;

        record(cycles >= 0 && cycles <= CYCLE_LIMIT,
               $sformatf("case %0d: cal_done after %0d cycles", cases_run, cycles));
        record(trim >= case_trim - 1 && trim <= case_trim + 1,
               $sformatf("case %0d: trim %0d, predicted %0d", cases_run, trim, case_trim));
        record(!cal_en && !force_en && cal_k == 3'd0 && !force_hi,
               $sformatf("case %0d: calibration controls left active", cases_run));

        if (trim == case_trim)
            trims_exact++;
        for (int b = 0; b < 5; b++) begin
            if (b >= decided_bits || decided_sum[b] != case_sum[b])
                sums_mismatched++;
            record(b < decided_bits && decided_sum[b] == case_sum[b],
                   $sformatf("case %0d: bit %0d sum %0d, replay %0d", cases_run, 4 - b, decided_sum[b], case_sum[b]));
        end

        // code_valid must wait for the first normal conversion to emerge
        record(code_valid == 1'b0, $sformatf("case %0d: code_valid high with cal_done", cases_run));
        repeat (LATENCY - 1) next_conversion();
        record(code_valid == 1'b0, $sformatf("case %0d: code_valid high before latency", cases_run));
        next_conversion();
        record(code_valid == 1'b1, $sformatf("case %0d: code_valid low after latency", cases_run));
    endtask

    task automatic calibration_checks(string path);
        int    file;
        int    fields;
        string line;

        file = $fopen(path, "r");
        if (file == 0) begin
            record(1'b0, $sformatf("cannot open case file '%s'", path));
            return;
        end

        while ($fgets(line, file)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#")
                continue;
            fields = $sscanf(line, "%f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %d %d %d %d %d %d",
                             case_values[0], case_values[1], case_values[2], case_values[3],
                             case_values[4], case_values[5], case_values[6], case_values[7],
                             case_values[8], case_values[9], case_values[10], case_values[11],
                             case_values[12], case_values[13], case_values[14],
                             case_trim, case_sum[0], case_sum[1], case_sum[2], case_sum[3], case_sum[4]);
            if (fields != 21) begin
                record(1'b0, $sformatf("garbled case line '%s'", line));
                continue;
            end
            calibration_case();
        end
        $fclose(file);

        record(cases_run > 0, "no calibration case was run");
    endtask

    // ------------------------------------------------------------------------
    // Main sequence
    // ------------------------------------------------------------------------

    initial begin
        string path;

        if (!$value$plusargs("cases=%s", path))
            path = "tests/cases/calibration_trim.txt";

        correction_checks();
        calibration_checks(path);

        $display("codes_exact = %0d", exact_codes);
        $display("codes_off_by_one = %0d", off_by_one_codes);
        $display("calibration_cases = %0d", cases_run);
        $display("calibration_cycles_worst = %0d", worst_cycles);
        $display("trims_exact = %0d", trims_exact);
        $display("sums_mismatched = %0d", sums_mismatched);
        $display("case_failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);

        // +strict turns a failure into a non-zero exit for make; the sign-off
        // bench leaves it out and judges the printed count instead.
        if (failed != 0 && $test$plusargs("strict"))
            $fatal(1, "logic testbench failed");
        $finish;
    end

endmodule
