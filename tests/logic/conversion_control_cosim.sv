`timescale 1ps/1ps

// d_cosim maps the leftmost bit of each port to the first node of its list, so the ascending ranges
// follow the port order of the conversion_control subcircuit. The Icarus shim packs a port into one
// 32-bit word, so no port may be wider than that.
module conversion_control_cosim (
    input  logic [0:5]  controls,
    input  logic [0:15] code,
    output logic [0:15] lane0,
    output logic [0:15] lane1,
    output logic [0:15] lane2,
    output logic [0:15] lane3,
    output logic        clk_out,
    output logic        clock_run
);

    logic [15:0] code_bits;
    logic [63:0] sw;

    for (genvar i = 0; i < 16; i++) begin : bits
        assign code_bits[i] = code[i];
        assign lane0[i] = sw[i];
        assign lane1[i] = sw[16 + i];
        assign lane2[i] = sw[32 + i];
        assign lane3[i] = sw[48 + i];
    end

    conversion_control logic_core (
        .ck0(controls[0]), .ck1(controls[1]), .ck2(controls[2]), .ck3(controls[3]),
        .rst_n(controls[4]), .pd(controls[5]), .code(code_bits), .sw(sw), .clk_out(clk_out),
        .clock_run(clock_run)
    );

endmodule
