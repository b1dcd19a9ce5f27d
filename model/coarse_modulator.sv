// Coarse modulator, sixth order

`timescale 1ns / 1ps

module gostrel_coarse_modulator;

    `include "coarse_ntf.svh"

    localparam int ORDER = 6;

    real    error_history [1:ORDER];
    real    feedback_history [1:ORDER];
    real    level;
    int     code;
    int     overloads;

    initial begin
        for (int k = 1; k <= ORDER; k++) begin
            error_history[k] = 0.0;
            feedback_history[k] = 0.0;
        end
        level = 0.0;
        code = 16;
        overloads = 0;
    end

    // Take one frame's input, set code (0 to 32) and level ((2 code - 32) / 32)
    // Error feedback: the quantiser sees x + (NTF - 1) e, so level = x + NTF e.
    task sample(input real x);
        real feedback, target, error;
        int  rounded;

        feedback = 0.0;
        for (int k = 1; k <= ORDER; k++)
            feedback += (ntf_numerator[k] - ntf_denominator[k]) * error_history[k]
                        - ntf_denominator[k] * feedback_history[k];
        target = x + feedback;

        // Quantise to 33 levels, counting codes beyond the range
        rounded = $rtoi($floor(16.0 * (target + 1.0) + 0.5));
        if (rounded < 0 || rounded > 32)
            overloads++;
        code = rounded < 0 ? 0 : (rounded > 32 ? 32 : rounded);
        level = (2.0 * code - 32.0) / 32.0;
        error = level - target;

        // Shift the histories
        for (int k = ORDER; k > 1; k--) begin
            error_history[k] = error_history[k - 1];
            feedback_history[k] = feedback_history[k - 1];
        end
        error_history[1] = error;
        feedback_history[1] = feedback;
    endtask

endmodule
