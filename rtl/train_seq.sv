`timescale 1ns / 1ps
// train_seq: training sequencer of kascaderx, one clock = one 500 MHz word.
//
// Steps:
//   1 CAL   cal high, offset_cal trims de, do, ee, eo in turn (in the DFE mode, dfe_mode high,
//           then ne, no and xe). Fails when offset_cal flags a
//           slicer (its own time-out: the code would leave 0..63). failed_slicer names the first
//           flagged slicer (0 de, 1 do, 2 ee, 3 eo, 4 ne, 5 no, 6 xe); fail_mask in rx_regs has
//           the flagged ones.
//   2 FECAL cal low, tx_idle high (the far-end transmitter is to be idle: the pads' differential
//           zero), fe_cal trims the front end's offset, decided by the calibrated data slicers.
//           Fails when fe_cal reports its own time-out (the code would leave 0..63) or a line
//           not idle: failed_step then names the front end (2), with fe_fail (STATUS[15]) or
//           fe_not_idle (TRAIN[2]) in rx_regs.
//           Steps 1 and 2 need no time-out of their own here: each calibration is bounded by
//           its rule whatever the slicers decide (a stuck slicer output included). The rule is
//           monotonic up to its first toggle, so from code 32 it stops, or would leave 0..63,
//           within 33 readings: offset_cal is done within 4 x 33 x (4 + 16) = 2,640 words of
//           its start and fe_cal within (16 + 16) + 32 x (4 + 16) = 672 (their WAIT_WORDS,
//           SETTLE_WORDS and VOTE_WORDS; tests/test_logic_cal.py times both with stuck
//           outputs). Time-outs of 8,192 and 1,024 words stood here before and could never
//           fire, so they were taken out rather than left untested.
//   3 CDR   cal low, the CDR loop runs. Passes (on to step 7, SKEW) when the filter's lock
//           indicator has been set at the end of LOCK_WINDOWS windows in a row; fails when not
//           in CDR_TIMEOUT words.
//           The lock indicator needs the votes balanced and the data passing the PRBS7
//           self-check (rtl/cdr_filter.sv). A window with the votes balanced and the data
//           failing (parked: the data clock on the data's edge, the loop's unstable
//           equilibrium) takes the retry below at once, from this step, if it has not been
//           taken yet (retry_cdr is then set); once it has, such windows count as not locked.
//   7 SKEW  (after step 3, before step 4; numbered 7 so that the other steps keep their
//           numbers) the edge clock's skew trim: skew_cal trims tsk with the CDR tracking
//           (cdr_en stays high) and the training pattern at the pads. It cannot fail: a
//           time-out of its rule (the code would leave 0..15) leaves the code at the range's
//           end with a flag (rx_regs' TRAIN[3]), and step 4 follows as after a result (why:
//           rtl/skew_cal.sv). Bounded by its rule like steps 1 and 2, within 9 readings, 1,233
//           words with its defaults: no time-out here. With the trim's register override set
//           (skew_skip, rx_regs' OVR[5]) the code at the pins is the override's, so the step
//           is passed over: step 3 goes straight on to step 4. After a retry (below) step 3
//           passes into this step again, from code 8: the first pass may have trimmed on a
//           lock that the retry found false.
//   8 DFE   (the DFE mode only, dfe_mode high: after step 7, or after step 3 when step 7 is
//           passed over; before step 4) dfe_lms adapts h and the data level by sign-sign LMS
//           with the CDR tracking (cdr_en high) and the training pattern at the pads. Passes
//           (on to step 4) when dfe_lms reports its loop settled (dfe_done; a code at its range's
//           end with its push outward counts as settled, with the saturation flag, rx_regs'
//           TRAIN[6]: training goes on and step 4 judges the data); fails when not in
//           DFE_TIMEOUT words (rtl/dfe_defaults.svh): failed_step names it (5), with the time-out
//           flag (TRAIN[5]). With the DFE codes' register override set (dfe_skip, OVR[6]) the
//           codes at the pins are the override's and the step is passed over. dfe_on goes high
//           as the sequencer enters step 8 (or passes it over) in the DFE mode and stays high
//           until the next start or retry: rx_logic's dfe_en (the selection's enable) is high
//           with it. A retry (below) clears it and aborts dfe_lms (dfe_abort: h and lv back to 0,
//           so that steps 3 and 7 run again as in the first mode); step 8 then runs again from
//           h = 0 after them.
//           Without the DFE mode the sequence, its words and its codes are those of the first
//           mode: step 8 never runs and dfe_on stays low.
//   4 PRBS  the checker runs: it must lock within PRBS_LOCK_TIMEOUT words, then count
//           CHECK_WORDS words with no wrong bit; a wrong bit fails the step.
//           Retry (once a training, from step 3 as above or from step 4): the first time step 4
//           would fail (the checker not locked
//           within PRBS_LOCK_TIMEOUT words, or a wrong bit after lock), it does not fail. The
//           sequencer goes back to step 3 with cdr_kick high for one clock: in that clock
//           cdr_en is low (the filter clears its integral path, vote sum and lock indicator,
//           as between any two acquisitions) and the filter adds KICK_CODES = 16 codes to the
//           interpolator code, half a UI (64 codes = 125 ps = 2 UI). Step 3 then starts again
//           from nothing: step_words and the lock windows in a row counted from zero once the
//           kick clock is over; the checker, disabled while step 3 runs, searches afresh in
//           the next step 4. retried is set and stays set until the next start; retry_cdr
//           too when the retry was taken from step 3. Both are in rx_regs' TRAIN register.
//           Why: a bang-bang loop has a second equilibrium half a UI from the eye centre, on
//           the data edge. There the Alexander votes balance in short runs (the edge slicer
//           sits in the open eye, the data slicers on the crossings), so the lock indicator is
//           set although the data decisions are random; the loop stays there when the reset
//           code 0 happens to land on it. The checker then cannot lock. Half a UI moves the
//           phase from that point to near the eye centre, from where the loop holds.
//           A wrong bit after lock takes the retry too. On the edge the data decisions are not
//           random but a fixed function of the bit pattern (the pulse's tails decide them, the
//           jitter is far smaller than the eye), often equal to the bit before or the bit after,
//           so the self-synchronising checker can lock on a few words of them and then count
//           errors: the hang-up shows up on either path. With the data in the lock indicator
//           the CDR step no longer passes on the edge, and the parked window takes the retry
//           first; the path from step 4 stays for a phase that passes the lock indicator and
//           still fails the check (seen in die 4's training at ss in make dies on commit
//           5f674b8, docs/notes/cdr-hangup.md: lock within 15 words of step 4, a wrong bit
//           right after). The retry hides no error rate: step 4 is
//           run again in full after it, and a phase in the eye with too little margin fails
//           there, with no second retry.
//   DONE    the CDR goes on tracking (its code changes only on its updates), the checker goes
//           on counting; trims stay as calibrated.
//   FAIL    failed_step names the step (1 CAL, 2 FECAL, 3 CDR, 4 PRBS, 5 DFE); cal low, tx_idle low,
//           CDR held. Step 4 fails on its second failure of a training (a lock time-out or a
//           wrong bit after lock, once the retry has been taken). Step 3's own time-out fails
//           step 3 on either pass.
// start (one clock) begins from step 1 from any state, and clears retried and retry_cdr (and
// aborts skew_cal if it runs).
`include "dfe_defaults.svh"
module train_seq #(
    parameter int CDR_TIMEOUT       = 2048,
    parameter int LOCK_WINDOWS      = 2,
    parameter int PRBS_LOCK_TIMEOUT = 256,
    parameter int CHECK_WORDS       = 1024,
    parameter int DFE_TIMEOUT       = `DFE_TIMEOUT
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    // offset calibration
    output logic       cal,            // to the slicers' switches
    output logic       cal_start,
    input  logic       cal_done,
    input  logic [6:0] cal_fail,
    // the front end's offset calibration
    output logic       tx_idle,        // the front end's step runs: far-end transmitter idle
    output logic       fe_start,
    input  logic       fe_done,
    input  logic       fe_fail,
    // CDR
    output logic       cdr_en,
    output logic       cdr_kick,       // one clock: the filter adds half a UI to its code
    input  logic       cdr_window,     // the lock indicator was just evaluated
    input  logic       cdr_locked,
    input  logic       cdr_parked,     // votes balanced, data failing: on the data's edge
    // the edge clock's skew trim
    output logic       skew_start,
    input  logic       skew_done,
    input  logic       skew_skip,      // the trim's override is set: no skew step
    // the DFE mode's adaptation
    input  logic       dfe_mode,       // the DFE mode (rx_regs' DFE_CTRL[0])
    input  logic       dfe_skip,       // the DFE codes' override is set: no DFE step
    output logic       dfe_start,
    output logic       dfe_abort,      // start or the retry's kick: dfe_lms stops, h, lv to 0
    output logic       dfe_on,         // step 8 entered (or passed over) in the DFE mode
    input  logic       dfe_done,
    // PRBS checker
    output logic       chk_en,
    input  logic       chk_locked,
    input  logic [31:0] chk_errors,
    input  logic [31:0] chk_words,
    // status
    output logic [3:0] state,          // 0 idle, 1 cal, 2 fecal, 3 cdr, 4 prbs, 5 done, 6 failed,
                                       // 7 skew, 8 dfe
    output logic [2:0] failed_step,    // 0 none, 1 cal, 2 fecal, 3 cdr, 4 prbs, 5 dfe
    output logic [2:0] failed_slicer,
    output logic [15:0] step_words,    // words spent in the current step (saturates)
    output logic       retried,        // the CDR step was run again after a half-UI kick
    output logic       retry_cdr       // ... and the retry was taken from the CDR step (parked)
);
    localparam logic [3:0] S_IDLE = 4'd0, S_CAL = 4'd1, S_FECAL = 4'd2, S_CDR = 4'd3,
                           S_PRBS = 4'd4, S_DONE = 4'd5, S_FAIL = 4'd6, S_SKEW = 4'd7,
                           S_DFE = 4'd8;
    localparam logic [2:0] F_NONE = 3'd0, F_CAL = 3'd1, F_FECAL = 3'd2, F_CDR = 3'd3,
                           F_PRBS = 3'd4, F_DFE = 3'd5;

    logic [1:0] lock_run;              // lock windows in a row

    function automatic logic [2:0] first_set(input logic [6:0] m);
        if (m[0])      return 3'd0;
        else if (m[1]) return 3'd1;
        else if (m[2]) return 3'd2;
        else if (m[3]) return 3'd3;
        else if (m[4]) return 3'd4;
        else if (m[5]) return 3'd5;
        else           return 3'd6;
    endfunction

    // Next values of the registers (the always_comb below), from the rules above.
    logic [3:0]  state_n;
    logic [2:0]  failed_step_n, failed_slicer_n;
    logic [1:0]  lock_run_n;
    logic [15:0] step_words_n;
    logic        cal_start_n, fe_start_n, cdr_kick_n, retried_n, retry_cdr_n, skew_start_n;
    logic        dfe_start_n, dfe_on_n;
    logic        dfe_go;                  // the DFE step runs after the skew step
    assign dfe_go = dfe_mode && !dfe_skip;

    // the retry: step 3 again from nothing, after the kick
    task automatic retry();
        state_n      = S_CDR;
        step_words_n = '0;
        lock_run_n   = '0;
        cdr_kick_n   = 1'b1;
        retried_n    = 1'b1;
        dfe_on_n     = 1'b0;
    endtask

    // the steps after the CDR's lock and the skew trim: the DFE step (in the DFE mode, unless
    // overridden), then the PRBS check
    task automatic after_skew();
        step_words_n = '0;
        if (dfe_mode) dfe_on_n = 1'b1;
        if (dfe_go) begin
            state_n     = S_DFE;
            dfe_start_n = 1'b1;
        end else state_n = S_PRBS;
    endtask

    // step 4 fails: the first time a retry of step 3 with the kick, the second time a failure
    task automatic prbs_fail();
        if (!retried) begin
            retry();
        end else begin
            state_n       = S_FAIL;
            failed_step_n = F_PRBS;
        end
    endtask

    assign cal     = (state == S_CAL);
    assign tx_idle = (state == S_FECAL);
    assign cdr_en = ((state == S_CDR) || (state == S_SKEW) || (state == S_DFE) ||
                     (state == S_PRBS) || (state == S_DONE)) && !cdr_kick;
    assign dfe_abort = start || cdr_kick;
    assign chk_en = (state == S_PRBS) || (state == S_DONE);

    // one clock a word
    always_comb begin
        state_n         = state;
        failed_step_n   = failed_step;
        failed_slicer_n = failed_slicer;
        step_words_n    = step_words;
        lock_run_n      = lock_run;
        retried_n       = retried;
        retry_cdr_n     = retry_cdr;
        cal_start_n = 1'b0;
        fe_start_n  = 1'b0;
        cdr_kick_n  = 1'b0;
        skew_start_n = 1'b0;
        dfe_start_n  = 1'b0;
        dfe_on_n     = dfe_on;
        if (step_words != 16'hFFFF) step_words_n = step_words + 16'd1;
        if (start) begin
            state_n         = S_CAL;
            failed_step_n   = F_NONE;
            failed_slicer_n = 3'd0;
            step_words_n    = '0;
            cal_start_n     = 1'b1;
            lock_run_n      = '0;
            retried_n       = 1'b0;
            retry_cdr_n     = 1'b0;
            dfe_on_n        = 1'b0;
        end else
            case (state)
                S_CAL:
                    if (cal_done && !cal_start) begin
                        if (cal_fail != 7'd0) begin
                            state_n         = S_FAIL;
                            failed_step_n   = F_CAL;
                            failed_slicer_n = first_set(cal_fail);
                        end else begin
                            state_n      = S_FECAL;
                            step_words_n = '0;
                            fe_start_n   = 1'b1;
                        end
                    end
                S_FECAL:
                    if (fe_done && !fe_start) begin
                        if (fe_fail) begin
                            state_n       = S_FAIL;
                            failed_step_n = F_FECAL;
                        end else begin
                            state_n      = S_CDR;
                            step_words_n = '0;
                        end
                    end
                S_CDR: begin
                    if (cdr_kick) begin
                        // the kick clock: the filter is cleared; count from the next clock
                        step_words_n = '0;
                        lock_run_n   = '0;
                    end else if (cdr_window) begin
                        if (cdr_locked) begin
                            if (lock_run == 2'(LOCK_WINDOWS - 1)) begin
                                step_words_n = '0;
                                if (skew_skip) after_skew();
                                else begin
                                    state_n      = S_SKEW;
                                    skew_start_n = 1'b1;
                                end
                            end else lock_run_n = lock_run + 2'd1;
                        end else if (cdr_parked && !retried) begin
                            retry();                  // on the data's edge: kick now
                            retry_cdr_n = 1'b1;
                        end else lock_run_n = '0;
                    end else if (step_words >= 16'(CDR_TIMEOUT - 1)) begin
                        state_n       = S_FAIL;
                        failed_step_n = F_CDR;
                    end
                end
                S_SKEW:
                    if (skew_done && !skew_start) after_skew();
                S_DFE:
                    if (dfe_done && !dfe_start) begin
                        state_n      = S_PRBS;
                        step_words_n = '0;
                    end else if (step_words >= 16'(DFE_TIMEOUT - 1)) begin
                        state_n       = S_FAIL;
                        failed_step_n = F_DFE;
                    end
                S_PRBS:
                    if (!chk_locked) begin
                        if (step_words >= 16'(PRBS_LOCK_TIMEOUT - 1)) prbs_fail();
                    end else if (chk_errors != 32'd0) begin
                        prbs_fail();
                    end else if (chk_words >= 32'(CHECK_WORDS)) begin
                        state_n = S_DONE;
                    end
                default: ;
            endcase
    end

    // Reset. state sets cal and tx_idle at the lane's pins, so it is known before the clocks run:
    // an asynchronous reset. The other registers are seen only through state and the status
    // register on the word clock, and take a synchronous reset (the plain flip-flop).
    // dfe_on sets dfe_en at the lane's pins: asynchronous too.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state  <= S_IDLE;
            dfe_on <= 1'b0;
        end else begin
            state  <= state_n;
            dfe_on <= dfe_on_n;
        end

    always_ff @(posedge clk)
        if (!rst_n) begin
            failed_step   <= F_NONE;
            failed_slicer <= 3'd0;
            step_words    <= '0;
            cal_start     <= 1'b0;
            fe_start      <= 1'b0;
            lock_run      <= '0;
            cdr_kick      <= 1'b0;
            skew_start    <= 1'b0;
            retried       <= 1'b0;
            retry_cdr     <= 1'b0;
            dfe_start     <= 1'b0;
        end else begin
            failed_step   <= failed_step_n;
            failed_slicer <= failed_slicer_n;
            step_words    <= step_words_n;
            cal_start     <= cal_start_n;
            fe_start      <= fe_start_n;
            lock_run      <= lock_run_n;
            cdr_kick      <= cdr_kick_n;
            skew_start    <= skew_start_n;
            retried       <= retried_n;
            retry_cdr     <= retry_cdr_n;
            dfe_start     <= dfe_start_n;
        end
endmodule
