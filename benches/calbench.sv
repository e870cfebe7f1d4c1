`timescale 1ns / 1ps

module calbench;

    localparam real PERIOD = 100.0;
    localparam real TWO_PI = 6.283185307179586;
    localparam real BACKEND_PER_VOLT = 512.0 / 1.2;

    // PLANTED STAGE
    // Offsets of both signs and unequal steps in each half, so a table read one segment off misses by several LSB.
    localparam real GAIN_B = 3.93;
    localparam real GAIN_A = GAIN_B * 0.985;
    localparam real NOISE = 150e-6;
    localparam real OFFSET_A [8] = '{0.004, -0.007, 0.011, -0.003, 0.009, -0.012, 0.002, -0.006};
    localparam real OFFSET_B [9] = '{-0.005, 0.008, -0.010, 0.003, 0.012, -0.004, 0.006, -0.009, 0.001};
    localparam real THRESHOLD_ERROR [15] = '{0.006, -0.004, 0.009, -0.008, 0.003, 0.010, -0.005, 0.002,
                                              -0.009, 0.004, -0.003, 0.007, -0.006, 0.008, -0.002};

    // RUN AND LIMITS
    localparam int  SINE_CONVERSIONS = 20000;
    localparam int  CYCLES = 1031;
    localparam real AMPLITUDE = 0.59;
    localparam int  OFFSET_SETTLE = 6000;           // every read from here on is checked
    localparam real OFFSET_TOLERANCE = 0.5;         // LSB
    localparam int  ALPHA_SETTLE = 16000;
    localparam real ALPHA_TOLERANCE = 0.002;
    localparam real TILT_LIMIT = 128.0 * ALPHA_TOLERANCE;  // LSB a segment
    localparam int  HOLD_CONVERSIONS = 64;          // each overrange input
    localparam real OVERRANGE = 0.8;                // V, beyond both halves' backends
    localparam int  RECOVERY_CONVERSIONS = 500;
    localparam int  LATENCY = 3;                    // model codes to dout, clock edges
    localparam int  REGISTERS = 18;

    // DUT
    logic               clk = 1'b0;
    logic               rst = 1'b1;
    real                vin = 0.0;
    logic [6:0]         ta;
    logic [7:0]         tb;
    logic [8:0]         code_a, code_b;
    logic signed [13:0] dout;
    logic [4:0]         reg_addr = '0;
    logic signed [15:0] reg_data;

    stage_model stage (
        .clk   (clk),
        .vin   (vin),
        .ta    (ta),
        .tb    (tb),
        .code_a(code_a),
        .code_b(code_b)
    );

    calibration dut (
        .clk     (clk),
        .rst     (rst),
        .ta      (ta),
        .tb      (tb),
        .code_a  (code_a),
        .code_b  (code_b),
        .dout    (dout),
        .reg_addr(reg_addr),
        .reg_data(reg_data)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // PARAMETER FILE
    string parameter_file;

    task automatic write_parameters();
        int descriptor;
        if (!$value$plusargs("params=%s", parameter_file))
            $fatal(1, "calbench: no +params=FILE");
        descriptor = $fopen(parameter_file, "w");
        if (descriptor == 0)
            $fatal(1, "calbench: cannot write %s", parameter_file);
        $fwrite(descriptor, "# planted stage of calbench\n");
        for (int j = -7; j <= 7; j++)
            $fwrite(descriptor, "threshold %0d %.9f\n", j, j * 0.075 + THRESHOLD_ERROR[j + 7]);
        for (int k = 0; k < 8; k++) begin
            $fwrite(descriptor, "gain A %0d %.9f\n", k, GAIN_A);
            $fwrite(descriptor, "offset A %0d %.9f\n", k, OFFSET_A[k]);
        end
        for (int k = 0; k < 9; k++) begin
            $fwrite(descriptor, "gain B %0d %.9f\n", k, GAIN_B);
            $fwrite(descriptor, "offset B %0d %.9f\n", k, OFFSET_B[k]);
        end
        $fwrite(descriptor, "noise A %.9f\nnoise B %.9f\n", NOISE, NOISE);
        $fclose(descriptor);
    endtask

    // EXPECTED TABLE
    // A segment's output moves by the gain shortfall of the DAC level it removes plus its residue
    // offset, which A sees through alpha. Segment 0 of each half is the reference.
    real expected_alpha;
    real expected_offset [REGISTERS - 1];

    task automatic expect_table();
        real shortfall;
        expected_alpha = GAIN_B / GAIN_A;
        shortfall = 256.0 * (1.0 - GAIN_B / 4.0);
        for (int k = 0; k < 8; k++)
            expected_offset[k] = shortfall * k + expected_alpha * BACKEND_PER_VOLT * (OFFSET_A[k] - OFFSET_A[0]);
        for (int k = 0; k < 9; k++)
            expected_offset[8 + k] = shortfall * k + BACKEND_PER_VOLT * (OFFSET_B[k] - OFFSET_B[0]);
    endtask

    // REFERENCE ARITHMETIC
    longint estimate_1 [8];
    longint estimate_2 [8];
    longint alpha_state;
    longint alpha_word_history [3];
    longint table_history [3][REGISTERS - 1];

    function automatic int ones(input logic [7:0] bits);
        int total = 0;
        for (int i = 0; i < 8; i++)
            total += int'(bits[i]);
        return total;
    endfunction

    function automatic longint clamp(input longint value, input longint low, input longint high);
        return value < low ? low : value > high ? high : value;
    endfunction

    task automatic reset_reference();
        for (int i = 0; i < 8; i++) begin
            estimate_1[i] = 0;
            estimate_2[i] = 0;
        end
        alpha_state = longint'(1) <<< 24;
        for (int h = 0; h < 3; h++) begin
            alpha_word_history[h] = alpha_state >>> 10;
            for (int r = 0; r < REGISTERS - 1; r++)
                table_history[h][r] = 0;
        end
    endtask

    // D words and dout of one conversion, from the state two conversions back as the pipeline has it.
    longint expected_word_a, expected_word_b, expected_dout;

    task automatic reference_conversion(input int conversion, input logic [6:0] thermometer_a,
                                        input logic [7:0] thermometer_b, input logic [8:0] backend_a,
                                        input logic [8:0] backend_b);
        int     k_a, k_b;
        longint centred_a, centred_b, delta, error, lms, sum, corrected;
        longint table_now [REGISTERS - 1];
        int     older, newest;
        bit     same, next, clipped;

        older  = (conversion + 1) % 3;
        newest = conversion % 3;
        k_a = ones({1'b0, thermometer_a});
        k_b = ones(thermometer_b);
        centred_a = 2 * longint'(backend_a) - 511;
        centred_b = 2 * longint'(backend_b) - 511;

        expected_word_a = 512 * longint'(k_a) + 256 + ((alpha_word_history[older] * centred_a + 8192) >>> 14);
        expected_word_b = 512 * longint'(k_b) + centred_b;
        delta = expected_word_a - expected_word_b;

        corrected = 8 * expected_word_a - table_history[older][k_a] + 8 * expected_word_b - table_history[older][8 + k_b];
        expected_dout = clamp((corrected + 8) >>> 4, -511, 4607);

        // estimators and alpha
        same    = k_b == k_a;
        next    = k_b == k_a + 1;
        clipped = backend_a == 0 || backend_a == 511 || backend_b == 0 || backend_b == 511;
        if ((same || next) && !clipped) begin
            error = delta * 512 - (same ? estimate_1[k_a] : estimate_2[k_a]);
            lms = clamp(error >>> 6, -2047, 2047);
            alpha_state = clamp(alpha_state - ((lms * centred_a) >>> 1), longint'(1) <<< 23, (longint'(3) <<< 23) - 1);
            if (same)
                estimate_1[k_a] += (error + 32) >>> 6;
            else
                estimate_2[k_a] += (error + 32) >>> 6;
        end

        // table from the estimators
        sum = 0;
        table_now[0] = 0;
        for (int i = 0; i < 7; i++) begin
            sum += estimate_1[i + 1] - estimate_2[i];
            table_now[i + 1] = clamp((sum + 32) >>> 6, -32768, 32767);
        end
        sum = 0;
        table_now[8] = 0;
        for (int i = 0; i < 8; i++) begin
            sum += estimate_1[i] - estimate_2[i];
            table_now[9 + i] = clamp((sum + 32) >>> 6, -32768, 32767);
        end
        alpha_word_history[newest] = alpha_state >>> 10;
        for (int r = 0; r < REGISTERS - 1; r++)
            table_history[newest][r] = table_now[r];
    endtask

    // FAILURES
    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s", what);
    endtask

    // PIPELINE OF EXPECTATIONS
    localparam int RING = 8;
    longint ring_word_a [RING];
    longint ring_word_b [RING];
    longint ring_dout [RING];

    int dout_mismatches = 0, word_a_mismatches = 0, word_b_mismatches = 0, compared = 0;
    int first_dout_mismatch = -1, first_word_a_mismatch = -1, first_word_b_mismatch = -1;
    string first_dout_text, first_word_text;

    // REGISTER WATCH
    // An alpha error d tilts both tables by 128 d LSB a segment, because each estimator holds the
    // region's mean of b_A - 255.5 (-64 or +64) times d. Offsets are judged after taking out the
    // common tilt, and the tilt itself is held to what an alpha error of ALPHA_TOLERANCE gives.
    real snapshot [REGISTERS - 1];
    real final_offset [REGISTERS - 1];
    real final_tilt = 0.0;
    int  last_offset_miss [REGISTERS - 1];
    real worst_late_offset [REGISTERS - 1];
    int  last_tilt_miss = 0;
    real worst_late_tilt = 0.0;
    int  last_alpha_miss = 0;
    real worst_late_alpha = 0.0;
    real final_alpha = 0.0;

    // SATURATION
    // A second instance takes codes alone, with A's backend code at mid-scale so that alpha stays
    // put. Region (7,2) carries Delta = +127 LSB and region (7,1) Delta = -126 LSB, so B's top
    // offset settles near -253 LSB and A's near -126 LSB, and a top overrange conversion then
    // corrects to about 2429 and must saturate at 2303.5. Segment 0 of each half is the
    // reference, so nothing reaches the lower limit.
    localparam int SATURATION_TRAINING = 4000;
    localparam int SATURATION_HOLD = 20;

    logic [6:0]         saturating_ta = '0;
    logic [7:0]         saturating_tb = '0;
    logic [8:0]         saturating_code_a = '0, saturating_code_b = '0;
    logic signed [13:0] saturated_dout;
    logic signed [15:0] saturating_reg_data;
    int                 saturation_checked = 0;
    int                 saturation_misses = 0;

    calibration saturating (
        .clk     (clk),
        .rst     (rst),
        .ta      (saturating_ta),
        .tb      (saturating_tb),
        .code_a  (saturating_code_a),
        .code_b  (saturating_code_b),
        .dout    (saturated_dout),
        .reg_addr(5'd16),
        .reg_data(saturating_reg_data)
    );

    initial begin
        @(negedge clk);
        while (rst)
            @(negedge clk);
        for (int n = 0; n < SATURATION_TRAINING; n++) begin
            saturating_ta = 7'h7F;
            saturating_code_a = 9'd256;
            if (n % 2 == 0) begin
                saturating_tb = 8'hFF;          // Delta = 1920.5 - (2048 + 1 - 255.5)
                saturating_code_b = 9'd1;
            end else begin
                saturating_tb = 8'h7F;          // Delta = 1920.5 - (1792 + 510 - 255.5)
                saturating_code_b = 9'd510;
            end
            @(negedge clk);
        end
        saturating_tb = 8'hFF;
        saturating_code_a = 9'd511;
        saturating_code_b = 9'd511;
        for (int n = 0; n < SATURATION_HOLD; n++) begin
            @(negedge clk);
            if (n >= LATENCY) begin
                saturation_checked++;
                if (saturated_dout != 14'sd4607)
                    saturation_misses++;
            end
        end
    end

    // OVERRANGE
    int  overrange_code_misses [2];
    int  overrange_word_misses [2];
    int  overrange_dout_misses [2];
    int  overrange_checked [2];

    // RUN
    int   total;
    int   phase;                // 0 sine, 1 high overrange, 2 low overrange, 3 sine again
    int   watched;
    real  reading;
    real  sine_level;

    initial begin
        write_parameters();
        expect_table();
        reset_reference();
        for (int r = 0; r < REGISTERS - 1; r++) begin
            last_offset_miss[r] = 0;
            worst_late_offset[r] = 0.0;
        end
        for (int p = 0; p < 2; p++) begin
            overrange_code_misses[p] = 0;
            overrange_word_misses[p] = 0;
            overrange_dout_misses[p] = 0;
            overrange_checked[p] = 0;
        end

        total = SINE_CONVERSIONS + 2 * HOLD_CONVERSIONS + RECOVERY_CONVERSIONS;
        watched = 0;

        // Edge n samples conversion n in the model, and the logic leaves reset to take conversion 1 at edge 2.
        for (int n = 0; n <= total + LATENCY; n++) begin
            if (n <= SINE_CONVERSIONS)
                phase = 0;
            else if (n <= SINE_CONVERSIONS + HOLD_CONVERSIONS)
                phase = 1;
            else if (n <= SINE_CONVERSIONS + 2 * HOLD_CONVERSIONS)
                phase = 2;
            else
                phase = 3;
            sine_level = AMPLITUDE * $sin(TWO_PI * CYCLES * n / 4096.0);
            vin = phase == 1 ? OVERRANGE : phase == 2 ? -OVERRANGE : sine_level;

            @(posedge clk);
            @(negedge clk);
            if (n == 1)
                rst = 1'b0;

            // new conversion into the reference
            if (n >= 1 && n <= total) begin
                reference_conversion(n, ta, tb, code_a, code_b);
                ring_word_a[n % RING] = expected_word_a;
                ring_word_b[n % RING] = expected_word_b;
                ring_dout[n % RING] = expected_dout;
                if (phase == 1 || phase == 2)
                    if (n > SINE_CONVERSIONS + (phase - 1) * HOLD_CONVERSIONS + LATENCY)
                        if (code_a != (phase == 1 ? 9'd511 : 9'd0) || code_b != (phase == 1 ? 9'd511 : 9'd0))
                            overrange_code_misses[phase - 1]++;
            end

            // D words of conversion n - 2 sit in the word registers now
            if (n - 2 >= 1 && n - 2 <= total) begin
                if (longint'(dut.d_a) != ring_word_a[(n - 2) % RING]) begin
                    if (word_a_mismatches == 0)
                        first_word_a_mismatch = n - 2;
                    word_a_mismatches++;
                end
                if (longint'(dut.d_b) != ring_word_b[(n - 2) % RING]) begin
                    if (word_b_mismatches == 0) begin
                        first_word_b_mismatch = n - 2;
                        $sformat(first_word_text, "got %.1f expected %.1f", dut.d_b / 2.0, ring_word_b[(n - 2) % RING] / 2.0);
                    end
                    word_b_mismatches++;
                end
            end

            // dout of conversion n - 3
            if (n - LATENCY >= 1 && n - LATENCY <= total) begin
                compared++;
                if (longint'(dout) != ring_dout[(n - LATENCY) % RING]) begin
                    if (dout_mismatches == 0) begin
                        first_dout_mismatch = n - LATENCY;
                        $sformat(first_dout_text, "got %.1f expected %.1f", dout / 2.0, ring_dout[(n - LATENCY) % RING] / 2.0);
                    end
                    dout_mismatches++;
                end
            end

            // overrange words and output, once the held input has filled the pipeline
            if (phase == 1 || phase == 2) begin
                if (n > SINE_CONVERSIONS + (phase - 1) * HOLD_CONVERSIONS + LATENCY + 2) begin
                    overrange_checked[phase - 1]++;
                    if (longint'(dut.d_b) != (phase == 1 ? 4607 : -511))
                        overrange_word_misses[phase - 1]++;
                    if (phase == 1 ? longint'(dout) <= 4095 : longint'(dout) >= 0)
                        overrange_dout_misses[phase - 1]++;
                end
            end

            // register read of the address set one edge ago
            if (n >= 3 && n <= SINE_CONVERSIONS) begin
                if (watched < REGISTERS - 1) begin
                    snapshot[watched] = reg_data / 16.0;
                    if (watched == REGISTERS - 2)
                        judge_table(n);
                end else begin
                    reading = reg_data / 16384.0;
                    final_alpha = reading;
                    if (distance(reading, expected_alpha) > ALPHA_TOLERANCE) begin
                        last_alpha_miss = n;
                        if (n >= ALPHA_SETTLE && distance(reading, expected_alpha) > worst_late_alpha)
                            worst_late_alpha = distance(reading, expected_alpha);
                    end
                end
            end
            if (n >= 2) begin
                reg_addr = reg_addr == 5'(REGISTERS - 1) ? 5'd0 : reg_addr + 5'd1;
                watched = int'(reg_addr);
            end
        end

        // OFFSETS AND ALPHA
        for (int r = 0; r < REGISTERS - 1; r++) begin
            if (last_offset_miss[r] >= OFFSET_SETTLE)
                fail($sformatf("offset %s %0d: %.4f LSB against %.4f planted, %.4f off the tilted table at worst from conversion %0d (limit %.2f)",
                               r < 8 ? "A" : "B", segment(r), final_offset[r], expected_offset[r],
                               worst_late_offset[r], OFFSET_SETTLE, OFFSET_TOLERANCE));
        end
        if (last_tilt_miss >= ALPHA_SETTLE)
            fail($sformatf("table tilt: %.4f LSB a segment at the end, %.4f at worst from conversion %0d (limit %.4f)",
                           final_tilt, worst_late_tilt, ALPHA_SETTLE, TILT_LIMIT));
        if (last_alpha_miss >= ALPHA_SETTLE)
            fail($sformatf("alpha: %.6f against %.6f planted, %.6f off at worst after conversion %0d (limit %.4f)",
                           final_alpha, expected_alpha, worst_late_alpha, ALPHA_SETTLE, ALPHA_TOLERANCE));

        // BIT-TRUE OUTPUT
        if (compared != total)
            fail($sformatf("dout: %0d conversions compared of %0d", compared, total));
        if (dout_mismatches > 0)
            fail($sformatf("dout: %0d of %0d conversions differ from the reference, first conversion %0d (%s)",
                           dout_mismatches, compared, first_dout_mismatch, first_dout_text));
        if (word_a_mismatches > 0)
            fail($sformatf("D_A: %0d conversions differ from the reference, first conversion %0d",
                           word_a_mismatches, first_word_a_mismatch));
        if (word_b_mismatches > 0)
            fail($sformatf("D_B: %0d conversions differ from the reference, first conversion %0d (%s)",
                           word_b_mismatches, first_word_b_mismatch, first_word_text));

        // OVERRANGE
        for (int p = 0; p < 2; p++) begin
            if (overrange_checked[p] == 0)
                fail($sformatf("overrange at %s%.1f V: nothing checked", p == 0 ? "+" : "-", OVERRANGE));
            if (overrange_code_misses[p] > 0)
                fail($sformatf("overrange at %s%.1f V: %0d conversions with a backend code off its rail",
                               p == 0 ? "+" : "-", OVERRANGE, overrange_code_misses[p]));
            if (overrange_word_misses[p] > 0)
                fail($sformatf("overrange at %s%.1f V: D_B is not %s in %0d conversions",
                               p == 0 ? "+" : "-", OVERRANGE, p == 0 ? "2303.5" : "-255.5", overrange_word_misses[p]));
            if (overrange_dout_misses[p] > 0)
                fail($sformatf("overrange at %s%.1f V: dout is not %s in %0d conversions",
                               p == 0 ? "+" : "-", OVERRANGE, p == 0 ? "above 2047.5" : "below 0", overrange_dout_misses[p]));
        end

        // SATURATION
        if (saturation_checked == 0)
            fail("saturation: nothing checked");
        if (saturation_misses > 0)
            fail($sformatf("saturation: dout is not 2303.5 in %0d of %0d held conversions (last %.1f)",
                           saturation_misses, saturation_checked, saturated_dout / 2.0));

        $display("offsets within %.2f LSB of the tilted table from conversion %0d, tilt within %.3f LSB a segment from conversion %0d, alpha within %.4f from conversion %0d",
                 OFFSET_TOLERANCE, max_miss() + 1, TILT_LIMIT, last_tilt_miss + 1, ALPHA_TOLERANCE, last_alpha_miss + 1);
        $display("failures = %0d", failures);
        $finish;
    end

    function automatic int segment(input int register);
        return register < 8 ? register : register - 8;
    endfunction

    task automatic judge_table(input int n);
        real weighted, squares, tilt, residual;
        weighted = 0.0;
        squares = 0.0;
        for (int r = 0; r < REGISTERS - 1; r++) begin
            weighted += (snapshot[r] - expected_offset[r]) * segment(r);
            squares += segment(r) * segment(r);
        end
        tilt = weighted / squares;
        final_tilt = tilt;
        if (distance(tilt, 0.0) > TILT_LIMIT) begin
            last_tilt_miss = n;
            if (n >= ALPHA_SETTLE && distance(tilt, 0.0) > worst_late_tilt)
                worst_late_tilt = distance(tilt, 0.0);
        end
        for (int r = 0; r < REGISTERS - 1; r++) begin
            residual = snapshot[r] - expected_offset[r] - tilt * segment(r);
            final_offset[r] = snapshot[r];
            if (distance(residual, 0.0) > OFFSET_TOLERANCE) begin
                last_offset_miss[r] = n;
                if (n >= OFFSET_SETTLE && distance(residual, 0.0) > worst_late_offset[r])
                    worst_late_offset[r] = distance(residual, 0.0);
            end
        end
    endtask

    function automatic real distance(input real a, input real b);
        return a > b ? a - b : b - a;
    endfunction

    function automatic int max_miss();
        int worst = 0;
        for (int r = 0; r < REGISTERS - 1; r++)
            if (last_offset_miss[r] > worst)
                worst = last_offset_miss[r];
        return worst;
    endfunction

endmodule
