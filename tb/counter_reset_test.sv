// Reset test of tick_counter: every output (count, valid, lock) must be known, neither X nor Z,
// from the first clk_ref edge after reset is asserted, through reset and after its release,
// with fptat stopped and with it running. Each unknown sample of an output counts.
//
// Two pairs of counters, each pair at the product's window (WINDOW_LOG2 = 14) and at 64 cycles
// (WINDOW_LOG2 = 6, which completes windows within the run):
//   a: reset falls from high while fptat is stopped; released with fptat stopped; fptat starts
//      at 280 kHz; reset in the middle of a window and released while fptat runs; fptat stops
//      (held high), reset and released with it stopped; fptat restarts at the VCO ceiling;
//   b: reset low from time zero with fptat already running at 3 MHz; released; tm raised and
//      lowered; reset again while running.
// Outputs are sampled 1 ns after every clk_ref edge, and 1 ps after every change of an output
// (once the time step of the change has settled).
// The last line is "unknown_outputs = N".

`timescale 1ns / 1ps

module counter_reset_test;

    logic clk_ref = 1'b0;
    always #500 clk_ref = ~clk_ref;

    // stimulus of pair a
    logic rst_n_a = 1'b1;
    logic tm_a = 1'b0;
    real  period_a = 0.0;       // 0: held at level_a
    logic level_a = 1'b0;
    logic fptat_a = 1'b0;
    initial forever begin
        if (period_a == 0.0) begin
            fptat_a = level_a;
            #100;
        end else begin
            fptat_a = 1'b1;
            #(period_a * 3.0 / 7.0);
            fptat_a = 1'b0;
            #(period_a * 4.0 / 7.0);
        end
    end

    // stimulus of pair b: reset low from time zero, fptat at 3 MHz from time zero
    logic rst_n_b = 1'b0;
    logic tm_b = 1'b0;
    logic fptat_b = 1'b0;
    initial forever begin
        #143 fptat_b = 1'b1;
        #190 fptat_b = 1'b0;
    end

    logic [15:0] count_a14, count_a6, count_b14, count_b6;
    logic        valid_a14, valid_a6, valid_b14, valid_b6;
    logic        lock_a14, lock_a6, lock_b14, lock_b6;

    tick_counter #(.WINDOW_LOG2(14)) dut_a14 (
        .clk_ref(clk_ref), .rst_n(rst_n_a), .fptat(fptat_a), .tm(tm_a),
        .count(count_a14), .valid(valid_a14), .lock(lock_a14));
    tick_counter #(.WINDOW_LOG2(6)) dut_a6 (
        .clk_ref(clk_ref), .rst_n(rst_n_a), .fptat(fptat_a), .tm(tm_a),
        .count(count_a6), .valid(valid_a6), .lock(lock_a6));
    tick_counter #(.WINDOW_LOG2(14)) dut_b14 (
        .clk_ref(clk_ref), .rst_n(rst_n_b), .fptat(fptat_b), .tm(tm_b),
        .count(count_b14), .valid(valid_b14), .lock(lock_b14));
    tick_counter #(.WINDOW_LOG2(6)) dut_b6 (
        .clk_ref(clk_ref), .rst_n(rst_n_b), .fptat(fptat_b), .tm(tm_b),
        .count(count_b6), .valid(valid_b6), .lock(lock_b6));

    // armed from the first clk_ref edge after reset is asserted
    bit armed_a = 1'b0;
    bit armed_b = 1'b0;
    bit reset_seen_a = 1'b0;

    always @(negedge rst_n_a) reset_seen_a = 1'b1;
    always @(posedge clk_ref or negedge clk_ref) begin
        if (reset_seen_a) armed_a = 1'b1;
        armed_b = 1'b1;          // rst_n_b is low from time zero
    end

    int unknown_outputs = 0;
    int samples = 0;

    function automatic bit unknown(input logic [15:0] count, input logic valid, input logic lock);
        return (^{count, valid, lock}) === 1'bx;
    endfunction

    task automatic sample(input string when);
        if (armed_a) begin
            samples += 2;
            if (unknown(count_a14, valid_a14, lock_a14)) begin
                unknown_outputs++;
                if (unknown_outputs <= 20)
                    $display("UNKNOWN at %0.3f us (%s): a, N 16384: count %b valid %b lock %b",
                             $realtime / 1000.0, when, count_a14, valid_a14, lock_a14);
            end
            if (unknown(count_a6, valid_a6, lock_a6)) begin
                unknown_outputs++;
                if (unknown_outputs <= 20)
                    $display("UNKNOWN at %0.3f us (%s): a, N 64: count %b valid %b lock %b",
                             $realtime / 1000.0, when, count_a6, valid_a6, lock_a6);
            end
        end
        if (armed_b) begin
            samples += 2;
            if (unknown(count_b14, valid_b14, lock_b14)) begin
                unknown_outputs++;
                if (unknown_outputs <= 20)
                    $display("UNKNOWN at %0.3f us (%s): b, N 16384: count %b valid %b lock %b",
                             $realtime / 1000.0, when, count_b14, valid_b14, lock_b14);
            end
            if (unknown(count_b6, valid_b6, lock_b6)) begin
                unknown_outputs++;
                if (unknown_outputs <= 20)
                    $display("UNKNOWN at %0.3f us (%s): b, N 64: count %b valid %b lock %b",
                             $realtime / 1000.0, when, count_b6, valid_b6, lock_b6);
            end
        end
    endtask

    always @(posedge clk_ref) begin
        #1 sample("after a rising clk_ref edge");
    end
    always @(negedge clk_ref) begin
        #1 sample("after a falling clk_ref edge");
    end
    always @(count_a14 or valid_a14 or lock_a14 or count_a6 or valid_a6 or lock_a6
             or count_b14 or valid_b14 or lock_b14 or count_b6 or valid_b6 or lock_b6)
        #0.001 sample("output change");     // once the time step has settled

    // the short counters must have run windows and locked, or the test proves little
    int windows_a = 0, windows_b = 0, locks_a = 0, locks_b = 0;
    always @(posedge valid_a6) windows_a++;
    always @(posedge valid_b6) windows_b++;
    always @(posedge lock_a6) locks_a++;
    always @(posedge lock_b6) locks_b++;

    task automatic cycles(input int n);
        repeat (n) @(negedge clk_ref);
    endtask

    initial begin : pair_a
        #1300 rst_n_a = 1'b0;                  // fptat stopped (low), outputs unknown until now
        cycles(5);
        #100 rst_n_a = 1'b1;                   // released with fptat stopped
        cycles(4 * 64);
        period_a = 3571.4;                     // fptat starts at 280 kHz
        cycles(5 * 64 + 32);
        #237 rst_n_a = 1'b0;                   // in the middle of a window, fptat running
        cycles(3);
        #100 rst_n_a = 1'b1;
        cycles(4 * 64);
        level_a = 1'b1;
        period_a = 0.0;                        // fptat stops, held high
        cycles(2 * 64 + 17);
        #61 rst_n_a = 1'b0;
        cycles(4);
        #100 rst_n_a = 1'b1;                   // released with fptat stopped
        cycles(4 * 64);
        period_a = 333.4;                      // restarts at the VCO ceiling
        cycles(4 * 64);
    end

    initial begin : pair_b
        cycles(7);
        #100 rst_n_b = 1'b1;                   // released with fptat running
        cycles(3 * 64);
        #100 tm_b = 1'b1;
        cycles(3 * 256);
        #100 tm_b = 1'b0;
        cycles(100);
        #389 rst_n_b = 1'b0;                   // reset while running
        cycles(2);
        #100 rst_n_b = 1'b1;
        cycles(3 * 64);
    end

    initial begin : finish
        cycles(1900);
        if (windows_a < 4 || windows_b < 4 || locks_a < 2 || locks_b < 2)
            $fatal(1, "counter_reset_test: the short counters ran too little (windows %0d and %0d, locks %0d and %0d)",
                   windows_a, windows_b, locks_a, locks_b);
        $display("counter_reset_test: %0d samples of the outputs of four counters, %.1f us simulated",
                 samples, $realtime / 1000.0);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
