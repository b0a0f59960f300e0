// Loop model testbench

`timescale 1ns / 1ps

module model_tb;

    localparam real PERIOD         = 1.0e3 / 14.8;  // ns
    localparam int  FRAME_BITS     = 228;
    localparam int  LONGEST_FRAME  = 2 + 1 + 40 + 63 + 40 + 148 + 1;
    localparam real SWEEP_LOW      = -0.3;
    localparam real SWEEP_HIGH     = 0.3;

    logic               clk = 1'b0;
    logic               pd = 1'b1;
    logic               start = 1'b0;
    logic [5:0]         gap;
    logic               y;
    logic               rst1, rst23, fwin, swin, pwin, bitvalid, clk_en, chop;
    logic signed [13:0] dout;
    logic               dvalid;
    real                vin = 0.0;

    real   diff = 0.0;
    real   common = 0.0;
    real   f_level, s_level;
    int    frame_count = 1;
    int    gap_clocks = 8;
    bit    sweep = 1'b0;
    string bits = "";

    control control (
        .clk, .pd, .start, .gap, .y, .rst1, .rst23, .fwin, .swin, .pwin, .bitvalid, .clk_en,
        .chop, .dout, .dvalid
    );

    loop_model loop_model (.clk, .vin, .pd, .rst1, .rst23, .fwin, .swin, .pwin, .y);

    always #(PERIOD / 2) clk = ~clk;

    // Parse one plusarg as a whole number of its kind
    task automatic parse_real(input string name, input string text, output real value);
        string rest;
        if ($sscanf(text, "%f%s", value, rest) != 1 || value != value)
            $fatal(1, "model_tb: +%s=%s is not a number", name, text);
    endtask

    task automatic parse_int(input string name, input string text, output int value);
        string rest;
        if ($sscanf(text, "%d%s", value, rest) != 1)
            $fatal(1, "model_tb: +%s=%s is not an integer", name, text);
    endtask

    // Capture the decisions like the decimator
    always @(posedge clk)
        if (bitvalid) bits = {bits, y ? "1" : "0"};

    // Switch to the S level after the F window
    always @(negedge fwin) vin = s_level;

    // Read the frame plusargs
    initial begin
        string text;
        if ($value$plusargs("diff=%s", text)) parse_real("diff", text, diff);
        if ($value$plusargs("common=%s", text)) parse_real("common", text, common);
        if ($value$plusargs("gap=%s", text)) parse_int("gap", text, gap_clocks);
        if ($value$plusargs("sweep=%s", text)) begin
            parse_int("sweep", text, frame_count);
            sweep = 1'b1;
            if (frame_count < 2)
                $fatal(1, "model_tb: +sweep needs at least 2 frames, got %0d", frame_count);
            if ($test$plusargs("diff=")) $fatal(1, "model_tb: +diff and +sweep exclude each other");
        end
        if (gap_clocks < 0 || gap_clocks > 63)
            $fatal(1, "model_tb: +gap must lie in 0 to 63, got %0d", gap_clocks);
        gap = 6'(gap_clocks);
    end

    // Run the frames
    initial begin
        // Let the plusargs be read first
        #1;

        // Release power-down away from the clock edges
        repeat (3) @(negedge clk);
        pd = 1'b0;
        repeat (2) @(negedge clk);

        for (int frame = 0; frame < frame_count; frame++) begin
            // Set the F and S levels
            if (sweep) diff = SWEEP_LOW + (SWEEP_HIGH - SWEEP_LOW) * frame / (frame_count - 1);
            f_level = common + diff / 2.0;
            s_level = common - diff / 2.0;
            vin = f_level;
            bits = "";

            // Start one frame
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;

            // Wait for the code with a timeout
            fork : frame_wait
                @(posedge dvalid) disable frame_wait;
                begin
                    repeat (LONGEST_FRAME + 8) @(negedge clk);
                    $fatal(1, "model_tb: no dvalid within %0d clocks", LONGEST_FRAME + 8);
                end
            join
            @(negedge clk);

            if (bits.len() != FRAME_BITS)
                $fatal(1, "model_tb: %0d bits captured, expected %0d", bits.len(), FRAME_BITS);
            $display("frame diff=%.17g dout=%0d bits=%s", diff, dout, bits);

            repeat (2) @(negedge clk);
        end
        $finish;
    end

endmodule
