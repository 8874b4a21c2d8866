`timescale 1ns / 1ps
// rx_logic: the synthesised logic of kascaderx, top level. Streams in, word out, codes to the
// lane, and the register port.
//
//   rx_deser   d_0..d_7, e_0..e_7 (2 GHz, ck2g) -> data word and edge word (500 MHz, ck500m)
//   offset_cal slicer trims tde, tdo, tee, teo with cal high (in the DFE mode tne, tno, txe too)
//   fe_cal     the front end's trim tfe with cal low and the far-end transmitter idle (tx_idle)
//   cal_reader the majority reading of offset_cal and of fe_cal (one counter for both: they
//              never run together)
//   cdr_bbpd   Alexander votes from the data and edge words
//   cdr_filter second-order loop -> the 6-bit interpolator code
//   pi_decode  the code (or its override) decoded into the slices' 20 current-cell enables,
//              registered: pins pi_ip_0 .. pi_ip_3, pi_ip_e, pi_im_0 .. pi_qm_e
//   prbs7_chk  PRBS7 checker on the data word (it holds a prbs7_gen)
//   skew_cal   the edge clock's skew trim tsk (cke_b against cke + 62.5 ps) from the edge
//              slicers' Alexander votes taken apart, with the CDR tracking
//   dfe_lms    the DFE mode's sign-sign LMS: h (the speculative slicers' threshold code h_0..h_5)
//              and the data level, from the error slicer's decisions x_0..x_3 (the error word),
//              its hopping threshold code lv_0..lv_5
//   train_seq  slicer calibration, front-end calibration, CDR lock, skew trim, (in the DFE mode)
//              the DFE's adaptation, PRBS check, done or failed (the CDR and PRBS steps with time-outs; the calibrations and the
//              skew trim are bounded by their rule)
//   rx_regs    boost codes b1, b2, loop gains, overrides, trained codes, status, error count
//
// Clocks: ck2g (2 GHz) and ck500m (500 MHz) from the lane's divider chain; ck500m rises once
// every four ck2g edges at a fixed delay td of 0 to 0.4 ns after one of them (rx_deser relies on
// that and on nothing else). Everything but rx_deser's front runs on ck500m, one word a clock.
// The register port is in the ck500m domain.
// Reset: rst_n low resets the two synchronisers below at once (asynchronously), and through them
// every flip-flop; its release reaches each domain through those two flip-flops of that domain,
// so every flip-flop leaves reset on a clock edge. The flip-flops whose values reach the lane's
// pins (the codes, cal, tx_idle and what selects them: offset_cal's, fe_cal's and skew_cal's
// trims,
// cdr_filter's accumulator, pi_decode's word, train_seq's state, rx_regs' boost and override
// selects) take rst500_n asynchronously, so that the codes are known before the clocks run
// (pi_decode's word resets to the decode of code 0). All others take
// it (or rst2g_n) synchronously, at the clock edges while it is held (the kit's plain flip-flop:
// the asynchronous one would need a tie cell on its unused set input); the word and the
// register read data are taken on the word clock, so they need no value before it runs. The
// stream samples in rx_deser have no reset (see there).
// After reset the codes at the pins are: boost 3 on both stages, every trim 32 (the front end's
// tfe too), the skew trim tsk 8 (SKEW_RESET), cal low, tx_idle low, interpolator code 0, decoded: pi_ip_0 .. pi_ip_e high (every
// current unit on I+), the other 15 enables low; training starts when CTRL[0] is written
// (rx_regs).
// The interpolator's code reaches the lane decoded, as the slices' 20 current-cell enables, in
// the bit order of kascaderx/pi_code.py (bit 5 p + j for pair p of ip, im, qp, qm and weight j of
// 0, 1, 2, 3, e; the pins pi_ip_0 .. pi_qm_e in that order); for each weight exactly one of its
// four enables is high. pi_decode's register takes the decode of the code that the code's own
// registers take at the same edge (cdr_filter's accumulator, or rx_regs' override when OVR[1]
// is set), so the word at the pins is the decode of the code with no clock of delay, and all 20
// pins change at one ck500m edge.
// A code at the pins changes only on its own loop's update (the slicer trims in offset_cal's
// steps, tfe in fe_cal's, tsk in skew_cal's, the interpolator code at cdr_filter's updates and at its one kick of
// half a UI when train_seq retries the CDR step) or when a register override is written.
// Whether the retry was taken (train_seq's retried, and retry_cdr when it was taken in the CDR
// step) is in rx_regs' TRAIN register (0x15), with the front end's not-idle stop.
// The DFE mode (specification, section 11; rx_regs' DFE_CTRL[0]). dfe_en, the selection's enable
// (dfe_sel after the SR latches: d_0..d_7 then carry the selected decisions), is high with the
// mode while offset_cal trims ne or no (the other half's two slicers then held at trim code 63, so
// that the half's stream carries the trimmed slicer's decisions: rtl/offset_cal.sv) and from the
// DFE step on (train_seq's dfe_on); low otherwise, and always low without the mode. h and lv at
// the pins are dfe_lms's (0 until its step starts, so 0 during the calibration) or, with OVR[6],
// rx_regs' OVR_H and OVR_DLEV. Without the mode every pin of the DFE holds its reset value (dfe_en
// 0, h 0, lv 0, tne, tno, txe 32) and the logic is the first mode's, word for word.
// tx_idle is high while the front end's calibration runs: the far-end transmitter must then be
// idle (the pads' differential zero). Telling the link partner is the link layer's part; the
// logic bench's transmitter follows the pin.
module rx_logic (
    input  logic        ck2g,
    input  logic        ck500m,
    input  logic        rst_n,
    input  logic        d_0,
    input  logic        d_1,
    input  logic        d_2,
    input  logic        d_3,
    input  logic        d_4,
    input  logic        d_5,
    input  logic        d_6,
    input  logic        d_7,
    input  logic        e_0,
    input  logic        e_1,
    input  logic        e_2,
    input  logic        e_3,
    input  logic        e_4,
    input  logic        e_5,
    input  logic        e_6,
    input  logic        e_7,
    input  logic        x_0,
    input  logic        x_1,
    input  logic        x_2,
    input  logic        x_3,
    output logic [31:0] word,
    output logic        b1_0,
    output logic        b1_1,
    output logic        b2_0,
    output logic        b2_1,
    output logic        cal,
    output logic        tde_0,
    output logic        tde_1,
    output logic        tde_2,
    output logic        tde_3,
    output logic        tde_4,
    output logic        tde_5,
    output logic        tdo_0,
    output logic        tdo_1,
    output logic        tdo_2,
    output logic        tdo_3,
    output logic        tdo_4,
    output logic        tdo_5,
    output logic        tee_0,
    output logic        tee_1,
    output logic        tee_2,
    output logic        tee_3,
    output logic        tee_4,
    output logic        tee_5,
    output logic        teo_0,
    output logic        teo_1,
    output logic        teo_2,
    output logic        teo_3,
    output logic        teo_4,
    output logic        teo_5,
    output logic        pi_ip_0,
    output logic        pi_ip_1,
    output logic        pi_ip_2,
    output logic        pi_ip_3,
    output logic        pi_ip_e,
    output logic        pi_im_0,
    output logic        pi_im_1,
    output logic        pi_im_2,
    output logic        pi_im_3,
    output logic        pi_im_e,
    output logic        pi_qp_0,
    output logic        pi_qp_1,
    output logic        pi_qp_2,
    output logic        pi_qp_3,
    output logic        pi_qp_e,
    output logic        pi_qm_0,
    output logic        pi_qm_1,
    output logic        pi_qm_2,
    output logic        pi_qm_3,
    output logic        pi_qm_e,
    output logic        tfe_0,
    output logic        tfe_1,
    output logic        tfe_2,
    output logic        tfe_3,
    output logic        tfe_4,
    output logic        tfe_5,
    output logic        tsk_0,
    output logic        tsk_1,
    output logic        tsk_2,
    output logic        tsk_3,
    output logic        dfe_en,
    output logic        h_0,
    output logic        h_1,
    output logic        h_2,
    output logic        h_3,
    output logic        h_4,
    output logic        h_5,
    output logic        lv_0,
    output logic        lv_1,
    output logic        lv_2,
    output logic        lv_3,
    output logic        lv_4,
    output logic        lv_5,
    output logic        tne_0,
    output logic        tne_1,
    output logic        tne_2,
    output logic        tne_3,
    output logic        tne_4,
    output logic        tne_5,
    output logic        tno_0,
    output logic        tno_1,
    output logic        tno_2,
    output logic        tno_3,
    output logic        tno_4,
    output logic        tno_5,
    output logic        txe_0,
    output logic        txe_1,
    output logic        txe_2,
    output logic        txe_3,
    output logic        txe_4,
    output logic        txe_5,
    output logic        tx_idle,
    input  logic        reg_wr,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata
);
`include "cdr_defaults.svh"

    // reset release, per domain
    logic r500_a, rst500_n, r2g_a, rst2g_n;
    always_ff @(posedge ck500m or negedge rst_n)
        if (!rst_n) begin r500_a <= 1'b0; rst500_n <= 1'b0; end
        else        begin r500_a <= 1'b1; rst500_n <= r500_a; end
    always_ff @(posedge ck2g or negedge rst_n)
        if (!rst_n) begin r2g_a <= 1'b0; rst2g_n <= 1'b0; end
        else        begin r2g_a <= 1'b1; rst2g_n <= r2g_a; end

    // 1:4 stage
    logic [31:0] d_word, e_word;
    logic [15:0] x_word;
    rx_deser u_deser (
        .ck2g(ck2g), .ck500m(ck500m), .rst2g_n(rst2g_n), .rst500_n(rst500_n),
        .d({d_7, d_6, d_5, d_4, d_3, d_2, d_1, d_0}),
        .e({e_7, e_6, e_5, e_4, e_3, e_2, e_1, e_0}),
        .x({x_3, x_2, x_1, x_0}),
        .word(d_word), .edge_w(e_word), .x_w(x_word)
    );
    assign word = d_word;

    // registers
    logic        start, clear, ovr_trim, ovr_pi, ovr_cal, ovr_cal_val, ovr_tfe, ovr_tsk;
    logic [3:0]  ovr_tsk_code, trim_sk;
    logic        skew_timed_out;
    logic [1:0]  b1, b2;
    logic [9:0]  kp, ki;
    logic [5:0]  ovr_de, ovr_do, ovr_ee, ovr_eo, ovr_pi_code, ovr_pi_code_next;
    logic [5:0]  trim_de, trim_do, trim_ee, trim_eo, pi_code, pi_code_next, ovr_tfe_code, trim_fe;
    logic        ovr_pi_next;
    logic [3:0]  state;
    logic [2:0]  failed_step, failed_slicer;
    logic [6:0]  fail_mask;
    logic        dfe_mode, dfe_track, ovr_dfe;
    logic [5:0]  ovr_h, ovr_dlev, ovr_ne, ovr_no, ovr_xe, trim_ne, trim_no, trim_xe;
    logic [5:0]  lms_h, lms_dlev, lms_lv;
    logic        dfe_timed_out, lms_sat;
    logic        cdr_locked, cdr_parked, cdr_window, cdr_upd, chk_locked, seq_tx_idle;
    logic        fe_timeout, fe_not_idle, fe_fail, chk_self_bad, cdr_retried, cdr_retry_cdr;
    logic [31:0] err_count, word_count;
    logic [15:0] step_words;
    logic signed [15:0] integ;

    rx_regs u_regs (
        .clk(ck500m), .rst_n(rst500_n),
        .reg_wr(reg_wr), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .start(start), .clear(clear), .b1(b1), .b2(b2), .kp(kp), .ki(ki),
        .ovr_trim(ovr_trim), .ovr_pi(ovr_pi), .ovr_cal(ovr_cal), .ovr_cal_val(ovr_cal_val),
        .ovr_de(ovr_de), .ovr_do(ovr_do), .ovr_ee(ovr_ee), .ovr_eo(ovr_eo),
        .ovr_pi_code(ovr_pi_code), .ovr_pi_next(ovr_pi_next),
        .dfe_mode(dfe_mode), .dfe_track(dfe_track), .ovr_dfe(ovr_dfe), .ovr_h(ovr_h),
        .ovr_dlev(ovr_dlev), .ovr_ne(ovr_ne), .ovr_no(ovr_no), .ovr_xe(ovr_xe),
        .trim_ne(trim_ne), .trim_no(trim_no), .trim_xe(trim_xe), .h(lms_h), .dlev(lms_dlev),
        .lv(lms_lv), .dfe_timed_out(dfe_timed_out), .dfe_saturated(lms_sat),
        .ovr_pi_code_next(ovr_pi_code_next), .ovr_tfe(ovr_tfe), .ovr_tfe_code(ovr_tfe_code),
        .ovr_tsk(ovr_tsk), .ovr_tsk_code(ovr_tsk_code), .tsk(trim_sk),
        .skew_timed_out(skew_timed_out),
        .trim_de(trim_de), .trim_do(trim_do), .trim_ee(trim_ee), .trim_eo(trim_eo),
        .pi_code(pi_code), .trim_fe(trim_fe), .state(state), .failed_step(failed_step),
        .failed_slicer(failed_slicer), .fail_mask(fail_mask), .cdr_locked(cdr_locked),
        .chk_locked(chk_locked), .tx_idle(seq_tx_idle), .fe_fail(fe_timeout),
        .fe_not_idle(fe_not_idle), .retried(cdr_retried), .retry_cdr(cdr_retry_cdr),
        .err_count(err_count), .word_count(word_count),
        .step_words(step_words), .integ(integ)
    );

    // training sequencer
    logic [2:0] cal_slicer;
    logic dfe_start, dfe_abort, dfe_on, dfe_done, force_odd, force_even;
    logic seq_cal, cal_start, cal_done, cdr_en, chk_en, cal_upd, fe_start, fe_done;
    logic cdr_kick, cdr_kicked, skew_start, skew_done;
    assign fe_fail = fe_timeout || fe_not_idle;
    train_seq u_seq (
        .clk(ck500m), .rst_n(rst500_n), .start(start),
        .cal(seq_cal), .cal_start(cal_start), .cal_done(cal_done), .cal_fail(fail_mask),
        .tx_idle(seq_tx_idle), .fe_start(fe_start), .fe_done(fe_done), .fe_fail(fe_fail),
        .cdr_en(cdr_en), .cdr_kick(cdr_kick), .cdr_window(cdr_window), .cdr_locked(cdr_locked),
        .cdr_parked(cdr_parked),
        .skew_start(skew_start), .skew_done(skew_done), .skew_skip(ovr_tsk),
        .dfe_mode(dfe_mode), .dfe_skip(ovr_dfe), .dfe_start(dfe_start), .dfe_abort(dfe_abort),
        .dfe_on(dfe_on), .dfe_done(dfe_done),
        .chk_en(chk_en), .chk_locked(chk_locked), .chk_errors(err_count), .chk_words(word_count),
        .state(state), .failed_step(failed_step), .failed_slicer(failed_slicer),
        .step_words(step_words), .retried(cdr_retried), .retry_cdr(cdr_retry_cdr)
    );

    // offset calibration
    logic cal_busy;
    logic [31:0] rd_bits;
    logic oc_rd_clr, oc_rd_add, fe_rd_clr, fe_rd_add, rd_q;   // the shared reading
    offset_cal u_cal (
        .clk(ck500m), .rst_n(rst500_n), .start(cal_start), .dfe(dfe_mode), .d_word(d_word),
        .e_word(e_word),
        .trim_de(trim_de), .trim_do(trim_do), .trim_ee(trim_ee), .trim_eo(trim_eo),
        .trim_ne(trim_ne), .trim_no(trim_no), .trim_xe(trim_xe),
        .busy(cal_busy), .done(cal_done), .fail_mask(fail_mask), .slicer(cal_slicer),
        .force_odd(force_odd), .force_even(force_even),
        .upd(cal_upd), .rd_clr(oc_rd_clr), .rd_add(oc_rd_add), .rd_q(rd_q)
    );

    // the front end's offset calibration
    logic fe_busy, fe_upd;
    fe_cal u_fecal (
        .clk(ck500m), .rst_n(rst500_n), .start(fe_start), .abort(start), .d_word(d_word),
        .e_word(e_word), .trim(trim_fe), .busy(fe_busy), .done(fe_done), .fail(fe_timeout),
        .not_idle(fe_not_idle), .upd(fe_upd), .rd_clr(fe_rd_clr), .rd_add(fe_rd_add),
        .rd_q(rd_q)
    );

    // the majority reading both calibrations use (never at once): while offset_cal is busy the
    // bits of its selected slicer (de and ne the data word's even bits, do and no its odd ones,
    // ee and eo the edge word's, xe the error word's 16), the others zero; else the whole data
    // word for fe_cal. The selection is registered (rd_sel: data even, data odd, edge even, edge
    // odd, error word), a clock after the slicer changes: every reading starts WAIT_WORDS words
    // or more after it (offset_cal, fe_cal), and the paths into the reading start at a flip-flop.
    logic [4:0] rd_sel;
    always_ff @(posedge ck500m)
        if (!rst500_n)     rd_sel <= 5'b00011;
        else if (cal_busy) rd_sel <= {cal_slicer == 3'd6, cal_slicer == 3'd3, cal_slicer == 3'd2,
                                      cal_slicer == 3'd1 || cal_slicer == 3'd5,
                                      cal_slicer == 3'd0 || cal_slicer == 3'd4};
        else               rd_sel <= 5'b00011;
    always_comb
        for (int j = 0; j < 32; j++)
            rd_bits[j] = (rd_sel[j % 2] && d_word[j]) || (rd_sel[2 + j % 2] && e_word[j]) ||
                         (j < 16 && rd_sel[4] && x_word[j % 16]);
    cal_reader u_read (
        .clk(ck500m), .rst_n(rst500_n), .clr_n(oc_rd_clr), .clr_w(fe_rd_clr),
        .add(oc_rd_add || fe_rd_add), .bits(rd_bits), .q(rd_q)
    );

    // the edge clock's skew trim
    logic skew_busy, skew_upd;
    skew_cal u_skew (
        .clk(ck500m), .rst_n(rst500_n), .start(skew_start), .abort(start), .d_word(d_word),
        .e_word(e_word), .code(trim_sk), .busy(skew_busy), .done(skew_done),
        .timed_out(skew_timed_out), .upd(skew_upd)
    );

    // CDR
    logic signed [6:0] vote;
    cdr_bbpd u_bbpd (
        .clk(ck500m), .rst_n(rst500_n), .d_word(d_word), .e_word(e_word), .vote(vote)
    );
    cdr_filter #(.FRAC(CDR_FRAC), .UPDATE_WORDS(CDR_UPDATE_WORDS)) u_filt (
        .clk(ck500m), .rst_n(rst500_n), .en(cdr_en), .kick(cdr_kick), .vote(vote),
        .dbad(chk_self_bad), .kp(kp), .ki(ki), .code(pi_code), .code_next(pi_code_next),
        .upd(cdr_upd),
        .kicked(cdr_kicked), .locked(cdr_locked), .parked(cdr_parked),
        .window(cdr_window), .integ(integ)
    );

    // the DFE mode's adaptation
    logic lms_busy, lms_upd;
    dfe_lms u_lms (
        .clk(ck500m), .rst_n(rst500_n), .start(dfe_start), .abort(dfe_abort), .track(dfe_track),
        .d_word(d_word), .x_word(x_word), .h(lms_h), .dlev(lms_dlev), .lv(lms_lv),
        .busy(lms_busy), .done(dfe_done), .saturated(lms_sat), .upd(lms_upd)
    );
    assign dfe_timed_out = (failed_step == 3'd5);

    // PRBS checker
    prbs7_chk u_chk (
        .clk(ck500m), .rst_n(rst500_n), .en(chk_en), .clear(clear), .word(d_word),
        .locked(chk_locked), .err_count(err_count), .word_count(word_count),
        .self_bad(chk_self_bad)
    );

    // codes to the lane
    logic [5:0] o_de, o_do, o_ee, o_eo, o_fe;
    logic [3:0] o_sk;
    // while ne is trimmed do and no stand at code 63, while no is trimmed de and ne (offset_cal)
    assign o_de = ovr_trim ? ovr_de : (force_even ? 6'd63 : trim_de);
    assign o_do = ovr_trim ? ovr_do : (force_odd ? 6'd63 : trim_do);
    assign o_ee = ovr_trim ? ovr_ee : trim_ee;
    assign o_eo = ovr_trim ? ovr_eo : trim_eo;
    assign o_fe = ovr_tfe ? ovr_tfe_code : trim_fe;
    assign o_sk = ovr_tsk ? ovr_tsk_code : trim_sk;
    assign tx_idle = seq_tx_idle;
    assign cal  = ovr_cal ? ovr_cal_val : seq_cal;
    assign {b1_1, b1_0} = b1;
    assign {b2_1, b2_0} = b2;
    assign {tde_5, tde_4, tde_3, tde_2, tde_1, tde_0} = o_de;
    assign {tdo_5, tdo_4, tdo_3, tdo_2, tdo_1, tdo_0} = o_do;
    assign {tee_5, tee_4, tee_3, tee_2, tee_1, tee_0} = o_ee;
    assign {teo_5, teo_4, teo_3, teo_2, teo_1, teo_0} = o_eo;
    // the interpolator code: the CDR's, or the override's with OVR[1] set, as it is after this
    // edge, decoded and registered at it (pi_decode)
    logic [19:0] pi_en;
    pi_decode u_pidec (
        .clk(ck500m), .rst_n(rst500_n),
        .code_next(ovr_pi_next ? ovr_pi_code_next : pi_code_next), .en(pi_en)
    );
    assign {pi_qm_e, pi_qm_3, pi_qm_2, pi_qm_1, pi_qm_0,
            pi_qp_e, pi_qp_3, pi_qp_2, pi_qp_1, pi_qp_0,
            pi_im_e, pi_im_3, pi_im_2, pi_im_1, pi_im_0,
            pi_ip_e, pi_ip_3, pi_ip_2, pi_ip_1, pi_ip_0} = pi_en;
    assign {tfe_5, tfe_4, tfe_3, tfe_2, tfe_1, tfe_0} = o_fe;
    assign {tsk_3, tsk_2, tsk_1, tsk_0} = o_sk;
    // the DFE mode's pins
    logic [5:0] o_ne, o_no, o_xe, o_h, o_lv;
    assign o_ne = ovr_trim ? ovr_ne : (force_even ? 6'd63 : trim_ne);
    assign o_no = ovr_trim ? ovr_no : (force_odd ? 6'd63 : trim_no);
    assign o_xe = ovr_trim ? ovr_xe : trim_xe;
    assign o_h  = ovr_dfe ? ovr_h : lms_h;
    assign o_lv = ovr_dfe ? ovr_dlev : lms_lv;
    assign dfe_en = dfe_mode && (force_odd || force_even || dfe_on);
    assign {h_5, h_4, h_3, h_2, h_1, h_0} = o_h;
    assign {lv_5, lv_4, lv_3, lv_2, lv_1, lv_0} = o_lv;
    assign {tne_5, tne_4, tne_3, tne_2, tne_1, tne_0} = o_ne;
    assign {tno_5, tno_4, tno_3, tno_2, tno_1, tno_0} = o_no;
    assign {txe_5, txe_4, txe_3, txe_2, txe_1, txe_0} = o_xe;
endmodule
