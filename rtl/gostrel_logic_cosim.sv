// Gostrel logic for ngspice co-simulation

`timescale 1ns / 1ps

// d_cosim maps one input and one output vector, most significant bit first
// An output vector wider than 32 bits stalls ngspice 45's Icarus shim unless
// its width is a multiple of 32, so the outputs are padded to 96 bits.
module gostrel_logic_cosim (
    input  logic [13:0] pins_in,
    output logic [95:0] pins_out
);

    logic [69:0] core_out;

    gostrel_logic logic_core (
        .mclk        (pins_in[13]),
        .pd          (pins_in[12]),
        .coarse      (pins_in[11:6]),
        .fine        (pins_in[5:0]),
        .coarse_bits (core_out[31:0]),
        .fine_bits   (core_out[63:32]),
        .chop        (core_out[64]),
        .hold        (core_out[65]),
        .reset       (core_out[66]),
        .mute        (core_out[67]),
        .triclk      (core_out[68]),
        .frame       (core_out[69])
    );

    assign pins_out = {26'b0, core_out};

endmodule
