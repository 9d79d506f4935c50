// tick_counter with N = 64 for the whole-circuit co-simulation; d_cosim wants one input and one output vector.

`timescale 1ns / 1ps

module tick_cosim (
    input  wire [3:0]  inputs,
    output wire [17:0] outputs
);

    logic [15:0] count;
    logic        valid;
    logic        lock;

    tick_counter #(.WINDOW_LOG2(6)) counter (
        .clk_ref(inputs[3]),
        .rst_n  (inputs[2]),
        .fptat  (inputs[1]),
        .tm     (inputs[0]),
        .count  (count),
        .valid  (valid),
        .lock   (lock)
    );

    assign outputs = {count, valid, lock};

endmodule
