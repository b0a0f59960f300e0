// Sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 67.57;
    localparam int  RESET_CLOCKS   = 2;
    localparam int  SETTLE_CLOCKS  = 1;
    localparam int  WINDOW_CLOCKS  = 40;
    localparam int  RESIDUE_CLOCKS = 148;
    localparam int  FRAME_BITS     = 2 * WINDOW_CLOCKS + RESIDUE_CLOCKS;
    localparam int  SYNC_CLOCKS    = 2;

    logic       clk = 1'b0;
    logic       pd = 1'b0;
    logic       start = 1'b0;
    logic [5:0] gap = 6'd8;
    logic       rst1, rst23, fwin, swin, pwin, bitvalid, clk_en, chop, clear;

    int failures = 0;
    int unknown_outputs = 0;
    int chop_failures = 0;

    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Report a failed check
    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    // Count unknown outputs
    task automatic check_known(input string where);
        logic [7:0] outputs;
        outputs = {rst1, rst23, fwin, swin, pwin, bitvalid, clk_en, chop};
        if ($isunknown(outputs)) begin
            unknown_outputs++;
            $display("FAIL at %0.1f ns: unknown output %b %s", $realtime, outputs, where);
        end
    endtask

    // Encode the mode levels
    function automatic string mode_name(input logic r1, r23, f, s, p);
        case ({r1, r23, f, s, p})
            5'b11000: return "RESET";
            5'b01000: return "HOLD";
            5'b01100: return "F";
            5'b01010: return "S";
            5'b00001: return "P";
            5'b00000: return "IDLE";
            default:  return "ILLEGAL";
        endcase
    endfunction

    // Check bitvalid against the frame windows
    // bitvalid must follow F|S|P of the clock at each falling edge and hold
    // across the rising edge.
    logic window_before_fall;
    logic bitvalid_before_rise;
    always @(negedge clk) begin
        window_before_fall = fwin | swin | pwin;
        #1;
        if (!pd && bitvalid !== window_before_fall)
            fail($sformatf("bitvalid %b after falling edge, window %b", bitvalid, window_before_fall));
    end
    always @(posedge clk) begin
        bitvalid_before_rise = bitvalid;
        #1;
        if (!pd && bitvalid !== bitvalid_before_rise)
            fail("bitvalid changed at a rising edge");
    end

    // Every output is known on every clock
    always @(negedge clk) check_known("at a falling edge");

    // Record mode runs per clock
    localparam int MAX_RUNS = 16;
    string runs[MAX_RUNS];
    int    lengths[MAX_RUNS];
    int    run_count;
    int    bit_count;
    logic  first_chop;
    task automatic record_frame(input int clocks);
        string name;
        logic  chop_before;
        run_count = 0;
        bit_count = 0;
        first_chop = 1'bx;
        chop_before = 1'bx;
        repeat (clocks) begin
            @(negedge clk);
            name = mode_name(rst1, rst23, fwin, swin, pwin);
            if (bitvalid) bit_count++;
            check_chop(name, chop_before);
            if (name == "F" && first_chop === 1'bx) first_chop = chop;
            chop_before = chop;
            if (run_count > 0 && runs[run_count - 1] == name)
                lengths[run_count - 1]++;
            else if (run_count < MAX_RUNS) begin
                runs[run_count] = name;
                lengths[run_count] = 1;
                run_count++;
            end
        end
    endtask

    // Check the chopper state of a clock
    // It is low in the reset clocks and toggles in each clock outside them.
    task automatic check_chop(input string name, input logic chop_before);
        if (name == "RESET") begin
            if (chop !== 1'b0) begin
                chop_failures++;
                fail("chop not low in a reset clock");
            end
        end else if (chop_before !== 1'bx && chop !== ~chop_before) begin
            chop_failures++;
            fail($sformatf("chop did not toggle in a %s clock", name));
        end
    endtask

    // Compare the runs with a frame
    string expected_runs[MAX_RUNS];
    int    expected_lengths[MAX_RUNS];
    int    expected_count;
    task automatic expect_run(input string name, input int clocks);
        expected_runs[expected_count] = name;
        expected_lengths[expected_count] = clocks;
        expected_count++;
    endtask

    task automatic check_frame(input int gap_clocks);
        string seen;
        expected_count = 0;
        expect_run("RESET", RESET_CLOCKS);
        expect_run("HOLD", SETTLE_CLOCKS);
        expect_run("F", WINDOW_CLOCKS);
        if (gap_clocks > 0) expect_run("HOLD", gap_clocks);
        expect_run("S", WINDOW_CLOCKS);
        expect_run("P", RESIDUE_CLOCKS);
        expect_run("IDLE", 5);
        seen = "";
        for (int i = 0; i < run_count; i++)
            seen = {seen, $sformatf(" %s:%0d", runs[i], lengths[i])};
        $display("gap %0d:%s", gap_clocks, seen);
        $display("gap %0d: chop %b in the first F clock", gap_clocks, first_chop);
        if (run_count != expected_count) begin
            fail($sformatf("gap %0d: %0d mode runs, expected %0d", gap_clocks, run_count,
                           expected_count));
            return;
        end
        for (int i = 0; i < run_count; i++) begin
            if (runs[i] != expected_runs[i])
                fail($sformatf("gap %0d: run %0d is %s, expected %s", gap_clocks, i, runs[i],
                               expected_runs[i]));
            else if (lengths[i] != expected_lengths[i])
                fail($sformatf("gap %0d: %s lasts %0d clocks, expected %0d", gap_clocks, runs[i],
                               lengths[i], expected_lengths[i]));
        end
        if (bit_count != FRAME_BITS)
            fail($sformatf("gap %0d: %0d valid bits, expected %0d", gap_clocks, bit_count, FRAME_BITS));
    endtask

    // Check the synchroniser's clocks after a release
    // clear falls at the second rising edge, so every output stays low until the third.
    task automatic hold_in_reset(input string what);
        repeat (SYNC_CLOCKS) begin
            if (clear !== 1'b1) fail($sformatf("clear %b before the edge, %s", clear, what));
            @(posedge clk);
            #1;
            if ({rst1, rst23, fwin, swin, pwin, bitvalid, clk_en, chop} !== 8'b0)
                fail($sformatf("outputs move while clear is high, %s", what));
        end
        if (clear !== 1'b0) fail($sformatf("clear %b after %0d edges, %s", clear, SYNC_CLOCKS, what));
    endtask

    // Start one frame and check it
    task automatic run_frame(input int gap_clocks);
        gap = gap_clocks[5:0];
        @(posedge clk);
        #5 start = 1'b1;
        @(posedge clk);
        #5 start = 1'b0;
        // Record the frame, OUT and four idle clocks
        record_frame(RESET_CLOCKS + SETTLE_CLOCKS + 2 * WINDOW_CLOCKS + gap_clocks
                     + RESIDUE_CLOCKS + 1 + 4);
        check_frame(gap_clocks);
    endtask

    initial begin
        $display("reset by power-down");
        #1 pd = 1'b1;
        #1 check_known("in power-down before any clock");
        if (clk_en !== 1'b0) fail("clk_en high in power-down");
        repeat (3) @(posedge clk);
        #10 pd = 1'b0;
        hold_in_reset("after power-up");
        @(posedge clk);
        #1 check_known("after release");
        if (clk_en !== 1'b1) fail("clk_en low at the first edge after clear falls");
        if ({rst1, rst23, fwin, swin, pwin, bitvalid} !== 6'b0) fail("not idle after reset");
        if (chop !== 1'b1) fail("chop did not toggle at the first edge after clear falls");

        $display("frame with gap 8");
        run_frame(8);
        $display("frame with gap 0");
        run_frame(0);
        $display("frame with gap 63");
        run_frame(63);

        $display("start held high gives back-to-back frames");
        gap = 6'd8;
        @(posedge clk);
        #5 start = 1'b1;
        @(posedge clk);
        #5;
        if (!rst1) fail("no reset after start");
        // The frame ends with OUT and one IDLE clock before the next reset
        repeat (2 + 1 + 40 + 8 + 40 + 148) @(posedge clk);
        #1;
        if ({rst1, rst23, fwin, swin, pwin} !== 5'b0) fail("OUT clock missing");
        @(posedge clk);
        #1;
        if ({rst1, rst23, fwin, swin, pwin} !== 5'b0) fail("IDLE clock missing between frames");
        @(posedge clk);
        #1;
        if (!rst1) fail("next frame did not start");
        start = 1'b0;

        $display("power-down in the F window");
        repeat (10) @(posedge clk);
        #20;
        if (!fwin) fail("not in the F window before power-down");
        pd = 1'b1;
        #1;
        check_known("in power-down");
        if ({rst1, rst23, fwin, swin, pwin, bitvalid, clk_en, chop} !== 8'b0)
            fail("power-down does not force idle, clk_en and chop low");
        repeat (3) @(posedge clk);
        #1;
        if ({rst1, rst23, fwin, swin, pwin, bitvalid, clk_en, chop} !== 8'b0)
            fail("outputs move in power-down");
        #10 pd = 1'b0;
        hold_in_reset("after power-down in the F window");
        @(posedge clk);
        #1;
        if (clk_en !== 1'b1) fail("clk_en not back after power-down");
        repeat (5) @(posedge clk);
        #1;
        if ({rst1, rst23, fwin, swin, pwin, bitvalid} !== 6'b0) fail("frame resumed after power-down");
        check_known("after power-down");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("chop_failures = %0d", chop_failures);
        $finish;
    end

endmodule
