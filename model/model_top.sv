// Sine run of the stage model through the calibration logic, written to a run record.
`timescale 1ns / 1ps

module model_top;

    localparam real PERIOD = 100.0;         // 10 MS/s
    localparam int  LATENCY = 3;            // model codes to dout, clock edges
    localparam int  RECORD_SIZE = 4096;
    localparam real TWO_PI = 6.283185307179586;

    // RUN SETTINGS
    int    conversions;
    int    cycles;
    real   amplitude;
    string record_name;

    // STAGE AND LOGIC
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

    calibration logic_under_run (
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

    // STIMULUS
    // The sine runs on past the last conversion, so the register readout sees the same traffic.
    int sample = 0;

    always @(negedge clk) begin
        sample++;
        vin = amplitude * $sin(TWO_PI * cycles * sample / 4096.0);
    end

    function automatic int count_ones(input logic [7:0] bits);
        int total;
        total = 0;
        for (int i = 0; i < 8; i++)
            total += int'(bits[i]);
        return total;
    endfunction

    // CODES IN FLIGHT
    int k_a_held [RECORD_SIZE];
    int k_b_held [RECORD_SIZE];
    int b_a_held [RECORD_SIZE];
    int b_b_held [RECORD_SIZE];

    int record;

    // TABLE SNAPSHOTS
    // The register port reads one address a conversion, so a snapshot is at most 18 conversions old.
    localparam int SNAPSHOT_EVERY = 256;
    localparam int REGISTERS = 18;
    real table_now [REGISTERS];
    int  address_read = 0;

    task automatic write_snapshot(input int conversion);
        $fwrite(record, "snapshot %0d", conversion);
        for (int r = 0; r < REGISTERS; r++)
            $fwrite(record, " %.4f", table_now[r]);
        $fwrite(record, "\n");
    endtask

    // RUN
    int slot;

    initial begin
        if (!$value$plusargs("conversions=%d", conversions))
            conversions = 20000;
        if (!$value$plusargs("cycles=%d", cycles))
            cycles = 1031;
        if (!$value$plusargs("amplitude=%f", amplitude))
            amplitude = 0.6;
        if (!$value$plusargs("out=%s", record_name))
            record_name = "conversions.dat";
        if (conversions < 1)
            $fatal(1, "model_top: +conversions must be at least 1");
        record = $fopen(record_name, "w");
        if (record == 0)
            $fatal(1, "model_top: cannot write %s", record_name);

        // Conversion n is sampled by the model at edge n, and the calibration leaves reset in time
        // to take conversion 1 at edge 2.
        vin = 0.0;
        for (int r = 0; r < REGISTERS; r++)
            table_now[r] = r == REGISTERS - 1 ? 1.0 : 0.0;
        for (int n = 0; n <= conversions + LATENCY; n++) begin
            @(posedge clk);
            @(negedge clk);
            if (n == 1)
                rst = 1'b0;
            slot = n % RECORD_SIZE;
            k_a_held[slot] = count_ones({1'b0, ta});
            k_b_held[slot] = count_ones(tb);
            b_a_held[slot] = int'(code_a);
            b_b_held[slot] = int'(code_b);
            if (n - LATENCY >= 1) begin
                slot = (n - LATENCY) % RECORD_SIZE;
                $fwrite(record, "conversion %0d %0d %0d %0d %0d %.1f\n", n - LATENCY,
                        k_a_held[slot], k_b_held[slot], b_a_held[slot], b_b_held[slot], dout / 2.0);
            end

            table_now[address_read] = address_read < REGISTERS - 1 ? reg_data / 16.0 : reg_data / 16384.0;
            if (n - LATENCY >= 1 && (n - LATENCY) % SNAPSHOT_EVERY == 0)
                write_snapshot(n - LATENCY);
            reg_addr = reg_addr == 5'(REGISTERS - 1) ? 5'd0 : reg_addr + 5'd1;
            address_read = int'(reg_addr);
        end

        // TABLE AND ALPHA
        for (int address = 0; address < 18; address++) begin
            reg_addr = 5'(address);
            @(posedge clk);
            @(negedge clk);
            if (address < 8)
                $fwrite(record, "offset A %0d %.4f\n", address, reg_data / 16.0);
            else if (address < 17)
                $fwrite(record, "offset B %0d %.4f\n", address - 8, reg_data / 16.0);
            else
                $fwrite(record, "alpha %.6f\n", reg_data / 16384.0);
        end
        $fclose(record);
        $finish;
    end

endmodule
