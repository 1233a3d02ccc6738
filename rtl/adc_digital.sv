// ============================================================================
// adc_digital.sv: digital correction and stage-1 trim calibration
// ============================================================================

`timescale 1ns/10ps

module adc_digital (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_skip,
    input  logic [4:0] trim_in,

    input  logic       s1a,
    input  logic       s1b,
    input  logic       s2a,
    input  logic       s2b,
    input  logic       s3a,
    input  logic       s3b,
    input  logic       s4a,
    input  logic       s4b,
    input  logic       f1,
    input  logic       f2,
    input  logic       f3,

    output logic [5:0] code,
    output logic       code_valid,
    output logic [4:0] trim,
    output logic       cal_en,
    output logic [2:0] cal_k,
    output logic       force_en,
    output logic       force_hi,
    output logic       cal_done
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam logic [4:0] CONVERSIONS    = 5'd16;
    localparam logic [4:0] LAST_BIT_CYCLE = 5'd18;
    localparam logic [8:0] SUM_TARGET     = 9'd128;
    localparam logic [4:0] TRIM_FIRST     = 5'b10000;

    // Digit as d + 1, so that -1, 0 and +1 become 0, 1 and 2
    function automatic logic [1:0] offset_digit(input logic above_high, input logic above_low);
        if (above_high)
            return 2'd2;
        else if (above_low)
            return 2'd1;
        else
            return 2'd0;
    endfunction

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    logic reset_meta;
    logic reset_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Digit capture and alignment
    // ------------------------------------------------------------------------

    // Stages 2 and 4 decide half a period after their neighbours, so they
    // are taken on the falling edge, when their latches have held for 24 ns.

    logic [1:0] stage1_early;
    logic [1:0] stage1_late;
    logic [1:0] stage2_falling;
    logic [1:0] stage2_aligned;
    logic [1:0] stage3_aligned;
    logic [1:0] stage4_falling;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            stage1_early   <= '0;
            stage1_late    <= '0;
            stage2_aligned <= '0;
            stage3_aligned <= '0;
        end else begin
            stage1_early   <= {s1a, s1b};
            stage1_late    <= stage1_early;
            stage2_aligned <= stage2_falling;
            stage3_aligned <= {s3a, s3b};
        end
    end

    always_ff @(negedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            stage2_falling <= '0;
            stage4_falling <= '0;
        end else begin
            stage2_falling <= {s2a, s2b};
            stage4_falling <= {s4a, s4b};
        end
    end

    // ------------------------------------------------------------------------
    // Code correction
    // ------------------------------------------------------------------------

    // The sum spans exactly 0 to 63 for every comparator pattern, so the
    // clamp of the code formula never acts and needs no logic.

    logic [1:0] digit1;
    logic [1:0] digit2;
    logic [1:0] digit3;
    logic [1:0] digit4;
    logic [1:0] flash_count;
    logic [4:0] backend_code;
    logic [5:0] code_next;

    assign digit1       = offset_digit(stage1_late[1],    stage1_late[0]);
    assign digit2       = offset_digit(stage2_aligned[1], stage2_aligned[0]);
    assign digit3       = offset_digit(stage3_aligned[1], stage3_aligned[0]);
    assign digit4       = offset_digit(stage4_falling[1], stage4_falling[0]);
    assign flash_count  = 2'(f1) + 2'(f2) + 2'(f3);
    assign backend_code = {digit2, 3'b000} + {1'b0, digit3, 2'b00} + {2'b00, digit4, 1'b0}
                        + {3'b000, flash_count};
    assign code_next    = {digit1, 4'b0000} + {1'b0, backend_code};

    // ------------------------------------------------------------------------
    // Conversion tags
    // ------------------------------------------------------------------------

    // Each conversion's settings travel with it for three edges, so that the
    // tag and the code of the same sample meet at the code register.

    logic       calibrating;
    logic [4:0] bit_cycle;

    logic [1:0] forced_tag;
    logic [1:0] forced_tag_late;
    logic       normal_tag;
    logic       normal_tag_late;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            forced_tag      <= '0;
            forced_tag_late <= '0;
            normal_tag      <= 1'b0;
            normal_tag_late <= 1'b0;
            code            <= '0;
            code_valid      <= 1'b0;
        end else begin
            forced_tag      <= {calibrating && bit_cycle < CONVERSIONS, bit_cycle[0]};
            forced_tag_late <= forced_tag;
            normal_tag      <= !calibrating;
            normal_tag_late <= normal_tag;
            code            <= code_next;
            code_valid      <= normal_tag_late;
        end
    end

    // ------------------------------------------------------------------------
    // Trim search
    // ------------------------------------------------------------------------

    // Reset leaves the first forced conversion on the outputs, so the
    // conversion that starts on the edge releasing the synchroniser already
    // counts. This saves the cycle that would push the search past 97.

    logic              started;
    logic              follow_trim_in;
    logic [2:0]        bit_index;
    logic signed [8:0] difference_sum;
    logic [4:0]        trim_decided;
    logic [4:0]        bit_mask;

    assign bit_mask     = 5'b00001 << bit_index;
    assign trim_decided = (difference_sum > $signed(SUM_TARGET)) ? (trim & ~bit_mask) : trim;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            started        <= 1'b0;
            follow_trim_in <= 1'b0;
            calibrating    <= 1'b1;
            bit_cycle      <= '0;
            bit_index      <= 3'd4;
            difference_sum <= '0;
            trim           <= TRIM_FIRST;
        end else begin
            started <= 1'b1;

            if (!started && cal_skip) begin
                follow_trim_in <= 1'b1;
                calibrating    <= 1'b0;
                trim           <= trim_in;
            end else if (follow_trim_in) begin
                trim <= trim_in;
            end else if (calibrating) begin

                // Sum of back-end code differences
                if (forced_tag_late[1]) begin
                    if (forced_tag_late[0])
                        difference_sum <= difference_sum - $signed({4'b0000, backend_code});
                    else
                        difference_sum <= difference_sum + $signed({4'b0000, backend_code});
                end

                // Bit decision
                if (bit_cycle == LAST_BIT_CYCLE) begin
                    bit_cycle      <= '0;
                    difference_sum <= '0;
                    if (bit_index == 3'd0) begin
                        trim        <= trim_decided;
                        calibrating <= 1'b0;
                    end else begin
                        trim      <= trim_decided | (bit_mask >> 1);
                        bit_index <= bit_index - 3'd1;
                    end
                end else begin
                    bit_cycle <= bit_cycle + 5'd1;
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Converter controls
    // ------------------------------------------------------------------------

    assign cal_en   = calibrating;
    assign force_en = calibrating;
    assign cal_k    = bit_cycle[3:1];
    assign force_hi = bit_cycle[0];
    assign cal_done = !calibrating;

endmodule
