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
// device noise at the slicer input (up to 12.4 mV rms in the link model, 12.5 mV in the logic
// bench) makes each decision a draw; over one word a wrong reading within 5 mV of the trip point
// has a few per cent probability, and the rule stops at its first wrong reading. Over 16 words
// (512 decisions) a wrong reading needs the output within about 3 mV of the trip point, so the
// trimmed output stays within one trim step plus about 3 mV (docs/notes/logic-cal-noise.md).
//
// Idle check: the rule is only right with the line idle. On live data every reading is a near
// tie (the data's ones and zeros), so the rule toggles at once and would report a wrong code as
// success. Each reading therefore also counts, over its VOTE_WORDS words (within each word):
//   t2: pairs of the same data slicer's neighbouring decisions (d[k], d[k+2]) that differ,
//       30 pairs a word;
//   g:  neighbouring data decisions (d[k], d[k+1]) that agree while the edge decision between
//       them (e[k]) does not, 31 a word.
// On an idle line each decision is the offset plus independent noise: for a probability p of a
// one, t2 is 2p(1-p) of its pairs (high only near the trip point) and g is p(1-p) of its pairs,
// the edge decisions being as random as the data's. On live data t2 is about half of the pairs
// at any code and any phase, and the edge sample between two equal data bits agrees with them
// (g at most 0.035 of the pairs at every second one of the 64 interpolator codes, behavioural
// lane with the tt pulse, with and without 12.5 mV of noise). A reading with t2 > 3/8 of its
// pairs and g < 1/8 of its pairs is live data: the calibration stops there with not_idle (and
// done), the code where it stopped. The thresholds: live data give t2 near 1/2 (a spread of
// about 0.02 over a reading's 480 pairs) and g below 0.04; an idle line with t2 above 3/8 has
// p(1-p) above 3/16, so g above 3/16, beyond 1/8. t2 alone
// is not enough: on an idle line within the noise of the trip point it is as high as on live data.
// Noise-free, an idle line gives t2 = 0 (each slicer constant), whatever the two slicers' residual
// offsets.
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
// At most 33 readings (the rule is monotonic up to its first toggle): 16 + 33 x (4 + 16) = 676
// words, within train_seq's FE_TIMEOUT of 1024. upd is high for the one clock after the code
// changes (the clock in which the new code appears), start included. The code is a register that
// changes only on this loop's update. abort (training restarted while this step ran) stops the
// loop and leaves the code where it was, until the next start.
module fe_cal #(
    parameter int SETTLE_WORDS = 16,
    parameter int WAIT_WORDS   = 4,
    parameter int VOTE_WORDS   = 16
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
    localparam int CBITS = $clog2(WMAX + VOTE_WORDS);       // a step's words, 0..31
    localparam logic [CBITS-1:0] SETTLE_LOAD = CBITS'(SETTLE_WORDS + VOTE_WORDS - 1);
    localparam logic [CBITS-1:0] STEP_LOAD   = CBITS'(WAIT_WORDS + VOTE_WORDS - 1);
    // The decision's count (the ones) is cal_reader's, shared with offset_cal. The idle check's
    // two counts are needed only against their thresholds: t2 against T2_LIM (8 t2 > 90 x
    // VOTE_WORDS: t2 >= 181) and g against G_LIM (8 g < 31 x VOTE_WORDS: g < 62). So each
    // counter starts the reading at 2^BITS - LIM in BITS = clog2(LIM) bits (8 and 6): the count
    // reaches LIM exactly when an add carries out of BITS bits, and a flag keeps that carry for
    // the rest of the reading (the counter may wrap after it). The same decisions as full counts
    // and comparators, in narrower counters and no comparator (as cal_reader's).
    localparam int T2_LIM = (90 * VOTE_WORDS) / 8 + 1;       // t2 >= T2_LIM: 8 t2 > 90 VOTE_WORDS
    localparam int G_LIM  = (31 * VOTE_WORDS + 7) / 8;       // g < G_LIM: 8 g < 31 VOTE_WORDS
    localparam int T2BITS = $clog2(T2_LIM);
    localparam int GBITS  = $clog2(G_LIM);
    // the sums' widths: the counter plus a word's count (at most 32) without overflow
    localparam int T2SW = ((T2BITS > 6) ? T2BITS : 6) + 1;
    localparam int GSW  = ((GBITS > 6) ? GBITS : 6) + 1;
    localparam logic [T2BITS-1:0] T2_INIT = T2BITS'((1 << T2BITS) - T2_LIM);
    localparam logic [GBITS-1:0]  G_INIT  = GBITS'((1 << GBITS) - G_LIM);

    logic             q_prev;       // decision at the previous code
    logic             first;        // reading the decision at code 32
    logic [CBITS-1:0] wcnt;         // words of the step still to come after this one
    logic [T2BITS-1:0] acc_t2;      // this reading's idle-check counts so far, from their INITs
    logic [GBITS-1:0]  acc_g;
    logic              hit_t2, hit_g;   // the count has reached its limit in this reading

    // the idle check's counts of this word (see above), each a popcount tree
    function automatic logic [5:0] popcount32(input logic [31:0] x);
        logic [15:0][1:0] s1;
        logic [7:0][2:0]  s2;
        logic [3:0][3:0]  s3;
        logic [1:0][4:0]  s4;
        for (int j = 0; j < 16; j++) s1[j] = {1'b0, x[2*j]} + {1'b0, x[2*j+1]};
        for (int j = 0; j < 8; j++)  s2[j] = {1'b0, s1[2*j]} + {1'b0, s1[2*j+1]};
        for (int j = 0; j < 4; j++)  s3[j] = {1'b0, s2[2*j]} + {1'b0, s2[2*j+1]};
        for (int j = 0; j < 2; j++)  s4[j] = {1'b0, s3[2*j]} + {1'b0, s3[2*j+1]};
        return {1'b0, s4[0]} + {1'b0, s4[1]};
    endfunction
    logic [31:0] v_t2, v_g;
    always_comb begin
        v_t2 = '0; v_g = '0;
        for (int k = 0; k < 31; k++) v_g[k] = ~(d_word[k] ^ d_word[k+1]) & (e_word[k] ^ d_word[k]);
        for (int k = 0; k < 30; k++) v_t2[k] = d_word[k] ^ d_word[k+2];
    end

    // the reading's totals with this word, used at its last word
    logic [T2SW-1:0] sum_t2;
    logic [GSW-1:0]  sum_g;
    logic            hit_t2_n, hit_g_n;
    assign sum_t2 = T2SW'(acc_t2) + T2SW'(popcount32(v_t2));
    assign sum_g  = GSW'(acc_g)   + GSW'(popcount32(v_g));
    assign hit_t2_n = hit_t2 || (sum_t2[T2SW-1:T2BITS] != '0);
    assign hit_g_n  = hit_g  || (sum_g[GSW-1:GBITS] != '0);
    logic q, live;
    assign q = rd_q;                                   // more than half of the decisions ones
    // t2 > 3/8 of its 30 x VOTE_WORDS pairs, and g < 1/8 of its 31 x VOTE_WORDS pairs
    assign live = hit_t2_n && !hit_g_n;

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
            acc_t2 <= T2_INIT; acc_g <= G_INIT;
            hit_t2 <= 1'b0;    hit_g <= 1'b0;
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
                acc_t2 <= T2_INIT; acc_g <= G_INIT;
                hit_t2 <= 1'b0;    hit_g <= 1'b0;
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
                    acc_g  <= sum_g[GBITS-1:0];
                    hit_t2 <= hit_t2_n;
                    hit_g  <= hit_g_n;
                end else if (finish) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    fail <= timeout;
                    not_idle <= busy_line;
                end else begin
                    q_prev <= q;
                    first  <= 1'b0;
                    wcnt   <= STEP_LOAD;
                    acc_t2 <= T2_INIT; acc_g <= G_INIT;
                    hit_t2 <= 1'b0;    hit_g <= 1'b0;
                end
            end
        end
endmodule
