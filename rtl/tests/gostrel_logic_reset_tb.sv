// Gostrel logic reset test

`timescale 1ns / 1ps

module gostrel_logic_reset_tb;

    localparam real PERIOD_NS    = 20.032;
    localparam real LATE_NS      = 2.0;
    localparam real PD_OFFSET_NS = 3.0;
    localparam int  FRAME_CYCLES = 65;
    localparam int  UNITS        = 4;
    localparam int  OUTPUT_BITS  = 70;
    localparam int  SHOWN        = 20;
    localparam int  LIMIT_CYCLES = 10000;

    logic       mclk, mclk_late;
    logic       stopped_run, stopped_late_run;
    wire  [UNITS-1:0] clock, clock_late;

    // PD of each unit at time zero: rising from unknown, high by its declaration,
    // low with MCLK running, low with MCLK stopped
    logic [UNITS-1:0] pd = 4'b001x;
    logic [5:0]       coarse [UNITS];
    logic [5:0]       fine [UNITS];

    wire  [UNITS*OUTPUT_BITS-1:0] outputs;
    bit   [UNITS-1:0]             checking;
    bit   [UNITS-1:0]             done;

    int   checks, unknown, shown, cycles;
    bit   finished;

    // Share MCLK, holding the last unit's clock low until it is started
    assign clock      = {mclk & stopped_run, {(UNITS - 1){mclk}}};
    assign clock_late = {mclk_late & stopped_late_run, {(UNITS - 1){mclk_late}}};

    initial begin
        mclk = 1'b0;
        mclk_late = 1'b0;
        stopped_run = 1'b0;
        forever #(PERIOD_NS / 2.0) mclk = ~mclk;
    end

    always @(mclk)
        mclk_late <= #(LATE_NS) mclk;

    always @(stopped_run)
        stopped_late_run <= #(LATE_NS) stopped_run;

    // Build the units, each with a code source that starts at its first frame pulse
    for (genvar k = 0; k < UNITS; k++) begin : unit
        wire [31:0] coarse_bits, fine_bits;
        wire        chop, hold, reset, mute, triclk, frame;
        int         frames;

        gostrel_logic dut (
            .mclk(clock[k]), .mclk_late(clock_late[k]), .pd(pd[k]), .coarse(coarse[k]), .fine(fine[k]),
            .coarse_bits(coarse_bits), .fine_bits(fine_bits), .chop(chop), .hold(hold),
            .reset(reset), .mute(mute), .triclk(triclk), .frame(frame)
        );

        assign outputs[k*OUTPUT_BITS +: OUTPUT_BITS] = {coarse_bits, fine_bits, chop, hold, reset, mute, triclk, frame};

        always @(posedge frame) begin
            frames++;
            coarse[k] <= 6'((frames * 23 + 20) % 64);
            fine[k]   <= 6'((frames * 37 + 5) % 64);
        end
    end

    // Count the unknown output bits of one unit
    function automatic int unknown_bits(input int which);
        logic [OUTPUT_BITS-1:0] value;
        int                     count;
        value = outputs[which*OUTPUT_BITS +: OUTPUT_BITS];
        count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic look(input int which, input string moment);
        int count;
        count = unknown_bits(which);
        checks++;
        unknown += count;
        if (count > 0 && shown < SHOWN) begin
            shown++;
            $display("reset_tb: unit %0d has %0d unknown output bits %s at %.4f us (%b)", which, count, moment,
                     $realtime * 1e-3, outputs[which*OUTPUT_BITS +: OUTPUT_BITS]);
        end
    endtask

    task automatic look_all(input string moment);
        for (int k = 0; k < UNITS; k++)
            if (checking[k] && !done[k])
                look(k, moment);
    endtask

    // Look at every unit at each MCLK phase and just after each register clock edge
    always @(negedge mclk) begin
        look_all("with MCLK low");
        cycles++;
        if (cycles > LIMIT_CYCLES) begin
            $display("reset_tb: FAIL the run passed %0d MCLK cycles without reaching its end", LIMIT_CYCLES);
            $finish(0);
        end
    end

    always @(posedge mclk)
        #0.001 look_all("1 ps after an MCLK edge");

    always @(posedge mclk_late)
        #0.001 look_all("1 ps after a register clock edge");

    // Run reset, wake and live codes, then PD mid-frame and a second wake
    task automatic exercise(input int which);
        repeat (3 * FRAME_CYCLES) @(negedge mclk);
        #(PD_OFFSET_NS) pd[which] = 1'b0;
        $display("reset_tb: unit %0d released from power-down at %.3f us", which, $realtime * 1e-3);
        repeat (14 * FRAME_CYCLES + 20) @(negedge mclk);
        #(PD_OFFSET_NS) pd[which] = 1'b1;
        #0.001 look(which, "1 ps after PD rose mid-frame");
        $display("reset_tb: unit %0d powered down mid-frame at %.3f us", which, $realtime * 1e-3);
        repeat (2 * FRAME_CYCLES) @(negedge mclk);
        #(PD_OFFSET_NS) pd[which] = 1'b0;
        repeat (12 * FRAME_CYCLES) @(negedge mclk);
        done[which] = 1'b1;
    endtask

    initial begin
        $display("reset_tb: %0d units of gostrel_logic, %0d output bits each", UNITS, OUTPUT_BITS);
        fork
            // Power-up with PD rising from unknown, before any clock edge
            begin
                #0.001 pd[0] = 1'b1;
                #0.001 checking[0] = 1'b1;
                look(0, "1 ps after PD rose at power-up");
                exercise(0);
            end

            // PD high from time zero with no edge, before any clock edge
            begin
                #0.001 checking[1] = 1'b1;
                look(1, "1 ps after time zero with PD high from its declaration");
                exercise(1);
            end

            // Power-up with PD low and MCLK running, so unknown until PD is asserted
            begin
                repeat (5) @(negedge mclk);
                $display("reset_tb: unit 2 starts unreset with PD low, %0d output bits unknown before PD (not counted)",
                         unknown_bits(2));
                #(PD_OFFSET_NS) pd[2] = 1'b1;
                #0.001 checking[2] = 1'b1;
                look(2, "1 ps after PD rose from an unreset state");
                exercise(2);
            end

            // Power-up with PD low and MCLK stopped, then PD with no clock
            begin
                #100 $display("reset_tb: unit 3 starts unreset with PD low and no clock, %0d output bits unknown before PD (not counted)",
                          unknown_bits(3));
                pd[3] = 1'b1;
                #0.001 checking[3] = 1'b1;
                look(3, "1 ps after PD rose with MCLK stopped");
                @(negedge mclk) stopped_run = 1'b1;
                exercise(3);
            end
        join
        finished = 1'b1;
        $display("reset_tb: done");
        $finish(0);
    end

    // Count every output bit of every unit as unknown when the run stops early
    final begin
        if (!finished || checks == 0) begin
            $display("reset_tb: FAIL the test stopped before its last check");
            unknown += UNITS * OUTPUT_BITS;
        end
        $display("reset_tb: %0d checks made of %0d output bits each, %0d bits unknown", checks, OUTPUT_BITS, unknown);
        $display("unknown_outputs = %0d", unknown);
    end

endmodule
