// ============================================================================
// tb_adc_digital_reset.sv: unknown-output check under reset
// ============================================================================

`timescale 1ns/1ps

module tb_adc_digital_reset;

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam real PERIOD        = 50.0;
    localparam int  RESET_CYCLES  = 20;
    localparam int  RUN_CYCLES    = 150;
    localparam int  ROUNDS        = 4;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic       clk = 1'b1;
    logic       rst_n;
    logic       cal_skip;
    logic [4:0] trim_in;
    logic       s1a, s1b, s2a, s2b, s3a, s3b, s4a, s4b, f1, f2, f3;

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
    // Input toggling
    // ------------------------------------------------------------------------

    // Inputs change every 3 ns, off the clock grid, so that some changes land
    // next to both clock edges. While reset is asserted the comparator inputs
    // are also driven unknown on alternate rounds.

    int unsigned seed = 32'h0bad_cafe;
    bit          unknown_inputs = 1'b0;

    function automatic logic [31:0] next_random();
        seed = seed * 32'd1664525 + 32'd1013904223;
        return seed;
    endfunction

    initial begin
        forever begin
            logic [31:0] bits;
            bits = next_random();
            {cal_skip, trim_in} = bits[5:0];
            if (unknown_inputs)
                {s1a, s1b, s2a, s2b, s3a, s3b, s4a, s4b, f1, f2, f3} = 'x;
            else
                {s1a, s1b, s2a, s2b, s3a, s3b, s4a, s4b, f1, f2, f3} = bits[18:8];
            #3.0;
        end
    end

    // ------------------------------------------------------------------------
    // Output monitor
    // ------------------------------------------------------------------------

    // Each of the 19 output bits counts once, however often it was unknown

    bit          monitoring = 1'b0;
    int          samples    = 0;
    int          reports    = 0;
    logic [18:0] outputs;
    logic [18:0] unknown_bits = '0;

    assign outputs = {code, code_valid, trim, cal_en, cal_k, force_en, force_hi, cal_done};

    always #0.5 begin
        if (monitoring) begin
            samples++;
            for (int i = 0; i < 19; i++)
                if ($isunknown(outputs[i]))
                    unknown_bits[i] = 1'b1;
            if ($isunknown(outputs) && reports < 20) begin
                reports++;
                $display("FAIL t=%0t unknown output: code %b code_valid %b trim %b cal_en %b cal_k %b force_en %b force_hi %b cal_done %b",
                         $time, code, code_valid, trim, cal_en, cal_k, force_en, force_hi, cal_done);
            end
        end
    end

    // ------------------------------------------------------------------------
    // Main sequence
    // ------------------------------------------------------------------------

    // Reset is asserted before the first clock edge and again at odd times
    // during calibration, each time with the inputs still toggling.

    initial begin
        int passed;
        int failed;

        rst_n = 1'bx;
        #13.0 rst_n = 1'b0;
        #0.1 monitoring = 1'b1;

        for (int round = 0; round < ROUNDS; round++) begin
            unknown_inputs = round[0] == 1'b0;
            repeat (RESET_CYCLES) @(posedge clk);
            #(7.0 + 11.0 * round) unknown_inputs = 1'b0;
            rst_n = 1'b1;
            repeat (RUN_CYCLES - 40 * round) @(posedge clk);
            #(3.0 + 17.0 * round) rst_n = 1'b0;
        end
        repeat (RESET_CYCLES) @(posedge clk);
        monitoring = 1'b0;

        passed = (samples > 0 && unknown_bits == '0) ? 1 : 0;
        failed = 1 - passed;
        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", $countones(unknown_bits));
        $display("%0d passed, %0d failed", passed, failed);

        if (failed != 0 && $test$plusargs("strict"))
            $fatal(1, "reset test failed");
        $finish;
    end

endmodule
