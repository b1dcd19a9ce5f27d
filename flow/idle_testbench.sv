// Idle activity of the routed logic

`timescale 1ns / 1ps

module idle_testbench;

    localparam real PERIOD     = 20.032;
    localparam real LATE       = 2.0;
    localparam int  FRAME      = 65;
    localparam int  WAKE_LIMIT = 12 * FRAME;
    localparam int  IDLE       = 16;
    localparam int  TRI_HALF   = 5;

    int frames = 4;
    string dump_file = "idle.vcd";

    logic        mclk = 1'b0;
    logic        mclk_late = 1'b0;
    logic        pd = 1'b1;
    logic [5:0]  coarse = 6'(IDLE);
    logic [5:0]  fine = 6'(IDLE);
    wire  [31:0] coarse_bits;
    wire  [31:0] fine_bits;
    wire         chop, hold, reset, mute, triclk, frame;

    int failures = 0;

    gostrel_logic dut (
        .mclk        (mclk),
        .mclk_late   (mclk_late),
        .pd          (pd),
        .coarse      (coarse),
        .fine        (fine),
        .coarse_bits (coarse_bits),
        .fine_bits   (fine_bits),
        .chop        (chop),
        .hold        (hold),
        .reset       (reset),
        .mute        (mute),
        .triclk      (triclk),
        .frame       (frame)
    );

    // Run the register clock 2 ns behind MCLK
    always #(PERIOD / 2) mclk = ~mclk;
    always @(mclk) mclk_late <= #(LATE) mclk;

    task automatic fail(input string message);
        failures++;
        if (failures <= 10)
            $display("idle: FAIL at %t: %s", $realtime, message);
    endtask

    initial begin
        int cycles;
        int chop_edges, hold_cycles, triclk_edges;
        logic last_chop, last_triclk;
        logic [31:0] last_coarse, last_fine;

        $timeformat(-9, 1, " ns", 0);
        void'($value$plusargs("frames=%d", frames));
        void'($value$plusargs("vcd=%s", dump_file));

        // Release power-down between clock edges
        repeat (4) @(posedge mclk);
        #(PERIOD / 4) pd = 1'b0;
        $display("idle: power-down released at %t", $realtime);

        // Wait for the wake sequence to release reset
        cycles = 0;
        while (reset !== 1'b0 && cycles < WAKE_LIMIT) begin
            @(posedge mclk);
            cycles++;
        end
        if (reset !== 1'b0)
            $fatal(1, "idle: FAIL, reset still %b after %0d cycles", reset, cycles);
        $display("idle: reset released after %0d cycles", cycles);

        // Start the dump at the next frame start
        @(posedge frame);
        @(negedge mclk);
        // Dump the cells' pins, because read_vcd annotates pins and not nets
        $dumpfile(dump_file);
        $dumpvars(2, dut);
        $display("idle: dumping %0d frames from %t", frames, $realtime);

        // Check every cycle at mid-cycle
        chop_edges = 0;
        hold_cycles = 0;
        triclk_edges = 0;
        last_chop = chop;
        last_triclk = triclk;
        last_coarse = coarse_bits;
        last_fine = fine_bits;
        repeat (frames * FRAME) begin
            @(negedge mclk);
            // Icarus 13 returns 1 from $isunknown of a concatenation that is all known
            if ((^{coarse_bits, fine_bits, chop, hold, reset, mute, triclk, frame}) === 1'bx)
                fail("unknown output");
            if ($countones(coarse_bits) != IDLE || $countones(fine_bits) != IDLE)
                fail($sformatf("%0d coarse and %0d fine elements on", $countones(coarse_bits),
                               $countones(fine_bits)));
            if (coarse_bits == last_coarse || fine_bits == last_fine)
                fail("element lines did not move");
            if (reset !== 1'b0 || mute !== 1'b0)
                fail("reset or mute asserted");
            chop_edges += (chop != last_chop);
            hold_cycles += hold;
            triclk_edges += (triclk != last_triclk);
            last_chop = chop;
            last_triclk = triclk;
            last_coarse = coarse_bits;
            last_fine = fine_bits;
        end
        $dumpflush;

        // Check the frame-rate events
        if (chop_edges != frames)
            fail($sformatf("%0d chop edges in %0d frames", chop_edges, frames));
        if (hold_cycles != frames)
            fail($sformatf("%0d hold cycles in %0d frames", hold_cycles, frames));
        if (triclk_edges != frames * FRAME / TRI_HALF)
            fail($sformatf("%0d triangle clock edges in %0d frames", triclk_edges, frames));
        $display("idle: %0d chop edges, %0d hold cycles, %0d triangle clock edges", chop_edges,
                 hold_cycles, triclk_edges);

        if (failures != 0)
            $fatal(1, "idle: FAIL, %0d failures", failures);
        $display("idle: passed, %0d frames dumped to %s", frames, dump_file);
        $finish;
    end

endmodule
