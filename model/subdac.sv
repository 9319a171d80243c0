`timescale 1ps / 1fs

// One sub-DAC, cells FIRST_CELL to FIRST_CELL + 15 of the array, with its drivers. The driver
// latch is transparent while cl (phase k+2) is high; while ck is high the cells follow the latch,
// and while ck is low they return to the balanced zero. Each change of the driven pattern is a
// transfer: the moved cells' current ramps linearly over edge_ps / 0.8 (edge_ps from 10 to 90 %)
// centred on_delay_ps after ck's rise or off_delay_ps after its fall. Its charges, glitch_fc per
// moved cell and the clock edge's feedthrough, are triangles of the same width on the same centre,
// when the driver outputs move. On every tick the block gives each side's current averaged over
// the step, so every charge reaches the load whole whatever the step.

module subdac #(
    parameter int FIRST_CELL = 0
) (
    input  logic        tick,
    input  real         step_ps,
    input  logic        ck,
    input  logic        cl,
    input  logic        cells_on,
    input  logic [15:0] data,
    input  real         cell_current_ua [64],
    input  real         on_delay_ps,
    input  real         off_delay_ps,
    input  real         edge_ps,
    input  real         glitch_fc,
    input  real         feedthrough_rise_fc,
    input  real         feedthrough_fall_fc,
    input  real         bias_start_fraction,
    input  real         bias_tau_ns,
    output real         outp_current_ua,
    output real         outn_current_ua
);

    // a one steers its cell to outn; cells 0 to 7 on outn, 8 to 15 on outp
    localparam logic [15:0] BALANCED_ZERO = 16'h00ff;
    localparam int QUEUE = 8;

    logic [15:0] latch = BALANCED_ZERO;
    logic [15:0] driven = BALANCED_ZERO;

    real full_scale_ua;
    real settled_outn_ua;
    real release_ps;
    logic recovering = 1'b0;
    logic active = 1'b0;
    event scheduled;

    real transfer_middle_ps [QUEUE];
    real transfer_current_ua [QUEUE];
    real transfer_charge_fc [QUEUE];
    int  transfers = 0;

    function automatic real cells_sum(input logic [15:0] pattern);
        real sum = 0.0;
        for (int index = 0; index < 16; index++)
            if (pattern[index]) sum += cell_current_ua[FIRST_CELL + index];
        return sum;
    endfunction

    // Integral of the unit ramp centred on 0, from far before to x
    function real ramp_area(input real x, input real width);
        if (width <= 0.0) return x > 0.0 ? x : 0.0;
        if (x <= -width / 2) return 0.0;
        if (x >= width / 2) return x;
        return (x + width / 2) ** 2 / (2 * width);
    endfunction

    // Share of a unit-area triangle centred on 0 that has passed by x
    function real pulse_share(input real x, input real width);
        if (width <= 0.0) return x > 0.0 ? 1.0 : 0.0;
        if (x <= -width / 2) return 0.0;
        if (x >= width / 2) return 1.0;
        if (x <= 0.0) return 2 * (x + width / 2) ** 2 / width ** 2;
        return 1.0 - 2 * (width / 2 - x) ** 2 / width ** 2;
    endfunction

    task automatic transfer(input logic [15:0] pattern, input real delay_ps, input real feedthrough_fc);
        logic [15:0] to_outn;
        logic [15:0] to_outp;
        real glitch;
        to_outn = pattern & ~driven;
        to_outp = ~pattern & driven;
        glitch = glitch_fc * ($countones(to_outn) - $countones(to_outp));
        if (pattern == driven && feedthrough_fc == 0.0) return;
        if (transfers == QUEUE) $fatal(1, "%m: more than %0d transfers in flight", QUEUE);
        transfer_middle_ps[transfers] = $realtime + delay_ps;
        transfer_current_ua[transfers] = cells_sum(to_outn) - cells_sum(to_outp);
        transfer_charge_fc[transfers] = glitch + feedthrough_fc;
        transfers++;
        driven = pattern;
        active = 1'b1;
        -> scheduled;
    endtask

    // driver latch
    always_latch
        if (cl) latch = data;

    always @(posedge ck) if (cells_on) transfer(latch, on_delay_ps, feedthrough_rise_fc);
    always @(negedge ck) if (cells_on) transfer(BALANCED_ZERO, off_delay_ps, feedthrough_fall_fc);
    always @(latch) if (ck && cells_on) transfer(latch, on_delay_ps, 0.0);

    // Power-down clamps every gate: no cell conducts, and the drivers restart at the balanced zero.
    always @(cells_on) begin
        transfers = 0;
        driven = BALANCED_ZERO;
        full_scale_ua = cells_sum(16'hffff);
        settled_outn_ua = cells_sum(BALANCED_ZERO);
        release_ps = $realtime;
        recovering = cells_on && bias_tau_ns > 0.0 && bias_start_fraction != 1.0;
        active = 1'b1;
        -> scheduled;
    end

    // Side currents averaged over the step that ends on each tick, while a transfer is under way or
    // the cells recover. Otherwise the currents hold, and the block sleeps until the next transfer
    // begins or a new one is scheduled.
    initial forever begin : step
        real now_ps, width, outn_ua, charge_ua, bias, since_release_ps, start, stop, first_start;
        int kept;
        logic under_way;
        wait (active);
        @(tick);
        now_ps = $realtime;
        width = edge_ps / 0.8;
        outn_ua = settled_outn_ua;
        charge_ua = 0.0;
        kept = 0;
        under_way = 1'b0;
        first_start = now_ps + 1e9;
        for (int index = 0; index < transfers; index++) begin
            start = now_ps - step_ps - transfer_middle_ps[index];
            stop = now_ps - transfer_middle_ps[index];
            if (start >= width / 2) begin
                settled_outn_ua += transfer_current_ua[index];
                outn_ua += transfer_current_ua[index];
            end else begin
                if (stop > -width / 2) begin
                    under_way = 1'b1;
                    outn_ua += transfer_current_ua[index]
                               * (ramp_area(stop, width) - ramp_area(start, width)) / step_ps;
                    // fC per ps is mA
                    charge_ua += 1000.0 * transfer_charge_fc[index]
                                 * (pulse_share(stop, width) - pulse_share(start, width)) / step_ps;
                end else if (transfer_middle_ps[index] - width / 2 < first_start) begin
                    first_start = transfer_middle_ps[index] - width / 2;
                end
                if (kept != index) begin
                    transfer_middle_ps[kept] = transfer_middle_ps[index];
                    transfer_current_ua[kept] = transfer_current_ua[index];
                    transfer_charge_fc[kept] = transfer_charge_fc[index];
                end
                kept++;
            end
        end
        transfers = kept;

        // cell current recovery after release, at the middle of the step
        bias = 1.0;
        if (recovering) begin
            since_release_ps = now_ps - step_ps / 2 - release_ps;
            if (since_release_ps < 0.0) since_release_ps = 0.0;
            if (since_release_ps > 20000.0 * bias_tau_ns) recovering = 1'b0;
            else bias = 1.0 - (1.0 - bias_start_fraction) * $exp(-since_release_ps / (1000.0 * bias_tau_ns));
        end

        // The charges come from the drivers' gates and do not follow the cell current.
        if (cells_on) begin
            outn_current_ua = bias * outn_ua + charge_ua / 2;
            outp_current_ua = bias * (full_scale_ua - outn_ua) - charge_ua / 2;
        end else begin
            outn_current_ua = 0.0;
            outp_current_ua = 0.0;
        end
        active = transfers > 0 || recovering;

        if (active && !under_way && !recovering && first_start - step_ps > now_ps)
            fork
                #(first_start - step_ps - now_ps);
                @(scheduled);
            join_any
        disable fork;
    end

endmodule
