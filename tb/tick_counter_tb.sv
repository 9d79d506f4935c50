// Directed checks of tick_counter with WINDOW_LOG2 = 6: counts at slow and fast fPTAT with
// an uneven duty, a dead VCO, and both edges of tm from the locked state.

`timescale 1ns / 1ps

module tick_counter_tb;

    localparam int WINDOW = 64;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b0;
    logic        fptat = 1'b0;
    logic        tm = 1'b0;
    logic [15:0] count;
    logic        valid;
    logic        lock;

    tick_counter #(.WINDOW_LOG2(6)) dut (.*);

    always #500 clk_ref = ~clk_ref;

    // fPTAT with a 3:4 duty; a period of 0 holds it low
    real period_ns = 2222.2;
    initial forever begin
        if (period_ns == 0.0) begin
            fptat = 1'b0;
            #1000;
        end else begin
            fptat = 1'b1;
            #(period_ns * 3.0 / 7.0);
            fptat = 1'b0;
            #(period_ns * 4.0 / 7.0);
        end
    end

    int failures = 0;

    task automatic expect_window(input int expected, input string label);
        @(posedge valid);
        #1;
        if (count < expected - 1 || count > expected + 1) begin
            $display("FAIL %s: count %0d, expected %0d +- 1", label, count, expected);
            failures++;
        end
    endtask

    task automatic skip_window;
        @(posedge valid);
    endtask

    task automatic expect_lock(input logic level, input string label);
        if (lock !== level) begin
            $display("FAIL %s: lock %b", label, lock);
            failures++;
        end
    endtask

    initial begin
        #3200 rst_n = 1'b1;

        // 450 kHz: 28.8 edges a window
        expect_window(29, "450 kHz first window");
        expect_lock(1'b0, "lock after one window");
        expect_window(29, "450 kHz second window");
        expect_lock(1'b1, "lock after two windows");

        // 2.13 MHz, above fREF/2
        period_ns = 469.5;
        skip_window();
        expect_window(136, "2.13 MHz window");
        expect_window(136, "2.13 MHz next window");
        expect_lock(1'b1, "lock at 2.13 MHz");

        // tm rises from the locked state: lock, valid and count clear at once
        period_ns = 3571.4;
        skip_window();
        expect_window(18, "280 kHz window");
        expect_window(18, "280 kHz next window");
        expect_lock(1'b1, "lock at 280 kHz");
        tm = 1'b1;
        repeat (4) @(posedge clk_ref);
        #1;
        if (lock !== 1'b0 || count !== 16'd0) begin
            $display("FAIL tm rise: lock %b count %0d", lock, count);
            failures++;
        end
        expect_window(72, "first test-mode window");
        expect_lock(1'b0, "lock after one test-mode window");
        expect_window(72, "second test-mode window");
        expect_lock(1'b1, "lock after two test-mode windows");

        // tm falls: the test-mode count never reads as a normal one
        tm = 1'b0;
        repeat (4) @(posedge clk_ref);
        #1;
        if (lock !== 1'b0 || count !== 16'd0) begin
            $display("FAIL tm fall: lock %b count %0d", lock, count);
            failures++;
        end
        expect_window(18, "first normal window after tm");
        expect_lock(1'b0, "lock one window after tm fell");

        // dead VCO: counts of zero never lock
        period_ns = 0.0;
        repeat (3 * WINDOW + 8) @(posedge clk_ref);
        #1;
        expect_lock(1'b0, "lock with fptat held low");

        $display("tick_counter_tb: %0d failures", failures);
        $finish;
    end

endmodule
