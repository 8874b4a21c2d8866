`timescale 1ns / 1ps
// prbs7_chk: PRBS7 checker of kascaderx, one 32-bit word a clock (word[0] the earliest bit).
//
// Locking (self-synchronising, no frame needed): each word is checked against itself and the
// previous word's last seven bits with bit n = bit(n-7) xor bit(n-6). After LOCK_WORDS
// consecutive words with no such mismatch the checker is locked: it seeds its own generator
// (prbs7_gen) with the last seven bits of that word and from then on compares each received word
// with the generator's next word, so one wrong bit counts as one error (a self-synchronising
// comparison would count it up to three times). Any word boundary and any PRBS7 phase lock.
//
// Counting while locked: err_count adds the wrong bits of each word, word_count the words
// compared, one clock after the comparison; both saturate at 2^32 - 1 and clear on clear (and on
// en low). Losing lock: after
// LOSS_WORDS consecutive words with more than LOSS_BITS wrong bits each, the checker unlocks,
// keeps its counts and searches again (a slipped bit makes every later word wrong).
//
// self_bad: the word of the clock before failed the self-check (some bit n != bit(n-7) xor
// bit(n-6), the previous word's last seven bits included), whatever en; registered. The CDR's
// lock indicator counts it (rtl/cdr_filter.sv): on the training pattern a phase in the eye gives
// none, a phase parked on the data's edge gives one nearly every word.
module prbs7_chk #(
    parameter int LOCK_WORDS = 4,
    parameter int LOSS_WORDS = 4,
    parameter int LOSS_BITS  = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,          // low: unlocked, counts cleared
    input  logic        clear,       // clear the counts (one clock)
    input  logic [31:0] word,        // a new word every clock
    output logic        locked,
    output logic [31:0] err_count,
    output logic [31:0] word_count,
    output logic        self_bad
);
    // self-check of the word against its own history
    logic [6:0]  prev7;              // last seven bits of the previous word, prev7[6] the latest
    logic [38:0] v;
    logic [31:0] self_err;
    always_comb begin
        v = {word, prev7};
        for (int j = 0; j < 32; j++)
            self_err[j] = v[7 + j] ^ v[j] ^ v[j + 1];
    end

    // reference generator
    logic        gen_load, gen_adv;
    logic [31:0] gen_word;
    logic [6:0]  gen_hist;
    prbs7_gen u_gen (
        .clk(clk), .rst_n(rst_n), .load(gen_load), .load_hist(word[31:25]), .adv(gen_adv),
        .word(gen_word), .hist(gen_hist)
    );

    logic [31:0] ref_err;
    assign ref_err = gen_word ^ word;


    // the comparison is registered (nerr_q, cmp_q) and counted a clock later, which keeps the
    // generator, the comparison and the popcount apart from the 32-bit counters
    logic [5:0]  nerr, nerr_q;
    logic        cmp_q;              // nerr_q holds a comparison made while locked
    popcount32 u_pc (.x(ref_err), .n(nerr));
    logic [32:0] err_sum;            // the count plus the registered wrong bits, with its carry
    assign err_sum = {1'b0, err_count} + 33'(nerr_q);

    logic [2:0] good_run;            // consecutive self-consistent words while unlocked
    logic [2:0] bad_run;             // consecutive bad words while locked

    assign gen_load = en && !locked && (self_err == '0) && (good_run == 3'(LOCK_WORDS - 1));
    assign gen_adv  = en && locked;

    // synchronous reset: nothing here reaches the lane's pins
    always_ff @(posedge clk)
        if (!rst_n) begin
            self_bad   <= 1'b0;
            prev7      <= '0;
            locked     <= 1'b0;
            good_run   <= '0;
            bad_run    <= '0;
            nerr_q     <= '0;
            cmp_q      <= 1'b0;
            err_count  <= '0;
            word_count <= '0;
        end else begin
            self_bad <= (self_err != '0);
            prev7  <= word[31:25];
            nerr_q <= nerr;
            cmp_q  <= en && locked;
            if (!en) begin
                locked     <= 1'b0;
                good_run   <= '0;
                bad_run    <= '0;
                cmp_q      <= 1'b0;
                err_count  <= '0;
                word_count <= '0;
            end else begin
                if (!locked) begin
                    bad_run <= '0;
                    if (self_err != '0)  good_run <= '0;
                    else if (gen_load) begin
                        locked   <= 1'b1;
                        good_run <= '0;
                    end else           good_run <= good_run + 3'd1;
                end else if (cmp_q) begin
                    if (nerr_q > 6'(LOSS_BITS)) begin
                        if (bad_run == 3'(LOSS_WORDS - 1)) begin
                            locked  <= 1'b0;
                            bad_run <= '0;
                        end else bad_run <= bad_run + 3'd1;
                    end else bad_run <= '0;
                end
                if (clear) begin
                    err_count  <= '0;
                    word_count <= '0;
                end else if (cmp_q) begin
                    if (err_sum[32]) err_count <= 32'hFFFF_FFFF;
                    else             err_count <= err_sum[31:0];
                    if (word_count != 32'hFFFF_FFFF) word_count <= word_count + 32'd1;
                end
            end
        end
endmodule
