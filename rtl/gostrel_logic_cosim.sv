// Gostrel logic for ngspice co-simulation

`timescale 1ns / 1ps

// d_cosim lists the output ports in this order, each most significant bit first
// ngspice 45's Icarus shim passes only the top 32 bits of a wider port, so no
// port here is wider than 32 bits.
module gostrel_logic_cosim (
    input  logic [14:0] pins_in,
    output logic [5:0]  control,
    output logic [31:0] fine_bits,
    output logic [31:0] coarse_bits
);

    gostrel_logic logic_core (
        .mclk        (pins_in[14]),
        .mclk_late   (pins_in[13]),
        .pd          (pins_in[12]),
        .coarse      (pins_in[11:6]),
        .fine        (pins_in[5:0]),
        .coarse_bits (coarse_bits),
        .fine_bits   (fine_bits),
        .chop        (control[0]),
        .hold        (control[1]),
        .reset       (control[2]),
        .mute        (control[3]),
        .triclk      (control[4]),
        .frame       (control[5])
    );

endmodule
