`timescale 1ps / 1fs

// Bench pattern source for the model's long records and bursts. It reads +samples=N 4-bit codes
// (two's complement, one hex digit a line) from +codes=PATH. Rising edge e of clk, counted from
// zero or from the last restart, launches samples 4e to 4e + 3, sample 4e on code[3:0], as
// benches/tone_source.sv does; the record repeats with +cyclic=1 and is followed by code 0 without.

module record_source #(
    parameter int LONGEST = 65536
) (
    input  logic        clk,
    input  logic        restart,
    output logic [15:0] code
);

    logic [3:0] record [LONGEST];
    int         samples;
    int         cyclic;
    int         group;
    string      path;

    initial begin
        if (!$value$plusargs("codes=%s", path)) $fatal(1, "no +codes=PATH");
        if (!$value$plusargs("samples=%d", samples)) $fatal(1, "no +samples=N");
        if (!$value$plusargs("cyclic=%d", cyclic)) cyclic = 0;
        if (samples < 4 || samples % 4 != 0 || samples > LONGEST)
            $fatal(1, "%0d samples are not whole groups of four up to %0d", samples, LONGEST);
        $readmemh(path, record, 0, samples - 1);
        for (int index = 0; index < samples; index++)
            if ($isunknown(record[index])) $fatal(1, "%s: sample %0d is missing", path, index);
        group = 0;
        code = '0;
    end

    always @(posedge clk or posedge restart)
        if (restart) begin
            group <= 0;
            code <= '0;
        end else begin
            for (int lane = 0; lane < 4; lane++)
                code[4 * lane +: 4] <= (cyclic || 4 * group < samples)
                                       ? record[(4 * group + lane) % samples] : 4'd0;
            group <= group + 1;
        end

endmodule
