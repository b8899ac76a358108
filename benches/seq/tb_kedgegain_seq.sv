// tb_kedgegain_seq: self-checking bench of rtl/kedgegain_seq.sv (Icarus, -g2012).
//
// A reference model, written from the behaviour in the RTL's header and not from its code,
// runs beside the design: two procedures, one for the asynchronous inputs (TEST, RST_N) and
// one for the rising TCK edge, update the model's state (in a pass or not, the pass's code);
// the expected outputs follow from that state and GAIN. After every stimulus event (a TCK edge,
// a change of TEST, RST_N or GAIN) the bench waits CHECK_NS and compares G, TSEL and STROBE
// with the model (===, so an unknown or floating output is a failure), and also checks each
// output for X or Z on its own. TCK runs at the flow's 100 ns period. TEST, RST_N and GAIN
// change in the low half of TCK, away from the rising edge, as the datasheet asks.
//
// Sequences: the power-up case on a second instance (dut_pu), the normal use of the IP: TEST
// low from time 0, its TCK held low for the whole run (no edge at all), RST_N pulsed and GAIN
// stepped through the eight codes before, during and after the pulse; G must equal GAIN and
// TSEL, STROBE be 0, each known, at every check (the flip-flops' clear sees no edge there, so
// this holds only if the outputs do not depend on the flip-flops' state). Then, on dut, the
// reset test (RST_N starts high and drops: every output must become known),
// directed passes (three whole passes with wrap), normal mode with and without TCK, TEST
// falling and rising in the middle of a pass, a short TEST low pulse between two edges, RST_N
// in the middle of a pass, GAIN changes during a pass; then N_RANDOM cycles of seeded random
// TEST, RST_N and GAIN (fixed seed); each kind of random event (TEST falling, RST_N low and a
// short TEST pulse in a pass, a wrap, a GAIN change in a pass) must occur, or the bench fails.
//
// Output: one line a failure (the first MAX_SHOWN), then
//   seq bench complete: random cycles = <N_RANDOM>, checks = <n>
//   seq bench failures: <n>
// The runner (run.sh) checks the completion line against the count it asked for.

