`timescale 1ps/1ps

// Reset test of the conversion control, by rst_n in one copy and by pd in the other
module conversion_control_reset;

    localparam int PERIOD = 1000;
    localparam int ASSERT_TIME = 2_130;
    localparam int RELEASE_TIME = 6_370;
    localparam int END_TIME = 60_000;
    localparam int SAMPLE_STEP = 50;

    logic [3:0]  clocks = '0;
    logic        rst_n = 1'bx;
    logic        pd = 1'bx;
    logic [15:0] code = 'x;
    wire  [63:0] sw_by_reset;
    wire  [63:0] sw_by_power_down;
    wire         clk_out_by_reset;
    wire         clk_out_by_power_down;
    wire         clock_run_by_reset;
    wire         clock_run_by_power_down;

    conversion_control by_reset (
        .ck0(clocks[0]), .ck1(clocks[1]), .ck2(clocks[2]), .ck3(clocks[3]),
        .rst_n(rst_n), .pd(1'b0), .code(code), .sw(sw_by_reset), .clk_out(clk_out_by_reset),
        .clock_run(clock_run_by_reset)
    );

    conversion_control by_power_down (
        .ck0(clocks[0]), .ck1(clocks[1]), .ck2(clocks[2]), .ck3(clocks[3]),
        .rst_n(1'b1), .pd(pd), .code(code), .sw(sw_by_power_down), .clk_out(clk_out_by_power_down),
        .clock_run(clock_run_by_power_down)
    );

    for (genvar k = 0; k < 4; k++) begin : phase
        initial begin
            #(k * PERIOD / 4 + 10);
            forever begin
                clocks[k] = 1'b1;
                #(PERIOD / 2);
                clocks[k] = 1'b0;
                #(PERIOD / 2);
            end
        end
    end

    int seed = 7;

    initial begin
        #(ASSERT_TIME);
        rst_n = 1'b0;
        pd = 1'b1;
        #(RELEASE_TIME - ASSERT_TIME);
        rst_n = 1'b1;
        pd = 1'b0;
    end

    always @(posedge clocks[0]) if ($time > ASSERT_TIME) code <= #100 16'($random(seed));

    // Output bits unknown from 10 ps after the assertion. Power-down alone leaves the clock gate as it
    // was until ck0 falls, so clk_out and clock_run of that copy count from then: the kit's latch
    // model holds an unknown there, although the RTL's does not.
    localparam int OUTPUTS = 132;
    localparam int GATE_BY_POWER_DOWN = 130;
    logic [OUTPUTS - 1:0] unknown = '0;
    wire  [OUTPUTS - 1:0] outputs = {clock_run_by_power_down, clk_out_by_power_down, clock_run_by_reset,
                                     clk_out_by_reset, sw_by_power_down, sw_by_reset};
    bit gate_closed = 1'b0;

    initial begin
        #(ASSERT_TIME);
        @(negedge clocks[0]) gate_closed = 1'b1;
    end

    initial begin
        #(ASSERT_TIME + 10);
        while ($time < END_TIME) begin
            for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
                if ((bit_index < GATE_BY_POWER_DOWN || gate_closed) && $isunknown(outputs[bit_index]))
                    unknown[bit_index] = 1'b1;
            #(SAMPLE_STEP);
        end
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
