// Logic testbench

`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD = 67.5676;
    localparam real LEAD   = 1.0;

    localparam int RESET_CLOCKS   = 2;
    localparam int SETTLE_CLOCKS  = 1;
    localparam int WINDOW_CLOCKS  = 40;
    localparam int RESIDUE_CLOCKS = 148;
    localparam int SYNC_CLOCKS    = 2;
    localparam int INPUT_BITS     = 2 * WINDOW_CLOCKS;
    localparam int FRAME_BITS     = INPUT_BITS + RESIDUE_CLOCKS;

    localparam longint INPUT_WEIGHT = RESIDUE_CLOCKS * (RESIDUE_CLOCKS - 1) / 2;
    localparam longint FULL_SCALE   = WINDOW_CLOCKS * INPUT_WEIGHT;
    localparam longint CODE_SCALE   = 8192;
    localparam longint CODE_MIN     = -8192;
    localparam longint CODE_MAX     = 8191;
    localparam real    VREF         = 0.6;

    localparam int unsigned DEFAULT_SEED = 22807;
    localparam real         WATCHDOG     = 20.0e6;

    // Frame phases
    localparam int IDLE    = 0;
    localparam int RESET   = 1;
    localparam int SETTLE  = 2;
    localparam int FIRST   = 3;
    localparam int GAP     = 4;
    localparam int SECOND  = 5;
    localparam int RESIDUE = 6;
    localparam int OUTPUT  = 7;

    // Frame kinds
    localparam int EDGE          = 0;
    localparam int RANDOM        = 1;
    localparam int HELD          = 2;
    localparam int PULSED        = 3;
    localparam int START_INSIDE  = 4;
    localparam int PD_INSIDE     = 5;
    localparam int AFTER_PD      = 6;
    localparam int AFTER_IDLE_PD = 7;
    localparam int HELD_RELEASE  = 8;
    localparam int KINDS         = 9;

    logic               clk = 1'b0;
    logic               pd;
    logic               start = 1'b0;
    logic [5:0]         gap = 6'd8;
    logic               y;
    real                vin = 0.0;
    logic               rst1, rst23, fwin, swin, pwin, bitvalid, clk_en, chop;
    logic signed [13:0] dout;
    logic               dvalid;

    control dut (.*);

    loop_model loop (.clk, .vin, .pd, .rst1, .rst23, .fwin, .swin, .pwin, .y);

    // Clock and sampling point
    // Every signal is read LEAD before the rising edge, where the decimator's flops see it.
    event sample;
    initial forever begin
        #(PERIOD / 2 - LEAD) -> sample;
        #(LEAD) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
    end

    int failures = 0;
    int checks = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    // Random draws
    int unsigned seed;

    function automatic int unsigned draw(input int unsigned span);
        return $urandom(seed) % span;
    endfunction

    function automatic real draw_volts(input real limit);
        int steps;
        steps = $rtoi(limit * 1.0e6);
        return $itor(int'(draw(2 * steps + 1)) - steps) * 1.0e-6;
    endfunction

    function automatic int draw_gap();
        case (draw(4))
            0:       return 0;
            1:       return 8;
            2:       return 63;
            default: return draw(64);
        endcase
    endfunction

    function automatic string kind_name(input int kind);
        case (kind)
            EDGE:          return "edge";
            RANDOM:        return "random";
            HELD:          return "start held";
            PULSED:        return "start pulsed after dvalid";
            START_INSIDE:  return "start inside the frame";
            PD_INSIDE:     return "power-down inside the frame";
            AFTER_PD:      return "after power-down";
            AFTER_IDLE_PD: return "after idle power-down";
            HELD_RELEASE:  return "start held across a release";
            default:       return "unknown";
        endcase
    endfunction

    function automatic string phase_name(input int phase);
        case (phase)
            IDLE:    return "idle";
            RESET:   return "reset";
            SETTLE:  return "settle";
            FIRST:   return "F";
            GAP:     return "gap";
            SECOND:  return "S";
            RESIDUE: return "P";
            OUTPUT:  return "output";
            default: return "?";
        endcase
    endfunction

    // Phase of frame clock k
    function automatic int phase_of(input int k, input int gap_clocks);
        if (k < RESET_CLOCKS) return RESET;
        k -= RESET_CLOCKS;
        if (k < SETTLE_CLOCKS) return SETTLE;
        k -= SETTLE_CLOCKS;
        if (k < WINDOW_CLOCKS) return FIRST;
        k -= WINDOW_CLOCKS;
        if (k < gap_clocks) return GAP;
        k -= gap_clocks;
        if (k < WINDOW_CLOCKS) return SECOND;
        k -= WINDOW_CLOCKS;
        if (k < RESIDUE_CLOCKS) return RESIDUE;
        k -= RESIDUE_CLOCKS;
        if (k == 0) return OUTPUT;
        return IDLE;
    endfunction

    // Levels {rst1, rst23, fwin, swin, pwin, bitvalid} of a phase
    function automatic logic [5:0] levels_of(input int phase);
        case (phase)
            RESET:   return 6'b110000;
            SETTLE:  return 6'b010000;
            FIRST:   return 6'b011001;
            GAP:     return 6'b010000;
            SECOND:  return 6'b010101;
            RESIDUE: return 6'b000011;
            default: return 6'b000000;
        endcase
    endfunction

    // Weight of P bit m
    function automatic longint p_weight(input int m);
        return longint'(RESIDUE_CLOCKS - 1 - m) * longint'(RESIDUE_CLOCKS - 2 - m) / 2;
    endfunction

    // Code of D, rounded half up and clipped
    // SystemVerilog division truncates toward zero, so the quotient is moved down by one
    // for a negative numerator with a remainder.
    function automatic longint code_of(input longint d);
        longint numerator, denominator, code;
        numerator   = 2 * d * CODE_SCALE + FULL_SCALE;
        denominator = 2 * FULL_SCALE;
        code = numerator / denominator;
        if (numerator % denominator != 0 && numerator < 0) code -= 1;
        if (code < CODE_MIN) code = CODE_MIN;
        if (code > CODE_MAX) code = CODE_MAX;
        return code;
    endfunction

    // Frame under conversion
    bit     busy = 1'b0;
    int     position;
    int     frame_number = 0;
    int     frame_kind;
    int     frame_gap;
    real    frame_vf, frame_vs;
    int     bit_count, f_bits, s_bits, p_bits;
    longint s1, t3, d_expected, code_expected;
    bit     code_due = 1'b0;

    // Next frame, taken when START is accepted
    int  next_kind;
    int  next_gap;
    real next_vf, next_vs;

    int frames = 0;
    int abandoned = 0;
    int requested = 0;
    int planned_abandons = 0;
    int kind_count [KINDS];

    // Rising edges since the release of PD
    // The synchroniser holds the logic cleared through the first SYNC_CLOCKS of them.
    int edges_since_release = 0;

    always @(posedge clk) if (pd === 1'b0) edges_since_release++;
    always @(posedge pd or negedge pd) edges_since_release = 0;

    // Drive the S level once the F window closes
    always @(negedge fwin) vin = frame_vs;

    // Abandon the frame at power-down
    always @(posedge pd) begin
        if (busy || code_due) begin
            abandoned++;
            $display("frame %0d (%s) abandoned by power-down in clock %0d",
                     frame_number, kind_name(frame_kind), position + 1);
        end
        busy = 1'b0;
        code_due = 1'b0;
    end

    task automatic accept();
        busy = 1'b1;
        position = -1;
        frame_number++;
        frame_kind = next_kind;
        frame_gap = next_gap;
        frame_vf = next_vf;
        frame_vs = next_vs;
        gap = frame_gap[5:0];
        vin = frame_vf;
        bit_count = 0;
        f_bits = 0;
        s_bits = 0;
        p_bits = 0;
        s1 = 0;
        t3 = 0;
    endtask

    // Take one bit of the frame
    task automatic collect();
        logic [2:0] window, window_expected;
        int         sign;

        checks++;
        if (y !== 1'b0 && y !== 1'b1)
            fail($sformatf("frame %0d bit %0d: y %b, expected 0 or 1", frame_number, bit_count + 1,
                           y));

        window = {fwin, swin, pwin};
        window_expected = bit_count < WINDOW_CLOCKS ? 3'b100
                        : bit_count < INPUT_BITS    ? 3'b010
                        :                             3'b001;
        checks++;
        if (bit_count < FRAME_BITS && window !== window_expected)
            fail($sformatf("frame %0d bit %0d: fwin swin pwin %b, expected %b",
                           frame_number, bit_count + 1, window, window_expected));
        if (window === 3'b100) f_bits++;
        if (window === 3'b010) s_bits++;
        if (window === 3'b001) p_bits++;

        sign = y === 1'b1 ? 1 : -1;
        if (bit_count < INPUT_BITS) s1 += sign;
        else if (bit_count < FRAME_BITS) t3 += p_weight(bit_count - INPUT_BITS) * sign;
        bit_count++;

        if (bit_count == FRAME_BITS) begin
            d_expected = INPUT_WEIGHT * s1 + t3;
            code_expected = code_of(d_expected);
            code_due = 1'b1;
        end else if (bit_count == FRAME_BITS + 1) begin
            fail($sformatf("frame %0d: BITVALID high for a %0dth clock, expected %0d clocks",
                           frame_number, bit_count, FRAME_BITS));
        end
    endtask

    // Check the DVALID clock of a frame
    task automatic check_code();
        real ideal;
        checks++;
        if (dvalid !== 1'b1) begin
            fail($sformatf("frame %0d: DVALID %b in the clock after the %0dth bit, expected 1",
                           frame_number, dvalid, FRAME_BITS));
            return;
        end
        ideal = (frame_vf - frame_vs) / VREF * CODE_SCALE;
        checks++;
        if (dout !== code_expected)
            fail($sformatf("frame %0d: DOUT %0d, expected %0d from D %0d", frame_number, dout,
                           code_expected, d_expected));
        frames++;
        kind_count[frame_kind]++;
        $display({"frame %0d (%s): gap %0d, VF %+.6f V, VS %+.6f V,",
                  " DOUT %0d, expected %0d, ideal %+.1f"},
                 frame_number, kind_name(frame_kind), frame_gap, frame_vf, frame_vs, dout,
                 code_expected, ideal);
    endtask

    // Check the bit counts at the end of a frame
    task automatic check_counts();
        checks++;
        if (bit_count != FRAME_BITS || f_bits != WINDOW_CLOCKS || s_bits != WINDOW_CLOCKS
            || p_bits != RESIDUE_CLOCKS)
            fail($sformatf({"frame %0d: BITVALID for %0d clocks (F %0d, S %0d, P %0d),",
                            " expected %0d (%0d, %0d, %0d)"},
                           frame_number, bit_count, f_bits, s_bits, p_bits, FRAME_BITS,
                           WINDOW_CLOCKS, WINDOW_CLOCKS, RESIDUE_CLOCKS));
    endtask

    // Reference at each sampling point
    always @(sample) begin
        logic [5:0] seen, expected;
        int         phase;
        bit         was_busy;
        string      where;

        seen = {rst1, rst23, fwin, swin, pwin, bitvalid};
        was_busy = busy;

        if (pd === 1'b1) begin
            // Expect every output low in power-down
            checks++;
            if ({seen, dvalid, clk_en, chop} !== 9'b0)
                fail($sformatf({"power-down: rst1 rst23 fwin swin pwin bitvalid %b, dvalid %b,",
                                " clk_en %b, chop %b, expected all low"},
                               seen, dvalid, clk_en, chop));
        end else if (pd === 1'b0) begin
            checks++;
            if (clk_en !== (edges_since_release > SYNC_CLOCKS))
                fail($sformatf("clk_en %b, expected %b %0d edges after release", clk_en,
                               edges_since_release > SYNC_CLOCKS, edges_since_release));

            // Compare the mode levels with the frame clock
            if (busy) position++;
            phase = busy ? phase_of(position, frame_gap) : IDLE;
            expected = levels_of(phase);
            if (busy)
                where = $sformatf("%s clock %0d of frame %0d", phase_name(phase), position,
                                  frame_number);
            else
                where = $sformatf("idle after frame %0d", frame_number);
            checks++;
            if (seen !== expected)
                fail($sformatf("%s: rst1 rst23 fwin swin pwin bitvalid %b, expected %b", where,
                               seen, expected));

            // Expect DVALID in exactly the clock after the last bit
            if (code_due) begin
                check_code();
                code_due = 1'b0;
            end else begin
                checks++;
                if (dvalid !== 1'b0) fail($sformatf("%s: DVALID %b, expected 0", where, dvalid));
            end

            if (busy && bitvalid === 1'b1) collect();

            if (busy && phase == OUTPUT) begin
                check_counts();
                busy = 1'b0;
            end

            // START counts only when the converter was idle in the clock just seen
            // and the coming edge is past the synchroniser's release.
            if (!was_busy && start === 1'b1 && edges_since_release >= SYNC_CLOCKS) accept();
        end
    end

    // Stimulus helpers
    task automatic queue_frame(input int kind, input real vf, input real vs, input int gap_clocks);
        next_kind = kind;
        next_vf = vf;
        next_vs = vs;
        next_gap = gap_clocks;
        requested++;
    endtask

    task automatic queue_random(input int kind);
        real diff, common;
        diff = draw_volts(0.6);
        common = draw_volts(0.3 - (diff < 0.0 ? -diff : diff) / 2.0);
        queue_frame(kind, common + diff / 2.0, common - diff / 2.0, draw_gap());
    endtask

    task automatic pulse_start();
        @(posedge clk);
        #(PERIOD / 4) start = 1'b1;
        @(posedge clk);
        #(PERIOD / 4) start = 1'b0;
    endtask

    // Wait for the rising edge that opens frame clock k (k >= 1)
    task automatic wait_clock(input int k);
        do @(posedge clk); while (!(busy && position == k - 1));
    endtask

    task automatic convert(input int idle_clocks);
        repeat (idle_clocks) @(posedge clk);
        pulse_start();
        wait (!busy);
    endtask

    // Power down for a number of clocks and release a quarter into a clock
    // A count of zero gives a 14 ns pulse inside one clock.
    task automatic power_down(input real offset, input int clocks);
        #(offset) pd = 1'b1;
        #1;
        checks++;
        if ({rst1, rst23, fwin, swin, pwin, bitvalid, dvalid, clk_en} !== 8'b0)
            fail($sformatf({"just after power-down: rst1 rst23 fwin swin pwin bitvalid dvalid",
                            " clk_en %b, expected all low"},
                           {rst1, rst23, fwin, swin, pwin, bitvalid, dvalid, clk_en}));
        if (clocks == 0) begin
            #14 pd = 1'b0;
        end else begin
            repeat (clocks) @(posedge clk);
            #(PERIOD / 4) pd = 1'b0;
        end

        // Let a START pulsed next reach the first edge after the synchroniser's release
        repeat (SYNC_CLOCKS - 1) @(posedge clk);
    endtask

    task automatic summary();
        $display("frames converted, by kind:");
        for (int kind = 0; kind < KINDS; kind++)
            if (kind != PD_INSIDE) $display("  %s: %0d", kind_name(kind), kind_count[kind]);
        $display("frames abandoned by power-down: %0d", abandoned);
        $display("frames = %0d", frames);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
    endtask

    // Stop a run that hangs
    initial begin
        #(WATCHDOG);
        fail($sformatf("stimulus still running at the %.0f ms watchdog, expected it done",
                       WATCHDOG / 1.0e6));
        summary();
        $finish;
    end

    // Edge cases: VF - VS of +-0.6 V, +-0.31 V and 0 V, and VF = VS = +-0.3 V
    real edge_f [7] = '{0.3, -0.3, 0.155, -0.155, 0.0, 0.3, -0.3};
    real edge_s [7] = '{-0.3, 0.3, -0.155, 0.155, 0.0, 0.3, -0.3};
    int  edge_gap [3] = '{0, 8, 63};

    initial begin
        int target;

        if (!$value$plusargs("seed=%d", seed)) seed = DEFAULT_SEED;
        $display("logic bench with seed %0d", seed);

        // Power up with PD high
        pd = 1'bx;
        #1 pd = 1'b1;
        repeat (4) @(posedge clk);
        #(PERIOD / 4) pd = 1'b0;
        repeat (3) @(posedge clk);

        // Edges of the input range at each gap
        $display("edge frames");
        for (int g = 0; g < 3; g++)
            for (int i = 0; i < 7; i++) begin
                queue_frame(EDGE, edge_f[i], edge_s[i], edge_gap[g]);
                convert(draw(4));
            end

        // Random inputs and reset levels
        $display("random frames");
        for (int i = 0; i < 40; i++) begin
            queue_random(RANDOM);
            convert(draw(6));
        end

        // Back to back with START held
        $display("frames back to back, START held");
        queue_random(HELD);
        @(posedge clk);
        #(PERIOD / 4) start = 1'b1;
        for (int i = 0; i < 6; i++) begin
            wait (busy);
            if (i < 5) begin
                queue_random(HELD);
            end else begin
                @(posedge clk);
                #(PERIOD / 4) start = 1'b0;
            end
            wait (!busy);
        end

        // Back to back with START pulsed right after DVALID
        $display("frames back to back, START pulsed after DVALID");
        for (int i = 0; i < 6; i++) begin
            queue_random(PULSED);
            convert(0);
        end

        // START pulsed inside a frame, which must not restart it
        $display("frames with START inside");
        for (int i = 0; i < 9; i++) begin
            queue_random(START_INSIDE);
            pulse_start();
            case (i)
                0: target = 1;
                1: target = 2;
                2: target = 3 + draw(40);
                3: target = 43 + draw(next_gap + 1);
                4: target = 43 + next_gap + draw(40);
                5: target = 83 + next_gap + draw(146);
                6: target = 229 + next_gap;
                7: target = 230 + next_gap;
                default: target = 231 + next_gap;
            endcase
            wait_clock(target);
            #(PERIOD / 4) start = 1'b1;
            @(posedge clk);
            #(PERIOD / 4) start = 1'b0;
            wait (!busy);
        end

        // Power-down inside a frame, then a frame that must convert
        $display("frames abandoned by power-down");
        for (int i = 0; i < 10; i++) begin
            queue_random(PD_INSIDE);
            if (i == 3 || i == 4) next_gap = 8 + 55 * (i - 3);
            planned_abandons++;
            pulse_start();
            case (i)
                0: target = 0;
                1: target = 2;
                2: target = 3 + draw(40);
                3: target = 43 + draw(next_gap);
                4: target = 43 + draw(next_gap);
                5: target = 43 + next_gap + draw(40);
                6: target = 83 + next_gap;
                7: target = 83 + next_gap + draw(146);
                8: target = 230 + next_gap;
                default: target = 83 + next_gap + draw(146);
            endcase
            if (target > 0) wait_clock(target);
            power_down(5.0 + $itor(draw(40)), i == 9 ? 0 : 1 + draw(20));
            queue_random(AFTER_PD);
            convert(draw(3));
        end

        // Power-down between frames
        $display("frames after an idle power-down");
        for (int i = 0; i < 3; i++) begin
            repeat (1 + draw(4)) @(posedge clk);
            power_down(5.0 + $itor(draw(50)), 1 + draw(10));
            queue_random(AFTER_IDLE_PD);
            convert(draw(3));
        end

        // Hold START across a release, which must start the frame once clear falls
        $display("frames with START held across a release");
        for (int i = 0; i < 3; i++) begin
            repeat (1 + draw(4)) @(posedge clk);
            queue_random(HELD_RELEASE);
            #(5.0 + $itor(draw(40))) pd = 1'b1;
            #(PERIOD / 4) start = 1'b1;
            repeat (1 + draw(5)) @(posedge clk);
            #(PERIOD / 4) pd = 1'b0;
            wait (busy);
            @(posedge clk);
            #(PERIOD / 4) start = 1'b0;
            wait (!busy);
        end

        repeat (5) @(posedge clk);

        // Account for every frame
        checks++;
        if (frames != requested - planned_abandons)
            fail($sformatf("%0d frames completed, expected %0d", frames,
                           requested - planned_abandons));
        checks++;
        if (abandoned != planned_abandons)
            fail($sformatf("%0d frames abandoned, expected %0d", abandoned, planned_abandons));

        summary();
        $finish;
    end

endmodule