`timescale 1ns/1ps

`ifndef N_RANDOM
`define N_RANDOM 20000
`endif
`ifndef SEED
`define SEED 20250611
`endif

module tb_kedgegain_seq;

    localparam real HALF_NS  = 50.0;  // TCK half period: the flow's 100 ns period
    localparam real CHECK_NS = 5.0;   // from a stimulus to the check of its outputs
    localparam int  MAX_SHOWN = 30;

    logic       TCK, RST_N, TEST;
    logic [2:0] GAIN;
    wire  [2:0] G;
    wire        TSEL, STROBE;

    kedgegain_seq dut (.TCK(TCK), .RST_N(RST_N), .TEST(TEST), .GAIN(GAIN),
                       .G(G), .TSEL(TSEL), .STROBE(STROBE));

    // the power-up instance: TEST low from time 0 and no TCK edge in the whole run
    logic       pu_RST_N = 1'b1;   // high at time 0, then pulsed
    logic       pu_TEST  = 1'b0;   // low from time 0: normal mode, the clear sees no edge
    logic [2:0] pu_GAIN  = 3'd6;
    wire        pu_TCK   = 1'b0;   // the tester clock does not run in normal use
    wire  [2:0] pu_G;
    wire        pu_TSEL, pu_STROBE;

    kedgegain_seq dut_pu (.TCK(pu_TCK), .RST_N(pu_RST_N), .TEST(pu_TEST), .GAIN(pu_GAIN),
                          .G(pu_G), .TSEL(pu_TSEL), .STROBE(pu_STROBE));

    // ---------------------------------------------------------------- reference model
    bit     m_pass;     // a pass is running
    int     m_code;     // code of the pass, 0..7
    bit     m_known;    // the model's state is defined (after the first reset)

    function automatic void model_async();
        // TEST low or RST_N low: out of test mode at once, the pass forgotten
        if (RST_N === 1'b0 || TEST === 1'b0) begin
            m_pass  = 0;
            m_code  = 0;
            if (RST_N === 1'b0) m_known = 1;
        end
    endfunction

    function automatic void model_rise();
        if (RST_N === 1'b1 && TEST === 1'b1) begin
            if (!m_pass) begin
                m_pass = 1;       // the first edge with TEST high: code 0
                m_code = 0;
            end else begin
                m_code = (m_code == 7) ? 0 : m_code + 1;
            end
        end
    endfunction

    // ---------------------------------------------------------------- checks
    int failures = 0;
    int checks = 0;
    string phase = "start";

    task automatic fail(input string what);
        failures++;
        if (failures <= MAX_SHOWN)
            $display("FAIL at %0t ps [%s]: %s (TEST=%b RST_N=%b GAIN=%0d | G=%b TSEL=%b STROBE=%b)",
                     $time, phase, what, TEST, RST_N, GAIN, G, TSEL, STROBE);
    endtask

    task automatic check();
        logic [2:0] eg;
        logic       et, es;
        checks++;
        // each output on its own for X or Z ($isunknown of a concatenation is not trusted here)
        if (^G === 1'bx)      fail("G unknown or floating");
        if (TSEL === 1'bx || TSEL === 1'bz)     fail("TSEL unknown or floating");
        if (STROBE === 1'bx || STROBE === 1'bz) fail("STROBE unknown or floating");
        if (!m_known) begin
            fail("check before the model's first reset");
            return;
        end
        et = m_pass;
        eg = m_pass ? m_code[2:0] : GAIN;
        es = m_pass && (m_code == 0);
        if (G !== eg)      fail($sformatf("G expected %0d", eg));
        if (TSEL !== et)   fail($sformatf("TSEL expected %b", et));
        if (STROBE !== es) fail($sformatf("STROBE expected %b", es));
    endtask

    // the power-up instance: normal mode, G = GAIN, TSEL = STROBE = 0, each output known
    task automatic fail_pu(input string what);
        failures++;
        if (failures <= MAX_SHOWN)
            $display("FAIL at %0t ps [%s]: dut_pu %s (TEST=%b RST_N=%b GAIN=%0d | G=%b TSEL=%b STROBE=%b)",
                     $time, phase, what, pu_TEST, pu_RST_N, pu_GAIN, pu_G, pu_TSEL, pu_STROBE);
    endtask

    task automatic check_pu();
        checks++;
        if (^pu_G === 1'bx)                           fail_pu("G unknown or floating");
        if (pu_TSEL === 1'bx || pu_TSEL === 1'bz)     fail_pu("TSEL unknown or floating");
        if (pu_STROBE === 1'bx || pu_STROBE === 1'bz) fail_pu("STROBE unknown or floating");
        if (pu_G !== pu_GAIN)    fail_pu($sformatf("G expected GAIN = %0d", pu_GAIN));
        if (pu_TSEL !== 1'b0)    fail_pu("TSEL expected 0");
        if (pu_STROBE !== 1'b0)  fail_pu("STROBE expected 0");
    endtask

    task automatic pu_gains();
        for (int g = 0; g < 8; g++) begin
            pu_GAIN = g[2:0];
            #(CHECK_NS) check_pu();
        end
    endtask

    // ---------------------------------------------------------------- stimulus
    // TCK is low between stimuli. tick(): rising edge, check, falling edge; inputs are changed
    // only after the falling edge (set_*), so they never move near a rising edge.
    int cycles = 0;

    task automatic tick();
        #(HALF_NS - CHECK_NS) TCK = 1'b1;
        model_rise();
        #(CHECK_NS) check();
        #(HALF_NS - CHECK_NS) TCK = 1'b0;
        #(CHECK_NS) check();
        cycles++;
    endtask

    task automatic ticks(input int n);
        repeat (n) tick();
    endtask

    task automatic set_test(input logic v);
        TEST = v;
        model_async();
        #(CHECK_NS) check();
    endtask

    task automatic set_rst(input logic v);
        RST_N = v;
        model_async();
        #(CHECK_NS) check();
    endtask

    task automatic set_gain(input logic [2:0] v);
        GAIN = v;
        #(CHECK_NS) check();
    endtask

    // a pass of codes expected from the model: n edges, each checked
    task automatic expect_codes(input int n, input int first);
        for (int k = 0; k < n; k++) begin
            tick();
            if (m_code != (first + k) % 8 || !m_pass) fail("model out of step with the directed sequence");
        end
    endtask

    int seed = `SEED;
    int r;
    // coverage of the random sequence: each kind of event must occur, or the bench fails
    int cov_test_fall = 0;   // TEST falling in a pass, past code 0
    int cov_reset = 0;       // RST_N low in a pass, past code 0
    int cov_pulse = 0;       // a short TEST pulse between two edges in a pass
    int cov_wrap = 0;        // a wrap from 7 to 0
    int cov_gain = 0;        // a GAIN change in a pass

    initial begin
        TCK = 1'b0;
        RST_N = 1'b1;       // high at time 0: its fall is an edge the design sees
        TEST = 1'b1;
        GAIN = 3'd5;
        m_pass = 0; m_code = 0; m_known = 0;

        // ---- power-up in normal use (dut_pu): TEST low from time 0, no TCK, RST_N pulsed
        phase = "power-up";
        #(CHECK_NS) check_pu();                    // GAIN = 6 from time 0, before the pulse
        pu_gains();
        pu_RST_N = 1'b0; #(CHECK_NS) check_pu();   // the pulse: TEST and RST_N both low
        pu_gains();
        pu_RST_N = 1'b1; #(CHECK_NS) check_pu();   // released, TEST still low: normal mode
        pu_gains();
        pu_GAIN = 3'd3; #(CHECK_NS) check_pu();

        // ---- reset test: from power-up (unknown state) RST_N drops; every output known
        phase = "reset";
        #20;
        set_rst(1'b0);      // TEST high, RST_N low: normal mode, G = GAIN
        set_gain(3'd2);
        ticks(3);           // clock held in reset: nothing moves
        set_rst(1'b1);      // released with TEST high: the next edge starts a pass

        // ---- three whole passes and the wrap
        phase = "passes";
        expect_codes(24, 0);

        // ---- normal mode: G follows GAIN without a clock, and with one
        phase = "normal";
        set_test(1'b0);
        for (int g = 0; g < 8; g++) set_gain(g[2:0]);
        for (int g = 7; g >= 0; g--) begin
            set_gain(g[2:0]);
            tick();
        end

        // ---- TEST rising starts at code 0 with STROBE on the first edge
        phase = "test rise";
        set_gain(3'd6);
        set_test(1'b1);     // no edge yet: still G = GAIN
        expect_codes(5, 0);

        // ---- GAIN changes during a pass do not reach G
        phase = "gain in pass";
        for (int g = 0; g < 8; g++) begin
            set_gain(g[2:0]);
            tick();
        end

        // ---- TEST falling mid-pass: G = GAIN at once; rising again: a new pass from 0
        phase = "test fall mid-pass";
        set_test(1'b0);
        set_gain(3'd3);
        ticks(2);
        set_test(1'b1);
        expect_codes(12, 0);

        // ---- a TEST low pulse between two edges, mid-pass: the next edge is code 0 again
        phase = "test pulse";
        ticks(2);
        TEST = 1'b0; model_async(); #2 check();
        TEST = 1'b1; model_async(); #2 check();
        expect_codes(9, 0);

        // ---- RST_N low mid-pass: normal mode at once; released: a new pass from 0
        phase = "reset mid-pass";
        ticks(3);
        set_gain(3'd1);
        set_rst(1'b0);
        ticks(2);
        set_test(1'b0);
        set_test(1'b1);
        set_rst(1'b1);
        expect_codes(10, 0);

        // ---- a RST_N low pulse between two edges, mid-pass
        phase = "reset pulse";
        ticks(4);
        RST_N = 1'b0; model_async(); #2 check();
        RST_N = 1'b1; model_async(); #2 check();
        expect_codes(9, 0);

        // ---- TEST falling while RST_N is low, released in normal mode
        phase = "reset in normal";
        set_rst(1'b0);
        set_test(1'b0);
        set_rst(1'b1);
        ticks(3);
        set_test(1'b1);
        expect_codes(3, 0);

        // ---- seeded random sequence: N_RANDOM cycles
        phase = "random";
        for (int c = 0; c < `N_RANDOM; c++) begin
            r = $random(seed);
            case (r[3:0])
                4'd0: if (r[7:4] < 4'd6) begin                       // a mode change
                          if (TEST && m_pass && m_code != 0) cov_test_fall++;
                          set_test(~TEST);
                      end
                4'd1: if (r[7:4] < 4'd3) begin                      // a reset pulse
                          if (m_pass && m_code != 0) cov_reset++;
                          set_rst(1'b0);
                          if (r[8]) tick();
                          set_rst(1'b1);
                      end
                4'd2, 4'd3: begin
                          if (m_pass && GAIN != r[10:8]) cov_gain++;
                          set_gain(r[10:8]);
                      end
                4'd4: if (r[7:4] < 4'd2) begin                       // a short TEST pulse
                          if (TEST && m_pass) cov_pulse++;
                          TEST = ~TEST; model_async(); #2 check();
                          TEST = ~TEST; model_async(); #2 check();
                      end
                default: ;
            endcase
            if (m_pass && m_code == 7 && TEST && RST_N) cov_wrap++;
            tick();
        end
        $display("seq bench coverage: test falls in a pass %0d, resets in a pass %0d, test pulses in a pass %0d, wraps %0d, gain changes in a pass %0d",
                 cov_test_fall, cov_reset, cov_pulse, cov_wrap, cov_gain);
        if (cov_test_fall == 0 || cov_reset == 0 || cov_pulse == 0 || cov_wrap == 0 || cov_gain == 0)
            fail("the random sequence missed a kind of event (coverage above)");

        // dut_pu at the end of the run: still normal mode, TCK never ran
        phase = "power-up end";
        check_pu();

        $display("seq bench complete: random cycles = %0d, checks = %0d, cycles = %0d",
                 `N_RANDOM, checks, cycles);
        $display("seq bench failures: %0d", failures);
        $finish;
    end

endmodule
