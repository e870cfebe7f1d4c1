// Real-number model of the split first stage and its ideal 9-bit backends.
module stage_model (
    input  logic       clk,
    input  real        vin,
    output logic [6:0] ta,
    output logic [7:0] tb,
    output logic [8:0] code_a,
    output logic [8:0] code_b
);

    localparam real SEGMENT = 0.075;        // half a segment, V
    localparam real BACKEND_SPAN = 1.2;
    localparam real TWO_PI = 6.283185307179586;

    // PARAMETERS
    real threshold [15];                    // comparator j at index j + 7
    real gain_a [8];
    real offset_a [8];
    real gain_b [9];
    real offset_b [9];
    real noise_a, noise_b;

    bit  seen_threshold [15];
    bit  seen_gain_a [8];
    bit  seen_offset_a [8];
    bit  seen_gain_b [9];
    bit  seen_offset_b [9];
    bit  seen_noise_a, seen_noise_b;
    bit  loaded = 1'b0;

    // LINE PARSING
    string field [8];
    int    fields;
    string source;
    int    line_number;

    task automatic split_line(input string text);
        int  start;
        byte character;
        start  = -1;
        fields = 0;
        for (int i = 0; i <= text.len(); i++) begin
            if (i < text.len())
                character = text[i];
            else
                character = 8'd32;
            if (character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13) begin
                if (start >= 0) begin
                    if (fields < 8)
                        field[fields] = text.substr(start, i - 1);
                    fields++;
                    start = -1;
                end
            end else if (start < 0) begin
                start = i;
            end
        end
    endtask

    task automatic fail(input string reason);
        $fatal(1, "%s line %0d: %s", source, line_number, reason);
    endtask

    // Icarus reads no sign in atoi, so integers are converted here.
    task automatic parse_integer(input string text, output int value, output bit good);
        int  first;
        byte character;
        value = 0;
        first = 0;
        good  = text.len() > 0;
        if (good && (text[0] == "-" || text[0] == "+"))
            first = 1;
        if (first >= text.len())
            good = 1'b0;
        for (int i = first; i < text.len(); i++) begin
            character = text[i];
            if (character < "0" || character > "9")
                good = 1'b0;
            else
                value = value * 10 + int'(character) - 48;
        end
        if (text.len() > 0 && text[0] == "-")
            value = -value;
    endtask

    task automatic parse_real(input string text, output real value, output bit good);
        int  i;
        int  mantissa_digits;
        int  exponent_digits;
        string copy;
        i = 0;
        mantissa_digits = 0;
        exponent_digits = 1;
        if (i < text.len() && (text[i] == "-" || text[i] == "+"))
            i++;
        while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
            i++;
            mantissa_digits++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                mantissa_digits++;
            end
        end
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            exponent_digits = 0;
            if (i < text.len() && (text[i] == "-" || text[i] == "+"))
                i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                exponent_digits++;
            end
        end
        good = mantissa_digits > 0 && exponent_digits > 0 && i == text.len();
        copy = text;
        value = good ? copy.atoreal() : 0.0;
    endtask

    function automatic int half_segments(input string half);
        if (half == "A")
            return 8;
        if (half == "B")
            return 9;
        return 0;
    endfunction

    // PARAMETER FILE
    task automatic load_parameters();
        int    descriptor;
        int    status;
        int    index;
        int    segments;
        real   value;
        bit    good_index, good_value;
        string text, keyword, half, index_text, value_text;

        if (!$value$plusargs("params=%s", source))
            $fatal(1, "stage_model: no +params=FILE");
        descriptor = $fopen(source, "r");
        if (descriptor == 0)
            $fatal(1, "stage_model: cannot open %s", source);

        line_number = 0;
        while (!$feof(descriptor)) begin
            text   = "";
            status = $fgets(text, descriptor);
            if (status == 0)
                break;
            line_number++;
            split_line(text);
            if (fields == 0)
                continue;
            keyword = field[0];
            if (keyword[0] == "#")
                continue;

            if (keyword == "threshold") begin
                if (fields != 3)
                    fail("threshold takes J and VOLTS");
                index_text = field[1];
                value_text = field[2];
                parse_integer(index_text, index, good_index);
                parse_real(value_text, value, good_value);
                if (!good_index || index < -7 || index > 7)
                    fail({"bad comparator index ", index_text});
                if (!good_value)
                    fail({"bad threshold ", value_text});
                if (seen_threshold[index + 7])
                    fail({"threshold ", index_text, " given twice"});
                seen_threshold[index + 7] = 1'b1;
                threshold[index + 7] = value;

            end else if (keyword == "gain" || keyword == "offset") begin
                if (fields != 4)
                    fail({keyword, " takes HALF, K and a value"});
                half       = field[1];
                index_text = field[2];
                value_text = field[3];
                segments = half_segments(half);
                parse_integer(index_text, index, good_index);
                parse_real(value_text, value, good_value);
                if (segments == 0)
                    fail({"bad half ", half});
                if (!good_index || index < 0 || index >= segments)
                    fail({"bad segment ", index_text});
                if (!good_value)
                    fail({"bad value ", value_text});
                if (keyword == "gain" && half == "A") begin
                    if (seen_gain_a[index])
                        fail("gain A given twice");
                    seen_gain_a[index] = 1'b1;
                    gain_a[index] = value;
                end else if (keyword == "gain") begin
                    if (seen_gain_b[index])
                        fail("gain B given twice");
                    seen_gain_b[index] = 1'b1;
                    gain_b[index] = value;
                end else if (half == "A") begin
                    if (seen_offset_a[index])
                        fail("offset A given twice");
                    seen_offset_a[index] = 1'b1;
                    offset_a[index] = value;
                end else begin
                    if (seen_offset_b[index])
                        fail("offset B given twice");
                    seen_offset_b[index] = 1'b1;
                    offset_b[index] = value;
                end

            end else if (keyword == "noise") begin
                if (fields != 3)
                    fail("noise takes HALF and VOLTS");
                half       = field[1];
                value_text = field[2];
                parse_real(value_text, value, good_value);
                if (!good_value || value < 0.0)
                    fail({"bad noise ", value_text});
                if (half == "A") begin
                    if (seen_noise_a)
                        fail("noise A given twice");
                    seen_noise_a = 1'b1;
                    noise_a = value;
                end else if (half == "B") begin
                    if (seen_noise_b)
                        fail("noise B given twice");
                    seen_noise_b = 1'b1;
                    noise_b = value;
                end else begin
                    fail({"bad half ", half});
                end

            end else begin
                fail({"unknown entry ", keyword});
            end
        end
        $fclose(descriptor);

        // COMPLETENESS
        for (int j = 0; j < 15; j++)
            if (!seen_threshold[j])
                $fatal(1, "%s: threshold %0d missing", source, j - 7);
        for (int k = 0; k < 8; k++)
            if (!seen_gain_a[k] || !seen_offset_a[k])
                $fatal(1, "%s: gain or offset of A segment %0d missing", source, k);
        for (int k = 0; k < 9; k++)
            if (!seen_gain_b[k] || !seen_offset_b[k])
                $fatal(1, "%s: gain or offset of B segment %0d missing", source, k);
        if (!seen_noise_a || !seen_noise_b)
            $fatal(1, "%s: noise of a half missing", source);
        loaded = 1'b1;
    endtask

    // NOISE SOURCE
    // Own xorshift and Box-Muller, so Icarus and Verilator draw the same noise for a seed.
    logic [63:0] state;
    int unsigned seed;

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        state = {32'h9E37_79B9, seed} ^ 64'h2545_F491_4F6C_DD1D;
    end

    function automatic real uniform();
        state = state ^ (state << 13);
        state = state ^ (state >> 7);
        state = state ^ (state << 17);
        return (real'(state >> 11) + 0.5) * (2.0 ** -53);
    endfunction

    // BACKEND
    function automatic logic [8:0] backend(input real residue);
        real level;
        level = $floor((residue + BACKEND_SPAN / 2.0) / BACKEND_SPAN * 512.0);
        if (level < 0.0)
            return 9'd0;
        if (level > 511.0)
            return 9'd511;
        return 9'(int'(level));
    endfunction

    // CONVERSION
    int  k_a, k_b;
    real radius, angle, normal_a, normal_b;
    real residue_a, residue_b;

    always @(posedge clk) begin
        if (!loaded)
            load_parameters();

        radius   = $sqrt(-2.0 * $ln(uniform()));
        angle    = TWO_PI * uniform();
        normal_a = radius * $cos(angle);
        normal_b = radius * $sin(angle);

        k_a = 0;
        k_b = 0;
        for (int i = 0; i < 7; i++)
            if (vin > threshold[2 * i + 1])
                k_a++;
        for (int i = 0; i < 8; i++)
            if (vin > threshold[2 * i])
                k_b++;

        residue_a = gain_a[k_a] * (vin - (2 * k_a - 7) * SEGMENT) + offset_a[k_a] + gain_a[k_a] * noise_a * normal_a;
        residue_b = gain_b[k_b] * (vin - (2 * k_b - 8) * SEGMENT) + offset_b[k_b] + gain_b[k_b] * noise_b * normal_b;

        for (int i = 0; i < 7; i++)
            ta[i] <= vin > threshold[2 * i + 1];
        for (int i = 0; i < 8; i++)
            tb[i] <= vin > threshold[2 * i];
        code_a <= backend(residue_a);
        code_b <= backend(residue_b);
    end

endmodule
