`timescale 1ns / 1ps
// rx_deser: the synthesised 1:4 stage of kascaderx. Eight 2 Gb/s data streams d_0..d_7 and eight
// edge streams e_0..e_7, launched by ck2g, become one 32-bit data word and one 32-bit edge word
// at 500 MHz (ck500m). No FIFO: a fixed pipeline of registers.
//
// Bit order. Stream d_k carries bits 8n+k in order of arrival and e_k the edge sample between
// bits 8n+k and 8n+k+1, so one 2 GHz cycle brings eight consecutive bits. The word holds four
// consecutive 2 GHz cycles, the earliest in the lowest byte: word[8m+k] is d_k of cycle m
// (m = 0 earliest), so word[0] is the first bit of the word to arrive and word[31] the last;
// edge[8m+k] is e_k of cycle m, the edge sample between word[8m+k] and the next bit (edge[31]
// lies between word[31] and the next word's word[0]). The DFE mode's error streams x_0..x_3
// (x_k: the error sample of bit 8n+2k, taken with d_2k) go the same way into a 16-bit error word:
// x_w[4m+k] is x_k of cycle m, the error sample of word[8m+2k], so x_w[j] belongs to word[2j].
//
// Clock relation relied on. ck2g and ck500m come from the lane's one divide-by-two chain on the
// data clock (ckd / 4 = ck2g, ck2g / 4 = ck500m), so ck500m has exactly one rising edge every four
// ck2g rising edges, a fixed delay td after one of them (the two div2 stages between them). The
// design relies on that and on td staying within 0 to 0.4 ns: the toggle below
// then changes at least a flip-flop's set-up time before the next ck2g edge, and the word
// register samples the holding register at least 0.6 ns after it changed and before it changes
// again. It does not need the two edges to coincide. (The logic bench's zero-delay simulation
// runs with td = 40 ps, which checks the order of the bits, not the timing.)
//   - The streams change half a ck2g period after ck2g rises (the demultiplexer's output register
//     runs on ck2g's falling edge), so they are sampled on ck2g's rising edge.
//   - A toggle flip-flop in the ck500m domain (tog) changes once a word. The ck2g domain keeps
//     its last value (tog_a) and registers tog xor tog_a (ld), which is high for the ck2g cycle
//     after the one in which ck500m rose, so the ck2g domain knows the ck500m phase without using
//     a clock as data (ld is a flip-flop, so its fanout to the holding register can be buffered).
//   - On the next ck2g edge (two ck2g cycles after the ck500m edge) the streams sampled at that
//     edge and the three cycles before them (a three-cycle shift register) are copied into a
//     holding register, which then stays still for four ck2g cycles: the next ck500m edge
//     samples it 1 ns + td after it changed and 1 ns - td before it changes again. Every
//     crossing is between flip-flops whose clocks keep a fixed phase: no synchroniser and no
//     FIFO.
// Word boundary: fixed by the ck500m phase, which the divider chain fixes at power-up; the
// holding register takes the four ck2g cycles sampled at the edges k-1 to k+2, where k is the
// ck2g edge that ck500m follows. PRBS7 carries no frame, so the checker and the CDR accept any
// boundary; the boundary stays put as long as the clocks run (the CDR moves the interpolator
// phase, and the dividers with it, without losing or adding ck2g edges).
//
// Latency, in ck2g edges from the edge k that ck500m follows: the streams sampled at edges k-1
// to k+2 go into the holding register at edge k+2 and into the word at ck500m's next rising edge
// (td after edge k+4), two to five ck2g cycles after each was sampled.
//
// Reset: synchronous, active low (rst2g_n in the ck2g domain, rst500_n in the ck500m domain,
// each asserted with rst_n and released synchronously by rx_logic). Nothing here reaches the
// lane's pins, and the word's user takes the word on the word clock, so no register needs its
// value before the clocks run: the reset is taken at the clock edges while it is held (the plain
// flip-flop of the kit, no tie cell for an asynchronous flip-flop's set input). The stream
// samples ds*, es* and xs* have no reset: they hold the streams of the last three cycles, and the
// holding register takes them only when ld is high, which it is not until two word clock edges
// after rst500_n's release, long after they have been filled.
module rx_deser (
    input  logic        ck2g,
    input  logic        ck500m,
    input  logic        rst2g_n,
    input  logic        rst500_n,
    input  logic [7:0]  d,        // d[k] = stream d_k
    input  logic [7:0]  e,        // e[k] = stream e_k
    input  logic [3:0]  x,        // x[k] = stream x_k (the DFE mode's error samples)
    output logic [31:0] word,
    output logic [31:0] edge_w,
    output logic [15:0] x_w
);
    // ck500m domain: the word-rate toggle
    logic tog;
    always_ff @(posedge ck500m)
        if (!rst500_n) tog <= 1'b0;
        else           tog <= ~tog;

    // ck2g domain: sample, shift, mark, hold
    logic [7:0]  ds0, ds1, ds2;  // ds0 the newest cycle, ds2 the oldest
    logic [7:0]  es0, es1, es2;
    logic [3:0]  xs0, xs1, xs2;
    logic        tog_a, ld;
    logic [31:0] hold_d, hold_e;
    logic [15:0] hold_x;
    always_ff @(posedge ck2g) begin
        ds0 <= d; ds1 <= ds0; ds2 <= ds1;
        es0 <= e; es1 <= es0; es2 <= es1;
        xs0 <= x; xs1 <= xs0; xs2 <= xs1;
    end
    always_ff @(posedge ck2g)
        if (!rst2g_n) begin
            tog_a <= 1'b0; ld <= 1'b0;
            hold_d <= '0; hold_e <= '0; hold_x <= '0;
        end else begin
            tog_a <= tog;
            ld    <= tog ^ tog_a;      // high for the one ck2g cycle after ck500m rose
            if (ld) begin
                hold_d <= {d, ds0, ds1, ds2};
                hold_e <= {e, es0, es1, es2};
                hold_x <= {x, xs0, xs1, xs2};
            end
        end

    // ck500m domain: the word
    always_ff @(posedge ck500m)
        if (!rst500_n) begin
            word   <= '0;
            edge_w <= '0;
            x_w    <= '0;
        end else begin
            word   <= hold_d;
            edge_w <= hold_e;
            x_w    <= hold_x;
        end
endmodule
