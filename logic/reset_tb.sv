// Reset testbench

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD      = 67.5676;
    localparam int  OUTPUT_BITS = 23;

    logic               clk = 1'b0;
    logic               pd;
    logic               start = 1'b0;
    logic [5:0]         gap = 6'd8;
    logic               y;
    real                vin = 0.1;
    logic               rst1, rst23, fwin, swin, pwin, bitvalid, clk_en, chop;
    logic signed [13:0] dout;
    logic               dvalid;

    control dut (.*);

    loop_model loop (.clk, .vin, .pd, .rst1, .rst23, .fwin, .swin, .pwin, .y);

    always #(PERIOD / 2) clk = ~clk;

    int                     points = 0;
    logic [OUTPUT_BITS-1:0] unknown = '0;

    function automatic string output_name(input int index);
        case (index)
            22:      return "rst1";
            21:      return "rst23";
            20:      return "fwin";
            19:      return "swin";
            18:      return "pwin";
            17:      return "bitvalid";
            16:      return "clk_en";
            15:      return "chop";
            0:       return "dvalid";
            default: return $sformatf("dout[%0d]", index - 1);
        endcase
    endfunction

    // Record the unknown output bits at one point
    task automatic check_known(input string where);
        logic [OUTPUT_BITS-1:0] outputs;
        outputs = {rst1, rst23, fwin, swin, pwin, bitvalid, clk_en, chop, dout, dvalid};
        points++;
        for (int index = OUTPUT_BITS - 1; index >= 0; index--)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
                $display("UNKNOWN at %0.1f ns, %s: %s is %b", $realtime, where, output_name(index),
                         outputs[index]);
                unknown[index] = 1'b1;
            end
    endtask

    // Check the first clock edges after a release
    task automatic after_release(input string what);
        check_known({what, ", released, before any clock edge"});
        @(posedge clk);
        #1 check_known({what, ", first rising edge after release"});
        @(negedge clk);
        #1 check_known({what, ", first falling edge after release"});
        @(posedge clk);
        #1 check_known({what, ", second rising edge after release"});
        @(posedge clk);
        #1 check_known({what, ", third rising edge after release"});
    endtask

    // Power down for three clocks, checking on the way in and out
    task automatic power_down(input string what);
        pd = 1'b1;
        #1 check_known({what, ", just after power-down"});
        repeat (3) @(posedge clk);
        #1 check_known({what, ", three rising edges into power-down"});
        @(negedge clk);
        #5 pd = 1'b0;
        after_release(what);
    endtask

    task automatic pulse_start();
        @(posedge clk);
        #10 start = 1'b1;
        @(posedge clk);
        #10 start = 1'b0;
    endtask

    initial begin
        int count;

        // Power up with PD high
        // PD leaves X at 1 ns, as the pin settles, so the asynchronous clears see an edge.
        $display("power-up with PD high");
        pd = 1'bx;
        #1 pd = 1'b1;
        #1 check_known("power-up, before any clock edge");
        @(posedge clk);
        #1 check_known("power-up, first rising edge");
        @(negedge clk);
        #1 check_known("power-up, first falling edge");
        repeat (3) @(posedge clk);
        #1 check_known("power-up, four rising edges into power-down");
        @(negedge clk);
        #5 pd = 1'b0;
        after_release("power-up");

        // Power-down in the F window
        $display("power-down in the F window");
        pulse_start();
        repeat (10) @(posedge clk);
        #20 power_down("power-down in the F window");

        // Power-down in the P window
        $display("power-down in the P window");
        pulse_start();
        repeat (150) @(posedge clk);
        #20 power_down("power-down in the P window");

        // A whole frame
        $display("whole frame");
        pulse_start();
        @(posedge dvalid);
        #1 check_known("at DVALID");
        @(posedge clk);
        #1 check_known("after DVALID");

        // Power-down between frames
        $display("power-down between frames");
        repeat (5) @(posedge clk);
        #20 power_down("power-down between frames");

        count = 0;
        for (int index = OUTPUT_BITS - 1; index >= 0; index--)
            if (unknown[index]) begin
                $display("unknown output: %s", output_name(index));
                count++;
            end
        $display("points = %0d", points);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
