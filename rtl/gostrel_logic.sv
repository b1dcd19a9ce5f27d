// Gostrel channel logic

`timescale 1ns / 1ps

module gostrel_logic #(
    parameter int ELEMENTS    = 32,
    parameter int FRAME       = 65,
    parameter int TRI_DIVIDE  = 10,
    parameter int WAKE_FRAMES = 8,
    parameter int IDLE        = 16
) (
    input  logic                  mclk,
    input  logic                  mclk_late,
    input  logic                  pd,
    input  logic [5:0]            coarse,
    input  logic [5:0]            fine,
    output logic [ELEMENTS-1:0]   coarse_bits,
    output logic [ELEMENTS-1:0]   fine_bits,
    output logic                  chop,
    output logic                  hold,
    output logic                  reset,
    output logic                  mute,
    output logic                  triclk,
    output logic                  frame
);

    localparam int CYCLE_BITS = $clog2(FRAME);
    localparam int TRI_BITS   = $clog2(TRI_DIVIDE / 2);
    localparam int WAKE_BITS  = $clog2(WAKE_FRAMES + 1);

    logic [1:0]              pd_sync;
    logic                    pd_synced;
    logic                    active;
    logic [CYCLE_BITS-1:0]   cycle;
    logic                    frame_start;
    logic [TRI_BITS-1:0]     tri_count;
    logic [WAKE_BITS-1:0]    wake_count;
    logic [ELEMENTS-1:0]     coarse_dem;
    logic [ELEMENTS-1:0]     fine_dem;

    // Thermometer pattern of m ones, codes above the element count clamped
    function automatic logic [ELEMENTS-1:0] thermometer(input logic [5:0] code);
        logic [ELEMENTS-1:0] pattern;
        pattern = '0;
        for (int i = 0; i < ELEMENTS; i++)
            if (i < int'(code))
                pattern[i] = 1'b1;
        return pattern;
    endfunction

    // Synchronise power-down, asserted at once and released on the register clock
    always_ff @(posedge mclk_late or posedge pd)
        if (pd)
            pd_sync <= 2'b11;
        else
            pd_sync <= {pd_sync[0], 1'b0};

    assign pd_synced = pd_sync[1];

    // Reset on PD itself as well as on its synchronised copy
    // always_comb runs once at time zero after every register process has started,
    // so a PD level that is there from time zero resets the registers in simulation
    // before the first register clock. Release still waits for the synchroniser.
    always_comb
        active = ~(pd | pd_synced);

    // Frame counter, cycle 0 is the dead-band cycle
    assign frame_start = (cycle == CYCLE_BITS'(FRAME - 1));

    always_ff @(posedge mclk_late or negedge active)
        if (!active)
            cycle <= CYCLE_BITS'(FRAME - 1);
        else if (frame_start)
            cycle <= '0;
        else
            cycle <= cycle + 1'b1;

    always_ff @(posedge mclk_late or negedge active)
        if (!active)
            frame <= 1'b0;
        else
            frame <= frame_start;

    // Hold on the undelayed clock
    // Every other register runs on mclk_late, 1 to 3 ns behind mclk, so hold is
    // asserted before the element bits and chop move and released a cycle later.
    always_ff @(posedge mclk or negedge active)
        if (!active)
            hold <= 1'b0;
        else
            hold <= frame_start;

    // Chop toggles at every frame start
    always_ff @(posedge mclk_late or negedge active)
        if (!active)
            chop <= 1'b0;
        else if (frame_start)
            chop <= ~chop;

    // Wake sequence, reset and mute held for whole frames
    always_ff @(posedge mclk_late or negedge active)
        if (!active) begin
            wake_count <= '0;
            reset      <= 1'b1;
        end else if (frame_start) begin
            if (wake_count != WAKE_BITS'(WAKE_FRAMES))
                wake_count <= wake_count + 1'b1;
            reset <= (wake_count != WAKE_BITS'(WAKE_FRAMES));
        end

    assign mute = reset;

    // Load at the frame start, rotate in cycles 1 to 64
    // Idle is loaded while reset is high and at the boundary that releases it,
    // so the feedback capacitors are never cleared with a live code on the DAC.
    always_ff @(posedge mclk_late or negedge active)
        if (!active) begin
            coarse_dem <= thermometer(6'(IDLE));
            fine_dem   <= thermometer(6'(IDLE));
        end else if (frame_start) begin
            coarse_dem <= reset ? thermometer(6'(IDLE)) : thermometer(coarse);
            fine_dem   <= reset ? thermometer(6'(IDLE)) : thermometer(fine);
        end else begin
            coarse_dem <= {coarse_dem[ELEMENTS-2:0], coarse_dem[ELEMENTS-1]};
            fine_dem   <= {fine_dem[ELEMENTS-2:0], fine_dem[ELEMENTS-1]};
        end

    assign coarse_bits = coarse_dem ^ {ELEMENTS{chop}};
    assign fine_bits   = fine_dem ^ {ELEMENTS{chop}};

    // Triangle clock at MCLK/10, aligned with the frame counter
    always_ff @(posedge mclk_late or negedge active)
        if (!active) begin
            tri_count <= '0;
            triclk    <= 1'b0;
        end else if (tri_count == TRI_BITS'(TRI_DIVIDE / 2 - 1)) begin
            tri_count <= '0;
            triclk    <= ~triclk;
        end else
            tri_count <= tri_count + 1'b1;

endmodule
