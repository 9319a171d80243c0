// Converts four 4-bit two's-complement samples per 1 GHz cycle into the switch patterns of the four
// sub-DACs. Each lane is registered on phase 0 and carried as 4-bit data by 270-degree hops into its
// own phase, where the thermometer encoder takes two 1 ns cycles: one registers the row and column
// terms, the next registers their AND-OR. Reset and power-down clear every register after the input
// register to the balanced zero at once, and the release reaches each phase domain through its own
// two-flop synchroniser. clk_out is ck0 through a latch-based gate that opens and closes only while
// ck0 is low, and clock_run keeps the analog clock path powered until that gate has closed.

module conversion_control (
    input  logic        ck0,
    input  logic        ck1,
    input  logic        ck2,
    input  logic        ck3,
    input  logic        rst_n,
    input  logic        pd,
    input  logic [15:0] code,
    output logic [63:0] sw,
    output logic        clk_out,
    output logic        clock_run
);

    localparam logic [15:0] BALANCED_ZERO = 16'h00ff;

    typedef struct packed {
        logic [3:0] rows_full;
        logic [3:0] rows_partial;
        logic [3:0] columns;
    } encoder_terms;

    // Terms of code 0, offset binary 1000
    localparam encoder_terms ZERO_TERMS = {4'b0011, 4'b0100, 4'b0000};

    // Row 3 is never full and column 3 never on, so cell 15 never turns on. Synthesis drops their
    // constant flip-flops and merges rows_partial[3] with its twin rows_full[2].
    function automatic encoder_terms row_column_terms(input logic [3:0] sample);
        logic [3:0] offset;
        encoder_terms terms;

        offset = {~sample[3], sample[2:0]};

        // row terms
        terms.rows_full[0] = offset[3] | offset[2];
        terms.rows_full[1] = offset[3];
        terms.rows_full[2] = offset[3] & offset[2];
        terms.rows_full[3] = 1'b0;
        terms.rows_partial[0] = ~offset[3] & ~offset[2];
        terms.rows_partial[1] = ~offset[3] & offset[2];
        terms.rows_partial[2] = offset[3] & ~offset[2];
        terms.rows_partial[3] = offset[3] & offset[2];

        // column terms
        terms.columns[0] = offset[1] | offset[0];
        terms.columns[1] = offset[1];
        terms.columns[2] = offset[1] & offset[0];
        terms.columns[3] = 1'b0;

        return terms;
    endfunction

    // Icarus takes no variable index into a struct member, so the terms are unpacked first.
    function automatic logic [15:0] thermometer(input encoder_terms terms);
        logic [3:0] rows_full;
        logic [3:0] rows_partial;
        logic [3:0] columns;
        logic [15:0] switches;
        {rows_full, rows_partial, columns} = terms;
        for (int row = 0; row < 4; row++)
            for (int column = 0; column < 4; column++)
                switches[4 * row + column] = rows_full[row] | (rows_partial[row] & columns[column]);
        return switches;
    endfunction

    // Reset release per phase domain
    logic [3:0] clocks;
    logic [3:0] domain_reset_n;
    logic       reset_n;

    assign clocks  = {ck3, ck2, ck1, ck0};
    assign reset_n = rst_n & ~pd;

    for (genvar domain = 0; domain < 4; domain++) begin : release_sync
        logic [1:0] stages;
        always_ff @(posedge clocks[domain] or negedge reset_n)
            if (!reset_n) stages <= 2'b00;
            else          stages <= {stages[0], 1'b1};
        assign domain_reset_n[domain] = stages[1];
    end

    // The input register has no reset. Every register after it leaves reset at least one phase-0
    // edge after the release, so no sample taken in reset passes, and the wake is one cycle shorter.
    logic [15:0] samples;
    always_ff @(posedge ck0)
        samples <= code;

    // Lane 0: phase 0 at 1.0 and 2.0 ns
    logic [3:0] lane0_first;
    logic [3:0] lane0_second;
    always_ff @(posedge ck0 or negedge domain_reset_n[0])
        if (!domain_reset_n[0]) begin
            lane0_first  <= '0;
            lane0_second <= '0;
        end else begin
            lane0_first  <= samples[3:0];
            lane0_second <= lane0_first;
        end

    // Lane 1: phase 3 at 0.75, phase 2 at 1.5, phase 1 at 2.25 ns
    logic [3:0] lane1_first;
    logic [3:0] lane1_second;
    logic [3:0] lane1_third;
    always_ff @(posedge ck3 or negedge domain_reset_n[3])
        if (!domain_reset_n[3]) lane1_first <= '0;
        else                    lane1_first <= samples[7:4];
    always_ff @(posedge ck2 or negedge domain_reset_n[2])
        if (!domain_reset_n[2]) lane1_second <= '0;
        else                    lane1_second <= lane1_first;
    always_ff @(posedge ck1 or negedge domain_reset_n[1])
        if (!domain_reset_n[1]) lane1_third <= '0;
        else                    lane1_third <= lane1_second;

    // Lane 2: phase 3 at 0.75, phase 2 at 1.5 and 2.5 ns
    logic [3:0] lane2_first;
    logic [3:0] lane2_second;
    logic [3:0] lane2_third;
    always_ff @(posedge ck3 or negedge domain_reset_n[3])
        if (!domain_reset_n[3]) lane2_first <= '0;
        else                    lane2_first <= samples[11:8];
    always_ff @(posedge ck2 or negedge domain_reset_n[2])
        if (!domain_reset_n[2]) begin
            lane2_second <= '0;
            lane2_third  <= '0;
        end else begin
            lane2_second <= lane2_first;
            lane2_third  <= lane2_second;
        end

    // Lane 3: phase 3 at 0.75, 1.75 and 2.75 ns
    logic [3:0] lane3_first;
    logic [3:0] lane3_second;
    logic [3:0] lane3_third;
    always_ff @(posedge ck3 or negedge domain_reset_n[3])
        if (!domain_reset_n[3]) begin
            lane3_first  <= '0;
            lane3_second <= '0;
            lane3_third  <= '0;
        end else begin
            lane3_first  <= samples[15:12];
            lane3_second <= lane3_first;
            lane3_third  <= lane3_second;
        end

    // Encoder in the lane's own phase: terms at 3.0 ns, switches at 4.0 ns, window at 5.0 ns, plus k x 250 ps
    logic [3:0][3:0] encoder_samples;
    assign encoder_samples = {lane3_third, lane2_third, lane1_third, lane0_second};

    for (genvar lane = 0; lane < 4; lane++) begin : encoder
        encoder_terms terms;
        logic [15:0]  switches;
        always_ff @(posedge clocks[lane] or negedge domain_reset_n[lane])
            if (!domain_reset_n[lane]) begin
                terms    <= ZERO_TERMS;
                switches <= BALANCED_ZERO;
            end else begin
                terms    <= row_column_terms(encoder_samples[lane]);
                switches <= thermometer(terms);
            end
        assign sw[16 * lane +: 16] = switches;
    end

    // Clock gate
    // If pd rises while the input clock is stopped with ck0 high, the gate stays open and clock_run
    // high, so the top level also powers the analog down once pd has been high for its own delay.
    // Asserting rst_n closes the gate at once and may cut a clk_out pulse short.
    logic gate_enable;
    logic gate_open;
    assign gate_enable = domain_reset_n[0];

`ifdef SYNTHESIS
    // Yosys infers no latch with an asynchronous clear, and the flow finds the AND by its name.
    sg13g2_dllrq_1 gate_latch (.D(gate_enable), .GATE_N(ck0), .RESET_B(rst_n), .Q(gate_open));
    sg13g2_and2_2  clock_gate (.A(ck0), .B(gate_open), .X(clk_out));
`else
    always_latch
        if (!rst_n)    gate_open <= 1'b0;
        else if (!ck0) gate_open <= gate_enable;
    assign clk_out = ck0 & gate_open;
`endif

    // Active high, so that an output still low at power-up leaves the analog powered down
    assign clock_run = ~pd | gate_open;

endmodule
