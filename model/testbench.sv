// Gostrel model testbench

`timescale 1ns / 1ps

module gostrel_model_tb;

    import gostrel_model_pkg::*;

    localparam real HALF_PERIOD_NS = MCLK_S * 1e9 / 2.0;

    logic       mclk, mclk_late, pd;
    logic [5:0] coarse, fine;
    logic       frame;

    real    vdd, temp, stop_s, release_s, amplitude, tone_hz;
    real    signal, residue, residue_peak;
    longint frame_index, steps, total_steps, report_every;
    string  mode, record_name;
    integer record_file;

    gostrel_channel_model channel (
        .mclk(mclk), .mclk_late(mclk_late), .pd(pd), .coarse(coarse), .fine(fine), .frame(frame)
    );
    gostrel_coarse_modulator coarse_modulator ();
    gostrel_fine_modulator fine_modulator ();

    // Read the run's settings, then release power-down after a short time
    // One block does it all, so that nothing reads a setting before it is set.
    initial begin
        pd = 1'b1;
        coarse = 6'd16;
        fine = 6'd16;
        vdd = required("vdd");
        temp = required("temp");
        stop_s = required("stop_s");
        release_s = required("release_s");
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "model: parameter mode is missing");
        if (!$value$plusargs("record=%s", record_name))
            $fatal(1, "model: parameter record is missing");
        if (mode == "sine") begin
            amplitude = 10.0 ** (required("amplitude_dbfs") / 20.0);
            tone_hz = required("tone_hz");
        end else if (mode == "hold") begin
            coarse = 6'($rtoi(required("coarse")));
            fine = 6'($rtoi(required("fine")));
        end else
            $fatal(1, "model: mode %s is neither sine nor hold", mode);
        total_steps = longint'(stop_s / MCLK_S);
        report_every = (total_steps / 10 > 0) ? total_steps / 10 : 1;

        // Open the record
        record_file = $fopen(record_name, "w");
        if (record_file == 0)
            $fatal(1, "model: cannot open %s", record_name);
        $fdisplay(record_file, "time vout code");
        steps = 0;
        frame_index = 0;
        residue_peak = 0.0;
        $display("model: %s run of %0d MCLK steps (%.3f ms) at %.3f V and %.0f C", mode, total_steps,
                 total_steps * MCLK_S * 1e3, vdd, temp);

        // Waive the warning for a delay that may be zero, because release_s never is
        /* verilator lint_off ZERODLY */
        #(release_s * 1e9) pd = 1'b0;
        /* verilator lint_on ZERODLY */
    end

    // MCLK and the register clock 2 ns behind it
    initial begin
        mclk = 1'b0;
        forever #(HALF_PERIOD_NS) mclk = ~mclk;
    end

    always @(mclk)
        mclk_late <= #2 mclk;

    // The fine modulator takes what the coarse one left, x - y_coarse
    always @(posedge frame)
        if (mode == "sine") begin
            signal = amplitude * $sin(2.0 * 3.14159265358979 * tone_hz * frame_index * FRAME_STEPS * MCLK_S);
            coarse_modulator.sample(signal);
            residue = signal - coarse_modulator.level;
            if ((residue < 0.0 ? -residue : residue) > residue_peak)
                residue_peak = residue < 0.0 ? -residue : residue;
            fine_modulator.sample(residue);
            coarse = 6'(coarse_modulator.code);
            fine = 6'(fine_modulator.code);
            frame_index++;
        end

    // Record the output's mean over every MCLK step
    // Means over whole triangle periods, taken at the triangle rate, fold the PWM's
    // sidebands into the audio band by an amount that depends on where the periods
    // fall against the triangle. Time carries 13 digits, because the reader checks
    // the spacing of the steps to a millionth of a step.
    always @(channel.stepped) begin
        steps++;
        $fdisplay(record_file, "%.12e %.9e %.7f", steps * MCLK_S, channel.vout_mean, channel.ccca.code);
        if (steps % report_every == 0) begin
            $display("model: %.3f ms of %.3f ms", steps * MCLK_S * 1e3, total_steps * MCLK_S * 1e3);
            $fflush();
        end
        if (steps >= total_steps) begin
            $fclose(record_file);
            $display("coarse_overloads = %0d", coarse_modulator.overloads);
            $display("fine_clips = %0d", fine_modulator.clips);
            $display("coarse_residue_peak = %.5f", residue_peak);
            $display("model: done");
            $finish;
        end
    end

endmodule
