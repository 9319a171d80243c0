`timescale 1ps / 1fs

// Real-number model of Avelane around its own conversion control. The phase clock feeds the RTL's
// clock pins and the sub-DACs; the RTL's switches reach each sub-DAC's driver latch after the logic's
// output delay; the sub-DACs' side currents drive the output load. clock_run low stops the clocks
// low and turns every cell off, as analog_pd does on the chip. The run's fixed time step is
// +step_ps=STEP (1 ps unless given).

module avelane_model (
    input  logic        rst_n,
    input  logic        pd,
    input  logic [15:0] code,
    output logic        clk_out,
    output logic        clock_run,
    output logic [3:0]  ck,
    output real         vdd,
    output real         outp,
    output real         outn,
    output real         vdiff,
    output logic        updated
);

    // The logic's clock-to-output through its output buffers. Any delay within the flow's window
    // against the driver latch's closing edge, 0.05 to 0.9 ns after it, gives the same output.
    localparam real LOGIC_DELAY_PS = 200.0;

    real cell_current_ua [64];
    real termination_ohm, output_capacitance_ff;
    real phase_rise_ps [4];
    real phase_fall_ps [4];
    real on_delay_ps, off_delay_ps, edge_ps, glitch_fc, feedthrough_rise_fc, feedthrough_fall_fc;
    real clock_start_ns, bias_start_fraction, bias_tau_ns;

    model_parameters parameters (
        .vdd, .cell_current_ua, .termination_ohm, .output_capacitance_ff, .phase_rise_ps,
        .phase_fall_ps, .on_delay_ps, .off_delay_ps, .edge_ps, .glitch_fc, .feedthrough_rise_fc,
        .feedthrough_fall_fc, .clock_start_ns, .bias_start_fraction, .bias_tau_ns);

    // time step
    logic tick = 1'b0;
    logic settle = 1'b0;
    real  step_ps;
    initial begin : time_base
        if (!$value$plusargs("step_ps=%f", step_ps)) step_ps = 1.0;
        if (step_ps <= 0.0) $fatal(1, "step_ps must be positive");
        forever begin
            #(step_ps);
            tick = ~tick;       // the sub-DACs average their side currents over the step
            settle <= ~settle;  // then the load takes them
        end
    end

    phase_clock clocks (.run(clock_run), .phase_rise_ps, .phase_fall_ps, .clock_start_ns, .ck);

    logic [63:0] sw;
    conversion_control logic_block (
        .ck0(ck[0]), .ck1(ck[1]), .ck2(ck[2]), .ck3(ck[3]), .rst_n, .pd, .code, .sw, .clk_out, .clock_run);

    real outp_current_ua [4];
    real outn_current_ua [4];

    for (genvar lane = 0; lane < 4; lane++) begin : subdacs
        logic [15:0] switches;
        assign #(LOGIC_DELAY_PS) switches = sw[16 * lane +: 16];

        // sub-DAC k runs on phase k and latches on phase k+2
        subdac #(.FIRST_CELL(16 * lane)) cells (
            .tick, .step_ps, .ck(ck[lane]), .cl(ck[(lane + 2) % 4]), .cells_on(clock_run), .data(switches),
            .cell_current_ua, .on_delay_ps, .off_delay_ps, .edge_ps, .glitch_fc,
            .feedthrough_rise_fc, .feedthrough_fall_fc, .bias_start_fraction, .bias_tau_ns,
            .outp_current_ua(outp_current_ua[lane]), .outn_current_ua(outn_current_ua[lane]));
    end

    output_load load (
        .settle, .step_ps, .vdd, .termination_ohm, .output_capacitance_ff, .outp_current_ua, .outn_current_ua,
        .outp, .outn, .vdiff, .updated);

endmodule
