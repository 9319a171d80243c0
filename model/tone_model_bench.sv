`timescale 1ps / 1fs

// The model on benches/tone.sp's stimulus: pd and rst_n released together (their 50 % crossing at
// 0.315 ns), codes from the tone source launched by clk_out, a run to 53 ns, and the table
// time vdiff clk_out reset written to +table=PATH every +stride=N steps (1 unless given).

module tone_model_bench;

    localparam real RELEASE_PS = 315.0;
    localparam real STOP_PS = 53000.0;

    logic        rst_n;
    logic        pd;
    logic [15:0] code;
    logic        clk_out, clock_run;
    logic [3:0]  ck;
    real         vdd, outp, outn, vdiff;
    logic        updated;

    avelane_model model (.rst_n, .pd, .code, .clk_out, .clock_run, .ck, .vdd, .outp, .outn, .vdiff, .updated);
    tone_source source (.inputs({clk_out, 1'b0}), .outputs(code));

    // The power-up values come 1 fs into the run, so that the logic's asynchronous reset sees an edge.
    initial begin
        #0.001;
        rst_n = 1'b0;
        pd = 1'b1;
        #(RELEASE_PS - 0.001);
        pd = 1'b0;
        rst_n = 1'b1;
    end

    int table_file, stride, steps = 0;
    string path;
    initial begin
        if (!$value$plusargs("table=%s", path)) $fatal(1, "no +table=PATH");
        if (!$value$plusargs("stride=%d", stride)) stride = 1;
        table_file = $fopen(path, "w");
        if (table_file == 0) $fatal(1, "cannot open %s", path);
        $fwrite(table_file, "time vdiff clk_out reset\n");
        #(STOP_PS);
        $fclose(table_file);
        $finish;
    end

    always @(updated) begin
        if (steps % stride == 0)
            $fwrite(table_file, "%.9e %.9e %.3f %.3f\n", $realtime * 1e-12, vdiff, clk_out * vdd, rst_n * vdd);
        steps++;
    end

endmodule
