// H-bridge and receiver

`timescale 1ns / 1ps

module gostrel_bridge;

    import gostrel_model_pkg::*;

    real    vdd, on_resistance, loop_resistance, decay, decay_mean;
    real    current, trial_current;

    initial begin
        vdd = required("vdd");
        on_resistance = required("bridge_ron_ohm");
        if (on_resistance < 0.0)
            $fatal(1, "model: bridge_ron_ohm must not be negative");
        loop_resistance = RECEIVER_OHM + 2.0 * on_resistance;

        // Current decay over one step, and its mean over the step
        decay = $exp(-MCLK_S * loop_resistance / RECEIVER_H);
        decay_mean = RECEIVER_H / (MCLK_S * loop_resistance) * (1.0 - decay);
        current = 0.0;
        trial_current = 0.0;
    end

    // Mean of outp - outn over the step for a mean drive (A - B) over it
    // The receiver current flows through one switch of each half, so both outputs
    // lose i x R_on towards each other. Mute holds both outputs low. The receiver's
    // time constant is a thousand steps, so the current sees the drive's step mean.
    function real output_mean(input real drive_mean, input bit mute);
        real drive, settled;
        drive = mute ? 0.0 : vdd * drive_mean;
        settled = drive / loop_resistance;
        trial_current = settled + (current - settled) * decay;
        return drive - 2.0 * on_resistance * (settled + (current - settled) * decay_mean);
    endfunction

    task commit;
        current = trial_current;
    endtask

endmodule
