// Loop real-number model

`timescale 1ns / 1ps

module loop_model (
    input  logic clk,
    input  real  vin,
    input  logic pd,
    input  logic rst1,
    input  logic rst23,
    input  logic fwin,
    input  logic swin,
    input  logic pwin,
    output logic y
);

    // Design capacitors (Loop coefficients, Capacitors)
    localparam real FEMTO = 1.0e-15;
    localparam real CS2   = 250 * FEMTO;
    localparam real CI2   = 670 * FEMTO;
    localparam real CI3   = 720 * FEMTO;
    localparam real CAP1  = 140 * FEMTO;
    localparam real CAP2  = 65 * FEMTO;
    localparam real CAP3  = 70 * FEMTO;
    localparam real CPAR  = 25 * FEMTO;
    localparam real SUMMER_TOTAL = CAP1 + CAP2 + CAP3 + CPAR;

    // Loop coefficients
    localparam real B  = 1.0 / 3.0;  // Cs / Ci = 1.5 pF / 4.5 pF
    localparam real C1 = CS2 / CI2;
    localparam real C2 = CS2 / CI3;
    localparam real A0 = 0.0;        // no input branch is built
    localparam real A1 = CAP1 / SUMMER_TOTAL;
    localparam real A2 = CAP2 / SUMMER_TOTAL;
    localparam real A3 = CAP3 / SUMMER_TOTAL;

    // IEEE 754 infinity
    localparam logic [63:0] INFINITY = 64'h7ff0_0000_0000_0000;

    // Block parameters, ideal by default
    real ota1_gain_db = $bitstoreal(INFINITY);
    real ota1_swing_v = $bitstoreal(INFINITY);
    real ota2_gain_db = $bitstoreal(INFINITY);
    real ota2_swing_v = $bitstoreal(INFINITY);
    real comparator_offset_v = 0.0;
    real vref = 0.6;

    real v1 = 0.0;
    real v2 = 0.0;
    real v3 = 0.0;
    real u, summer, sign;
    logic decision;
    real v1_next, v2_next, v3_next;

    // Parse one real plusarg
    // $value$plusargs with %f reads a non-number as 0 after a warning, so the text is
    // parsed here and anything but one whole number or inf stops the run.
    task automatic parse_real(input string name, input string text, output real value);
        string rest;
        int    count;
        if (text == "inf") begin
            value = $bitstoreal(INFINITY);
            return;
        end
        count = $sscanf(text, "%f%s", value, rest);
        if (count != 1 || value != value)
            $fatal(1, "loop_model: +%s=%s is not a number", name, text);
    endtask

    task automatic require_positive(input string name, input real value);
        if (!(value > 0.0))
            $fatal(1, "loop_model: +%s must be positive, got %g", name, value);
    endtask

    // Read the block parameters
    initial begin
        string text;
        if ($value$plusargs("ota1_gain_db=%s", text)) parse_real("ota1_gain_db", text, ota1_gain_db);
        if ($value$plusargs("ota1_swing_v=%s", text)) parse_real("ota1_swing_v", text, ota1_swing_v);
        if ($value$plusargs("ota2_gain_db=%s", text)) parse_real("ota2_gain_db", text, ota2_gain_db);
        if ($value$plusargs("ota2_swing_v=%s", text)) parse_real("ota2_swing_v", text, ota2_swing_v);
        if ($value$plusargs("comparator_offset_v=%s", text))
            parse_real("comparator_offset_v", text, comparator_offset_v);
        if ($value$plusargs("vref=%s", text)) parse_real("vref", text, vref);

        require_positive("ota1_gain_db", ota1_gain_db);
        require_positive("ota1_swing_v", ota1_swing_v);
        require_positive("ota2_gain_db", ota2_gain_db);
        require_positive("ota2_swing_v", ota2_swing_v);
        require_positive("vref", vref);

        $display({"loop_model: ota1_gain_db=%g ota1_swing_v=%g ota2_gain_db=%g ota2_swing_v=%g",
                  " comparator_offset_v=%g vref=%g"},
                 ota1_gain_db, ota1_swing_v, ota2_gain_db, ota2_swing_v, comparator_offset_v, vref);
    end

    // Finite-gain SC integrator
    // With the summing node at -V/A, charge conservation over one transfer gives
    //   V[n+1] = V[n] (1 + 1/A) / (1 + (1 + k)/A) + k x[n] / (1 + (1 + k)/A),  k = Cs/Ci,
    // a pole at about 1 - k/A and a gain short by about (1 + k)/A. An infinite A gives
    // V + k x exactly, as in the ideal loop. The summing node's parasitic capacitance is
    // left out, and it would add Cp/Ci to the 1 + k term.
    function automatic real integrate(input real state, input real sample, input real ratio,
                                      input real gain_db, input real swing_v);
        real inverse_gain, leak, weight, result;
        inverse_gain = 10.0 ** (-gain_db / 20.0);
        leak   = (1.0 + inverse_gain) / (1.0 + (1.0 + ratio) * inverse_gain);
        weight = ratio / (1.0 + (1.0 + ratio) * inverse_gain);
        result = leak * state + weight * sample;

        // Clip at the output swing
        if (result > swing_v)       result = swing_v;
        else if (result < -swing_v) result = -swing_v;
        return result;
    endfunction

    // Start from a known decision
    initial y = 1'b0;

    // One clock of the loop
    // phi1 is the high half of clk. The comparator decides at its fall, and the
    // decision is held through phi2 to the next rising edge, where the decimator takes it.
    always @(negedge clk or posedge pd) begin
        if (pd) begin
            v1 = 0.0;
            v2 = 0.0;
            v3 = 0.0;
            y <= 1'b0;
        end else begin
            if (fwin || swin || pwin) begin
                // Take the premodulated sample
                // In P the bottom plates of Cs are shorted, so the sample is zero.
                if (fwin)      u = vin;
                else if (swin) u = -vin;
                else           u = 0.0;

                // Decide at the fall of phi1
                summer   = A0 * u + A1 * v1 + A2 * v2 + A3 * v3;
                decision = summer + comparator_offset_v > 0.0;
                sign     = decision ? 1.0 : -1.0;
                y <= decision;

                // Transfer in phi2
                v1_next = integrate(v1, u - vref * sign, B, ota1_gain_db, ota1_swing_v);
                v2_next = v2;
                v3_next = v3;
                if (pwin) begin
                    v2_next = integrate(v2, v1, C1, ota2_gain_db, ota2_swing_v);
                    v3_next = integrate(v3, v2, C2, ota2_gain_db, ota2_swing_v);
                end
                v1 = v1_next;
                v2 = v2_next;
                v3 = v3_next;
            end

            // Hold the integrators in reset
            if (rst1) v1 = 0.0;
            if (rst23) begin
                v2 = 0.0;
                v3 = 0.0;
            end
        end
    end

endmodule
