`timescale 1ps / 1fs

// Each output side sums the sub-DACs' currents into its pole: R, the termination in parallel with
// the 50 ohm modulator-driver load, and C, the side's capacitance plus the load's 0.3 pF. A side
// sits at vdd - R I through the pole, so vdiff = R (I_outn - I_outp) through it. The currents are
// averages over the step, and the pole's exact solution for a constant input carries each side
// from one step to the next.

module output_load (
    input  logic settle,
    input  real  step_ps,
    input  real  vdd,
    input  real  termination_ohm,
    input  real  output_capacitance_ff,
    input  real  outp_current_ua [4],
    input  real  outn_current_ua [4],
    output real  outp,
    output real  outn,
    output real  vdiff,
    output logic updated = 1'b0
);

    localparam real LOAD_OHM = 50.0;
    localparam real LOAD_FF = 300.0;

    real resistance_ohm;
    real decay = -1.0;
    real outp_drop = 0.0;
    real outn_drop = 0.0;

    always @(settle) begin : step
        real outp_target, outn_target;
        if (decay < 0.0) begin
            resistance_ohm = termination_ohm * LOAD_OHM / (termination_ohm + LOAD_OHM);
            // ohm times fF is fs
            decay = $exp(-step_ps * 1000.0 / (resistance_ohm * (output_capacitance_ff + LOAD_FF)));
        end
        outp_target = resistance_ohm * 1e-6
                      * (outp_current_ua[0] + outp_current_ua[1] + outp_current_ua[2] + outp_current_ua[3]);
        outn_target = resistance_ohm * 1e-6
                      * (outn_current_ua[0] + outn_current_ua[1] + outn_current_ua[2] + outn_current_ua[3]);
        outp_drop = outp_target + (outp_drop - outp_target) * decay;
        outn_drop = outn_target + (outn_drop - outn_target) * decay;
        outp = vdd - outp_drop;
        outn = vdd - outn_drop;
        vdiff = outp - outn;
        updated = ~updated;
    end

endmodule
