// ---------------------------------------------------------------------------
// pocmix_ctrl.sv  start-up sequencer of the pocmix analog macro
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module pocmix_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic settle,
    output logic lo_rst,
    output logic ready
);

    // -----------------------------------------------------------------------
    // Release points
    // -----------------------------------------------------------------------

    // Latencies in clk cycles from the first edge that samples enable high.
    localparam int SETTLE_CYCLES = 512;
    localparam int LO_RST_CYCLES = SETTLE_CYCLES + 8;
    localparam int READY_CYCLES  = LO_RST_CYCLES + 16;

    // After an edge, count holds the run of high samples taken up to
    // SYNC_STAGES edges earlier. A release L cycles after the first high
    // sample therefore fires when the next count reaches L - SYNC_STAGES + 1.
    localparam int SYNC_STAGES   = 2;
    localparam int SETTLE_COUNT  = SETTLE_CYCLES - SYNC_STAGES + 1;
    localparam int LO_RST_COUNT  = LO_RST_CYCLES - SYNC_STAGES + 1;
    localparam int READY_COUNT   = READY_CYCLES  - SYNC_STAGES + 1;
    localparam int COUNT_BITS    = $clog2(READY_COUNT + 1);

    // -----------------------------------------------------------------------
    // Reset synchroniser
    // -----------------------------------------------------------------------

    logic [1:0] reset_chain;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_chain <= 2'b00;
        else        reset_chain <= {reset_chain[0], 1'b1};
    end

    assign reset_n = reset_chain[1];

    // -----------------------------------------------------------------------
    // Enable synchroniser
    // -----------------------------------------------------------------------

    logic enable_meta;
    logic enable_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= enable;
            enable_sync <= enable_meta;
        end
    end

    // -----------------------------------------------------------------------
    // Sequence counter
    // -----------------------------------------------------------------------

    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] count_next;

    always_comb begin
        if (!enable_sync)                 count_next = '0;
        else if (count == READY_COUNT)    count_next = count;
        else                              count_next = count + 1'b1;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) count <= '0;
        else          count <= count_next;
    end

    // -----------------------------------------------------------------------
    // Outputs
    // -----------------------------------------------------------------------

    // Registered, so that the analog pins never see a decoder glitch.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            settle <= 1'b1;
            lo_rst <= 1'b1;
            ready  <= 1'b0;
        end else begin
            settle <= count_next < SETTLE_COUNT;
            lo_rst <= count_next < LO_RST_COUNT;
            ready  <= count_next >= READY_COUNT;
        end
    end

endmodule
