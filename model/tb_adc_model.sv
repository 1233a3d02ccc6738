// ============================================================================
// tb_adc_model.sv: model and logic converting a list of input levels
// ============================================================================

`timescale 1ns/10ps

module tb_adc_model;

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam real PERIOD        = 50.0;
    localparam int  RESET_CYCLES  = 4;
    localparam int  CAL_LIMIT     = 200;
    localparam int  SETTLE_CYCLES = 4;
    localparam int  LATENCY       = 3;
    localparam int  MAX_LEVELS    = 65536;

    // ------------------------------------------------------------------------
    // Model and logic
    // ------------------------------------------------------------------------

    real        input_ua = 0.0;
    real        vdd      = 0.0;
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
    adc_digital logic_core (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // Supply with an optional square ripple
    // ------------------------------------------------------------------------

    real ripple_v  = 0.0;
    real ripple_hz = 0.0;

    initial begin
        #0.1;
        vdd = model.vdd_nominal;
        if ($value$plusargs("ripple_mv=%f", ripple_v) && ripple_v > 0.0) begin
            ripple_v = ripple_v / 1000.0;
            if (!$value$plusargs("ripple_mhz=%f", ripple_hz) || ripple_hz <= 0.0) begin
                $display("tb_adc_model: +ripple_mv needs a positive +ripple_mhz");
                $fatal(1);
            end
            forever begin
                vdd = model.vdd_nominal + ripple_v / 2.0;
                #(500.0 / ripple_hz);
                vdd = model.vdd_nominal - ripple_v / 2.0;
                #(500.0 / ripple_hz);
            end
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus and record
    // ------------------------------------------------------------------------

    real    levels[0:MAX_LEVELS-1];
    int     count;
    int     cycles;
    int     file;
    string  stimulus, record;
    real    value;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("codes=%s", record)) begin
            $display("tb_adc_model: +stimulus= and +codes= are needed");
            $fatal(1);
        end
        if ($test$plusargs("noiseless"))
            model.noise_scale = 0.0;
        void'($value$plusargs("gain_error=%f", model.gain_error));
        void'($value$plusargs("seed=%d", model.noise_seed));

        file = $fopen(stimulus, "r");
        if (file == 0) begin
            $display("tb_adc_model: can't open %0s", stimulus);
            $fatal(1);
        end
        count = 0;
        while ($fscanf(file, "%f\n", value) == 1) begin
            if (count == MAX_LEVELS) begin
                $display("tb_adc_model: more than %0d levels", MAX_LEVELS);
                $fatal(1);
            end
            levels[count] = value;
            count++;
        end
        if (!$feof(file) || count == 0) begin
            $display("tb_adc_model: %0s holds an unreadable line or no level", stimulus);
            $fatal(1);
        end
        $fclose(file);

        // reset, then the start-up calibration
        repeat (RESET_CYCLES) @(posedge clk);
        #1 rst_n = 1'b1;
        cycles = 0;
        do begin
            @(posedge clk);
            cycles++;
            #1;
            if (cycles > CAL_LIMIT) begin
                $display("tb_adc_model: calibration not done after %0d cycles", CAL_LIMIT);
                $fatal(1);
            end
        end while (!cal_done);
        $display("cal_cycles = %0d", cycles);
        $display("trim_code = %0d", trim);
        repeat (SETTLE_CYCLES) @(posedge clk);

        // one level a period, set half a period before stage 1 holds it
        file = $fopen(record, "w");
        for (int m = 0; m < count + LATENCY; m++) begin
            #1;
            if (m < count)
                input_ua = levels[m];
            if (m >= LATENCY) begin
                if (!code_valid || $isunknown(code)) begin
                    $display("tb_adc_model: no valid code for level %0d", m - LATENCY);
                    $fatal(1);
                end
                $fdisplay(file, "%.6f %0d", levels[m - LATENCY], code);
            end
            @(posedge clk);
        end
        $fclose(file);
        $finish;
    end

endmodule
