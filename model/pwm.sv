// Triangle and PWM comparators

`timescale 1ns / 1ps

module gostrel_pwm;

    import gostrel_model_pkg::*;

    localparam int HALF_STEPS = TRIANGLE_STEPS / 2;

    real    amplitude, delay_steps, slope;
    real    triangle_start, triangle_end;
    int     position;
    logic   triclk_last;

    // Comparator outputs before the delay, and bridge drive after it
    bit     raw_a, raw_b, drive_a, drive_b;

    // Drive toggles carried over from the last step, as fractions of this one
    bit     carried_a, carried_b;
    real    carried_at_a, carried_at_b;

    // Outcome of the last plan
    bit     next_raw_a, next_raw_b, new_a, new_b;
    bit     toggled_a, toggled_b;
    real    new_at_a, new_at_b, mean_a, mean_b, drive_mean, gap_start, gap_end, flipped;

    initial begin
        amplitude = required("tri_amp_v");
        delay_steps = (required("cmp_delay_s") + required("bridge_delay_s")) / MCLK_S;
        if (amplitude <= 0.0)
            $fatal(1, "model: tri_amp_v must be positive");
        if (delay_steps < 0.0 || delay_steps >= 1.0)
            $fatal(1, "model: cmp_delay_s + bridge_delay_s must lie from 0 to one MCLK step");
        slope = 2.0 * amplitude / HALF_STEPS;
        position = HALF_STEPS;
        triclk_last = 1'b0;
        raw_a = 1'b0;
        raw_b = 1'b0;
        drive_a = 1'b0;
        drive_b = 1'b0;
        carried_a = 1'b0;
        carried_b = 1'b0;
    end

    // Place the triangle for this step, rising while triclk is low
    task begin_step(input logic triclk);
        if (triclk !== triclk_last)
            position = 0;
        triclk_last = triclk;
        if (triclk) begin
            triangle_start = amplitude - slope * position;
            triangle_end = position < HALF_STEPS ? triangle_start - slope : triangle_start;
        end else begin
            triangle_start = -amplitude + slope * position;
            triangle_end = position < HALF_STEPS ? triangle_start + slope : triangle_start;
        end
    endtask

    // Find this step's crossings and the mean drive for a loop filter output going
    // linearly from first to last
    // Comparator A fires when the filter output exceeds the triangle and B when its
    // negative does. Crossings are interpolated within the step, because ten steps
    // per PWM period would otherwise quantise the duty cycle. A comparator that
    // starts the step on the wrong side switches at once. Without crossings, only
    // the toggles already in flight count.
    task plan(input real first, input real last, input bit crossings);
        next_raw_a = crossings ? (last - triangle_end) > 0.0 : raw_a;
        next_raw_b = crossings ? (-last - triangle_end) > 0.0 : raw_b;
        new_a = next_raw_a != raw_a;
        new_b = next_raw_b != raw_b;

        // Crossing times plus the delay, as fractions of the step
        if (new_a) begin
            gap_start = first - triangle_start;
            gap_end = last - triangle_end;
            new_at_a = ((gap_start > 0.0) == (gap_end > 0.0) ? 0.0 : gap_start / (gap_start - gap_end)) + delay_steps;
        end
        if (new_b) begin
            gap_start = -first - triangle_start;
            gap_end = -last - triangle_end;
            new_at_b = ((gap_start > 0.0) == (gap_end > 0.0) ? 0.0 : gap_start / (gap_start - gap_end)) + delay_steps;
        end

        // Share of the step each drive spends toggled from its starting state
        toggled_a = new_a && new_at_a < 1.0;
        toggled_b = new_b && new_at_b < 1.0;
        flipped = carried_a ? (toggled_a ? new_at_a - carried_at_a : 1.0 - carried_at_a)
                            : (toggled_a ? 1.0 - new_at_a : 0.0);
        mean_a = drive_a ? 1.0 - flipped : flipped;
        flipped = carried_b ? (toggled_b ? new_at_b - carried_at_b : 1.0 - carried_at_b)
                            : (toggled_b ? 1.0 - new_at_b : 0.0);
        mean_b = drive_b ? 1.0 - flipped : flipped;
        drive_mean = mean_a - mean_b;
    endtask

    // Keep the last plan
    task commit;
        drive_a = drive_a ^ carried_a ^ toggled_a;
        drive_b = drive_b ^ carried_b ^ toggled_b;
        carried_a = new_a && new_at_a >= 1.0;
        carried_b = new_b && new_at_b >= 1.0;
        carried_at_a = new_at_a - 1.0;
        carried_at_b = new_at_b - 1.0;
        raw_a = next_raw_a;
        raw_b = next_raw_b;
        if (position < HALF_STEPS)
            position++;
    endtask

endmodule
