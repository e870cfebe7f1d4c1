`timescale 1ns / 1ps

module calreset;

    localparam real PERIOD = 100.0;
    localparam int  UNKNOWN_CYCLES = 6;     // every input and reset itself at X
    localparam int  RESET_CYCLES = 4;       // reset asserted, data inputs still X
    localparam int  SWEEPS = 4;             // passes over every register address after reset

    logic               clk = 1'b0;
    logic               rst = 1'bx;
    logic [6:0]         ta = 'x;
    logic [7:0]         tb = 'x;
    logic [8:0]         code_a = 'x;
    logic [8:0]         code_b = 'x;
    logic signed [13:0] dout;
    logic [4:0]         reg_addr = 'x;
    logic signed [15:0] reg_data;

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

    function automatic int unknown_in(input logic [15:0] bits, input int width);
        int count;
        count = 0;
        for (int i = 0; i < width; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
                count++;
        return count;
    endfunction

    // KNOWN STIMULUS
    // A fixed LFSR steps the codes through the segments and onto both rails of the A backend.
    logic [15:0] lfsr = 16'hACE1;
    int          level;

    task automatic next_input();
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        level = int'(lfsr[3:0]) % 9;
        tb = 8'((16'd1 << level) - 16'd1);
        ta = 7'((16'd1 << (level > 7 ? 7 : level)) - 16'd1);
        code_a = lfsr[4] ? lfsr[13:5] : (lfsr[5] ? 9'd511 : 9'd0);
        code_b = lfsr[15:7];
    endtask

    int unknown_bits = 0;
    int samples = 0;

    initial begin
        repeat (UNKNOWN_CYCLES)
            @(negedge clk);

        rst = 1'b1;
        repeat (RESET_CYCLES)
            @(negedge clk);

        rst = 1'b0;
        for (int sweep = 0; sweep < SWEEPS; sweep++) begin
            for (int address = 0; address < 32; address++) begin
                reg_addr = 5'(address);
                next_input();
                @(negedge clk);
                unknown_bits += unknown_in(16'(dout), 14) + unknown_in(reg_data, 16);
                samples++;
            end
        end

        if (samples != SWEEPS * 32)
            $fatal(1, "calreset: %0d samples taken", samples);
        $display("unknown_bits = %0d", unknown_bits);
        $finish;
    end

endmodule
