// Power-down synchroniser

`timescale 1ns / 1ps

module reset_synchroniser (
    input  logic clk,
    input  logic pd,
    output logic clear
);

    logic stage;

    // Assert at once, release on the second rising edge
    // Only stage can go metastable, because clear takes the level that stage held a clock earlier.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            stage <= 1'b1;
            clear <= 1'b1;
        end else begin
            stage <= 1'b0;
            clear <= stage;
        end
    end

endmodule
