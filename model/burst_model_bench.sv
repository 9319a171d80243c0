`timescale 1ps / 1fs

// Burst traffic on the model: the run starts in power-down and reset, both released at 0.315 ns.
// Each of +bursts=N bursts is active for +active_ns=A and followed by +sleep_ns=S of power-down,
// except the last, which ends the run. Every release restarts the record (record_source.sv) on
// the first clk_out edge. The table time vdiff clk_out reset pd ck0 goes to +table=PATH every
// +stride=N steps.

module burst_model_bench;

    localparam real RELEASE_PS = 315.0;

    logic        rst_n;
    logic        pd;
    logic [15:0] code;
    logic        clk_out, clock_run;
    logic [3:0]  ck;
    real         vdd, outp, outn, vdiff;
    logic        updated;

    avelane_model model (.rst_n, .pd, .code, .clk_out, .clock_run, .ck, .vdd, .outp, .outn, .vdiff, .updated);
    record_source source (.clk(clk_out), .restart(pd), .code);

    int  table_file, stride, bursts, steps = 0;
    real active_ns, sleep_ns;
    string path;
    initial begin
        if (!$value$plusargs("table=%s", path)) $fatal(1, "no +table=PATH");
        if (!$value$plusargs("bursts=%d", bursts) || bursts < 1) $fatal(1, "no +bursts=N");
        if (!$value$plusargs("active_ns=%f", active_ns)) $fatal(1, "no +active_ns=A");
        if (!$value$plusargs("sleep_ns=%f", sleep_ns)) $fatal(1, "no +sleep_ns=S");
        if (!$value$plusargs("stride=%d", stride)) stride = 1;
        table_file = $fopen(path, "w");
        if (table_file == 0) $fatal(1, "cannot open %s", path);
        $fwrite(table_file, "time vdiff clk_out reset pd ck0\n");
        // The power-up values come 1 fs into the run, so that the logic's asynchronous reset sees an edge.
        #0.001;
        rst_n = 1'b0;
        pd = 1'b1;
        #(RELEASE_PS - 0.001);
        rst_n = 1'b1;
        for (int burst = 0; burst < bursts; burst++) begin
            pd = 1'b0;
            #(1000.0 * active_ns);
            if (burst == bursts - 1) break;
            pd = 1'b1;
            #(1000.0 * sleep_ns);
        end
        $fclose(table_file);
        $finish;
    end

    always @(updated) begin
        if (steps % stride == 0)
            $fwrite(table_file, "%.9e %.9e %.3f %.3f %.3f %.3f\n", $realtime * 1e-12, vdiff, clk_out * vdd,
                    rst_n * vdd, pd * vdd, ck[0] * vdd);
        steps++;
    end

endmodule
