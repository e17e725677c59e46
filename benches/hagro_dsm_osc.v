// Modulator at the osc bench's fine word, its pins packed for d_cosim.
`timescale 1ns/1ps
module hagro_dsm_osc (
    input  wire [1:0] control,  // RESET_N, CLK
    output wire [7:0] code      // CODE with its top bit inverted
);

    wire [7:0] modulated;

    hagro_dsm dut (
        .CLK(control[0]),
        .RESET_N(control[1]),
        .FINE(10'd514),  // code 128.5
        .CODE(modulated)
    );

    // d_cosim's outputs are all low at the operating point, before the first event. With the
    // top bit carried inverted, that is the reset code 128, so V_C starts at its own DC value.
    assign code = {~modulated[7], modulated[6:0]};

endmodule
