// Charge-counting frame controller
`timescale 1ns/1ps

module chargecount_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sync,
    input  logic       event_in,
    output logic       az,
    output logic       sample,
    output logic       slow,
    output logic       clr,
    output logic       dump_en,
    output logic       ready,
    output logic [9:0] count
);

    // Sequence points in 100 ns clocks after the first clock edge that sees
    // rst_n high
    localparam logic [10:0] SAMPLE_START = 11'd50;
    localparam logic [10:0] WRITE_START  = 11'd100;
    localparam logic [10:0] SLOW_START   = 11'd1200;
    localparam logic [10:0] HOLD_START   = 11'd1400;
    localparam logic [10:0] SLOW_END     = 11'd1410;
    localparam logic [10:0] CLEAR_START  = 11'd1450;
    localparam logic [10:0] ACQUIRE      = 11'd1550;

    // The timer first steps two edges after rst_n is seen high, behind the
    // reset synchroniser, so it starts at 1 to keep every point exact.
    localparam logic [10:0] TIMER_PRESET = 11'd1;

    localparam logic [9:0] COUNT_FULL = 10'd1023;

    logic        reset_meta;
    logic        reset_n;
    logic [10:0] elapsed;
    logic [10:0] elapsed_next;

    logic        event_meta;
    logic        event_sync;
    logic        event_last;
    logic        event_edge;
    logic        sync_meta;
    logic        sync_sync;
    logic        sync_last;
    logic        frame_edge;
    logic [9:0]  frame_count;

    // Release reset on the clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // Count clocks until acquisition
    assign elapsed_next = (elapsed == ACQUIRE) ? elapsed : elapsed + 11'd1;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            elapsed <= TIMER_PRESET;
        else
            elapsed <= elapsed_next;
    end

    // Decode the phase outputs into registers, so the analog side never
    // sees a decoder glitch. The loop capacitor leaves IN 1 us after the
    // write switch opens, so that G is frozen while the loop is narrow.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            az      <= 1'b1;
            sample  <= 1'b0;
            slow    <= 1'b0;
            clr     <= 1'b0;
            dump_en <= 1'b0;
            ready   <= 1'b0;
        end else begin
            az      <= (elapsed_next < WRITE_START);
            sample  <= (elapsed_next >= SAMPLE_START) && (elapsed_next < HOLD_START);
            slow    <= (elapsed_next >= SLOW_START) && (elapsed_next < SLOW_END);
            clr     <= (elapsed_next >= CLEAR_START) && (elapsed_next < ACQUIRE);
            dump_en <= (elapsed_next == ACQUIRE);
            ready   <= (elapsed_next == ACQUIRE);
        end
    end

    // Synchronise event_in and sync
    // Both inputs must stay high and low for at least two clock periods
    // (200 ns), or the synchroniser can miss an edge.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            event_meta <= 1'b0;
            event_sync <= 1'b0;
            event_last <= 1'b0;
            sync_meta  <= 1'b0;
            sync_sync  <= 1'b0;
            sync_last  <= 1'b0;
        end else begin
            event_meta <= event_in;
            event_sync <= event_meta;
            event_last <= event_sync;
            sync_meta  <= sync;
            sync_sync  <= sync_meta;
            sync_last  <= sync_sync;
        end
    end

    assign event_edge = event_sync & ~event_last;
    assign frame_edge = sync_sync & ~sync_last;

    // Count events in acquisition
    // An event in the boundary cycle opens the new frame, so none is lost.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            frame_count <= '0;
            count       <= '0;
        end else if (!ready) begin
            frame_count <= '0;
            count       <= '0;
        end else if (frame_edge) begin
            count       <= frame_count;
            frame_count <= {9'd0, event_edge};
        end else if (event_edge && frame_count != COUNT_FULL) begin
            frame_count <= frame_count + 10'd1;
        end
    end

endmodule
