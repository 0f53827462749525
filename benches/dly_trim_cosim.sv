// =============================================================================
// dly_trim_cosim.sv    trim controller as one vector in, one out
// =============================================================================
// d_cosim takes the first node of each vector as its most significant bit,
// so the vectors count up from 0 to keep the deck's node order.

`timescale 1ns / 1ps

module dly_trim_cosim (
    input  logic [0:3] inputs,
    output logic [0:6] outputs
);

    logic clock;
    logic reset_n;
    logic auto;
    logic higher;
    logic strobe;
    logic clear;
    logic [3:0] dly;
    logic done;

    assign {clock, reset_n, auto, higher} = inputs;
    assign outputs = {dly[0], dly[1], dly[2], dly[3], strobe, clear, done};

    dly_trim controller (
        .clock     (clock),
        .reset_n   (reset_n),
        .auto      (auto),
        .code_pins (4'b1000),
        .higher    (higher),
        .strobe    (strobe),
        .clear     (clear),
        .dly       (dly),
        .done      (done)
    );

endmodule
