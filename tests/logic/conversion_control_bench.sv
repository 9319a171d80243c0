`timescale 1ps/100fs

// Self-checking bench of the conversion control
module conversion_control_bench;

    localparam int PERIOD = 1000;
    localparam int CHECK_DELAY = 400;
    localparam int DRIVE_DELAY = 100;
    localparam int REFILL = 5000;
    localparam int END_TIME = 500_000;
    localparam int MINIMUM_CHECKS = 1800;
    localparam int PIPELINE_CYCLES = 4;
    localparam int ANALOG_DELAY = 100;
    localparam real SETTLE = 0.5;
    localparam int MINIMUM_PULSES = 400;
    localparam int MINIMUM_STOPS = 4;

    logic [3:0]  free_clocks = '0;
    logic [3:0]  clock_enables = '1;
    logic [3:0]  held_clocks = '0;
    logic        input_held = 1'b0;
    logic [3:0]  clocks;
    logic        rst_n = 1'b0;
    logic        pd = 1'b0;
    logic [15:0] code = '0;
    wire  [63:0] sw;
    wire         clk_out;
    wire         clock_run;
    wire         clock_stop;
    wire         analog_stopped;

    conversion_control dut (
        .ck0(clocks[0]), .ck1(clocks[1]), .ck2(clocks[2]), .ck3(clocks[3]),
        .rst_n(rst_n), .pd(pd), .code(code), .sw(sw), .clk_out(clk_out), .clock_run(clock_run)
    );

    assign clock_stop = ~clock_run;

    // Four phases from the analog clock path, which stops them low in whole pulses from 100 ps after
    // clock_stop rises. A held input clock freezes every phase at its level.
    assign #(ANALOG_DELAY) analog_stopped = clock_stop;

    for (genvar k = 0; k < 4; k++) begin : phase
        initial begin
            #(PERIOD + k * PERIOD / 4);
            forever begin
                free_clocks[k] = 1'b1;
                #(PERIOD / 2);
                free_clocks[k] = 1'b0;
                #(PERIOD / 2);
            end
        end
        always @(negedge free_clocks[k]) clock_enables[k] <= !analog_stopped;
        assign clocks[k] = input_held ? held_clocks[k] : free_clocks[k] & clock_enables[k];
    end

    // Reference pattern: value + 8 ones from cell 0 upwards
    function automatic logic [15:0] reference(input logic [3:0] value);
        int ones;
        logic [15:0] pattern;
        ones = $signed(value) + 8;
        pattern = '0;
        while (ones > 0) begin
            ones--;
            pattern[ones] = 1'b1;
        end
        return pattern;
    endfunction

    // Reset history
    longint reset_seen = 0;
    wire reset_active = !rst_n || pd;
    always @(reset_active) reset_seen = $time;

    function automatic longint last_reset();
        return reset_active ? $time : reset_seen;
    endfunction

    // Clock gate reference: the gate opens in the ck0 low phase after the second phase-0 edge that
    // finds neither reset nor power-down, closes in the first ck0 low phase of either, and closes at
    // once on reset.
    int release_edges = 0;
    bit gate_expected = 1'b0;
    always @(posedge reset_active) release_edges = 0;
    always @(posedge clocks[0]) if (!reset_active && release_edges < 2) release_edges++;
    always @(clocks[0] or release_edges or rst_n)
        if (!rst_n) gate_expected = 1'b0;
        else if (!clocks[0]) gate_expected = release_edges == 2;

    // Directed and random samples
    logic [15:0] program_codes [$];
    int seed = 20261219;

    function automatic logic [15:0] lanes(input int l0, input int l1, input int l2, input int l3);
        return {4'(l3), 4'(l2), 4'(l1), 4'(l0)};
    endfunction

    initial begin
        for (int value = -8; value < 8; value++) program_codes.push_back(lanes(value, value, value, value));
        repeat (3) program_codes.push_back(lanes(-8, -8, -8, -8));
        repeat (3) program_codes.push_back(lanes(7, 7, 7, 7));
        repeat (2) program_codes.push_back(lanes(0, 0, 0, 0));
        repeat (2) program_codes.push_back(lanes(-1, -1, -1, -1));
        repeat (8) begin
            program_codes.push_back(lanes(-8, 7, -8, 7));
            program_codes.push_back(lanes(7, -8, 7, -8));
        end
        repeat (4) begin
            program_codes.push_back(lanes(0, -1, 0, -1));
            program_codes.push_back(lanes(-1, 0, -1, 0));
        end
        repeat (6) begin
            program_codes.push_back(lanes(-8, -8, -8, -8));
            program_codes.push_back(lanes(7, 7, 7, 7));
        end
        for (int cycle = 0; cycle < 16; cycle++)
            program_codes.push_back(lanes(cycle % 16 - 8, (cycle + 4) % 16 - 8, (cycle + 8) % 16 - 8, (cycle + 12) % 16 - 8));
    end

    // Samples change 100 ps after phase 0. They stay at zero during a reset and for 5 ns after it,
    // because the synchronisers drop whatever arrives before they release.
    always @(posedge free_clocks[0]) begin
        #(DRIVE_DELAY);
        if (reset_active || $time - reset_seen < REFILL) code <= '0;
        else if (program_codes.size() > 0) code <= program_codes.pop_front();
        else code <= 16'($random(seed));
    end

    // Input register model
    localparam int CYCLES = END_TIME / PERIOD + 1;
    logic [15:0] captured [CYCLES];
    longint      captured_at [CYCLES];
    bit          captured_valid [CYCLES];
    always @(posedge clocks[0]) begin
        captured_valid[$time / PERIOD] = 1'b1;
        captured[$time / PERIOD] = code;
        captured_at[$time / PERIOD] = $time;
    end

    // Lane checks, 400 ps after each edge of the lane's own phase, against the sample taken four cycles before
    int failures = 0;
    int checks = 0;

    task automatic check_lane(input int k, input int cycle);
        int source;
        logic [15:0] expected;
        logic [15:0] seen;
        source = cycle - PIPELINE_CYCLES;
        if (source < 0 || !captured_valid[source] || last_reset() >= captured_at[source]) expected = reference(4'd0);
        else expected = reference(captured[source][4 * k +: 4]);
        seen = sw[16 * k +: 16];
        checks++;
        if (seen !== expected || clk_out !== (clocks[0] & gate_expected)) begin
            failures++;
            if (failures <= 10)
                $display("mismatch at %0t ps, lane %0d: sw %b, expected %b, clk_out %b", $time, k, seen, expected, clk_out);
        end
    endtask

    for (genvar k = 0; k < 4; k++) begin : lane
        int cycle;
        always @(posedge clocks[k]) begin
            cycle = ($time - k * PERIOD / 4) / PERIOD;
            #(CHECK_DELAY);
            check_lane(k, cycle);
        end
    end

    // Gate checks, half a picosecond after each event
    int pulses = 0;
    int stops = 0;
    realtime clock_rose_at = -1.0;
    realtime clock_fell_at = -1.0;
    realtime reset_fell_at = -1.0;
    always @(posedge clocks[0]) clock_rose_at = $realtime;
    always @(negedge clocks[0]) clock_fell_at = $realtime;
    always @(negedge rst_n) reset_fell_at = $realtime;

    task automatic gate_failure(input string message);
        failures++;
        if (failures <= 10) $display("%s at %0t ps", message, $realtime);
    endtask

    task automatic check_gate();
        #(SETTLE);
        if (clk_out !== (clocks[0] & gate_expected))
            gate_failure($sformatf("clk_out %b with ck0 %b and the gate %b", clk_out, clocks[0], gate_expected));
        if (clock_stop !== (pd & !gate_expected))
            gate_failure($sformatf("clock_stop %b with pd %b and the gate %b", clock_stop, pd, gate_expected));
    endtask

    // Every clk_out pulse is a whole ck0 high phase, unless rst_n cuts it short.
    task automatic check_clock_edge(input bit rising);
        realtime edge_at = $realtime;
        #(SETTLE);
        if (rising) begin
            pulses++;
            if (clock_rose_at != edge_at) gate_failure("clk_out rose without ck0");
        end else if (clock_fell_at != edge_at && reset_fell_at != edge_at) begin
            gate_failure("clk_out pulse cut short");
        end
    endtask

    // clock_stop rises only while ck0 is low and pd is high, and falls with pd.
    task automatic check_stop_edge(input bit rising);
        #(SETTLE);
        if (rising) begin
            stops++;
            if (clocks[0] !== 1'b0 || pd !== 1'b1)
                gate_failure($sformatf("clock_stop rose with ck0 %b and pd %b", clocks[0], pd));
        end else if (pd !== 1'b0) gate_failure("clock_stop fell with pd high");
    endtask

    task automatic check_release();
        #(SETTLE);
        if (clock_stop !== 1'b0) gate_failure("clock_stop stayed high after pd fell");
    endtask

    always @(clocks[0] or clk_out or clock_stop or pd or rst_n or gate_expected) fork check_gate(); join_none
    always @(posedge clk_out) fork check_clock_edge(1'b1); join_none
    always @(negedge clk_out) fork check_clock_edge(1'b0); join_none
    always @(posedge clock_stop) fork check_stop_edge(1'b1); join_none
    always @(negedge clock_stop) fork check_stop_edge(1'b0); join_none
    always @(negedge pd) fork check_release(); join_none

    // Reset and power-down sequences
    initial begin
        #5_300     rst_n = 1'b1;
        #145_070   rst_n = 1'b0;
        #3_240     rst_n = 1'b1;

        // power-down entered while ck0 is high
        #46_520    pd = 1'b1;
        #7_750     pd = 1'b0;

        // short reset, then overlapping power-down, entered while ck0 is low, and reset
        #52_730    rst_n = 1'b0;
        #1_400     rst_n = 1'b1;
        #38_870    pd = 1'b1;
        #1_250     rst_n = 1'b0;
        #2_240     pd = 1'b0;
        #2_240     rst_n = 1'b1;

        // releases 1 ps either side of a phase-0 edge
        #43_520    rst_n = 1'b0;
        #3_871     rst_n = 1'b1;
        #41_000    rst_n = 1'b0;
        #4_998     rst_n = 1'b1;

        // power-down alone, entered while ck0 is low
        #30_701    pd = 1'b1;
        #5_600     pd = 1'b0;

        // power-down while the input clock is held with ck0 high, for three periods
        #23_800    held_clocks = clocks;
                   input_held = 1'b1;
        #930       pd = 1'b1;
        #2_070     input_held = 1'b0;
        #4_930     pd = 1'b0;

        // power-down shorter than the ck0 high phase, ending before the samples change
        #12_000    pd = 1'b1;
        #60        pd = 1'b0;
    end

    initial begin
        $timeformat(-12, 1, "", 0);
        #(END_TIME);
        if (checks < MINIMUM_CHECKS) begin
            $display("only %0d checks ran", checks);
            failures++;
        end
        if (pulses < MINIMUM_PULSES || stops < MINIMUM_STOPS) begin
            $display("only %0d clk_out pulses and %0d clock stops", pulses, stops);
            failures++;
        end
        $display("clk_out pulses = %0d, clock stops = %0d", pulses, stops);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
