`timescale 1ns / 1ps
// prbs7_gen: PRBS7 (x^7 + x^6 + 1) generator, 32 bits a clock, the word in kascaderx's bit order
// (word[0] the earliest bit). The sequence obeys bit n = bit(n-7) xor bit(n-6), the same sequence
// as the bench transmitter's (Fibonacci form, the bit sent is the one that leaves the register).
//
// State: the last seven bits produced, hist[6] the latest, hist[0] the seventh from last. Each
// clock with adv high the generator puts out the next 32 bits and keeps their last seven.
// load (priority over adv) sets the history to load_hist; the next word then follows it. The
// checker seeds it from the received word. The reset history is seven ones, the transmitter's
// default seed, so the first word from reset is bits 7 to 38 of the transmitter's sequence.
module prbs7_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [6:0]  load_hist,
    input  logic        adv,
    output logic [31:0] word,      // the next 32 bits after the history (combinational)
    output logic [6:0]  hist       // the history (registered)
);
    // next32(h): the 32 bits that follow history h, word[0] first
    function automatic logic [31:0] next32(input logic [6:0] h);
        logic [38:0] v;
        v = '0;
        v[6:0] = h;
        for (int j = 0; j < 32; j++)
            v[7 + j] = v[j] ^ v[j + 1];
        return v[38:7];
    endfunction

    assign word = next32(hist);

    // synchronous reset (the checker's reference; nothing here reaches the lane's pins)
    always_ff @(posedge clk)
        if (!rst_n)    hist <= 7'h7F;
        else if (load) hist <= load_hist;
        else if (adv)  hist <= word[31:25];
endmodule
