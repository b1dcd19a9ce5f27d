// Gostrel logic testbench

`timescale 1ns / 1ps

module gostrel_logic_tb;

    // Channel timing and codes
    localparam real PERIOD_NS         = 20.032;
    localparam real LATE_NS           = 2.0;
    localparam int  ELEMENTS          = 32;
    localparam int  FRAME_CYCLES      = 65;
    localparam int  TURN_CYCLES       = 32;
    localparam int  IDLE_CODE         = 16;
    localparam int  WAKE_FRAMES       = 8;
    localparam int  TRIANGLE_CYCLES   = 10;
    localparam int  TRIANGLE_PER_CHOP = 13;
    localparam real HOLD_LEAD_NS      = 1.0;
    localparam real HOLD_AFTER_NS     = 17.0;

    // PD passes a two-stage synchroniser on the register clock, and the edge after
    // it starts the first frame, so reset falls at the 523rd register clock edge.
    localparam int  SYNC_EDGES       = 2;
    localparam int  FIRST_FRAME_EDGE = SYNC_EDGES + 1;
    localparam int  RELEASE_EDGE     = FIRST_FRAME_EDGE + WAKE_FRAMES * FRAME_CYCLES;

    // Bench limits
    localparam real PD_OFFSET_NS    = 3.0;
    localparam real MUTED_LIMIT_V   = 0.1;
    localparam real LEVEL_TOLERANCE = 0.1;
    localparam int  LEVEL_FRAMES    = 4;
    localparam int  SHOWN_FAILURES  = 40;
    localparam int  LIMIT_CYCLES    = 40000;
    localparam real EPSILON_NS      = 0.0005;

    logic       mclk, mclk_late, pd;
    logic [5:0] coarse, fine;
    wire        frame_pin;
    bit         stop_low, stop_high;
    real        vdd;

    gostrel_channel_model channel (
        .mclk(mclk), .mclk_late(mclk_late), .pd(pd), .coarse(coarse), .fine(fine), .frame(frame_pin)
    );

    // Read the logic outputs through the model
    wire [ELEMENTS-1:0] coarse_bits = channel.logic_core.coarse_bits;
    wire [ELEMENTS-1:0] fine_bits   = channel.logic_core.fine_bits;
    wire                chop        = channel.logic_core.chop;
    wire                hold        = channel.logic_core.hold;
    wire                reset       = channel.logic_core.reset;
    wire                mute        = channel.logic_core.mute;
    wire                triclk      = channel.logic_core.triclk;
    wire                frame       = channel.logic_core.frame;

    // Count checks and failures, showing the first few
    int  checks, failures;
    bit  finished;

    function automatic void fail(input string message);
        failures++;
        if (failures <= SHOWN_FAILURES)
            $display("logic_tb: FAIL at %.4f us, %s", $realtime * 1e-3, message);
        else if (failures == SHOWN_FAILURES + 1)
            $display("logic_tb: further failures are counted and not shown");
    endfunction

    `define CHECK(condition, message) \
        begin \
            checks++; \
            if (!(condition)) \
                fail($sformatf message); \
        end

    function automatic int clamp(input logic [5:0] code);
        return (int'(code) > ELEMENTS) ? ELEMENTS : int'(code);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Run MCLK with stops in either phase, and the register clock behind it
    initial begin
        mclk = 1'b0;
        forever begin
            #(PERIOD_NS / 2.0);
            if (stop_low) begin
                wait (!stop_low);
                #(PERIOD_NS / 2.0);
            end
            mclk = 1'b1;
            #(PERIOD_NS / 2.0);
            if (stop_high) begin
                wait (!stop_high);
                #(PERIOD_NS / 2.0);
            end
            mclk = 1'b0;
        end
    end

    always @(mclk)
        mclk_late <= #(LATE_NS) mclk;

    // Follow the wake in rising MCLK edges since PD fell
    bit  awake;
    int  edges, late_edges, frame_index, cycle, total_cycles;
    int  ones_coarse, ones_fine, applied_coarse, applied_fine;
    int  wakes, releases;
    real mclk_rise_ns, pd_fell_ns, pd_rose_ns;
    event mid_frame;

    always @(negedge pd) begin
        awake = 1'b1;
        edges = 0;
        late_edges = 0;
        frame_index = -1;
        cycle = -1;
        pd_fell_ns = $realtime;
        wakes++;
    end

    always @(posedge pd) begin
        awake = 1'b0;
        frame_index = -1;
        cycle = -1;
        pd_rose_ns = $realtime;
    end

    always @(posedge mclk) begin
        mclk_rise_ns = $realtime;
        total_cycles++;
        if (total_cycles > LIMIT_CYCLES) begin
            fail($sformatf("the run passed %0d MCLK cycles without reaching its end", LIMIT_CYCLES));
            $finish(0);
        end
        if (awake) begin
            edges++;
            if (edges >= FIRST_FRAME_EDGE) begin
                frame_index = (edges - FIRST_FRAME_EDGE) / FRAME_CYCLES;
                cycle = (edges - FIRST_FRAME_EDGE) % FRAME_CYCLES;

                // Take the codes at the frame start, idle through reset and at the releasing boundary
                if (cycle == 0) begin
                    applied_coarse = int'(coarse);
                    applied_fine = int'(fine);
                    ones_coarse = (frame_index > WAKE_FRAMES) ? clamp(coarse) : IDLE_CODE;
                    ones_fine = (frame_index > WAKE_FRAMES) ? clamp(fine) : IDLE_CODE;
                end
            end
        end
    end

    always @(posedge mclk_late)
        if (awake)
            late_edges++;

    // Count and time the output edges
    int  chop_moves, hold_moves, frame_moves, triclk_moves, reset_moves, line_instants;
    int  frozen_moves;
    bit  frozen;
    real hold_rise_ns, hold_fall_ns, chop_move_ns, line_first_ns, line_last_ns;
    real reset_rise_ns, reset_fall_ns, mute_rise_ns, mute_fall_ns;

    always @(chop) begin
        chop_moves++;
        chop_move_ns = $realtime;
    end

    always @(hold) begin
        hold_moves++;
        if (hold === 1'b1) begin
            hold_rise_ns = $realtime;
            `CHECK(mclk === 1'b1 && $realtime - mclk_rise_ns < EPSILON_NS,
                   ("hold rose %.3f ns after the MCLK edge, not on it", $realtime - mclk_rise_ns))
        end else
            hold_fall_ns = $realtime;
    end

    always @(frame)
        frame_moves++;

    always @(triclk)
        triclk_moves++;

    always @(reset) begin
        reset_moves++;
        if (reset === 1'b1)
            reset_rise_ns = $realtime;
        else if (reset === 1'b0) begin
            reset_fall_ns = $realtime;
            if (awake) begin
                releases++;
                `CHECK(late_edges == RELEASE_EDGE,
                       ("reset fell at register clock edge %0d after PD fell, expected %0d", late_edges, RELEASE_EDGE))
                `CHECK(frame_index == WAKE_FRAMES && cycle == 0,
                       ("reset fell in cycle %0d of frame %0d, not at the start of frame %0d", cycle, frame_index,
                        WAKE_FRAMES))
                $display("logic_tb: reset and mute fell %.3f ns after PD (%.3f MCLK periods), at register clock edge %0d",
                         $realtime - pd_fell_ns, ($realtime - pd_fell_ns) / PERIOD_NS, late_edges);
            end
        end
    end

    always @(mute)
        if (mute === 1'b1)
            mute_rise_ns = $realtime;
        else if (mute === 1'b0)
            mute_fall_ns = $realtime;

    always @(coarse_bits or fine_bits) begin
        if (line_instants == 0 || $realtime != line_last_ns) begin
            if (line_instants == 0)
                line_first_ns = $realtime;
            line_instants++;
        end
        line_last_ns = $realtime;
    end

    always @(coarse_bits or fine_bits or chop or hold or reset or mute or triclk or frame)
        if (frozen)
            frozen_moves++;

    // Per-cycle state
    logic [ELEMENTS-1:0] previous_coarse, previous_fine, home_coarse, home_fine;
    int  seen_chop, seen_hold, seen_frame, seen_triclk, seen_reset;
    int  direction, reset_samples, last_toggle_edge, rises_this_frame, rises_last_frame;
    int  on_cycles [4][ELEMENTS];
    real previous_sample_ns;

    // Record clamp coverage and what the lines showed for codes above 32
    bit  clamp_coarse [33:63][2];
    bit  clamp_fine [33:63][2];
    int  clamp_lines_low, clamp_lines_high;

    // Keep the most lines seen with chop high and the fewest with chop low
    function automatic void note_clamp_lines(input int lines);
        if (chop)
            clamp_lines_low = clamp_lines_low > lines ? clamp_lines_low : lines;
        else
            clamp_lines_high = clamp_lines_high < lines ? clamp_lines_high : lines;
    endfunction

    // Check a rotation by one element, in one direction throughout
    task automatic check_rotation(input string name, input logic [ELEMENTS-1:0] earlier,
                                  input logic [ELEMENTS-1:0] later);
        logic [ELEMENTS-1:0] left, right;
        left = {earlier[ELEMENTS-2:0], earlier[ELEMENTS-1]};
        right = {earlier[0], earlier[ELEMENTS-1:1]};
        `CHECK(later === left || later === right,
               ("frame %0d cycle %0d: %s register went from %h to %h, not one element on", frame_index, cycle, name,
                earlier, later))
        if (left !== right) begin
            if (direction == 0)
                direction = (later === left) ? 1 : -1;
            else if (later === left || later === right)
                `CHECK((later === left) == (direction == 1),
                       ("frame %0d cycle %0d: %s register turned the other way", frame_index, cycle, name))
        end
    endtask

    // Check that each element is on for exactly the given cycles of a turn or of the frame
    localparam int TURN_COARSE = 0, TURN_FINE = 1, FRAME_COARSE = 2, FRAME_FINE = 3;

    task automatic check_on_time(input int counter, input int expected);
        int    wrong;
        string name, span;
        name = "coarse";
        span = "turn";
        if (counter % 2)
            name = "fine";
        if (counter >= 2)
            span = "frame";
        wrong = -1;
        for (int i = ELEMENTS - 1; i >= 0; i--)
            if (on_cycles[counter][i] != expected)
                wrong = i;
        `CHECK(wrong < 0, ("frame %0d: %s element %0d on for %0d cycles of the %s, expected %0d", frame_index, name,
                           wrong, wrong < 0 ? 0 : on_cycles[counter][wrong], span, expected))
    endtask

    // Look at every output once a cycle with MCLK low, where all have settled
    always @(negedge mclk) begin
        check_cycle();
        previous_coarse = coarse_bits ^ {ELEMENTS{chop}};
        previous_fine = fine_bits ^ {ELEMENTS{chop}};
        previous_sample_ns = $realtime;
        line_instants = 0;
        if (awake && frame_index >= 0 && cycle == TURN_CYCLES)
            -> mid_frame;
    end

    task automatic check_cycle;
        int                  lines_coarse, lines_fine, expected_coarse, expected_fine;
        int                  moved_chop, moved_hold, moved_frame, moved_triclk, moved_reset;
        logic [ELEMENTS-1:0] register_coarse, register_fine;

        moved_chop = chop_moves - seen_chop;
        moved_hold = hold_moves - seen_hold;
        moved_frame = frame_moves - seen_frame;
        moved_triclk = triclk_moves - seen_triclk;
        moved_reset = reset_moves - seen_reset;
        seen_chop = chop_moves;
        seen_hold = hold_moves;
        seen_frame = frame_moves;
        seen_triclk = triclk_moves;
        seen_reset = reset_moves;
        lines_coarse = $countones(coarse_bits);
        lines_fine = $countones(fine_bits);

        // Check the reset state while PD is high and while it is synchronised
        if (!awake || frame_index < 0) begin
            `CHECK(reset === 1'b1 && mute === 1'b1, ("reset %b and mute %b before the first frame", reset, mute))
            `CHECK(hold === 1'b0 && frame === 1'b0, ("hold %b and frame %b before the first frame", hold, frame))
            `CHECK(lines_coarse == IDLE_CODE && lines_fine == IDLE_CODE && !$isunknown({coarse_bits, fine_bits}),
                   ("%0d coarse and %0d fine lines high before the first frame, expected idle", lines_coarse,
                    lines_fine))
            if (reset_samples > 0)
                `CHECK(moved_chop + moved_hold + moved_frame + moved_triclk + moved_reset + line_instants == 0,
                       ("outputs moved in reset (chop %0d, hold %0d, frame %0d, triangle %0d, reset %0d, lines %0d)",
                        moved_chop, moved_hold, moved_frame, moved_triclk, moved_reset, line_instants))
            reset_samples++;
            last_toggle_edge = -1;
            rises_this_frame = 0;
            return;
        end
        reset_samples = 0;

        // Check reset, mute, hold and frame against the frame's cycle
        `CHECK(reset === (frame_index < WAKE_FRAMES), ("frame %0d cycle %0d: reset %b", frame_index, cycle, reset))
        `CHECK(mute === reset, ("frame %0d cycle %0d: mute %b against reset %b", frame_index, cycle, mute, reset))
        `CHECK(moved_reset <= 1, ("reset moved %0d times in one cycle", moved_reset))
        `CHECK(hold === (cycle == 0), ("frame %0d cycle %0d: hold %b", frame_index, cycle, hold))
        `CHECK(frame === (cycle == 0), ("frame %0d cycle %0d: frame %b", frame_index, cycle, frame))
        `CHECK(moved_hold == ((cycle <= 1) ? 1 : 0), ("frame %0d cycle %0d: hold moved %0d times", frame_index, cycle,
                                                     moved_hold))
        `CHECK(moved_frame == ((cycle <= 1) ? 1 : 0), ("frame %0d cycle %0d: frame moved %0d times", frame_index,
                                                      cycle, moved_frame))
        if (frame_index == WAKE_FRAMES && cycle == 0)
            `CHECK(mute_fall_ns == reset_fall_ns, ("mute fell %.3f ns after reset", mute_fall_ns - reset_fall_ns))

        // Check that chop moves once a frame, at the frame start
        `CHECK(chop === 1'b0 || chop === 1'b1, ("frame %0d cycle %0d: chop %b", frame_index, cycle, chop))
        `CHECK(moved_chop == ((cycle == 0) ? 1 : 0), ("frame %0d cycle %0d: chop moved %0d times", frame_index, cycle,
                                                     moved_chop))

        // Check that hold leads the chop and element edges and is released at least 17 ns after them
        if (cycle == 0) begin
            `CHECK(hold_rise_ns > previous_sample_ns, ("frame %0d: hold did not rise at its start", frame_index))
            `CHECK(chop_move_ns - hold_rise_ns >= HOLD_LEAD_NS
                   && hold_rise_ns + PERIOD_NS - chop_move_ns >= HOLD_AFTER_NS,
                   ("frame %0d: chop moved %.3f ns after hold rose", frame_index, chop_move_ns - hold_rise_ns))
            if (line_instants > 0)
                `CHECK(line_first_ns - hold_rise_ns >= HOLD_LEAD_NS
                       && hold_rise_ns + PERIOD_NS - line_last_ns >= HOLD_AFTER_NS,
                       ("frame %0d: element lines moved %.3f to %.3f ns after hold rose", frame_index,
                        line_first_ns - hold_rise_ns, line_last_ns - hold_rise_ns))
        end
        if (cycle == 1)
            `CHECK(hold_fall_ns - hold_rise_ns > PERIOD_NS - EPSILON_NS
                   && hold_fall_ns - hold_rise_ns < PERIOD_NS + EPSILON_NS
                   && hold_fall_ns - mclk_rise_ns < EPSILON_NS,
                   ("frame %0d: hold high for %.3f ns", frame_index, hold_fall_ns - hold_rise_ns))
        `CHECK(line_instants <= 1, ("frame %0d cycle %0d: element lines moved at %0d instants", frame_index, cycle,
                                    line_instants))

        // Count the high element lines against the code after the chop
        expected_coarse = chop ? ELEMENTS - ones_coarse : ones_coarse;
        expected_fine = chop ? ELEMENTS - ones_fine : ones_fine;
        `CHECK(lines_coarse == expected_coarse && !$isunknown(coarse_bits),
               ("frame %0d cycle %0d: %0d coarse lines high with chop %b, expected %0d", frame_index, cycle,
                lines_coarse, chop, expected_coarse))
        `CHECK(lines_fine == expected_fine && !$isunknown(fine_bits),
               ("frame %0d cycle %0d: %0d fine lines high with chop %b, expected %0d", frame_index, cycle, lines_fine,
                chop, expected_fine))

        if (cycle == 0 && frame_index == WAKE_FRAMES + 1)
            $display("logic_tb: frame %0d loads codes %0d and %0d, the first live codes, %0d and %0d lines high with chop %b",
                     frame_index, applied_coarse, applied_fine, lines_coarse, lines_fine, chop);

        // Record clamp coverage from the codes applied at live frame starts
        if (cycle == 0 && frame_index > WAKE_FRAMES) begin
            if (applied_coarse > ELEMENTS) begin
                clamp_coarse[applied_coarse][chop] = 1'b1;
                note_clamp_lines(lines_coarse);
            end
            if (applied_fine > ELEMENTS) begin
                clamp_fine[applied_fine][chop] = 1'b1;
                note_clamp_lines(lines_fine);
            end
        end

        // Check the rotation, the on-time per turn and per frame, and the pattern back home after each turn
        register_coarse = coarse_bits ^ {ELEMENTS{chop}};
        register_fine = fine_bits ^ {ELEMENTS{chop}};
        if (cycle == 0) begin
            home_coarse = register_coarse;
            home_fine = register_fine;
            for (int counter = 0; counter < 4; counter++)
                for (int i = 0; i < ELEMENTS; i++)
                    on_cycles[counter][i] = 0;
        end else begin
            check_rotation("coarse", previous_coarse, register_coarse);
            check_rotation("fine", previous_fine, register_fine);
            for (int i = 0; i < ELEMENTS; i++) begin
                on_cycles[TURN_COARSE][i] += register_coarse[i];
                on_cycles[TURN_FINE][i] += register_fine[i];
                on_cycles[FRAME_COARSE][i] += register_coarse[i];
                on_cycles[FRAME_FINE][i] += register_fine[i];
            end
        end
        if (cycle == TURN_CYCLES || cycle == 2 * TURN_CYCLES) begin
            check_on_time(TURN_COARSE, ones_coarse);
            check_on_time(TURN_FINE, ones_fine);
            `CHECK(register_coarse === home_coarse && register_fine === home_fine,
                   ("frame %0d cycle %0d: registers %h and %h are not back at %h and %h after a turn", frame_index,
                    cycle, register_coarse, register_fine, home_coarse, home_fine))
            for (int i = 0; i < ELEMENTS; i++) begin
                on_cycles[TURN_COARSE][i] = 0;
                on_cycles[TURN_FINE][i] = 0;
            end
        end
        if (cycle == 2 * TURN_CYCLES) begin
            check_on_time(FRAME_COARSE, 2 * ones_coarse);
            check_on_time(FRAME_FINE, 2 * ones_fine);
        end

        // Check the triangle clock at MCLK/10, 13 periods a chop period and the same phase in every frame
        `CHECK(triclk === 1'b0 || triclk === 1'b1, ("frame %0d cycle %0d: triangle clock %b", frame_index, cycle,
                                                   triclk))
        `CHECK(moved_triclk <= 1, ("frame %0d cycle %0d: triangle clock moved %0d times", frame_index, cycle,
                                   moved_triclk))
        if (cycle == 0) begin
            rises_last_frame = rises_this_frame;
            rises_this_frame = 0;
        end
        if (moved_triclk > 0) begin
            if (last_toggle_edge >= 0)
                `CHECK(edges - last_toggle_edge == TRIANGLE_CYCLES / 2,
                       ("frame %0d cycle %0d: triangle clock toggled %0d cycles after its last toggle", frame_index,
                        cycle, edges - last_toggle_edge))
            else
                $display("logic_tb: triangle clock first toggles in cycle %0d of frame %0d, then every 5 cycles",
                         cycle, frame_index);
            last_toggle_edge = edges;
            if (triclk)
                rises_this_frame++;
        end
        if (cycle == FRAME_CYCLES - 1 && frame_index > 0)
            `CHECK(rises_last_frame + rises_this_frame == TRIANGLE_PER_CHOP,
                   ("frames %0d and %0d: %0d triangle clock periods in a chop period", frame_index - 1, frame_index,
                    rises_last_frame + rises_this_frame))
    endtask

    // Check the channel through the model, muted near zero and at the held level after the wake
    bit   averaging, pd_step_pending;
    real  level_sum, muted_peak;
    int   level_steps, muted_steps;

    always @(channel.stepped) begin
        if (channel.muted) begin
            muted_steps++;
            if (magnitude(channel.vout_mean) > muted_peak)
                muted_peak = magnitude(channel.vout_mean);
            `CHECK(magnitude(channel.vout_mean) < MUTED_LIMIT_V,
                   ("model output %.4f V while muted", channel.vout_mean))
        end
        if (pd_step_pending) begin
            $display("logic_tb: first model step after PD rose has mute %b, reset %b and output %.4f V", channel.muted,
                     channel.in_reset, channel.vout_mean);
            `CHECK(channel.muted && channel.in_reset,
                   ("model step after PD rose has mute %b and reset %b", channel.muted, channel.in_reset))
            pd_step_pending = 1'b0;
        end
        if (averaging) begin
            level_sum += channel.vout_mean;
            level_steps++;
        end
    end

    // Apply codes for the next frame start, then wait for the middle of the next frame
    task automatic next_frame(input int coarse_code, input int fine_code);
        coarse = 6'(coarse_code);
        fine = 6'(fine_code);
        @(mid_frame);
    endtask

    // Hold a code for some frames and check the model's output mean over the last four
    task automatic held_level(input int coarse_code, input int fine_code, input int frames);
        real code, expected, mean;
        code = (2.0 * coarse_code - 32.0) / 32.0 + (2.0 * fine_code - 32.0) / 256.0;
        expected = 0.8 * code * vdd;
        for (int i = 0; i < frames; i++) begin
            if (i == frames - LEVEL_FRAMES) begin
                level_sum = 0.0;
                level_steps = 0;
                averaging = 1'b1;
            end
            next_frame(coarse_code, fine_code);
        end
        averaging = 1'b0;
        mean = level_steps > 0 ? level_sum / level_steps : 0.0;
        $display("logic_tb: codes %0d and %0d held, model output %.4f V over %0d steps, expected %.4f V", coarse_code,
                 fine_code, mean, level_steps, expected);
        `CHECK(level_steps == LEVEL_FRAMES * FRAME_CYCLES && (mean > 0.0) == (expected > 0.0)
               && magnitude(mean - expected) <= LEVEL_TOLERANCE * magnitude(expected),
               ("model output %.4f V for codes %0d and %0d, expected %.4f V", mean, coarse_code, fine_code, expected))
    endtask

    // Release PD between a register clock edge and the next MCLK edge, so that both count alike
    task automatic release_power_down;
        #(PD_OFFSET_NS) pd = 1'b0;
        $display("logic_tb: PD released at %.3f us", $realtime * 1e-3);
    endtask

    // Wake with live-looking codes offered through reset, which must not load
    task automatic wake(input int offset);
        release_power_down();
        @(mid_frame);
        for (int f = 0; f < WAKE_FRAMES; f++)
            next_frame((offset + 7 * f) % 64, (offset + 45 + 11 * f) % 64);
    endtask

    // Stop MCLK in the middle of a frame and check that the logic is frozen
    task automatic stop_clock(input bit high, input int frames);
        logic [ELEMENTS-1:0] coarse_before, fine_before;
        logic [5:0]          control_before;
        int                  stopped_cycle, stopped_frame, failures_before;
        real                 stopped_ns;
        string               phase;

        phase = high ? "high" : "low";
        if (high) begin
            @(posedge mclk);
            #(LATE_NS + 1.0) stop_high = 1'b1;
        end else
            stop_low = 1'b1;
        #1.0;
        stopped_ns = $realtime;
        stopped_cycle = cycle;
        stopped_frame = frame_index;
        coarse_before = coarse_bits;
        fine_before = fine_bits;
        control_before = {chop, hold, reset, mute, triclk, frame};
        frozen_moves = 0;
        frozen = 1'b1;
        #(frames * FRAME_CYCLES * PERIOD_NS);
        frozen = 1'b0;

        $display("logic_tb: MCLK stopped %s in cycle %0d of frame %0d for %.3f us: %0d output moves, hold %b, reset %b, mute %b, chop %b, triangle clock %b, %0d coarse and %0d fine lines high",
                 phase, stopped_cycle, stopped_frame, ($realtime - stopped_ns) * 1e-3, frozen_moves,
                 hold, reset, mute, chop, triclk, $countones(coarse_bits), $countones(fine_bits));
        `CHECK(frozen_moves == 0 && coarse_bits === coarse_before && fine_bits === fine_before
               && {chop, hold, reset, mute, triclk, frame} === control_before,
               ("outputs moved %0d times while MCLK was stopped", frozen_moves))
        `CHECK(hold === 1'b0 && reset === 1'b0 && mute === 1'b0,
               ("hold %b, reset %b and mute %b while MCLK was stopped", hold, reset, mute))

        failures_before = failures;
        stop_low = 1'b0;
        stop_high = 1'b0;
        repeat (3) @(mid_frame);
        $display("logic_tb: after the restart, %0d failures in three frames", failures - failures_before);
    endtask

    // Power up, wake, hold levels, sweep every code, stop MCLK, toggle PD mid-frame
    int powered_down_cycle;

    initial begin
        if (!$value$plusargs("vdd=%f", vdd)) begin
            fail("plusarg vdd is missing");
            $finish(0);
        end
        pd = 1'b1;
        coarse = 6'd45;
        fine = 6'd3;
        muted_peak = 0.0;
        clamp_lines_low = 0;
        clamp_lines_high = ELEMENTS;

        $display("logic_tb: power-up with PD high for 3 frames");
        repeat (3 * FRAME_CYCLES) @(negedge mclk);
        wake(45);

        $display("logic_tb: first live codes one frame after reset falls");
        held_level(26, 20, 12);
        held_level(6, 12, 12);

        $display("logic_tb: codes 0 to 63 on both sub-DACs, each with both chop phases");
        for (int k = 0; k < 128; k++)
            next_frame(k / 2, 63 - k / 2);
        for (int code = 33; code < 64; code++)
            `CHECK(clamp_coarse[code][0] && clamp_coarse[code][1] && clamp_fine[code][0] && clamp_fine[code][1],
                   ("code %0d was not applied with both chop phases on both sub-DACs", code))
        $display("logic_tb: codes 33 to 63 gave at least %0d lines high with chop low and at most %0d with chop high",
                 clamp_lines_high, clamp_lines_low);

        $display("logic_tb: MCLK stopped and restarted mid-frame");
        repeat (3) next_frame(24, 16);
        stop_clock(1'b0, 5);
        stop_clock(1'b1, 3);

        $display("logic_tb: PD asserted mid-frame");
        repeat (3) next_frame(8, 24);
        #(PD_OFFSET_NS) powered_down_cycle = cycle;
        pd = 1'b1;
        pd_step_pending = 1'b1;
        #0.001;
        $display("logic_tb: PD rose in cycle %0d: reset %b and mute %b %.3f ns later, hold %b, frame %b, chop %b, triangle clock %b, %0d coarse and %0d fine lines high",
                 powered_down_cycle, reset, mute, reset_rise_ns - pd_rose_ns, hold, frame, chop, triclk, $countones(coarse_bits),
                 $countones(fine_bits));
        `CHECK(reset === 1'b1 && mute === 1'b1 && reset_rise_ns == pd_rose_ns && mute_rise_ns == pd_rose_ns,
               ("reset %b and mute %b after PD rose mid-frame", reset, mute))
        `CHECK(hold === 1'b0 && frame === 1'b0, ("hold %b and frame %b after PD rose mid-frame", hold, frame))
        `CHECK($countones(coarse_bits) == IDLE_CODE && $countones(fine_bits) == IDLE_CODE,
               ("%0d coarse and %0d fine lines high after PD rose mid-frame", $countones(coarse_bits),
                $countones(fine_bits)))
        repeat (3 * FRAME_CYCLES) @(negedge mclk);
        `CHECK(!pd_step_pending, ("the model did not step after PD rose"))

        $display("logic_tb: PD released mid-frame, second wake");
        repeat (20) @(negedge mclk);
        wake(50);
        next_frame(40, 50);
        next_frame(10, 30);
        repeat (3) next_frame(20, 16);

        `CHECK(wakes == 2 && releases == 2, ("%0d wakes and %0d releases of reset", wakes, releases))
        `CHECK(direction != 0, ("the rotation direction was never seen"))
        $display("logic_tb: model output at most %.4f V over %0d muted steps", muted_peak, muted_steps);
        if (direction > 0)
            $display("logic_tb: rotation by one element per cycle towards the higher bit");
        else
            $display("logic_tb: rotation by one element per cycle towards the lower bit");
        finished = 1'b1;
        $display("logic_tb: done");
        $finish(0);
    end

    final begin
        if (!finished)
            fail("the simulation stopped before its end");
        if (checks == 0)
            fail("no check was made");
        $display("logic_tb: %0d checks made, %0d failed", checks, failures);
        $display("failures = %0d", failures);
    end

endmodule
