// Loop filter, two integrators with the feedforward zero

`timescale 1ns / 1ps

module gostrel_loop_filter;

    import gostrel_model_pkg::*;

    // States: integrator 1 output, its summing node, loop filter output, its summing node
    localparam int STATES = 4;
    localparam int O1 = 0, X1 = 1, LF = 2, X2 = 3;

    // Inputs: CCCA output and R_in noise, bridge output and R_fb noise, amplifier noise
    localparam int INPUTS = 3;
    localparam int VIN = 0, VFB = 1, NAMP = 2;
    localparam int SIZE = STATES + INPUTS;

    real    rin, rfb, c1, r2, c2, cff, gain, pole;
    real    sigma_in, sigma_feedback, sigma_amplifier;
    real    noise_in, noise_feedback, noise_amplifier;
    real    o1, x1, lf, x2;
    real    t00, t01, t02, t03, t10, t11, t12, t13, t20, t21, t22, t23, t30, t31, t32, t33;
    real    d00, d01, d02, d10, d11, d12, d20, d21, d22, d30, d31, d32;
    real    state [0:STATES-1];
    real    input_v [0:INPUTS-1];
    real    transition [0:STATES-1][0:STATES-1];
    real    drive [0:STATES-1][0:INPUTS-1];
    real    work [0:SIZE-1][0:SIZE-1];
    real    power [0:SIZE-1][0:SIZE-1];
    real    sum [0:SIZE-1][0:SIZE-1];
    real    product [0:SIZE-1][0:SIZE-1];
    real    derivative [0:STATES-1];
    integer seed;
    bit     noise_on;

    initial begin
        rin = required("rin_ohm");
        rfb = required("rfb_ohm");
        c1 = required("c1_f");
        r2 = required("r2_ohm");
        c2 = required("c2_f");
        cff = required("cff_f");
        gain = 10.0 ** (required("amp_gain_db") / 20.0);
        pole = 2.0 * 3.14159265358979 * required("amp_gbw_hz") / gain;
        if (rin <= 0.0 || rfb <= 0.0 || c1 <= 0.0 || r2 <= 0.0 || c2 <= 0.0 || cff < 0.0 || pole <= 0.0)
            $fatal(1, "model: filter resistors, capacitors and amplifier bandwidth must be positive");

        // Held white samples with these sigmas have the densities below the step rate
        // The CCCA's output noise and R_in's own noise sit in series at integrator 1's
        // input, so one draw carries both.
        sigma_in = $sqrt(required("ccca_noise_v") ** 2 + required("rin_noise_v") ** 2)
                   * $sqrt(1.0 / (2.0 * MCLK_S));
        sigma_feedback = required("rfb_noise_v") * $sqrt(1.0 / (2.0 * MCLK_S));
        sigma_amplifier = required("amp1_noise_v") * $sqrt(1.0 / (2.0 * MCLK_S));
        noise_on = !$test$plusargs("noise_off");
        seed = 23;
        void'($value$plusargs("seed=%d", seed));
        seed = seed * 13 + 5;

        noise_in = 0.0;
        noise_feedback = 0.0;
        noise_amplifier = 0.0;
        discretise();
        clear();
    end

    // Differential state equations, one amplifier pole each
    // Integrator 1 takes the CCCA output through R_in and the crossed bridge output
    // through R_fb into C1. Integrator 2 takes integrator 1's output through R2 and
    // through C_ff into C2. The noise sources sit in series with R_in, with R_fb and
    // with the first amplifier's input.
    task automatic equations;
        real current1, slope1, slope2;
        current1 = (input_v[VIN] - state[X1]) / rin - (input_v[VFB] + state[X1]) / rfb;
        slope1 = pole * (gain * (state[X1] + input_v[NAMP]) - state[O1]);
        slope2 = pole * (gain * state[X2] - state[LF]);
        derivative[O1] = slope1;
        derivative[X1] = current1 / c1 - slope1;
        derivative[LF] = slope2;
        derivative[X2] = ((state[O1] - state[X2]) / r2 + cff * slope1 - c2 * slope2) / (c2 + cff);
    endtask

    // Exact step of the linear system for inputs held over one MCLK step
    // The amplifier poles sit near 4 ns against the 20 ns step, so an explicit
    // integrator would be unstable. The matrix exponential of the system augmented
    // with its inputs gives the state transition and the input drive at once.
    task automatic discretise;
        real norm, row;
        int  squarings;

        // Probe the equations column by column
        for (int i = 0; i < SIZE; i++)
            for (int j = 0; j < SIZE; j++)
                work[i][j] = 0.0;
        for (int j = 0; j < SIZE; j++) begin
            for (int k = 0; k < STATES; k++)
                state[k] = (k == j) ? 1.0 : 0.0;
            for (int k = 0; k < INPUTS; k++)
                input_v[k] = (k + STATES == j) ? 1.0 : 0.0;
            equations();
            for (int i = 0; i < STATES; i++)
                work[i][j] = derivative[i] * MCLK_S;
        end

        // Scale down until the norm is small
        norm = 0.0;
        for (int i = 0; i < SIZE; i++) begin
            row = 0.0;
            for (int j = 0; j < SIZE; j++)
                row += (work[i][j] < 0.0) ? -work[i][j] : work[i][j];
            if (row > norm)
                norm = row;
        end
        squarings = 0;
        while (norm > 0.25) begin
            norm = norm / 2.0;
            squarings++;
        end
        for (int i = 0; i < SIZE; i++)
            for (int j = 0; j < SIZE; j++)
                work[i][j] = work[i][j] / (2.0 ** squarings);

        // Sum the Taylor series
        for (int i = 0; i < SIZE; i++)
            for (int j = 0; j < SIZE; j++) begin
                sum[i][j] = (i == j) ? 1.0 : 0.0;
                power[i][j] = (i == j) ? 1.0 : 0.0;
            end
        for (int term = 1; term <= 16; term++) begin
            multiply_power();
            for (int i = 0; i < SIZE; i++)
                for (int j = 0; j < SIZE; j++) begin
                    power[i][j] = product[i][j] / term;
                    sum[i][j] += power[i][j];
                end
        end

        // Square back up
        for (int s = 0; s < squarings; s++) begin
            for (int i = 0; i < SIZE; i++)
                for (int j = 0; j < SIZE; j++) begin
                    product[i][j] = 0.0;
                    for (int k = 0; k < SIZE; k++)
                        product[i][j] += sum[i][k] * sum[k][j];
                end
            for (int i = 0; i < SIZE; i++)
                for (int j = 0; j < SIZE; j++)
                    sum[i][j] = product[i][j];
        end

        for (int i = 0; i < STATES; i++) begin
            for (int j = 0; j < STATES; j++)
                transition[i][j] = sum[i][j];
            for (int j = 0; j < INPUTS; j++)
                drive[i][j] = sum[i][STATES + j];
        end

        // Unroll the step for speed
        t00 = transition[O1][O1]; t01 = transition[O1][X1]; t02 = transition[O1][LF]; t03 = transition[O1][X2];
        t10 = transition[X1][O1]; t11 = transition[X1][X1]; t12 = transition[X1][LF]; t13 = transition[X1][X2];
        t20 = transition[LF][O1]; t21 = transition[LF][X1]; t22 = transition[LF][LF]; t23 = transition[LF][X2];
        t30 = transition[X2][O1]; t31 = transition[X2][X1]; t32 = transition[X2][LF]; t33 = transition[X2][X2];
        d00 = drive[O1][VIN]; d01 = drive[O1][VFB]; d02 = drive[O1][NAMP];
        d10 = drive[X1][VIN]; d11 = drive[X1][VFB]; d12 = drive[X1][NAMP];
        d20 = drive[LF][VIN]; d21 = drive[LF][VFB]; d22 = drive[LF][NAMP];
        d30 = drive[X2][VIN]; d31 = drive[X2][VFB]; d32 = drive[X2][NAMP];
    endtask

    task automatic multiply_power;
        for (int i = 0; i < SIZE; i++)
            for (int j = 0; j < SIZE; j++) begin
                product[i][j] = 0.0;
                for (int k = 0; k < SIZE; k++)
                    product[i][j] += power[i][k] * work[k][j];
            end
    endtask

    // Clear the integrators, as the reset switches do
    task clear;
        o1 = 0.0;
        x1 = 0.0;
        lf = 0.0;
        x2 = 0.0;
    endtask

    // Draw this step's noise samples
    task draw_noise;
        if (noise_on) begin
            noise_in = sigma_in * $dist_normal(seed, 0, NORMAL_SIGMA) * NORMAL_SCALE;
            noise_feedback = sigma_feedback * $dist_normal(seed, 0, NORMAL_SIGMA) * NORMAL_SCALE;
            noise_amplifier = sigma_amplifier * $dist_normal(seed, 0, NORMAL_SIGMA) * NORMAL_SCALE;
        end
    endtask

    // Loop filter output at the end of the step, state unchanged
    function real predict(input real ccca_mean, input real bridge_mean);
        return t20 * o1 + t21 * x1 + t22 * lf + t23 * x2 + d20 * (ccca_mean + noise_in)
               + d21 * (bridge_mean + noise_feedback) + d22 * noise_amplifier;
    endfunction

    // Advance the state by one step
    task advance(input real ccca_mean, input real bridge_mean);
        real vin, vfb, o1_next, x1_next, lf_next;
        vin = ccca_mean + noise_in;
        vfb = bridge_mean + noise_feedback;
        o1_next = t00 * o1 + t01 * x1 + t02 * lf + t03 * x2 + d00 * vin + d01 * vfb + d02 * noise_amplifier;
        x1_next = t10 * o1 + t11 * x1 + t12 * lf + t13 * x2 + d10 * vin + d11 * vfb + d12 * noise_amplifier;
        lf_next = t20 * o1 + t21 * x1 + t22 * lf + t23 * x2 + d20 * vin + d21 * vfb + d22 * noise_amplifier;
        x2 = t30 * o1 + t31 * x1 + t32 * lf + t33 * x2 + d30 * vin + d31 * vfb + d32 * noise_amplifier;
        o1 = o1_next;
        x1 = x1_next;
        lf = lf_next;
    endtask

endmodule
