// CDAC and CCCA

`timescale 1ns / 1ps

module gostrel_cdac_ccca;

    import gostrel_model_pkg::*;

    real    vdd, k1, k2, k3, tau, fine_ratio;
    real    settle_factor, settle_mean;
    real    output_v;
    real    code;

    initial begin
        vdd = required("vdd");
        k1 = required("ccca_k1");
        k2 = required("ccca_k2");
        k3 = required("ccca_k3");
        tau = required("ccca_tau_s");
        fine_ratio = required("cdac_fine_ratio");
        if (tau <= 0.0)
            $fatal(1, "model: ccca_tau_s must be positive");

        // Exact exponential over one step, and its mean over the step
        settle_factor = $exp(-MCLK_S / tau);
        settle_mean = tau / MCLK_S * (1.0 - settle_factor);
        output_v = 0.0;
        code = 0.0;
    end

    // Advance one MCLK step and return the mean output the filter sees, noise aside
    // The target follows the raw code on the summing nodes, whose sign the chop
    // flips, and the output chopper flips the raw output back, so the even-order
    // term alternates in sign frame by frame as in the circuit.
    function real advance(input logic [ELEMENTS-1:0] coarse_bits, input logic [ELEMENTS-1:0] fine_bits,
                          input logic chop, input logic hold, input logic reset);
        real raw, sign, target, mean;

        // Raw code from the element bits
        raw = (2.0 * $countones(coarse_bits) - ELEMENTS) / 32.0
              + fine_ratio * (2.0 * $countones(fine_bits) - ELEMENTS) / 256.0;
        sign = chop ? -1.0 : 1.0;
        code = sign * raw;
        target = sign * 0.5 * vdd * (k1 * raw + k2 * raw * raw + k3 * raw * raw * raw);

        // Reset, hold or settle
        if (reset) begin
            output_v = 0.0;
            return 0.0;
        end
        if (hold)
            mean = output_v;
        else begin
            mean = target + (output_v - target) * settle_mean;
            output_v = target + (output_v - target) * settle_factor;
        end
        return mean;
    endfunction

endmodule
