`timescale 1ns / 1ps
// skew_cal: the edge clock's skew trim of kascaderx, the training step after the CDR's lock
// (train_seq's step 7, SKEW), run with the CDR tracking and the PRBS7 training pattern at the
// pads. One clock = one 500 MHz word.
//
// What it trims. The lane's edge slicers ee (on cke) and eo (on cke_b) both sample the data's
// transitions, and the bang-bang CDR locks the sum of their Alexander votes to zero. When cke_b
// is not 62.5 ps after cke, the loop puts the two clocks either side of the data's crossing:
// ee then votes one way and eo the other, and the loop's gain at its lock point is lower (its
// votes come from the tails of the crossing's spread, not its centre). The trim code tsk (4
// bits, 16 codes, reset code SKEW_RESET = 8; a higher code delays cke_b more; the lane's
// interface) moves cke_b alone.
//
// Decision. The Alexander vote of each data transition (cdr_bbpd's: +1 clock early, the edge
// sample equal to the older bit; -1 clock late, equal to the later one; 0 with no transition)
// is taken apart for the two edge slicers: the edge word's even bits E[0], E[2], .., E[30] are
// ee's samples (streams e_0, e_2, e_4, e_6), its odd bits E[1], .., E[31] eo's (e_1 .. e_7;
// the pair across the word boundary is the previous word's D[31], E[31] with this word's
// D[0], an eo vote). A reading sums, over VOTE_WORDS words, eo's votes less ee's: above zero,
// eo votes "early" more than ee, so cke_b is early against cke + 62.5 ps and the code steps up
// (later); zero or below (a tie reads low, as in offset_cal) it steps down. Per word the
// difference is one popcount of the transitions that count for eo-early (an eo sample early or
// an ee sample late) less one of the others, registered; the reading's accumulator takes
// VOTE_WORDS of those registered words and its sign is read from registers alone.
//
// Rule, the same as the slicers' (rtl/offset_cal.sv): start at code SKEW_RESET; read; step the
// code by one the reading's way; read again; stop at the first code whose decision differs from
// the previous code's decision: that code is the result. If the code would leave 0..15, the
// step has timed out: timed_out is set (rx_regs' TRAIN[3]), the code stays at the range's end
// (15 upward, 0 downward), and done is set as for a result.
// Why a time-out does not fail training: the trim only improves the CDR's lock (its gain at the
// lock point, and with it the frequency offset it holds); the data clock, and so what the lane
// delivers, are set by the CDR, not by this trim. A die whose skew lies beyond the trim's range
// keeps the nearest code, and the PRBS step that follows judges whether its data pass, as it
// does for every die; the flag says that the trim ran out of range, for the link layer or a
// test to read. Failing the lane there would stop a lane that carries data for a figure it
// meets without the trim at 0 ppm.
//
// Bound: the rule is monotonic up to its first toggle (every step goes the way of the first
// decision), so from code 8 it stops, or would leave 0..15, within 9 readings whatever the
// votes (8 down to 0 and the reading there: 9; 8 up to 15: 8), so within
// 9 x (WAIT_WORDS + VOTE_WORDS + 1) words of its start: 1,233 with the defaults. train_seq needs
// no time-out of its own for the step (tests/test_logic_skew.py times the bound with the
// votes stuck either way).
//
// Power: the transitions are gated with busy, so that outside the step (the rest of training
// and every word after it) the popcount trees, the vote register and the accumulator hold still
// while the words keep changing: the step runs once a training, the words never stop. busy
// rises at start, WAIT_WORDS words before the first word the reading adds.
//
// Timing: after start (code 8) and after every code change the block lets WAIT_WORDS words pass
// (the trim reaching cke_b, the deserialiser's pipeline of two to five ck2g cycles, this
// block's vote register, and the CDR moving the data clock by half the trim's step, which its
// loop does within a few of its updates), then adds the VOTE_WORDS words of the reading, and
// decides in the word after them: one down-counter, loaded with WAIT_WORDS + VOTE_WORDS, waits
// while above VOTE_WORDS, adds while 1..VOTE_WORDS, decides at 0. upd is high for the one clock
// after the code changes (start included: the clock in which the new code appears). The code
// is a register that changes only on this loop's update. abort (training restarted while the
// step runs) stops the loop and leaves the code where it was, until the next start.
//
// Why VOTE_WORDS = 128 (rtl/skew_defaults.svh). The rule stops at its first wrong reading, so a
// reading must be right whenever the residual skew is a trim step (about 0.5 ps) or more. On
// the behavioural lane (model: the logic bench's tt pulse, ideal interpolator tables, 0.3 ps rms
// jitter, 5.85 mV rms of noise at every decision; `benches/logic.py --skew-stats` on commit
// c7f7800), at the two interpolator codes either side of the CDR's lock point, eo's votes less
// ee's were +1.90 to +2.08 a word (sd 3.11 to 3.76) with cke_b 0.5 ps early, -1.15 to -2.62
// (sd 2.71 to 4.18) 0.5 ps late, +0.00 to +0.08 (sd 2.91 to 3.98) with no skew, and +3.4 to
// +4.6 / -1.7 to -5.5 at 1 ps early / late. Over 128 words the weakest of those at 0.5 ps
// (-1.15, sd 2.71) lies 4.8 sd from the tie, over 64 words 3.4 sd: 128 leaves room for a die
// whose crossings spread wider than the model's. With no skew the mean is zero within its
// spread: each reading is then a toss, and the rule stops at the first change of the tosses.
// Why WAIT_WORDS = 8: the trim reaches the word register within two words (the deserialiser's
// two to five ck2g cycles) and this block's vote register one word later; a step of eo by
// 0.5 ps moves the CDR's balance point by a quarter of a ps, less than its proportional step
// (48 / 256 codes, 0.37 ps) moves it at each update, every two words: 8 words cover both with
// room. The logic bench's skew cases (benches/logic.py; docs/notes/logic-skew-cal.md) hold the
// step's codes and its words on the RTL.
`include "skew_defaults.svh"
module skew_cal #(
    parameter int WAIT_WORDS = `SKEW_WAIT_WORDS,
    parameter int VOTE_WORDS = `SKEW_VOTE_WORDS
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,      // one clock: train from code SKEW_RESET
    input  logic        abort,      // one clock: stop (training restarted), the code stays
    input  logic [31:0] d_word,
    input  logic [31:0] e_word,
    output logic [3:0]  code,       // tsk
    output logic        busy,
    output logic        done,       // high once the rule stopped, until the next start
    output logic        timed_out,  // the code would have left 0..15 (with done)
    output logic        upd
);
    localparam int CBITS = $clog2(WAIT_WORDS + VOTE_WORDS + 1);   // a step's words
    localparam logic [CBITS-1:0] STEP_LOAD = CBITS'(WAIT_WORDS + VOTE_WORDS);
    localparam int ABITS = $clog2(32 * VOTE_WORDS + 1) + 1;         // +-32 a word, signed
    localparam logic [3:0] RESET_CODE = 4'(`SKEW_RESET);
    // vector position k holds the pair (D[k-1], D[k]) and the edge sample E[k-1] between them
    // (position 0: the previous word's D[31] and E[31]), as in cdr_bbpd: so the even positions
    // hold eo's samples (E odd) and the odd positions ee's (E even)
    localparam logic [31:0] EO_POS = 32'h5555_5555;

    // this word's votes, eo's less ee's
    logic d_last, e_last;
    logic [31:0] dp, ep, trans, early, for_up, for_dn;
    assign dp     = {d_word[30:0], d_last};
    assign ep     = {e_word[30:0], e_last};
    assign trans  = (dp ^ d_word) & {32{busy}};    // quiet outside the step (see below)
    assign early  = ~(ep ^ dp);
    assign for_up = trans & ~(early ^ EO_POS);      // eo early, or ee late
    assign for_dn = trans & (early ^ EO_POS);       // eo late, or ee early

    logic signed [6:0] wv_n, wv;        // -32..+32
    logic [5:0] n_up, n_dn;
    popcount32 u_pc_up (.x(for_up), .n(n_up));
    popcount32 u_pc_dn (.x(for_dn), .n(n_dn));
    assign wv_n = $signed({1'b0, n_up}) - $signed({1'b0, n_dn});

    logic             q_prev;           // decision at the previous code
    logic             first;            // reading the decision at code SKEW_RESET
    logic [CBITS-1:0] wcnt;             // words of the step still to come after this one
    logic signed [ABITS-1:0] acc;       // this reading's eo votes less ee's so far

    logic q, reading, would_leave, wr, finish, timeout;
    logic [3:0] wr_code;
    assign q           = !acc[ABITS-1] && (acc != '0);      // above zero: cke_b early, up
    assign reading     = busy && (wcnt == '0);               // the decision's word
    assign would_leave = (q && code == 4'd15) || (!q && code == 4'd0);

    always_comb begin
        wr      = 1'b0;
        wr_code = code;
        finish  = 1'b0;
        timeout = 1'b0;
        if (!start && !abort && reading) begin
            if (!first && q != q_prev) begin
                finish = 1'b1;                        // this code is the result
            end else if (would_leave) begin
                finish  = 1'b1;
                timeout = 1'b1;                       // the range's end: kept, flagged
            end else begin
                wr      = 1'b1;
                wr_code = q ? code + 4'd1 : code - 4'd1;
            end
        end
    end

    // The code reaches the lane's pins: an asynchronous reset, so that it is known before the
    // clocks run. It changes at start (to SKEW_RESET) and at each step of the rule. The rest
    // takes a synchronous reset (the plain flip-flop).
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)     code <= RESET_CODE;
        else if (start) code <= RESET_CODE;
        else if (wr)    code <= wr_code;

    always_ff @(posedge clk)
        if (!rst_n) begin
            d_last    <= 1'b0;
            e_last    <= 1'b0;
            wv        <= '0;
            upd       <= 1'b0;
            q_prev    <= 1'b0;
            first     <= 1'b1;
            wcnt      <= '0;
            acc       <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
            timed_out <= 1'b0;
        end else begin
            d_last <= d_word[31];
            e_last <= e_word[31];
            wv     <= wv_n;
            upd    <= wr || start;
            if (start) begin
                q_prev    <= 1'b0;
                first     <= 1'b1;
                wcnt      <= STEP_LOAD;
                acc       <= '0;
                busy      <= 1'b1;
                done      <= 1'b0;
                timed_out <= 1'b0;
            end else if (abort) begin
                busy      <= 1'b0;
                done      <= 1'b0;
                timed_out <= 1'b0;
            end else if (busy) begin
                if (wcnt > CBITS'(VOTE_WORDS)) begin
                    wcnt <= wcnt - 1'b1;              // a word of the wait
                end else if (wcnt != '0) begin
                    wcnt <= wcnt - 1'b1;              // a word of the reading: add its votes
                    acc  <= acc + $signed({{(ABITS-7){wv[6]}}, wv});
                end else if (finish) begin
                    busy      <= 1'b0;
                    done      <= 1'b1;
                    timed_out <= timeout;
                end else begin
                    q_prev <= q;
                    first  <= 1'b0;
                    wcnt   <= STEP_LOAD;
                    acc    <= '0;
                end
            end
        end
endmodule
