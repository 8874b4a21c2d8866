`timescale 1ns / 1ps
// pi_decode: the interpolator code decoded into the 20 current-cell enables of the two
// interpolator slices, registered. It drives rx_logic's pins pi_ip_0 .. pi_qm_e, which the
// slices take at their enable ports in place of the binary code.
//
// Why in the logic: each slice decoded the 6-bit code itself, with static gates (code inverters,
// XOR multiplexers and cell enables) whose inputs move only when the code does, yet the
// transistor lane's simulator evaluates them at every time point: 204 of the lane's 1590 (at dae3399)
// transistors (docs/notes/lane-decoded-pi-code.md). The block ports (the interpolator's code
// input) allow the code to arrive decoded, so the decoder moves here, where it is 20 flip-flops
// and a few gates of the synthesised logic.
//
// The function (kascaderx/pi_code.py is the same function for the benches): for code
// c = c_5 .. c_0,
//   b_j = c_j ^ c_4 (j = 0 .. 3), b_e = c_4       (the weight goes to Q when b is 1)
//   s_i = c_5 ^ c_4, s_q = c_5                     (I negative, Q negative)
//   ip_x = !b_x & !s_i   im_x = !b_x & s_i   qp_x = b_x & !s_q   qm_x = b_x & s_q
// and the word's bit 5 p + j is pair p of (ip, im, qp, qm) and weight j of (0, 1, 2, 3, e):
// bit 0 ip_0, bit 4 ip_e, bit 5 im_0, bit 19 qm_e. For each weight exactly one of its four
// cells is on.
//
// Registered, so that the whole word changes at one clock edge: the enables reach the slices
// from 20 flip-flops of one clock, and a code change moves no pin between edges (the gates'
// unequal delays stay inside the logic). No added latency: the register takes the decode of
// code_next, the value the code's own registers take at the same edge (cdr_filter's code_next,
// rx_regs' override select and override code), so the word after each edge is the decode of the
// code after that edge, as the binary pins were.
//
// Reset: asynchronous (rst_n, rx_logic's rst500_n), as the code registers it follows, so that the
// word is known before the clocks run. Its value is the decode of code 0, the code's reset value:
// ip_0 .. ip_e on (bits 4..0, 20'h0001F), every unit on I+.
module pi_decode (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  code_next,   // the code after this clock edge
    output logic [19:0] en           // the decoded word, bit 5 p + j
);
    function automatic logic [19:0] decode(input logic [5:0] c);
        logic [4:0] b;
        logic s_i, s_q;
        b   = {c[4], c[3:0] ^ {4{c[4]}}};   // b[4] is weight e
        s_i = c[5] ^ c[4];
        s_q = c[5];
        decode = {b & {5{s_q}},             // qm: bits 19..15
                  b & {5{!s_q}},            // qp: bits 14..10
                  ~b & {5{s_i}},            // im: bits 9..5
                  ~b & {5{!s_i}}};          // ip: bits 4..0
    endfunction

    localparam logic [19:0] RESET_WORD = 20'h0001F;   // decode(0)

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) en <= RESET_WORD;
        else        en <= decode(code_next);
endmodule
