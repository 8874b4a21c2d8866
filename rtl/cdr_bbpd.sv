`timescale 1ns / 1ps
// cdr_bbpd: bang-bang Alexander phase detector of kascaderx over one 32-bit data word D and its
// edge word E a clock (rx_deser's order: D[0] the earliest bit, E[k] the edge sample between
// D[k] and the bit after it).
//
// For each pair of neighbouring bits that differ, the edge sample between them votes:
//   +1 (clock early: delay it, raise the interpolator code) when E[k] == D[k], the edge sample
//      still saw the old bit, so the clock sampled before the transition;
//   -1 (clock late) when E[k] == D[k+1].
// Pairs (D[k], D[k+1]) with E[k] for k = 0..30 lie in the word; the pair across the boundary is
// the previous word's D[31] and this word's D[0], with the previous word's E[31]. vote is the sum
// over the 32 pairs, -32..+32, registered (one word of latency); pairs without a transition vote
// 0. The loop filter takes the sign of the votes summed over its update period.
module cdr_bbpd (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [31:0]       d_word,
    input  logic [31:0]       e_word,
    output logic signed [6:0] vote
);
    logic d_last, e_last;            // previous word's D[31] and E[31]
    logic [31:0] trans, early;       // per pair: transition, and its edge sample equal to the older bit
    logic [31:0] dn;                 // the later bit of each pair
    logic [31:0] dp;                 // the older bit of each pair
    logic [31:0] ep;                 // the edge sample between them
    assign dp = {d_word[30:0], d_last};
    assign dn = d_word;
    assign ep = {e_word[30:0], e_last};
    assign trans = dp ^ dn;
    assign early = ~(ep ^ dp);


    // votes: +1 for each transition whose edge sample equals the earlier bit, -1 for the others
    logic [5:0] n_early, n_late;
    logic signed [6:0] sum;
    popcount32 u_pc_early (.x(trans & early), .n(n_early));
    popcount32 u_pc_late  (.x(trans & ~early), .n(n_late));
    assign sum     = $signed({1'b0, n_early}) - $signed({1'b0, n_late});

    // synchronous reset: nothing here reaches the lane's pins
    always_ff @(posedge clk)
        if (!rst_n) begin
            d_last <= 1'b0;
            e_last <= 1'b0;
            vote   <= '0;
        end else begin
            d_last <= d_word[31];
            e_last <= e_word[31];
            vote   <= sum;
        end
endmodule
