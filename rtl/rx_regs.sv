`timescale 1ns / 1ps
// rx_regs: register block of kascaderx. A simple synchronous port in the ck500m domain:
// 5-bit address, 16-bit data. A write takes effect at the ck500m edge that sees reg_wr high;
// reg_rdata shows the register at reg_addr one clock later (it is a register, reset to 0).
// Writes to read-only addresses and to unused ones are ignored; unused addresses read 0.
//
//  addr name        access  reset           bits
//  0x00 ID          RO      0x4B58          the block's identity
//  0x01 CTRL        WO      -               [0] start training (from step 1, any state)
//                                           [1] clear the checker's error and word counts
//  0x02 BOOST       RW      0x000F          [1:0] first stage b1, [3:2] second stage b2
//  0x03 CDR_KP      RW      CDR_KP          [9:0] proportional gain, 2^-CDR_FRAC codes
//  0x04 CDR_KI      RW      CDR_KI          [9:0] integral gain, 2^-CDR_FRAC codes an update
//  0x05 OVR         RW      0x0000          [0] trims from OVR_TRIM_D/E (and the DFE's three
//                                           from OVR_TRIM_N, OVR_TRIM_X), [1] interpolator code
//                                           from OVR_PI, [2] cal pin from [3], [3] cal value,
//                                           [4] the front end's trim from OVR_TFE, [5] the
//                                           edge clock's skew trim from OVR_TSK (training then
//                                           passes over its skew step), [6] the DFE codes at
//                                           the pins from OVR_H (h) and OVR_DLEV (lv; training
//                                           then passes over its DFE step)
//  0x06 OVR_TRIM_D  RW      0x2020          [5:0] de, [13:8] do
//  0x07 OVR_TRIM_E  RW      0x2020          [5:0] ee, [13:8] eo
//  0x08 OVR_PI      RW      0x0000          [5:0] interpolator code
//  0x09 TRIM_D      RO                      trained trims: [5:0] de, [13:8] do
//  0x0A TRIM_E      RO                      trained trims: [5:0] ee, [13:8] eo
//  0x0B PI          RO                      [5:0] the CDR's code
//  0x0C STATUS      RO                      {[15], [2:0]} step (0 idle, 1 cal, 2 fecal, 3 cdr,
//                                           4 prbs, 5 done, 6 failed, 7 skew, 8 dfe: [15] is
//                                           the step's bit 3, 0 in the first mode), [5:3]
//                                           failed step (0 none, 1 cal, 2 fecal: the front end,
//                                           3 cdr, 4 prbs, 5 dfe),
//                                           [7:6] failed slicer (0 de, 1 do, 2 ee, 3 eo; its
//                                           bit 2 in TRAIN[7]: 4 ne, 5 no, 6 xe),
//                                           [11:8] slicers de, do, ee, eo whose calibration
//                                           failed (ne, no, xe: TRAIN[10:8]),
//                                           [12] CDR lock indicator (votes balanced and the
//                                           data passing the PRBS7 self-check: it reads 1 on
//                                           the training pattern only), [13] checker locked,
//                                           [14] tx_idle (the front end's calibration runs).
//                                           (The front end's time-out flag, here at [15] before
//                                           the DFE mode's step 8 took the bit, is TRAIN[4].)
//  0x0D ERR_LO      RO                      checker's wrong bits [15:0]
//  0x0E ERR_HI      RO                      checker's wrong bits [31:16]
//  0x0F WORDS_LO    RO                      words the checker compared [15:0]
//  0x10 WORDS_HI    RO                      words the checker compared [31:16]
//  0x11 STEP_WORDS  RO                      words spent in the current training step
//  0x12 INTEG       RO                      the CDR's integral path, two's complement
//  0x13 OVR_TFE     RW      0x0020          [5:0] the front end's trim code
//  0x14 TFE         RO                      [5:0] the front end's trained trim code
//  0x15 TRAIN       RO                      [0] the CDR step was run again after a half-UI
//                                           kick (train_seq's retry), [1] that retry was taken
//                                           in the CDR step (votes balanced, data failing the
//                                           self-check: the data clock on the data's edge)
//                                           rather than after a failed PRBS step, [2] the front
//                                           end's calibration stopped because the line was not
//                                           idle (failed step 2 with STATUS[15] low), [3] the
//                                           skew step timed out: its code would have left 0..15
//                                           and stays at the range's end (training goes on;
//                                           rtl/skew_cal.sv). STATUS has no bit left, so the
//                                           flag is here, with the other steps' stop reasons;
//                                           [4] the front end's calibration timed out (its
//                                           code would have left 0..63), [5] the DFE step timed
//                                           out (failed step 5), [6] the DFE loop's codes at a
//                                           range's end (h at 63, dlev at 63 or 0: saturated,
//                                           as they are now), [7] the failed slicer's bit 2,
//                                           [10:8] ne, no, xe's calibration failed
//  0x16 OVR_TSK     RW      0x0008          [3:0] the edge clock's skew trim code (SKEW_RESET)
//  0x17 TSK         RO                      [3:0] the skew trim code the training holds
//  0x18 DFE_CTRL    RW      0x0000          [0] the DFE mode (training calibrates ne, no, xe
//                                           too and runs its DFE step; dfe_en at the pin as
//                                           rtl/rx_logic.sv states), [1] track: dfe_lms goes
//                                           on adapting after its step (else its codes freeze
//                                           when the step passes)
//  0x19 OVR_H       RW      0x0000          [5:0] h at the pins with OVR[6]
//  0x1A OVR_DLEV    RW      0x0000          [5:0] the error slicer's code lv at the pins with
//                                           OVR[6] (the data level as xe's code: no hop)
//  0x1B H           RO                      [5:0] the loop's h, [13:8] its lv (xe's code)
//  0x1C DLEV        RO                      [5:0] the loop's data level dlev
//  0x1D OVR_TRIM_N  RW      0x2020          [5:0] ne, [13:8] no (with OVR[0])
//  0x1E TRIM_X      RW/RO   0x0020          [5:0] xe's override (RW, with OVR[0]); [13:8] xe's
//                                           trained trim (RO)
//  0x1F TRIM_N      RO                      trained trims: [5:0] ne, [13:8] no
// The default gains come from rtl/cdr_defaults.svh. The reset values of every register are the
// design's defaults; the codes at the lane's pins come from the logic unless an override is set.
module rx_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reg_wr,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    // control and settings
    output logic        start,
    output logic        clear,
    output logic [1:0]  b1,
    output logic [1:0]  b2,
    output logic [9:0]  kp,
    output logic [9:0]  ki,
    output logic        ovr_trim,
    output logic        ovr_pi,
    output logic        ovr_cal,
    output logic        ovr_cal_val,
    output logic        ovr_tfe,
    output logic [5:0]  ovr_tfe_code,
    output logic        ovr_tsk,
    output logic [3:0]  ovr_tsk_code,
    output logic [5:0]  ovr_de, ovr_do, ovr_ee, ovr_eo,
    output logic [5:0]  ovr_pi_code,
    output logic        dfe_mode,
    output logic        dfe_track,
    output logic        ovr_dfe,
    output logic [5:0]  ovr_h, ovr_dlev, ovr_ne, ovr_no, ovr_xe,
    output logic        ovr_pi_next,       // ovr_pi and ovr_pi_code after this clock edge
    output logic [5:0]  ovr_pi_code_next,  // (their registers' inputs)
    // what the logic holds
    input  logic [5:0]  trim_de, trim_do, trim_ee, trim_eo,
    input  logic [5:0]  pi_code,
    input  logic [5:0]  trim_fe,
    input  logic [3:0]  tsk,
    input  logic        skew_timed_out,
    input  logic [5:0]  trim_ne, trim_no, trim_xe,
    input  logic [5:0]  h, dlev, lv,
    input  logic        dfe_timed_out,
    input  logic        dfe_saturated,
    input  logic [3:0]  state,
    input  logic [2:0]  failed_step,
    input  logic [2:0]  failed_slicer,
    input  logic [6:0]  fail_mask,
    input  logic        cdr_locked,
    input  logic        chk_locked,
    input  logic        tx_idle,
    input  logic        fe_fail,
    input  logic        fe_not_idle,
    input  logic        retried,
    input  logic        retry_cdr,
    input  logic [31:0] err_count,
    input  logic [31:0] word_count,
    input  logic [15:0] step_words,
    input  logic [15:0] integ
);
`include "cdr_defaults.svh"
`include "skew_defaults.svh"

    logic [3:0] boost;
    logic [6:0] ovr;
    logic [1:0] dfe_ctrl;
    assign dfe_mode    = dfe_ctrl[0];
    assign dfe_track   = dfe_ctrl[1];
    assign ovr_dfe     = ovr[6];
    assign b1          = boost[1:0];
    assign b2          = boost[3:2];
    assign ovr_trim    = ovr[0];
    assign ovr_pi      = ovr[1];
    assign ovr_cal     = ovr[2];
    assign ovr_cal_val = ovr[3];
    assign ovr_tfe     = ovr[4];
    assign ovr_tsk     = ovr[5];

    // Reset. The boost codes and the override selects reach the lane's pins (b1, b2, and which
    // code drives each trim, the interpolator code and cal), so they are known before the clocks
    // run: an asynchronous reset. Every other register here is seen only through them or on the
    // word clock (the override codes reach the pins only once their select is written), and takes
    // a synchronous reset (the plain flip-flop, no tie cell for an asynchronous set input).
    // The interpolator code's override select and override code are also given as their
    // registers' inputs (ovr_pi_next, ovr_pi_code_next): rx_logic's pi_decode registers the
    // decode of the code at the pins after each edge at that same edge.
    logic [6:0] ovr_next;
    assign ovr_next    = (reg_wr && reg_addr == 5'h05) ? reg_wdata[6:0] : ovr;
    assign ovr_pi_next = ovr_next[1];
    assign ovr_pi_code_next = !rst_n ? 6'd0 :
                              (reg_wr && reg_addr == 5'h08) ? reg_wdata[5:0] : ovr_pi_code;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            boost       <= 4'hF;
            ovr         <= '0;
            dfe_ctrl    <= '0;
        end else begin
            if (reg_wr && reg_addr == 5'h02) boost <= reg_wdata[3:0];
            if (reg_wr && reg_addr == 5'h18) dfe_ctrl <= reg_wdata[1:0];
            ovr <= ovr_next;
        end

    always_ff @(posedge clk)
        if (!rst_n) begin
            start       <= 1'b0;
            clear       <= 1'b0;
            kp          <= 10'(CDR_KP);
            ki          <= 10'(CDR_KI);
            ovr_de      <= 6'd32; ovr_do <= 6'd32; ovr_ee <= 6'd32; ovr_eo <= 6'd32;
            ovr_tfe_code <= 6'd32;
            ovr_tsk_code <= 4'(`SKEW_RESET);
            ovr_h <= 6'd0; ovr_dlev <= 6'd0;
            ovr_ne <= 6'd32; ovr_no <= 6'd32; ovr_xe <= 6'd32;
        end else begin
            start <= reg_wr && reg_addr == 5'h01 && reg_wdata[0];
            clear <= reg_wr && reg_addr == 5'h01 && reg_wdata[1];
            if (reg_wr)
                case (reg_addr)
                    5'h03: kp <= reg_wdata[9:0];
                    5'h04: ki <= reg_wdata[9:0];
                    5'h06: begin ovr_de <= reg_wdata[5:0]; ovr_do <= reg_wdata[13:8]; end
                    5'h07: begin ovr_ee <= reg_wdata[5:0]; ovr_eo <= reg_wdata[13:8]; end
                    5'h13: ovr_tfe_code <= reg_wdata[5:0];
                    5'h16: ovr_tsk_code <= reg_wdata[3:0];
                    5'h19: ovr_h <= reg_wdata[5:0];
                    5'h1A: ovr_dlev <= reg_wdata[5:0];
                    5'h1D: begin ovr_ne <= reg_wdata[5:0]; ovr_no <= reg_wdata[13:8]; end
                    5'h1E: ovr_xe <= reg_wdata[5:0];
                    default: ;
                endcase
        end

    always_ff @(posedge clk)
        ovr_pi_code <= ovr_pi_code_next;      // synchronous reset to 0 (ovr_pi_code_next)

    logic [15:0] rd;
    always_comb
        case (reg_addr)
            5'h00: rd = 16'h4B58;
            5'h02: rd = {12'd0, boost};
            5'h03: rd = {6'd0, kp};
            5'h04: rd = {6'd0, ki};
            5'h05: rd = {9'd0, ovr};
            5'h06: rd = {2'd0, ovr_do, 2'd0, ovr_de};
            5'h07: rd = {2'd0, ovr_eo, 2'd0, ovr_ee};
            5'h08: rd = {10'd0, ovr_pi_code};
            5'h09: rd = {2'd0, trim_do, 2'd0, trim_de};
            5'h0A: rd = {2'd0, trim_eo, 2'd0, trim_ee};
            5'h0B: rd = {10'd0, pi_code};
            5'h0C: rd = {state[3], tx_idle, chk_locked, cdr_locked, fail_mask[3:0],
                         failed_slicer[1:0], failed_step, state[2:0]};
            5'h0D: rd = err_count[15:0];
            5'h0E: rd = err_count[31:16];
            5'h0F: rd = word_count[15:0];
            5'h10: rd = word_count[31:16];
            5'h11: rd = step_words;
            5'h12: rd = integ;
            5'h13: rd = {10'd0, ovr_tfe_code};
            5'h14: rd = {10'd0, trim_fe};
            5'h15: rd = {5'd0, fail_mask[6:4], failed_slicer[2], dfe_saturated, dfe_timed_out,
                         fe_fail, skew_timed_out, fe_not_idle, retry_cdr, retried};
            5'h16: rd = {12'd0, ovr_tsk_code};
            5'h17: rd = {12'd0, tsk};
            5'h18: rd = {14'd0, dfe_ctrl};
            5'h19: rd = {10'd0, ovr_h};
            5'h1A: rd = {10'd0, ovr_dlev};
            5'h1B: rd = {2'd0, lv, 2'd0, h};
            5'h1C: rd = {10'd0, dlev};
            5'h1D: rd = {2'd0, ovr_no, 2'd0, ovr_ne};
            5'h1E: rd = {2'd0, trim_xe, 2'd0, ovr_xe};
            5'h1F: rd = {2'd0, trim_no, 2'd0, trim_ne};
            default: rd = 16'd0;
        endcase

    always_ff @(posedge clk)
        if (!rst_n) reg_rdata <= '0;
        else        reg_rdata <= rd;
endmodule
