// Frame decimator

`timescale 1ns / 1ps

module decimator (
    input  logic               clk,
    input  logic               clear,
    input  logic               rst1,
    input  logic               bitvalid,
    input  logic               y,
    output logic signed [13:0] dout,
    output logic               dvalid
);

    localparam int INPUT_BITS  = 80;
    localparam int WEIGHTED_P  = 146;
    localparam int FRAME_BITS  = 228;

    localparam logic signed [21:0] INPUT_WEIGHT = 22'sd10878;
    localparam logic signed [21:0] FULL_SCALE   = 22'sd435120;

    // Rounding by reciprocal: for 0 <= X <= 2 * FULL_SCALE,
    // floor((X * 8192 + FULL_SCALE / 2) / FULL_SCALE) = (X * RECIPROCAL + 2^32) >> 33 exactly.
    localparam logic [27:0] RECIPROCAL = 28'd161722615;

    logic        [7:0]  index;
    logic signed [7:0]  count;
    logic signed [8:0]  first;
    logic signed [15:0] second;
    logic signed [21:0] third;
    logic signed [21:0] total;

    logic signed [8:0]  first_next;
    logic signed [15:0] second_next;
    logic signed [21:0] third_next;
    logic signed [1:0]  sign;

    // Cascade of integrators
    // Each stage adds the new value of the one before, so after the 146 weighted P bits the
    // third stage holds T3 = sum of (146 - m)(147 - m)/2 * s[m].
    always_comb begin
        sign        = y ? 2'sd1 : -2'sd1;
        first_next  = first + 9'(sign);
        second_next = second + 16'(first_next);
        third_next  = third + 22'(second_next);
    end

    // Scale, round and clip
    logic signed [22:0] shifted;
    logic        [48:0] product;
    logic        [14:0] quotient;
    logic signed [13:0] code;

    assign shifted  = 23'(total) + 23'(FULL_SCALE);
    assign product  = 49'(shifted[19:0]) * 49'(RECIPROCAL) + (49'd1 << 32);
    assign quotient = product[47:33];
    assign code     = shifted < 0 ? -14'sd8192
                    : shifted >= 23'(2 * FULL_SCALE) || quotient >= 15'd16383 ? 14'sd8191
                    : 14'(quotient) - 14'sd8192;

    // Count the valid bits of a frame
    always_ff @(posedge clk or posedge clear) begin
        if (clear) begin
            index  <= 8'd0;
            count  <= 8'sd0;
            first  <= 9'sd0;
            second <= 16'sd0;
            third  <= 22'sd0;
            total  <= 22'sd0;
            dout   <= 14'sd0;
            dvalid <= 1'b0;
        end else if (rst1) begin
            index  <= 8'd0;
            count  <= 8'sd0;
            first  <= 9'sd0;
            second <= 16'sd0;
            third  <= 22'sd0;
            dvalid <= 1'b0;
        end else begin
            dvalid <= 1'b0;
            if (bitvalid && index < 8'(FRAME_BITS)) begin
                index <= index + 8'd1;
                if (index < 8'(INPUT_BITS)) begin
                    count <= count + 8'(sign);
                end else if (index < 8'(INPUT_BITS + WEIGHTED_P)) begin
                    first  <= first_next;
                    second <= second_next;
                    third  <= third_next;
                end else if (index == 8'(INPUT_BITS + WEIGHTED_P)) begin
                    total <= 22'(count) * INPUT_WEIGHT + third;
                end else begin
                    dout   <= code;
                    dvalid <= 1'b1;
                end
            end
        end
    end

endmodule
