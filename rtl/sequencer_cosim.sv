// Sequencer wrapper for d_cosim

`timescale 1ns / 1ps

module sequencer_cosim (
    input  wire [8:0] inputs,
    output wire [6:0] outputs
);

    sequencer core (
        .clk      (inputs[0]),
        .pd       (inputs[1]),
        .start    (inputs[2]),
        .gap      (inputs[8:3]),
        .rst1     (outputs[0]),
        .rst23    (outputs[1]),
        .fwin     (outputs[2]),
        .swin     (outputs[3]),
        .pwin     (outputs[4]),
        .bitvalid (outputs[5]),
        .clk_en   (outputs[6])
    );

endmodule
