`timescale 1ns / 1ps
// dfe_lms: sign-sign LMS of kascaderx's DFE mode (specification, section 11), train_seq's step 8
// (DFE), run with the CDR tracking. One clock = one 500 MHz word.
//
// Codes. h (0..63): the speculative slicers' threshold code (de and do at +H(h), ne and no at
// -H(h)); dlev (0..63): the data level; lv (0..63): the error slicer xe's code, its threshold at
// +H(lv). Outside the step (before its first start, after abort) h = 0 and lv = 0 (the first mode's
// codes, and the calibration's), dlev = DLEV_START.
//
// Error samples. x_word[j] is xe's decision at data bit 2j of the word (d_word[2j]'s instant: the
// streams x_k hold the error sample of bit 8n + 2k as d_2k holds its data; rx_deser packs them
// alike), 1 when the sample lies above xe's threshold (e = +1), 0 below (e = -1). Only samples
// whose data bit is 1 count, and of those only the ones whose bit before (d_word[2j - 1], for
// j = 0 the previous word's d_word[31]) has the sign of the block's hop s.
//
// Hopping error threshold (the thesis's hopping scheme, chapter 4). Update blocks alternate the
// hop s = +1 and s = -1, starting with +1; in a block xe's code is lv = dlev + s x h, clamped to
// 0..63. At a block's end, with sigma the sign of the block's sum of e over its counted samples
// (0 for a tie or no sample):
//     dlev <= clamp(dlev + sigma),   h <= clamp(h + sigma x s)     (one code a step)
// the sign of the error times the sign of the decision that the tap cancels (s, the bit before).
// So u = dlev + h moves only in s = +1 blocks and w = dlev - h only in s = -1 blocks, each by two
// codes; they settle where H(u) is the median of the samples of a one after a one and H(w) that of
// a one after a zero, so that H(h) = (H(u) - H(w)) / 2 is half the first post-cursor (with the
// DAC's steps equal), and H(dlev) the main cursor's level. Consequence of the one error DAC: the
// loop finds h only while H(u) = (p0 + p1) / 2, the level of a one after a one, lies within xe's
// range; a larger level pins u at code 63 (the saturation below).
//
// Decimation. A block is WAIT_WORDS words not counted (the code change reaching xe, rx_deser's
// two to five ck2g cycles, this block's vote register), BLOCK_WORDS words counted, and the word of
// the decision: WAIT_WORDS + BLOCK_WORDS + 1 = 21 words with the defaults (rtl/dfe_defaults.svh).
// Each word's vote (the counted samples above less those below, -16..+16) is one popcount32 of
// {a, ~b} less 16, a the counted samples above and b those below, registered; the block's sum
// adds BLOCK_WORDS of them (+-256, 10 bits).
//
// Settling, over windows of 2 x WIN_BLOCKS blocks (WIN_BLOCKS of each hop): a hop is settled in a
// window when the sum of its sigmas lies within +-BAL_LIM (a bang-bang loop dithering about its
// point; while it slews its sigmas keep one sign), or when at every one of its blocks in the
// window sigma was +1 with lv or dlev at 63 (pinned up: the level of its ones lies above xe's
// range, as the bench channel's full swing does, 165 mV at the slicer input against xe's
// 90 mV). Pinned down (0) never settles: the data slicers take those samples for ones, above
// their threshold near 0, so the error slicer cannot rightly put them below H(0).
// The error slicer's check: the samples whose data bit is 0 lie below 0, so below xe's
// threshold H(lv) >= 0 whatever the code (in an open eye, noise aside). A word in which one or
// more of them reads above it counts against the block; a block with more than BLOCK_WORDS / 2
// such words spoils its window (no settling in it). An error decision stuck at 1 reads every such
// sample above: it would otherwise pin both hops up like a level beyond the range; stuck at 0 it
// pins them down. Either way the loop never settles and train_seq's time-out (DFE_TIMEOUT words)
// fails the step.
// done is set at the end of the first window in which both hops are settled and the check held;
// train_seq then goes on. saturated: h at 63, or dlev at 63 or 0 (a code at its range's end), as
// the codes are; train_seq's step passes with it (rx_regs' TRAIN[6] holds it) and the PRBS step
// judges the data, as for the skew trim's time-out.
//
// Freeze. After done the codes hold (no update) unless track is high, in which case the blocks go
// on and the codes keep following the data (done stays set). start (one clock) begins from h = 0,
// dlev = DLEV_START, hop +1; abort (training restarted, or the sequencer's retry of its CDR step)
// stops the loop and puts h and lv back to 0, until the next start. Every code is a register that
// changes only at start, at abort and at a block's decision; upd is high for the one clock after
// each (the clock in which new codes appear).
`include "dfe_defaults.svh"
module dfe_lms #(
    parameter int WAIT_WORDS  = `DFE_WAIT_WORDS,
    parameter int BLOCK_WORDS = `DFE_BLOCK_WORDS,
    parameter int WIN_BLOCKS  = `DFE_WIN_BLOCKS,
    parameter int BAL_LIM     = `DFE_BAL_LIM,
    parameter int DLEV_START  = `DFE_DLEV_START
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,      // one clock: adapt from h = 0, dlev = DLEV_START
    input  logic        abort,      // one clock: stop, h and lv to 0
    input  logic        track,      // go on adapting after done
    input  logic [31:0] d_word,
    input  logic [15:0] x_word,
    output logic [5:0]  h,
    output logic [5:0]  dlev,
    output logic [5:0]  lv,
    output logic        busy,       // the loop runs (blocks counted)
    output logic        done,       // settled once since start (until start or abort)
    output logic        saturated,
    output logic        upd
);
    localparam int CBITS = $clog2(WAIT_WORDS + BLOCK_WORDS + 1);
    localparam logic [CBITS-1:0] STEP_LOAD = CBITS'(WAIT_WORDS + BLOCK_WORDS);
    localparam int ABITS = $clog2(16 * BLOCK_WORDS + 1) + 1;        // +-16 a word, signed
    localparam int WBITS = $clog2(2 * WIN_BLOCKS);                  // blocks of a window
    localparam int SBITS = $clog2(WIN_BLOCKS + 1) + 1;              // a hop's sigma sum, signed
    localparam logic [5:0] START_DLEV = 6'(DLEV_START);

    // this word's vote: the counted samples above the threshold less those below
    logic        d_last;            // previous word's d_word[31]
    logic        hop;               // 1: s = +1, 0: s = -1
    logic [31:0] dp;                // dp[k]: the bit before d_word[k]
    logic [15:0] cnt, a, nb;
    logic [5:0]  n_pc;
    logic signed [6:0] wv7;
    logic signed [5:0] wv_n, wv;    // -16..+16
    assign dp = {d_word[30:0], d_last};
    always_comb
        for (int j = 0; j < 16; j++)
            cnt[j] = d_word[2 * j] && (dp[2 * j] == hop) && busy;
    assign a  = cnt & x_word;
    assign nb = ~cnt | x_word;      // ~(counted and below)
    popcount32 u_pc (.x({a, nb}), .n(n_pc));
    assign wv7  = $signed({1'b0, n_pc}) - 7'sd16;
    assign wv_n = wv7[5:0];
    // the check: a data-0 sample above xe's threshold in this word
    logic        z_n, zw;
    always_comb begin
        z_n = 1'b0;
        for (int j = 0; j < 16; j++) z_n = z_n || (!d_word[2 * j] && x_word[j]);
    end

    logic [CBITS-1:0]        wcnt;  // words of the block still to come after this one
    logic signed [ABITS-1:0] acc;   // this block's vote so far
    logic [WBITS-1:0]        bcnt;  // blocks of the window so far
    logic signed [SBITS-1:0] sum_p, sum_m;   // the window's sigma sums, hop +1 and hop -1
    logic                    pin_p, pin_m;   // each hop pinned up at every block so far
    localparam int ZBITS = $clog2(BLOCK_WORDS + 1);
    logic [ZBITS-1:0]        zc;    // this block's words with a data-0 sample above
    logic                    zbad;  // a block of this window failed the check

    // the decision at the block's end
    logic        deciding;
    logic signed [1:0] sigma;
    logic [6:0]  u_n, w_n;          // the next codes before clamping (dlev + h, dlev - h + 63)
    logic [5:0]  dlev_n, h_n, lv_n;
    logic        pinned, win_end, bal_p, bal_m, settled;
    assign deciding = busy && (wcnt == '0) && !start && !abort;
    assign sigma    = (acc == '0) ? 2'sd0 : (acc[ABITS-1] ? -2'sd1 : 2'sd1);
    always_comb begin
        dlev_n = dlev;
        h_n    = h;
        if (sigma == 2'sd1 && dlev != 6'd63) dlev_n = dlev + 6'd1;
        if (sigma == -2'sd1 && dlev != 6'd0) dlev_n = dlev - 6'd1;
        // h moves by sigma x s
        if (sigma != 2'sd0) begin
            if ((sigma == 2'sd1) == hop) begin
                if (h != 6'd63) h_n = h + 6'd1;
            end else begin
                if (h != 6'd0)  h_n = h - 6'd1;
            end
        end
        // the next block's hop is !hop: lv = clamp(dlev_n - h_n) after a +1 block, else
        // clamp(dlev_n + h_n)
        u_n = {1'b0, dlev_n} + {1'b0, h_n};
        w_n = {1'b0, dlev_n} - {1'b0, h_n};           // negative: bit 6 set
        if (hop) lv_n = w_n[6] ? 6'd0 : w_n[5:0];
        else     lv_n = u_n[6] ? 6'd63 : u_n[5:0];
    end
    assign pinned  = (sigma == 2'sd1) && (lv == 6'd63 || dlev == 6'd63);
    assign win_end = (bcnt == WBITS'(2 * WIN_BLOCKS - 1));
    // the sums with this block's sigma added (its hop's), against the limit
    logic signed [SBITS-1:0] sp_n, sm_n;
    assign sp_n  = hop ? sum_p + SBITS'(sigma) : sum_p;
    assign sm_n  = hop ? sum_m : sum_m + SBITS'(sigma);
    assign bal_p = (sp_n <= SBITS'(BAL_LIM)) && (sp_n >= -SBITS'(BAL_LIM));
    assign bal_m = (sm_n <= SBITS'(BAL_LIM)) && (sm_n >= -SBITS'(BAL_LIM));
    logic zbad_n;                   // the window's check with this block's words
    assign zbad_n  = zbad || (zc > ZBITS'(BLOCK_WORDS / 2));
    assign settled = (bal_p || (pin_p && (!hop || pinned))) &&
                     (bal_m || (pin_m && (hop || pinned))) && !zbad_n;
    assign saturated = (h == 6'd63) || (dlev == 6'd63) || (dlev == 6'd0);

    // The codes reach the lane's pins: an asynchronous reset, so that they are known before the
    // clocks run. The rest takes a synchronous reset (the plain flip-flop).
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            h    <= 6'd0;
            dlev <= START_DLEV;
            lv   <= 6'd0;
            hop  <= 1'b1;
        end else if (start) begin
            h    <= 6'd0;
            dlev <= START_DLEV;
            lv   <= START_DLEV;          // hop +1: dlev + 0
            hop  <= 1'b1;
        end else if (abort) begin
            h    <= 6'd0;
            dlev <= START_DLEV;
            lv   <= 6'd0;
            hop  <= 1'b1;
        end else if (deciding) begin
            h    <= h_n;
            dlev <= dlev_n;
            lv   <= lv_n;
            hop  <= !hop;
        end

    always_ff @(posedge clk)
        if (!rst_n) begin
            d_last <= 1'b0;
            wv     <= '0;
            zw     <= 1'b0;
            zc     <= '0;
            zbad   <= 1'b0;
            upd    <= 1'b0;
            wcnt   <= '0;
            acc    <= '0;
            bcnt   <= '0;
            sum_p  <= '0;
            sum_m  <= '0;
            pin_p  <= 1'b1;
            pin_m  <= 1'b1;
            busy   <= 1'b0;
            done   <= 1'b0;
        end else begin
            d_last <= d_word[31];
            wv     <= wv_n;
            zw     <= z_n;
            upd    <= start || abort || deciding;
            if (start || abort) begin
                wcnt  <= STEP_LOAD;
                acc   <= '0;
                bcnt  <= '0;
                sum_p <= '0;
                sum_m <= '0;
                pin_p <= 1'b1;
                pin_m <= 1'b1;
                zc    <= '0;
                zbad  <= 1'b0;
                busy  <= start;
                done  <= 1'b0;
            end else if (busy) begin
                if (wcnt > CBITS'(BLOCK_WORDS)) begin
                    wcnt <= wcnt - 1'b1;              // a word of the wait
                end else if (wcnt != '0) begin
                    wcnt <= wcnt - 1'b1;              // a counted word: add its vote
                    acc  <= acc + ABITS'(wv);
                    zc   <= zc + ZBITS'(zw);
                end else begin                        // the decision (deciding)
                    wcnt <= STEP_LOAD;
                    acc  <= '0;
                    zc   <= '0;
                    if (win_end) begin
                        zbad  <= 1'b0;
                        bcnt  <= '0;
                        sum_p <= '0;
                        sum_m <= '0;
                        pin_p <= 1'b1;
                        pin_m <= 1'b1;
                        if (settled) begin
                            done <= 1'b1;
                            if (!track) busy <= 1'b0;  // frozen: the codes hold
                        end
                    end else begin
                        bcnt  <= bcnt + 1'b1;
                        zbad  <= zbad_n;
                        sum_p <= sp_n;
                        sum_m <= sm_n;
                        if (hop) pin_p <= pin_p && pinned;
                        else     pin_m <= pin_m && pinned;
                    end
                end
            end
        end
endmodule
