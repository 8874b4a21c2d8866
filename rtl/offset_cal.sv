`timescale 1ns / 1ps
// offset_cal: slicer offset calibration of kascaderx. With cal high (every slicer's inputs
// shorted by its switch), the four slicers are trimmed one after another: de, do, ee, eo; in the
// DFE mode (dfe high at start) then the DFE's three: ne, no and the error slicer xe.
//
// The DFE's slicers (specification, section 11). ne and no reach the data streams only through
// the selection (dfe_sel) with dfe_en high: the even half's stream carries de's decision when the
// odd half's selected decision before it is 1, else ne's (the odd half likewise). So while ne is
// trimmed, do and no are held at trim code 63 (their thresholds some 45 mV up: with their inputs
// shorted they decide 0, noise aside), the odd half's selected decisions are then 0, and the even
// data bits are ne's decisions; while no is trimmed, de and ne are held at 63 and the odd bits are
// no's. force_odd and force_even say so (rx_logic puts 63 at those pins and raises dfe_en); the
// trims' registers keep their codes. xe's decisions come on their own streams x_0..x_3, 16 a word
// (the error word). So each of the seven is read as 16 decisions a word, as before: de and ne the
// data word's even bits, do and no its odd bits, ee and eo the edge word's, xe the error word's.
// The DFE mode's codes h and lv are 0 during the step (dfe_lms before its start).
//
// A slicer's decisions in one word (rx_deser's order): de holds the even data bits word[0, 2,
// .., 30] (streams d_0 d_2 d_4 d_6), do the odd data bits, ee the even edge bits, eo the odd edge
// bits: 16 decisions a word each. The slicer's decision q is the majority of its decisions over
// VOTE_WORDS words in a row: high when more than 8 x VOTE_WORDS of the 16 x VOTE_WORDS are ones
// (a tie reads low).
//
// Why VOTE_WORDS = 16 (rtl/cal_defaults.svh). The noise at the slicer makes each decision a draw,
// and the rule stops at its first wrong reading. A majority over one word (16 decisions) reads
// the wrong sign with a few per cent probability within 5 mV of the trip point, so a slicer could
// stop 10 to 17 mV from zero; over 16 words (256 decisions) the fraction of ones has a spread of
// 0.031, and a wrong reading needs the slicer within about 3 mV of its trip point (a Monte Carlo
// of the rule at 12.5 mV rms and a 1.5 mV step, commit 2334826, `benches/logic.py --mc 10000`:
// largest trimmed offset 4.1 mV over 16 words, 5.1 mV over 8; docs/notes/logic-cal-noise.md).
// That noise is above today's: the link model's device noise at the slicer input is 4.42 to
// 5.85 mV rms at the three corners (lane.model_noise_mv_rms, die 1, schematic, the two-core
// sign-off run of commit 7994da6), and with cal high only the slicer's own noise reaches it.
// Bound: WAIT_WORDS + VOTE_WORDS = 20 words a step, at most 33 readings a slicer (the rule is
// monotonic up to its first toggle: from code 32 it stops, or leaves 0..63, within 33 readings,
// whatever the decisions), so at most 4 x 33 x 20 = 2,640 words from start to done for any
// input, a slicer's output stuck included (tests/test_logic_cal.py runs that case); in the DFE
// mode 7 x 33 x 20 = 4,620 words.
//
// Calibration rule, the same as the slicer bench's and the link model's: start at the zero-trim
// code 32; read q; if q is high the offset is below zero, so step the code up by one, else down
// by one; read q again; stop at the first code whose decision differs from the previous code's
// decision: that code is the result. If the code would leave 0..63, that slicer's calibration
// has failed (time-out): its bit in fail_mask is set, its code stays at the last code reached,
// and the next slicer is calibrated. (Every step goes the way of the first decision, since a
// change of the decision stops the rule, so from code 32 the code leaves 0..63 within 33 steps:
// the specification's bound of 64 steps is met without a step counter.)
//
// Timing: after every code change (and after start, for code 32) the block lets WAIT_WORDS words
// pass before the VOTE_WORDS words whose decisions it reads, so the trim, the slicer and the
// deserialiser's pipeline have settled (the word register holds samples taken two to five ck2g
// cycles earlier, so at least two words must pass). One down-counter times a step: loaded with
// WAIT_WORDS + VOTE_WORDS - 1, it waits while at VOTE_WORDS or above and reads below. upd is high for the one clock after a code
// changes (the clock in which a new code appears), and also after the rule moves on to the next
// slicer (in the DFE mode the forced codes at the pins come and go then). Each trim output is a
// register that changes only on this loop's update.
`include "cal_defaults.svh"
module offset_cal #(
    parameter int WAIT_WORDS = 4,
    parameter int VOTE_WORDS = `CAL_VOTE_WORDS
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,      // one clock: calibrate all four (seven) from code 32
    input  logic        dfe,        // the DFE mode: ne, no, xe too (taken at start)
    input  logic [31:0] d_word,     // (the reading is cal_reader's: rx_logic hands it the bits)
    input  logic [31:0] e_word,
    output logic [5:0]  trim_de,
    output logic [5:0]  trim_do,
    output logic [5:0]  trim_ee,
    output logic [5:0]  trim_eo,
    output logic [5:0]  trim_ne,
    output logic [5:0]  trim_no,
    output logic [5:0]  trim_xe,
    output logic        busy,
    output logic        done,       // high once all are through, until the next start
    output logic [6:0]  fail_mask,  // bit s: slicer s (0 de, 1 do, 2 ee, 3 eo, 4 ne, 5 no, 6 xe)
    output logic [2:0]  slicer,     // the slicer being trimmed (or the last one)
    output logic        force_odd,  // ne is trimmed: do and no at code 63, dfe_en high
    output logic        force_even, // no is trimmed: de and ne at code 63, dfe_en high
    output logic        upd,
    // the shared majority reading (cal_reader): its controls, and q
    output logic        rd_clr,     // a reading starts (16 decisions a word)
    output logic        rd_add,     // this word is a word of the reading, not its last
    input  logic        rd_q        // the majority over the reading, at its last word
);
    localparam int CBITS = $clog2(WAIT_WORDS + VOTE_WORDS);   // a step's words, 0..19
    localparam logic [CBITS-1:0] STEP_LOAD = CBITS'(WAIT_WORDS + VOTE_WORDS - 1);

    logic [2:0]       sel;          // slicer being trimmed
    logic             dfe_q;        // the DFE mode's seven, taken at start
    logic [5:0]       code;         // its code
    logic             q_prev;       // decision at the previous code
    logic             first;        // reading the decision at code 32
    logic [CBITS-1:0] wcnt;         // words of the step still to come after this one

    // the reading: cal_reader (shared with fe_cal) counts the selected slicer's 16 decisions
    // over the reading's words (rx_logic hands it the word's bits of slicer `slicer`, the others
    // zero) and gives the majority q at its last word; this loop clears it at each reading's
    // start and names the words to add
    logic q;
    assign q = rd_q;

    // the trim registers: all four back to 32 at start, then one write a step
    logic       wr;                 // write code into slicer sel's trim this clock
    logic [5:0] wr_code;
    logic       finish_slicer, fail_slicer;

    // The trims reach the slicers' pins: an asynchronous reset, so that they are known before
    // the clocks run. The rest of the block takes a synchronous reset (the plain flip-flop).
    // upd also marks the clocks in which the forced codes at the pins come and go (the move to
    // ne, to no and to xe)
    logic last_slicer;              // the slicer being trimmed is the last one
    assign last_slicer = dfe_q ? (sel == 3'd6) : (sel == 3'd3);
    logic next_slicer;
    assign next_slicer = finish_slicer && !last_slicer;
    always_ff @(posedge clk)
        if (!rst_n) upd <= 1'b0;
        else        upd <= wr || start || next_slicer;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            trim_de <= 6'd32; trim_do <= 6'd32; trim_ee <= 6'd32; trim_eo <= 6'd32;
            trim_ne <= 6'd32; trim_no <= 6'd32; trim_xe <= 6'd32;
        end else begin
            if (start) begin
                trim_de <= 6'd32; trim_do <= 6'd32; trim_ee <= 6'd32; trim_eo <= 6'd32;
                trim_ne <= 6'd32; trim_no <= 6'd32; trim_xe <= 6'd32;
            end else if (wr)
                case (sel)
                    3'd0: trim_de <= wr_code;
                    3'd1: trim_do <= wr_code;
                    3'd2: trim_ee <= wr_code;
                    3'd3: trim_eo <= wr_code;
                    3'd4: trim_ne <= wr_code;
                    3'd5: trim_no <= wr_code;
                    default: trim_xe <= wr_code;
                endcase
        end

    // the search
    logic reading;
    assign reading = busy && (wcnt == '0);                    // the reading's last word
    assign rd_clr  = start || reading;
    assign rd_add  = !start && busy && (wcnt < CBITS'(VOTE_WORDS)) && (wcnt != '0);
    assign slicer = sel;
    // force_odd and force_even reach the lane's pins (the forced trims, dfe_en): registers with
    // the asynchronous reset, high while ne (no) is the slicer being trimmed (busy and sel 4, 5)
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            force_odd  <= 1'b0;
            force_even <= 1'b0;
        end else if (start) begin
            force_odd  <= 1'b0;
            force_even <= 1'b0;
        end else if (busy && wcnt == '0 && finish_slicer) begin
            force_odd  <= !last_slicer && (sel == 3'd3);          // on to ne
            force_even <= !last_slicer && (sel == 3'd4);          // on to no
        end
    logic       would_leave;
    assign would_leave = (q && code == 6'd63) || (!q && code == 6'd0);

    always_comb begin
        wr = 1'b0;
        wr_code = code;
        finish_slicer = 1'b0;
        fail_slicer = 1'b0;
        if (!start && reading) begin
            if (!first && q != q_prev) begin
                finish_slicer = 1'b1;                 // this code is the result
            end else if (would_leave) begin
                finish_slicer = 1'b1;
                fail_slicer   = 1'b1;                 // time-out: cannot be trimmed
            end else begin
                wr      = 1'b1;
                wr_code = q ? code + 6'd1 : code - 6'd1;
            end
        end
    end

    always_ff @(posedge clk)
        if (!rst_n) begin
            sel       <= '0;
            dfe_q     <= 1'b0;
            code      <= 6'd32;
            q_prev    <= 1'b0;
            first     <= 1'b1;
            wcnt      <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
            fail_mask <= '0;
        end else if (start) begin
            sel       <= '0;
            dfe_q     <= dfe;
            code      <= 6'd32;
            q_prev    <= 1'b0;
            first     <= 1'b1;
            wcnt      <= STEP_LOAD;
            busy      <= 1'b1;
            done      <= 1'b0;
            fail_mask <= '0;
        end else if (busy) begin
            if (wcnt >= CBITS'(VOTE_WORDS)) begin
                wcnt <= wcnt - 1'b1;                  // a word of the wait
            end else if (wcnt != '0) begin
                wcnt <= wcnt - 1'b1;                  // a word of the reading (rd_add)
            end else if (finish_slicer) begin
                if (fail_slicer) fail_mask[sel] <= 1'b1;
                if (last_slicer) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    sel   <= sel + 3'd1;
                    code  <= 6'd32;
                    first <= 1'b1;
                    wcnt  <= STEP_LOAD;
                end
            end else begin
                code   <= wr_code;
                q_prev <= q;
                first  <= 1'b0;
                wcnt   <= STEP_LOAD;
            end
        end
endmodule
