`timescale 1ps / 1fs

// The model on a record of codes (record_source.sv), started as the tone bench starts it: pd and
// rst_n released together at 0.315 ns. It runs to +stop_ns=T and writes the table
// time vdiff clk_out reset to +table=PATH every +stride=N steps.

module record_model_bench;

    localparam real RELEASE_PS = 315.0;

    logic        rst_n;
    logic        pd;
    logic [15:0] code;
    logic        clk_out, clock_run;
    logic [3:0]  ck;
    real         vdd, outp, outn, vdiff;
    logic        updated;

    avelane_model model (.rst_n, .pd, .code, .clk_out, .clock_run, .ck, .vdd, .outp, .outn, .vdiff, .updated);
    record_source source (.clk(clk_out), .restart(1'b0), .code);

    // The power-up values come 1 fs into the run, so that the logic's asynchronous reset sees an edge.
    initial begin
        #0.001;
        rst_n = 1'b0;
        pd = 1'b1;
        #(RELEASE_PS - 0.001);
        pd = 1'b0;
        rst_n = 1'b1;
    end

    int  table_file, stride, steps = 0;
    real stop_ns;
    string path;
    initial begin
        if (!$value$plusargs("table=%s", path)) $fatal(1, "no +table=PATH");
        if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "no +stop_ns=T");
        if (!$value$plusargs("stride=%d", stride)) stride = 1;
        table_file = $fopen(path, "w");
        if (table_file == 0) $fatal(1, "cannot open %s", path);
        $fwrite(table_file, "time vdiff clk_out reset\n");
        #(1000.0 * stop_ns);
        $fclose(table_file);
        $finish;
    end

    always @(updated) begin
        if (steps % stride == 0)
            $fwrite(table_file, "%.9e %.9e %.3f %.3f\n", $realtime * 1e-12, vdiff, clk_out * vdd, rst_n * vdd);
        steps++;
    end

endmodule
