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
// Decision: the majority of the data word's 32 decisions (de's even bits and do's odd bits): high
// when more than 16 of the 32 are ones (a tie reads low), as offset_cal reads a slicer. High means
// the front end's output v(slc_p) - v(slc_n) is positive as the calibrated data slicers see it.
//
// Calibration rule, the same as the slicers' (and the link model's and bench ctle's): start at
// the zero-trim code 32; read the decision; high -> code + 1 (a higher code lowers the front end's
// output offset), low -> code - 1; read again; stop at the first code whose decision differs from
// the previous code's decision: that code is the result. If the code would leave 0..63, or after
// 64 steps, the calibration has failed (time-out): fail is set and the code stays where the rule
// stopped.
//
// Timing: after start the block lets SETTLE_WORDS words pass before its first read (the
// transmitter's idle reaching the slicers through the channel and the front end), and after every
// code change WAIT_WORDS words (the trim, the front end, the slicers and the deserialiser's
// pipeline: at least two words, as in offset_cal). upd is high for the one clock after the code
// changes (the clock in which the new code appears), start included. The code is a register that
// changes only on this loop's update. abort (training restarted while this step ran) stops the
// loop and leaves the code where it was, until the next start.
module fe_cal #(
    parameter int SETTLE_WORDS = 16,
    parameter int WAIT_WORDS   = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,      // one clock: calibrate from code 32
    input  logic        abort,      // one clock: stop (training restarted), the code stays
    input  logic [31:0] d_word,
    output logic [5:0]  trim,       // the front end's trim code tfe
    output logic        busy,
    output logic        done,       // high once the rule stopped, until the next start
    output logic        fail,       // the rule timed out (with done)
    output logic        upd
);
    localparam int WMAX  = (SETTLE_WORDS > WAIT_WORDS) ? SETTLE_WORDS : WAIT_WORDS;
    localparam int WBITS = $clog2(WMAX + 1) + 1;

    logic [6:0]       steps;        // steps taken
    logic             q_prev;       // decision at the previous code
    logic             first;        // reading the decision at code 32
    logic [WBITS-1:0] wcnt;

    // ones among the word's 32 data decisions, as a balanced tree of adders
    logic [15:0][1:0] c1;
    logic [7:0][2:0]  c2;
    logic [3:0][3:0]  c3;
    logic [1:0][4:0]  c4;
    logic [5:0]       ones;
    always_comb begin
        for (int j = 0; j < 16; j++) c1[j] = {1'b0, d_word[2*j]} + {1'b0, d_word[2*j+1]};
        for (int j = 0; j < 8; j++)  c2[j] = {1'b0, c1[2*j]} + {1'b0, c1[2*j+1]};
        for (int j = 0; j < 4; j++)  c3[j] = {1'b0, c2[2*j]} + {1'b0, c2[2*j+1]};
        for (int j = 0; j < 2; j++)  c4[j] = {1'b0, c3[2*j]} + {1'b0, c3[2*j+1]};
        ones = {1'b0, c4[0]} + {1'b0, c4[1]};
    end
    logic q;
    assign q = (ones > 6'd16);

    logic reading, would_leave, wr, finish, timeout;
    logic [5:0] wr_code;
    assign reading     = busy && (wcnt == '0);
    assign would_leave = (q && trim == 6'd63) || (!q && trim == 6'd0);

    always_comb begin
        wr      = 1'b0;
        wr_code = trim;
        finish  = 1'b0;
        timeout = 1'b0;
        if (!start && !abort && reading) begin
            if (!first && q != q_prev) begin
                finish = 1'b1;                        // this code is the result
            end else if (would_leave || steps == 7'd64) begin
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
            steps  <= '0;
            q_prev <= 1'b0;
            first  <= 1'b1;
            wcnt   <= '0;
            busy   <= 1'b0;
            done   <= 1'b0;
            fail   <= 1'b0;
        end else begin
            upd <= wr || start;
            if (start) begin
                steps  <= '0;
                q_prev <= 1'b0;
                first  <= 1'b1;
                wcnt   <= WBITS'(SETTLE_WORDS);
                busy   <= 1'b1;
                done   <= 1'b0;
                fail   <= 1'b0;
            end else if (abort) begin
                busy   <= 1'b0;
                done   <= 1'b0;
                fail   <= 1'b0;
            end else if (busy) begin
                if (wcnt != '0) begin
                    wcnt <= wcnt - 1'b1;
                end else if (finish) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    fail <= timeout;
                end else begin
                    steps  <= steps + 7'd1;
                    q_prev <= q;
                    first  <= 1'b0;
                    wcnt   <= WBITS'(WAIT_WORDS);
                end
            end
        end
endmodule
