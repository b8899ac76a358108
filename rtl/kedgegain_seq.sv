// kedgegain_seq: the test sequencer of kedgegain (sky130_fd_sc_hd).
//
// Ports
//   TCK      in   tester clock; every state change in test mode happens on its rising edge
//   RST_N    in   asynchronous reset, active low
//   TEST     in   1 = test mode
//   GAIN     in   [2:0] gain code of normal mode, binary
//   G        out  [2:0] gain code to the IP's G2..G0 pins
//   TSEL     out  1 = the IP takes the tester input TIN
//   STROBE   out  1 for the TCK period in which G = 0 of a test pass
//
// Behaviour (datasheet wording)
//   Normal mode (TEST low, or RST_N low): G = GAIN, TSEL = 0, STROBE = 0. G is combinational
//   from GAIN through one multiplexer a bit: it needs no TCK, and a GAIN change reaches G after
//   the multiplexer's delay only.
//   Test mode: TEST is sampled by the rising edge of TCK. The first rising TCK edge at which
//   TEST is high starts a pass: TSEL = 1, G = 0 and STROBE = 1. Each following rising edge
//   steps G by one, 0, 1, ... 7, and after 7 wraps to 0, when STROBE is high again for that
//   period. A tester counting periods from the rising edge of STROBE reads all eight gains in
//   one pass of eight TCK periods.
//   TEST falling, at any point of a pass, ends test mode at once, without a TCK edge:
//   TSEL = 0, STROBE = 0 and G = GAIN after a gate delay, and the pass is forgotten. TEST
//   rising again always starts a new pass at code 0 with STROBE, on the first rising TCK edge
//   at which TEST is high.
//   RST_N low, at any point of a pass, does the same at once: TSEL = 0, STROBE = 0, G = GAIN.
//   After RST_N rises with TEST high, the first rising TCK edge starts a pass at code 0 with
//   STROBE.
//   TEST and RST_N are asynchronous to TCK; the tester changes them away from the rising TCK
//   edge (for example on the falling edge), so that the edge that starts a pass is well
//   defined.
//
// Implementation: TEST low and RST_N low both clear every flip-flop asynchronously (clr_n =
// RST_N & TEST), and the same condition gates the outputs: TSEL = clr_n & active_q, STROBE =
// clr_n & strobe_q, and G = GAIN unless clr_n & active_q. So in normal mode the outputs follow
// TEST, RST_N and GAIN alone, whatever the flip-flops hold: in RTL simulation they are known
// with TEST low from power-up and TCK never running, when the clear sees no edge and the
// flip-flops stay unknown (silicon clears on the level). The flip-flops still start unknown in
// simulation: test mode is entered from a known state after clr_n has fallen once (RST_N
// pulsed, or TEST high then low).
// TSEL and STROBE cannot glitch in test mode: each is an AND of its flip-flop's output with
// RST_N and TEST, and in test mode those two are steady high, so the flip-flop's output is the
// gate's only moving input, on a single path; the output changes only when that flip-flop does
// (one transition for one transition, no reconverging paths that could race). When clr_n
// falls, the gate's input and the flip-flop (cleared) both fall, so the output falls once;
// when clr_n rises, the flip-flops are already clear and the output stays low until a TCK
// edge starts a pass.
// G is the multiplexed counter; in test mode a code step that changes more than one bit (3 to
// 4, 7 to 0) can show an intermediate code for the skew between the counter's flip-flops, a
// fraction of a nanosecond, which falls inside the code-step settling the tester skips.

module kedgegain_seq (
    input  logic       TCK,
    input  logic       RST_N,
    input  logic       TEST,
    input  logic [2:0] GAIN,
    output logic [2:0] G,
    output logic       TSEL,
    output logic       STROBE
);

    logic       clr_n;     // 0: reset or normal mode (clears the flip-flops, gates the outputs)
    logic       active_q;  // a pass is running
    logic [2:0] cnt_q;     // code of the pass
    logic       strobe_q;  // the period of code 0
    logic       pass;      // a pass is running and test mode holds

    assign clr_n = RST_N & TEST;

    always_ff @(posedge TCK or negedge clr_n) begin
        if (!clr_n) begin
            active_q <= 1'b0;
            cnt_q    <= 3'd0;
            strobe_q <= 1'b0;
        end else if (!active_q) begin
            // first edge with TEST high: code 0 with STROBE
            active_q <= 1'b1;
            cnt_q    <= 3'd0;
            strobe_q <= 1'b1;
        end else begin
            cnt_q    <= cnt_q + 3'd1;
            strobe_q <= (cnt_q == 3'd7);
        end
    end

    // outputs gated by clr_n: normal mode does not depend on the flip-flops' state
    assign pass   = clr_n & active_q;
    assign TSEL   = pass;
    assign STROBE = clr_n & strobe_q;
    assign G      = pass ? cnt_q : GAIN;

endmodule
