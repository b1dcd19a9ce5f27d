// Gostrel model constants

`timescale 1ns / 1ps

package gostrel_model_pkg;

    localparam real MCLK_S = 20.032e-9;
    localparam int  FRAME_STEPS = 65;
    localparam int  TRIANGLE_STEPS = 10;
    localparam int  ELEMENTS = 32;

    // Receiver of the specification
    localparam real RECEIVER_OHM = 100.0;
    localparam real RECEIVER_H = 2e-3;

    // Read a block figure, no default
    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "model: parameter %s is missing", name);
        if (value != value || value > 1e300 || value < -1e300)
            $fatal(1, "model: parameter %s is not finite", name);
        return value;
    endfunction

    // Gaussian samples come from $dist_normal, which returns integers, so they
    // are drawn at a sigma of NORMAL_SIGMA and scaled back
    localparam int  NORMAL_SIGMA = 1000000;
    localparam real NORMAL_SCALE = 1e-6;

endpackage
