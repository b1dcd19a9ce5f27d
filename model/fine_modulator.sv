// Fine modulator, second order

`timescale 1ns / 1ps

module gostrel_fine_modulator;

    real    error_previous;
    real    error_before;
    real    level;
    int     code;
    int     clips;

    initial begin
        error_previous = 0.0;
        error_before = 0.0;
        level = 0.0;
        code = 16;
        clips = 0;
    end

    // Take the coarse residue, set code (0 to 32) and level ((2 code - 32) / 256)
    // NTF is (1 - z^-1)^2, so the quantiser sees x - 2 e[n-1] + e[n-2].
    task sample(input real x);
        real target, error;
        int  rounded;

        target = x - 2.0 * error_previous + error_before;

        // Quantise to 33 levels, counting codes that reach either end
        rounded = $rtoi($floor(128.0 * target + 16.0 + 0.5));
        code = rounded < 0 ? 0 : (rounded > 32 ? 32 : rounded);
        if (code == 0 || code == 32)
            clips++;
        level = (2.0 * code - 32.0) / 256.0;
        error = level - target;

        error_before = error_previous;
        error_previous = error;
    endtask

endmodule
