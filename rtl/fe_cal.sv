`timescale 1ns / 1ps
// fe_cal: offset calibration of kascaderx's front end (specification, section 8), run by
// train_seq after the slicers' calibration.
//
// Why a module of its own and not a fifth step of offset_cal: offset_cal's loop trims one slicer
// at a time with cal high (the slicer's own input short), reading that slicer's 16 decisions;
// this loop trims one code of the front end with cal low and the far-end transmitter idle, and
// reads the two calibrated data slicers together (32 decisions). Its input condition, its
// decision and its settling differ, and keeping it apart leaves offset_cal's paths as they were.
//
// Input condition: the far-end transmitter idle, so that the pads' differential is zero (the link
// is AC-coupled; the receiver's termination sets the pads' common mode), and every slicer's cal
// low. What the slicers then see is the front end's own output offset plus their own (trimmed)
// offsets. train_seq holds its tx_idle output high while this step runs; telling the partner to go
// idle is the link layer's part.
//
// Decision: the majority of the data word's 32 decisions (de's even bits and do's odd bits) over
// VOTE_WORDS words in a row: high when more than 16 x VOTE_WORDS of the 32 x VOTE_WORDS are ones
// (a tie reads low), as offset_cal reads a slicer. High means the front end's output
// v(slc_p) - v(slc_n) is positive as the calibrated data slicers see it. Why 16 words: the
// device noise at the slicer input makes each decision a draw, and the rule stops at its first
// wrong reading; a majority over 16 words (512 decisions) goes wrong only within a few mV of the
// trip point (docs/notes/logic-cal-noise.md holds the Monte Carlo of the rule and its run).
//
// Idle check: the rule is only right with the line idle. On live data every reading is a near
// tie (the data's ones and zeros), so the rule toggles at once and would report a wrong code as
// success. Each reading therefore also counts, over its first VOTE_WORDS - 1 words (the words it
// adds; the last word's counts are left out, so that the check is read from registers alone):
//   t2: pairs of the same data slicer's decisions two apart (d[k], d[k+2]) that differ, 30 pairs a
//       word;
//   g:  neighbouring data decisions (d[k], d[k+1]) that agree while the edge decision between
//       them (e[k]) does not, 31 triples a word (k = 0..30);
//   r:  the same count with the data pair moved two bits on (d[k+2], d[k+3], indices modulo 32)
//       and the same edge decision e[k], 31 triples a word: the reference for g.
// On an idle line each decision is its slicer's own draw (the front end's offset, the slicer's
// threshold, the noise), independent of every other decision. Then d[k+2] comes from the same
// slicer as d[k] (de or do) and d[k+3] from the same as d[k+1], so g and r have the same
// expectation whatever the four slicers' probabilities of a one are: the edge slicers' thresholds
// may differ from the data slicers' (their calibration leaves each its own residual). On live
// data the edge sample between two equal data bits agrees with them, so g is small, while e[k]
// and the bits two and three on are unrelated and r is about a quarter of its triples. t2 is
// 2p(1-p) of its pairs on an idle line (p a data slicer's probability of a one: high only near
// the trip point) and about half of them on live data at any code and phase.
// A reading with t2 > 3/8 of its pairs and 8 g < 3 r is live data: the calibration stops there
// with not_idle (and done), the code where it stopped. t2 alone is not enough: on an idle line
// within the noise of the trip point it is as high as on live data. The ratio 3/8 lies between
// what live data give and an idle line's 1: on the behavioural lane (model; the tt pulse, ideal
// tables, every interpolator code, front-end offsets of -8 to +8 mV, 1,280 readings at each of
// 4.42 and 5.85 mV rms) every reading was live, g / r at most 0.157, g at most 0.054 of its
// triples and t2 at least 0.451 of its pairs (`benches/logic.py --idle-stats`; the run is in
// docs/notes/logic-idle-check-thresholds.md).
// The criterion before this one (g below 1/8 of its triples) took the edge slicers' probability
// of a one to be the data slicers': with both edge slicers 4 mV off, it found an idle line live
// in 10.5 to 13.3 % of 1,000 seeded calibrations a setting at 4.42 to 5.85 mV rms, this one in
// none (`benches/logic.py --idle-mc 1000`, RTL in Icarus; the same note).
// Noise-free, an idle line gives t2 = 0 (each slicer constant), whatever the residual offsets.
//
// Calibration rule, the same as the slicers' (and the link model's and bench ctle's): start at
// the zero-trim code 32; read the decision; high -> code + 1 (a higher code lowers the front end's
// output offset), low -> code - 1; read again; stop at the first code whose decision differs from
// the previous code's decision: that code is the result. If the code would leave 0..63, the
// calibration has failed (time-out): fail is set and the code stays where the rule stopped.
// (Every step goes the way of the first decision, since a change of it stops the rule, so the
// code leaves 0..63 within 33 steps: the specification's bound of 64 steps needs no counter.)
// A reading found live (the idle check above) stops the rule as well: not_idle is set (fail is
// not) and the code stays where it was.
//
// Timing: after start the block lets SETTLE_WORDS words pass before its first reading (the
// transmitter's idle reaching the slicers through the channel and the front end), and after every
// code change WAIT_WORDS words (the trim, the front end, the slicers and the deserialiser's
// pipeline: at least two words, as in offset_cal), before the VOTE_WORDS words of the reading.
// One down-counter times it: loaded with SETTLE_WORDS (or WAIT_WORDS) + VOTE_WORDS - 1, it waits
// while at VOTE_WORDS or above and reads below.
// At most 33 readings (the rule is monotonic up to its first toggle), the first after
// SETTLE_WORDS + VOTE_WORDS words and each further one WAIT_WORDS + VOTE_WORDS later:
// (16 + 16) + 32 x (4 + 16) = 672 words from start to done whatever the decisions (train_seq
// needs no time-out of its own for this step). upd is high for the one clock after the code
// changes (the clock in which the new code appears), start included. The code is a register that
// changes only on this loop's update. abort (training restarted while this step ran) stops the
// loop and leaves the code where it was, until the next start.
`include "cal_defaults.svh"
module fe_cal #(
    parameter int SETTLE_WORDS = 16,
    parameter int WAIT_WORDS   = 4,
    parameter int VOTE_WORDS   = `CAL_VOTE_WORDS
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,      // one clock: calibrate from code 32
    input  logic        abort,      // one clock: stop (training restarted), the code stays
    input  logic [31:0] d_word,
    input  logic [31:0] e_word,
    output logic [5:0]  trim,       // the front end's trim code tfe
    output logic        busy,
    output logic        done,       // high once the rule stopped, until the next start
    output logic        fail,       // the rule timed out (with done)
    output logic        not_idle,   // stopped: the line was not idle (with done)
    output logic        upd,
    // the shared majority reading (cal_reader, fed the data word): its controls, and q
    output logic        rd_clr,     // a reading starts (32 decisions a word)
    output logic        rd_add,     // this word is a word of the reading, not its last
    input  logic        rd_q        // the majority over the reading, at its last word
);
    localparam int WMAX  = (SETTLE_WORDS > WAIT_WORDS) ? SETTLE_WORDS : WAIT_WORDS;
    localparam int CBITS = $clog2(WMAX + VOTE_WORDS);       // a step's words
    localparam logic [CBITS-1:0] SETTLE_LOAD = CBITS'(SETTLE_WORDS + VOTE_WORDS - 1);
    localparam logic [CBITS-1:0] STEP_LOAD   = CBITS'(WAIT_WORDS + VOTE_WORDS - 1);
    // The decision's count (the ones) is cal_reader's, shared with offset_cal. The idle check
    // counts the reading's first IW = VOTE_WORDS - 1 words (the words with rd_add), so that at the
    // reading's last word it is read from registers alone.
    //   t2 is needed only against its threshold, 8 t2 > 90 x IW (t2 >= T2_LIM): its counter
    //   starts the reading at 2^T2BITS - T2_LIM, so the count reaches T2_LIM exactly when an add
    //   carries out of T2BITS bits, and a flag keeps that carry for the rest of the reading (the
    //   counter may wrap after it): the same decision as a full count and a comparator.
    //   g and r are needed only as the sign of 8 g - 3 r: one signed accumulator takes
    //   8 x (this word's g) - 3 x (this word's r) a word, and its sign bit is the decision.
    localparam int IW     = VOTE_WORDS - 1;
    localparam int T2_LIM = (90 * IW) / 8 + 1;              // t2 >= T2_LIM: 8 t2 > 90 IW
    localparam int T2BITS = $clog2(T2_LIM);
    localparam int T2SW   = ((T2BITS > 6) ? T2BITS : 6) + 1; // the counter plus a word's 30
    localparam logic [T2BITS-1:0] T2_INIT = T2BITS'((1 << T2BITS) - T2_LIM);
    localparam int GRW    = $clog2(8 * 31 * IW + 1) + 1;     // -3 x 31 IW .. 8 x 31 IW, signed

    logic             q_prev;       // decision at the previous code
    logic             first;        // reading the decision at code 32
    logic [CBITS-1:0] wcnt;         // words of the step still to come after this one
    logic [T2BITS-1:0] acc_t2;      // this reading's t2 so far, from T2_INIT
    logic              hit_t2;      // t2 has reached T2_LIM in this reading
    logic signed [GRW-1:0] acc_gr;  // this reading's 8 g - 3 r so far

    // the idle check's counts of this word (see above), each a popcount tree
    logic [31:0] v_t2, v_g, v_r;
    always_comb begin
        v_t2 = '0; v_g = '0; v_r = '0;
        for (int k = 0; k < 31; k++) begin
            v_g[k] = ~(d_word[k] ^ d_word[k+1]) & (e_word[k] ^ d_word[k]);
            v_r[k] = ~(d_word[(k+2)%32] ^ d_word[(k+3)%32]) & (e_word[k] ^ d_word[(k+2)%32]);
        end
        for (int k = 0; k < 30; k++) v_t2[k] = d_word[k] ^ d_word[k+2];
    end

    // the reading's counts with this word added (on the words with rd_add)
    logic [T2SW-1:0] sum_t2;
    logic            hit_t2_n;
    logic [5:0]      n_g, n_r;
    logic signed [GRW-1:0] sum_gr;
    logic [5:0]      n_t2;
    popcount32 u_pc_t2 (.x(v_t2), .n(n_t2));
    assign sum_t2   = T2SW'(acc_t2) + T2SW'(n_t2);
    assign hit_t2_n = hit_t2 || (sum_t2[T2SW-1:T2BITS] != '0);
    popcount32 u_pc_g (.x(v_g), .n(n_g));
    popcount32 u_pc_r (.x(v_r), .n(n_r));
    assign sum_gr = acc_gr + $signed({{(GRW-9){1'b0}}, n_g, 3'b000})
                           - $signed({{(GRW-7){1'b0}}, n_r, 1'b0})
                           - $signed({{(GRW-6){1'b0}}, n_r});
    logic q, live;
    assign q = rd_q;                                   // more than half of the decisions ones
    // t2 > 3/8 of its 30 x IW pairs, and 8 g < 3 r: both from registers
    assign live = hit_t2 && acc_gr[GRW-1];

    logic reading, would_leave, wr, finish, timeout, busy_line;
    logic [5:0] wr_code;
    assign reading     = busy && (wcnt == '0);                    // the reading's last word
    assign rd_clr      = start || reading;
    assign rd_add      = !start && !abort && busy && (wcnt < CBITS'(VOTE_WORDS)) && (wcnt != '0);
    assign would_leave = (q && trim == 6'd63) || (!q && trim == 6'd0);

    always_comb begin
        wr      = 1'b0;
        wr_code = trim;
        finish  = 1'b0;
        timeout = 1'b0;
        busy_line = 1'b0;
        if (!start && !abort && reading) begin
            if (live) begin
                finish    = 1'b1;                     // the line is not idle: stop here
                busy_line = 1'b1;
            end else if (!first && q != q_prev) begin
                finish = 1'b1;                        // this code is the result
            end else if (would_leave) begin
                finish  = 1'b1;
                timeout = 1'b1;                       // cannot be trimmed
            end else begin
                wr      = 1'b1;
                wr_code = q ? trim + 6'd1 : trim - 6'd1;
            end
        end
    end

    // The code reaches the front end's pins: an asynchronous reset, so that it is known before
    // the clocks run. It changes at start (to 32) and at each step of the rule (wr: busy, the
    // wait over, no start, no abort, the rule not stopping). The rest takes a synchronous reset
    // (the plain flip-flop).
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)     trim <= 6'd32;
        else if (start) trim <= 6'd32;
        else if (wr)    trim <= wr_code;

    always_ff @(posedge clk)
        if (!rst_n) begin
            upd    <= 1'b0;
            q_prev <= 1'b0;
            first  <= 1'b1;
            wcnt   <= '0;
            acc_t2 <= T2_INIT; acc_gr <= '0;
            hit_t2 <= 1'b0;
            busy   <= 1'b0;
            done   <= 1'b0;
            fail   <= 1'b0;
            not_idle <= 1'b0;
        end else begin
            upd <= wr || start;
            if (start) begin
                q_prev <= 1'b0;
                first  <= 1'b1;
                wcnt   <= SETTLE_LOAD;
                acc_t2 <= T2_INIT; acc_gr <= '0;
                hit_t2 <= 1'b0;
                busy   <= 1'b1;
                done   <= 1'b0;
                fail   <= 1'b0;
                not_idle <= 1'b0;
            end else if (abort) begin
                busy   <= 1'b0;
                done   <= 1'b0;
                fail   <= 1'b0;
                not_idle <= 1'b0;
            end else if (busy) begin
                if (wcnt >= CBITS'(VOTE_WORDS)) begin
                    wcnt <= wcnt - 1'b1;              // a word of the wait
                end else if (wcnt != '0) begin
                    wcnt   <= wcnt - 1'b1;            // a word of the reading: count it
                    acc_t2 <= sum_t2[T2BITS-1:0];
                    acc_gr <= sum_gr;
                    hit_t2 <= hit_t2_n;
                end else if (finish) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    fail <= timeout;
                    not_idle <= busy_line;
                end else begin
                    q_prev <= q;
                    first  <= 1'b0;
                    wcnt   <= STEP_LOAD;
                    acc_t2 <= T2_INIT; acc_gr <= '0;
                    hit_t2 <= 1'b0;
                end
            end
        end
endmodule
