// Stage model at listed inputs, with the residues ahead of the backend, for the agreement with the transistors.
`timescale 1ns / 1ps

module model_points;

    localparam real PERIOD = 100.0;

    logic       clk = 1'b0;
    real        vin = 0.0;
    logic [6:0] ta;
    logic [7:0] tb;
    logic [8:0] code_a, code_b;

    stage_model stage (
        .clk   (clk),
        .vin   (vin),
        .ta    (ta),
        .tb    (tb),
        .code_a(code_a),
        .code_b(code_b)
    );

    function automatic int count_ones(input logic [7:0] bits);
        int total;
        total = 0;
        for (int i = 0; i < 8; i++)
            total += int'(bits[i]);
        return total;
    endfunction

    // INPUTS
    string points_name, record_name, keyword;
    int    points, record, status, count;
    real   value;

    initial begin
        if (!$value$plusargs("points=%s", points_name))
            $fatal(1, "model_points: no +points=FILE");
        if (!$value$plusargs("out=%s", record_name))
            $fatal(1, "model_points: no +out=FILE");
        points = $fopen(points_name, "r");
        if (points == 0)
            $fatal(1, "model_points: cannot open %s", points_name);
        record = $fopen(record_name, "w");
        if (record == 0)
            $fatal(1, "model_points: cannot write %s", record_name);

        // ONE CONVERSION A POINT
        count = 0;
        while (!$feof(points)) begin
            status = $fscanf(points, "%s %f\n", keyword, value);
            if (status == -1)
                break;
            if (status != 2 || keyword != "point")
                $fatal(1, "model_points: %s entry %0d is not 'point VOLTS'", points_name, count + 1);
            count++;
            vin = value;
            #(PERIOD / 2.0) clk = 1'b1;
            #(PERIOD / 2.0) clk = 1'b0;
            $fwrite(record, "point %0d %.6f %0d %0d %.6f %.6f\n", count, vin,
                    count_ones({1'b0, ta}), count_ones(tb), stage.residue_a, stage.residue_b);
        end
        if (count == 0)
            $fatal(1, "model_points: %s holds no point", points_name);
        $fclose(points);
        $fclose(record);
        $finish;
    end

endmodule
