// Conversion control

`timescale 1ns / 1ps

module control (
    input  logic               clk,
    input  logic               pd,
    input  logic               start,
    input  logic [5:0]         gap,
    input  logic               y,
    output logic               rst1,
    output logic               rst23,
    output logic               fwin,
    output logic               swin,
    output logic               pwin,
    output logic               bitvalid,
    output logic               clk_en,
    output logic               chop,
    output logic signed [13:0] dout,
    output logic               dvalid
);

    logic clear;

    sequencer sequencer (
        .clk, .pd, .start, .gap, .rst1, .rst23, .fwin, .swin, .pwin, .bitvalid, .clk_en, .chop, .clear
    );

    decimator decimator (
        .clk, .clear, .rst1, .bitvalid, .y, .dout, .dvalid
    );

endmodule
