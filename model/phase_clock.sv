`timescale 1ps / 1fs

// The four phases of the 1 GHz quadrature clock at the clock buffer outputs. They start
// clock_start_ns after run rises, ck0 first, and repeat every 1 ns from there; run low stops them
// low at once, as the clock buffers hold ck low in power-down.

module phase_clock (
    input  logic       run,
    input  real        phase_rise_ps [4],
    input  real        phase_fall_ps [4],
    input  real        clock_start_ns,
    output logic [3:0] ck
);

    localparam real PERIOD_PS = 1000.0;

    function automatic real wrap(input real time_ps);
        return time_ps - PERIOD_PS * $floor(time_ps / PERIOD_PS);
    endfunction

    initial ck = '0;

    for (genvar phase = 0; phase < 4; phase++) begin : phases
        real first_rise_ps;
        real high_ps;

        // Edges are placed at absolute times, so rounding to the time precision never accumulates.
        always @(posedge run) begin : running
            high_ps = wrap(phase_fall_ps[phase] - phase_rise_ps[phase]);
            first_rise_ps = $realtime + 1000.0 * clock_start_ns + wrap(phase_rise_ps[phase]);
            for (longint cycle = 0; ; cycle++) begin
                #(first_rise_ps + cycle * PERIOD_PS - $realtime) ck[phase] = 1'b1;
                #(first_rise_ps + cycle * PERIOD_PS + high_ps - $realtime) ck[phase] = 1'b0;
            end
        end

        always @(negedge run) begin
            disable running;
            ck[phase] = 1'b0;
        end
    end

endmodule
