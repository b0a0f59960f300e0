// Conversion sequencer

`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       pd,
    input  logic       start,
    input  logic [5:0] gap,
    output logic       rst1,
    output logic       rst23,
    output logic       fwin,
    output logic       swin,
    output logic       pwin,
    output logic       bitvalid,
    output logic       clk_en,
    output logic       chop,
    output logic       clear
);

    typedef enum logic [2:0] {
        IDLE,
        RESET,
        SETTLE,
        FIRST,
        GAP,
        SECOND,
        RESIDUE,
        OUT
    } state_t;

    localparam logic [7:0] RESET_CLOCKS   = 8'd2;
    localparam logic [7:0] SETTLE_CLOCKS  = 8'd1;
    localparam logic [7:0] WINDOW_CLOCKS  = 8'd40;
    localparam logic [7:0] RESIDUE_CLOCKS = 8'd148;

    state_t     state, state_next;
    logic [7:0] count, count_next;

    // Synchronise the power-down release
    // clear also resets the decimator, so PD is synchronised once for the whole logic.
    reset_synchroniser synchroniser (.clk, .pd, .clear);

    // Next state
    always_comb begin
        state_next = state;
        count_next = count - 8'd1;
        case (state)
            IDLE: begin
                count_next = 8'd0;
                if (start) begin
                    state_next = RESET;
                    count_next = RESET_CLOCKS - 8'd1;
                end
            end
            RESET:
                if (count == 8'd0) begin
                    state_next = SETTLE;
                    count_next = SETTLE_CLOCKS - 8'd1;
                end
            SETTLE:
                if (count == 8'd0) begin
                    state_next = FIRST;
                    count_next = WINDOW_CLOCKS - 8'd1;
                end
            FIRST:
                if (count == 8'd0) begin
                    if (gap == 6'd0) begin
                        state_next = SECOND;
                        count_next = WINDOW_CLOCKS - 8'd1;
                    end else begin
                        state_next = GAP;
                        count_next = {2'b00, gap} - 8'd1;
                    end
                end
            GAP:
                if (count == 8'd0) begin
                    state_next = SECOND;
                    count_next = WINDOW_CLOCKS - 8'd1;
                end
            SECOND:
                if (count == 8'd0) begin
                    state_next = RESIDUE;
                    count_next = RESIDUE_CLOCKS - 8'd1;
                end
            RESIDUE:
                if (count == 8'd0) begin
                    state_next = OUT;
                    count_next = 8'd0;
                end
            OUT: begin
                state_next = IDLE;
                count_next = 8'd0;
            end
            default: begin
                state_next = IDLE;
                count_next = 8'd0;
            end
        endcase
    end

    // State and mode registers
    // The mode levels are registered from the next state so that they leave
    // the flops glitch-free, just after the rising edge.
    always_ff @(posedge clk or posedge clear) begin
        if (clear) begin
            state <= IDLE;
            count <= 8'd0;
            rst1  <= 1'b0;
            rst23 <= 1'b0;
            fwin  <= 1'b0;
            swin  <= 1'b0;
            pwin  <= 1'b0;
        end else begin
            state <= state_next;
            count <= count_next;
            rst1  <= (state_next == RESET);
            rst23 <= (state_next == RESET) || (state_next == SETTLE) || (state_next == FIRST)
                  || (state_next == GAP) || (state_next == SECOND);
            fwin  <= (state_next == FIRST);
            swin  <= (state_next == SECOND);
            pwin  <= (state_next == RESIDUE);
        end
    end

    // Bit window on the falling edge
    always_ff @(negedge clk or posedge clear) begin
        if (clear) bitvalid <= 1'b0;
        else       bitvalid <= fwin | swin | pwin;
    end

    // OTA1 chopper state
    // It is low in both reset clocks, so every frame starts its chopping from the same sign.
    always_ff @(posedge clk or posedge clear) begin
        if (clear)                     chop <= 1'b0;
        else if (state_next == RESET)  chop <= 1'b0;
        else                           chop <= ~chop;
    end

    // Clock enable
    // PD clears it at once. It returns at the third rising edge after PD falls, one edge after
    // clear does, while both phases are still low.
    always_ff @(posedge clk or posedge clear) begin
        if (clear) clk_en <= 1'b0;
        else       clk_en <= 1'b1;
    end

endmodule
