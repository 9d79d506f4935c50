// Frequency counter for kalvin-tick.
// fptat clocks a free-running Gray counter in its own domain, and clk_ref samples it
// through two flops, so every sample is the old or the new count at any fptat up to the
// VCO ceiling. Over a window of 2^WINDOW_LOG2 clk_ref cycles (four times that with tm high)
// the difference of the samples is the count; lock is asserted when two successive counts in
// the same mode agree within one and both lie between N/8 and saturation.

`timescale 1ns / 1ps

module tick_counter #(
    parameter int WINDOW_LOG2 = 14,
    parameter int GRAY_BITS   = 18
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        fptat,
    input  logic        tm,
    output logic [15:0] count,
    output logic        valid,
    output logic        lock
);

    localparam int WINDOW_BITS = WINDOW_LOG2 + 2;
    localparam logic [GRAY_BITS-1:0] SATURATED = GRAY_BITS'(16'hffff);

    // reset synchronisers
    logic [1:0] ref_reset_sync;
    logic       ref_rst_n;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) ref_reset_sync <= 2'b00;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

    assign ref_rst_n = ref_reset_sync[1];

    logic [1:0] ptat_reset_sync;
    logic       ptat_rst_n;

    always_ff @(posedge fptat or negedge rst_n)
        if (!rst_n) ptat_reset_sync <= 2'b00;
        else        ptat_reset_sync <= {ptat_reset_sync[0], 1'b1};

    assign ptat_rst_n = ptat_reset_sync[1];

    // Gray counter in the fptat domain
    logic [GRAY_BITS-1:0] ptat_binary;
    logic [GRAY_BITS-1:0] ptat_gray;
    logic                 ptat_running;

    always_ff @(posedge fptat or negedge ptat_rst_n)
        if (!ptat_rst_n) begin
            ptat_binary  <= '0;
            ptat_gray    <= '0;
            ptat_running <= 1'b0;
        end else begin
            ptat_binary  <= ptat_binary + 1'b1;
            ptat_gray    <= (ptat_binary + 1'b1) ^ ((ptat_binary + 1'b1) >> 1);
            ptat_running <= 1'b1;
        end

    // crossing into clk_ref: two flops per bit
    logic [GRAY_BITS-1:0] gray_meta;
    logic [GRAY_BITS-1:0] gray_sample;

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            gray_meta   <= '0;
            gray_sample <= '0;
        end else begin
            gray_meta   <= ptat_gray;
            gray_sample <= gray_meta;
        end

    logic [GRAY_BITS-1:0] sample_binary;

    for (genvar bit_index = 0; bit_index < GRAY_BITS; bit_index++) begin : gray_to_binary
        assign sample_binary[bit_index] = ^gray_sample[GRAY_BITS-1:bit_index];
    end

    // The first window waits until the fptat domain has left reset, so that it counts every
    // edge between its two samples.
    logic [1:0] ptat_ready_sync;
    logic       ptat_ready;

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) ptat_ready_sync <= 2'b00;
        else            ptat_ready_sync <= {ptat_ready_sync[0], ptat_running};

    assign ptat_ready = ptat_ready_sync[1];

    // test-mode input, synchronised
    logic [1:0] tm_sync;
    logic       tm_mode;

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) tm_sync <= 2'b00;
        else            tm_sync <= {tm_sync[0], tm};

    assign tm_mode = tm_sync[1];

    // window
    logic [WINDOW_BITS-1:0] window_cycle;
    logic [WINDOW_BITS-1:0] window_last;
    logic [GRAY_BITS-1:0]   window_start;
    logic                   started;
    logic                   mode_at_start;
    logic                   previous_valid;
    logic [15:0]            previous_count;

    assign window_last = tm_mode ? WINDOW_BITS'((1 << (WINDOW_LOG2 + 2)) - 1)
                                 : WINDOW_BITS'((1 << WINDOW_LOG2) - 1);

    logic [GRAY_BITS-1:0] edges;
    logic [15:0]          edges_saturated;
    logic [15:0]          least_count;
    logic                 in_range;
    logic                 agrees;

    assign least_count = 16'((32'(window_last) + 1) >> 3);

    assign edges           = sample_binary - window_start;
    assign edges_saturated = (edges >= SATURATED) ? 16'hffff : edges[15:0];
    assign in_range        = (edges_saturated >= least_count) && (edges_saturated != 16'hffff);
    assign agrees          = (edges_saturated >= previous_count)
                             ? (edges_saturated - previous_count <= 16'd1)
                             : (previous_count - edges_saturated <= 16'd1);

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            window_cycle   <= '0;
            window_start   <= '0;
            started        <= 1'b0;
            mode_at_start  <= 1'b0;
            previous_valid <= 1'b0;
            previous_count <= '0;
            count          <= '0;
            valid          <= 1'b0;
            lock           <= 1'b0;
        end else begin
            valid <= 1'b0;

            if (!ptat_ready) begin
                started <= 1'b0;
            end else if (!started || tm_mode != mode_at_start) begin
                // A mode change throws away the window and both counts, so the trim
                // reading can never come from a normal-mode window.
                started        <= 1'b1;
                mode_at_start  <= tm_mode;
                window_cycle   <= '0;
                window_start   <= sample_binary;
                previous_valid <= 1'b0;
                count          <= '0;
                lock           <= 1'b0;
            end else if (window_cycle == window_last) begin
                window_cycle   <= '0;
                window_start   <= sample_binary;
                count          <= edges_saturated;
                valid          <= 1'b1;
                lock           <= previous_valid && in_range && agrees
                                  && (previous_count >= least_count)
                                  && (previous_count != 16'hffff);
                previous_valid <= 1'b1;
                previous_count <= edges_saturated;
            end else begin
                window_cycle <= window_cycle + 1'b1;
            end
        end

endmodule
