// Gostrel channel model

`timescale 1ns / 1ps

module gostrel_channel_model (
    input  logic       mclk,
    input  logic       mclk_late,
    input  logic       pd,
    input  logic [5:0] coarse,
    input  logic [5:0] fine,
    output logic       frame
);

    import gostrel_model_pkg::*;

    // Plans per step with a crossing, each on the last plan's loop filter end value
    localparam int PASSES = 3;

    logic [ELEMENTS-1:0] coarse_bits, fine_bits;
    logic                chop, hold, reset, mute, triclk;
    bit                  in_reset, muted;

    real    vout_mean, ccca_mean, bridge_mean, filter_first, filter_last;
    event   stepped;

    gostrel_logic logic_core (
        .mclk(mclk), .mclk_late(mclk_late), .pd(pd), .coarse(coarse), .fine(fine),
        .coarse_bits(coarse_bits), .fine_bits(fine_bits), .chop(chop), .hold(hold),
        .reset(reset), .mute(mute), .triclk(triclk), .frame(frame)
    );

    gostrel_cdac_ccca ccca ();
    gostrel_loop_filter filter ();
    gostrel_pwm pwm ();
    gostrel_bridge bridge ();

    initial begin
        vout_mean = 0.0;
    end

    // Advance the analog part by the MCLK step that began at the last rising edge
    // It runs on the falling edge, where every logic output of the step is settled.
    always @(negedge mclk) begin
        // Check that power-down holds the logic in reset
        // The simulator has two states, so outputs that would be unknown before the
        // first register clock read as 0. Power-down must reset the logic at once.
        if (pd && !(reset && mute))
            $fatal(1, "model: power-down asserted without reset at %.3f us", $realtime * 1e-3);
        in_reset = reset;
        muted = mute;

        // CDAC and CCCA
        ccca_mean = ccca.advance(coarse_bits, fine_bits, chop, hold, in_reset);

        // Loop filter, comparators and bridge, solved together
        // Start from the drive toggles already in flight. A step without a new
        // crossing is then done, and one with a crossing plans again on the loop
        // filter's new end value.
        filter.draw_noise();
        pwm.begin_step(triclk);
        filter_first = filter.lf;
        pwm.plan(filter_first, filter_first, 1'b0);
        bridge_mean = bridge.output_mean(pwm.drive_mean, muted);
        filter_last = filter.predict(ccca_mean, bridge_mean);
        for (int pass = 0; pass < PASSES; pass++) begin
            pwm.plan(filter_first, filter_last, 1'b1);
            bridge_mean = bridge.output_mean(pwm.drive_mean, muted);
            if (!pwm.new_a && !pwm.new_b)
                break;
            filter_last = filter.predict(ccca_mean, bridge_mean);
        end

        // Keep the last pass
        filter.advance(ccca_mean, bridge_mean);
        bridge.commit();
        pwm.commit();
        if (in_reset)
            filter.clear();

        vout_mean = bridge_mean;
        -> stepped;
    end

endmodule
