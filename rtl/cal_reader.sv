`timescale 1ns / 1ps
// cal_reader: the majority reading that offset_cal and fe_cal share (they never run together:
// train_seq runs the slicers' calibration, then the front end's). One clock = one 500 MHz word.
//
// A reading is the majority of a calibration loop's decisions over VOTE_WORDS words in a row:
// high when more than half are ones (a tie reads low). offset_cal reads one slicer, 16 decisions
// a word (bits[15:0], bits[31:16] zero), so q is high for at least N_LIM = 8 x VOTE_WORDS + 1
// = 129 ones; fe_cal reads the two data slicers, 32 decisions a word, so q is high for at least
// W_LIM = 16 x VOTE_WORDS + 1 = 257 ones. The loop that reads clears the count at the start of
// each reading (clr_n for offset_cal's limit, clr_w for fe_cal's), adds each word of the reading
// but its last (add), and takes q at the last word, with that word's ones counted.
//
// The count is needed only against its limit: the counter starts at 2^BITS - LIM in BITS =
// clog2(W_LIM) = 9 bits, so the count reaches LIM exactly when an add carries out of the BITS
// bits, and the flag hit keeps that carry for the rest of the reading (the counter may wrap after
// it). This is the same decision as a full count and a comparator, with no comparator, and one
// popcount tree and counter serve both loops (before, each loop had its own: the layout's cost).
`include "cal_defaults.svh"
module cal_reader #(
    parameter int VOTE_WORDS = `CAL_VOTE_WORDS
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clr_n,      // one clock: a reading of 16 decisions a word starts
    input  logic        clr_w,      // one clock: a reading of 32 decisions a word starts
    input  logic        add,        // this word is a word of the reading, not its last
    input  logic [31:0] bits,       // this word's decisions
    output logic        q           // the majority with this word counted
);
    localparam int W_LIM = 16 * VOTE_WORDS + 1;
    localparam int N_LIM = 8 * VOTE_WORDS + 1;
    localparam int BITS  = $clog2(W_LIM);
    localparam int SW    = ((BITS > 6) ? BITS : 6) + 1;    // the counter plus a word's 32
    localparam logic [BITS-1:0] W_INIT = BITS'((1 << BITS) - W_LIM);
    localparam logic [BITS-1:0] N_INIT = BITS'((1 << BITS) - N_LIM);

    // ones among the word's 32 decisions (rtl/popcount32.sv)
    logic [5:0]       ones;
    popcount32 u_pc (.x(bits), .n(ones));

    logic [BITS-1:0] acc;           // this reading's ones so far, from its INIT
    logic            hit;           // the ones have reached the limit in this reading
    logic [SW-1:0]   sum;
    logic            hit_n;
    assign sum   = SW'(acc) + SW'(ones);
    assign hit_n = hit || (sum[SW-1:BITS] != '0);
    assign q     = hit_n;

    // the plain flip-flop, a synchronous reset (nothing here reaches the lane's pins)
    always_ff @(posedge clk)
        if (!rst_n) begin
            acc <= '0;
            hit <= 1'b0;
        end else if (clr_n || clr_w) begin
            acc <= clr_w ? W_INIT : N_INIT;
            hit <= 1'b0;
        end else if (add) begin
            acc <= sum[BITS-1:0];
            hit <= hit_n;
        end
endmodule
