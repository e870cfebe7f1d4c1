// Background calibration of the split first stage: segment shifts, A-to-B gain and the corrected mean.
module calibration (
    input  logic               clk,
    input  logic               rst,
    input  logic [6:0]         ta,
    input  logic [7:0]         tb,
    input  logic [8:0]         code_a,
    input  logic [8:0]         code_b,
    output logic signed [13:0] dout,
    input  logic [4:0]         reg_addr,
    output logic signed [15:0] reg_data
);

    // FORMATS
    localparam int WORD = 14;           // D words, Delta and dout, 1 fraction bit
    localparam int EST = 24;            // estimators, 10 fraction bits
    localparam int TABLE = 16;          // correction table, 4 fraction bits
    localparam int ALPHA = 27;          // alpha accumulator, 24 fraction bits
    localparam int ERROR = 12;          // LMS error, 4 fraction bits, clamped to +-128 LSB
    localparam int MU_SHIFT = 6;        // estimators, mu = 1/64

    // mu_alpha = 2^-20 per LSB^2, about 200 conversions alone; the estimators' slow mode sets the settling.
    localparam int ALPHA_SHIFT = 20 + 5 - 24;

    // alpha is held within 0.5 to 1.5, so a wild start cannot wrap its accumulator.
    localparam logic signed [ALPHA-1:0] ALPHA_ONE = ALPHA'(1) <<< 24;
    localparam logic signed [ALPHA-1:0] ALPHA_MIN = ALPHA'(1) <<< 23;
    localparam logic signed [ALPHA-1:0] ALPHA_MAX = (ALPHA'(3) <<< 23) - 1;

    localparam logic [8:0] CODE_TOP = 9'd511;

    // INPUT REGISTERS
    logic [6:0] ta_q;
    logic [7:0] tb_q;
    logic [8:0] code_a_q, code_b_q;

    always_ff @(posedge clk) begin
        if (rst) begin
            ta_q     <= '0;
            tb_q     <= '0;
            code_a_q <= '0;
            code_b_q <= '0;
        end else begin
            ta_q     <= ta;
            tb_q     <= tb;
            code_a_q <= code_a;
            code_b_q <= code_b;
        end
    end

    // SEGMENT CODES
    function automatic logic [3:0] count_ones(input logic [7:0] bits);
        logic [3:0] total;
        total = '0;
        for (int i = 0; i < 8; i++)
            total = total + 4'(bits[i]);
        return total;
    endfunction

    logic [2:0] k_a;
    logic [3:0] k_b;

    assign k_a = 3'(count_ones({1'b0, ta_q}));
    assign k_b = count_ones(tb_q);

    // HALF WORDS
    logic signed [15:0]     alpha_word;     // 14 fraction bits
    logic signed [9:0]      centred_a;      // 2 b_A - 511
    logic signed [9:0]      centred_b;
    logic signed [25:0]     scaled_product;
    logic signed [11:0]     scaled_a;       // alpha (b_A - 255.5), 1 fraction bit
    logic signed [WORD-1:0] word_a, word_b, word_delta;
    logic                   clipped;

    assign centred_a = 10'($signed({2'b00, code_a_q, 1'b0}) - 12'sd511);
    assign centred_b = 10'($signed({2'b00, code_b_q, 1'b0}) - 12'sd511);

    assign scaled_product = alpha_word * centred_a;
    assign scaled_a       = 12'((scaled_product + 26'sd8192) >>> 14);

    assign word_a     = WORD'($signed({1'b0, k_a, 9'd0})) + WORD'(256) + WORD'(scaled_a);
    assign word_b     = WORD'($signed({1'b0, k_b, 9'd0})) + WORD'(centred_b);
    assign word_delta = word_a - word_b;

    // Codes at either end of the backend are off the residue line, so they leave the estimators and alpha alone.
    assign clipped = code_a_q == '0 || code_a_q == CODE_TOP || code_b_q == '0 || code_b_q == CODE_TOP;

    // WORD REGISTERS
    logic [2:0]             k_a_r;
    logic [3:0]             k_b_r;
    logic signed [WORD-1:0] d_a, d_b, delta;
    logic signed [9:0]      centred_a_r;
    logic                   clipped_r;

    always_ff @(posedge clk) begin
        if (rst) begin
            k_a_r       <= '0;
            k_b_r       <= '0;
            d_a         <= '0;
            d_b         <= '0;
            delta       <= '0;
            centred_a_r <= '0;
            clipped_r   <= 1'b1;
        end else begin
            k_a_r       <= k_a;
            k_b_r       <= k_b;
            d_a         <= word_a;
            d_b         <= word_b;
            delta       <= word_delta;
            centred_a_r <= centred_a;
            clipped_r   <= clipped;
        end
    end

    // REGION
    logic same_segment, next_segment, update;

    assign same_segment = k_b_r == {1'b0, k_a_r};
    assign next_segment = k_b_r == {1'b0, k_a_r} + 4'd1;
    assign update       = (same_segment || next_segment) && !clipped_r;

    // ESTIMATORS
    logic signed [EST-1:0] estimate_1 [8];      // Delta(i,1)
    logic signed [EST-1:0] estimate_2 [8];      // Delta(i,2)
    logic signed [EST-1:0] estimate_now;
    logic signed [EST-1:0] delta_wide;
    logic signed [EST:0]   estimate_error;
    logic signed [EST-1:0] estimate_next;

    assign estimate_now   = same_segment ? estimate_1[k_a_r] : estimate_2[k_a_r];
    assign delta_wide     = EST'(delta) <<< 9;
    assign estimate_error = (EST+1)'(delta_wide) - (EST+1)'(estimate_now);
    assign estimate_next  = estimate_now + EST'((estimate_error + (EST+1)'(32)) >>> MU_SHIFT);

    always_ff @(posedge clk) begin
        if (rst) begin
            for (int i = 0; i < 8; i++) begin
                estimate_1[i] <= '0;
                estimate_2[i] <= '0;
            end
        end else if (update) begin
            if (same_segment)
                estimate_1[k_a_r] <= estimate_next;
            else
                estimate_2[k_a_r] <= estimate_next;
        end
    end

    // GAIN TERM
    logic signed [EST-5:0]    error_coarse;
    logic signed [ERROR-1:0]  lms_error;
    logic signed [ERROR+9:0]  lms_product;
    logic signed [ALPHA-1:0]  alpha, alpha_step;
    logic signed [ALPHA:0]    alpha_next;

    assign error_coarse = (EST-4)'(estimate_error >>> MU_SHIFT);
    assign lms_error    = error_coarse > (EST-4)'(2047)  ? ERROR'(2047)
                        : error_coarse < -(EST-4)'(2047) ? -ERROR'(2047)
                        : ERROR'(error_coarse);
    assign lms_product  = lms_error * centred_a_r;
    assign alpha_step   = ALPHA'(lms_product >>> ALPHA_SHIFT);
    assign alpha_next   = (ALPHA+1)'(alpha) - (ALPHA+1)'(alpha_step);
    assign alpha_word   = 16'(alpha >>> 10);

    always_ff @(posedge clk) begin
        if (rst)
            alpha <= ALPHA_ONE;
        else if (update)
            alpha <= alpha_next < (ALPHA+1)'(ALPHA_MIN) ? ALPHA_MIN
                   : alpha_next > (ALPHA+1)'(ALPHA_MAX) ? ALPHA_MAX
                   : ALPHA'(alpha_next);
    end

    // CORRECTION TABLE
    function automatic logic signed [TABLE-1:0] round_table(input logic signed [EST+3:0] sum);
        logic signed [EST+3:0] rounded;
        rounded = (sum + (EST+4)'(32)) >>> 6;
        if (rounded > (EST+4)'(32767))
            return TABLE'(32767);
        if (rounded < -(EST+4)'(32768))
            return TABLE'(-32768);
        return TABLE'(rounded);
    endfunction

    logic signed [TABLE-1:0] table_a [8];
    logic signed [TABLE-1:0] table_b [9];
    logic signed [EST+3:0]   sum_a [8];
    logic signed [EST+3:0]   sum_b [9];

    always_comb begin
        sum_a[0] = '0;
        sum_b[0] = '0;
        for (int i = 0; i < 8; i++)
            sum_b[i+1] = sum_b[i] + (EST+4)'(estimate_1[i]) - (EST+4)'(estimate_2[i]);
        for (int i = 0; i < 7; i++)
            sum_a[i+1] = sum_a[i] + (EST+4)'(estimate_1[i+1]) - (EST+4)'(estimate_2[i]);
    end

    always_ff @(posedge clk) begin
        if (rst) begin
            for (int i = 0; i < 8; i++)
                table_a[i] <= '0;
            for (int i = 0; i < 9; i++)
                table_b[i] <= '0;
        end else begin
            for (int i = 0; i < 8; i++)
                table_a[i] <= round_table(sum_a[i]);
            for (int i = 0; i < 9; i++)
                table_b[i] <= round_table(sum_b[i]);
        end
    end

    // OUTPUT
    logic signed [19:0]     corrected_sum;     // both halves, 4 fraction bits
    logic signed [15:0]     mean;              // 1 fraction bit
    logic signed [WORD-1:0] dout_next;

    assign corrected_sum = (20'(d_a) <<< 3) - 20'(table_a[k_a_r]) + (20'(d_b) <<< 3) - 20'(table_b[k_b_r]);
    assign mean          = 16'((corrected_sum + 20'sd8) >>> 4);
    // Saturated to the span of the halves' own words, so a full-scale input keeps its overrange.
    assign dout_next     = mean < -16'sd511 ? -WORD'(511)
                         : mean > 16'sd4607 ? WORD'(4607)
                         : WORD'(mean);

    always_ff @(posedge clk) begin
        if (rst)
            dout <= '0;
        else
            dout <= 14'(dout_next);
    end

    // REGISTER PORT
    always_ff @(posedge clk) begin
        if (rst)
            reg_data <= '0;
        else if (reg_addr < 5'd8)
            reg_data <= table_a[reg_addr[2:0]];
        else if (reg_addr < 5'd17)
            reg_data <= table_b[4'(reg_addr - 5'd8)];
        else if (reg_addr == 5'd17)
            reg_data <= alpha_word;
        else
            reg_data <= '0;
    end

endmodule
