`timescale 1ps / 1ps
// Bench top of the logic bench and of training (not synthesised): rx_logic with its clocks as
// the lane's divider chain makes them, and its ports packed into vectors so that the cocotb side
// touches few handles a cycle.
//   ck2g:   2 GHz, rising at 500 ps x i (i >= 1)
//   ck500m: 500 MHz, rising TD_PS after every fourth ck2g rising edge (the divider's two stages),
//           at 2000 ps x j + TD_PS
// The cocotb side drives d_in and e_in on ck2g's falling edges, as the lane's demultiplexer
// does (its output register runs on ck2g's falling edge).
module tb_rx_logic #(
    parameter int TD_PS = 40
) (
    input  logic        rst_n,
    input  logic [7:0]  d_in,
    input  logic [7:0]  e_in,
    input  logic [3:0]  x_in,       // the DFE mode's error streams x_0..x_3
    input  logic        reg_wr,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        act_win,    // the activity window, as the cocotb side marks it
    output logic [15:0] reg_rdata,
    output logic [31:0] word,
    output logic [23:0] trims,      // {eo, ee, do, de}
    output logic [19:0] pi_en,      // the interpolator code decoded (kascaderx/pi_code.py's order)
    output logic [5:0]  tfe,        // the front end's trim
    output logic [3:0]  tsk,        // the edge clock's skew trim
    output logic        tx_idle,    // the front end's calibration runs: the transmitter idles
    output logic        dfe_en,     // the DFE mode's selection enable
    output logic [5:0]  h,          // the speculative slicers' threshold code
    output logic [5:0]  lv,         // the error slicer's code
    output logic [17:0] dtrims,     // {xe, no, ne}
    output logic        cal,
    output logic [3:0]  boost,      // {b2_1, b2_0, b1_1, b1_0}
    output logic        ck2g,
    output logic        ck500m
);
    initial begin
        ck2g = 1'b0;
        forever begin
            #250 ck2g = 1'b0;
            #250 ck2g = 1'b1;
        end
    end
    initial begin
        ck500m = 1'b0;
        #(TD_PS);
        forever begin
            #1000 ck500m = 1'b0;
            #1000 ck500m = 1'b1;
        end
    end

    logic act_q = 1'b0;
    always @(posedge ck500m) act_q <= (act_win === 1'b1);
    string vcd_file;
    initial
        if ($value$plusargs("vcd=%s", vcd_file)) begin
            $dumpfile(vcd_file);
            $dumpvars(1, u_rx);
            $dumpvars(0, act_q);
        end

    rx_logic u_rx (
        .ck2g(ck2g), .ck500m(ck500m), .rst_n(rst_n),
        .d_0(d_in[0]), .d_1(d_in[1]), .d_2(d_in[2]), .d_3(d_in[3]),
        .d_4(d_in[4]), .d_5(d_in[5]), .d_6(d_in[6]), .d_7(d_in[7]),
        .e_0(e_in[0]), .e_1(e_in[1]), .e_2(e_in[2]), .e_3(e_in[3]),
        .e_4(e_in[4]), .e_5(e_in[5]), .e_6(e_in[6]), .e_7(e_in[7]),
        .x_0(x_in[0]), .x_1(x_in[1]), .x_2(x_in[2]), .x_3(x_in[3]),
        .word(word),
        .b1_0(boost[0]), .b1_1(boost[1]), .b2_0(boost[2]), .b2_1(boost[3]),
        .cal(cal),
        .tde_0(trims[0]),  .tde_1(trims[1]),  .tde_2(trims[2]),  .tde_3(trims[3]),  .tde_4(trims[4]),  .tde_5(trims[5]),
        .tdo_0(trims[6]),  .tdo_1(trims[7]),  .tdo_2(trims[8]),  .tdo_3(trims[9]),  .tdo_4(trims[10]), .tdo_5(trims[11]),
        .tee_0(trims[12]), .tee_1(trims[13]), .tee_2(trims[14]), .tee_3(trims[15]), .tee_4(trims[16]), .tee_5(trims[17]),
        .teo_0(trims[18]), .teo_1(trims[19]), .teo_2(trims[20]), .teo_3(trims[21]), .teo_4(trims[22]), .teo_5(trims[23]),
        .pi_ip_0(pi_en[0]), .pi_ip_1(pi_en[1]), .pi_ip_2(pi_en[2]), .pi_ip_3(pi_en[3]), .pi_ip_e(pi_en[4]),
        .pi_im_0(pi_en[5]), .pi_im_1(pi_en[6]), .pi_im_2(pi_en[7]), .pi_im_3(pi_en[8]), .pi_im_e(pi_en[9]),
        .pi_qp_0(pi_en[10]), .pi_qp_1(pi_en[11]), .pi_qp_2(pi_en[12]), .pi_qp_3(pi_en[13]), .pi_qp_e(pi_en[14]),
        .pi_qm_0(pi_en[15]), .pi_qm_1(pi_en[16]), .pi_qm_2(pi_en[17]), .pi_qm_3(pi_en[18]), .pi_qm_e(pi_en[19]),
        .tfe_0(tfe[0]), .tfe_1(tfe[1]), .tfe_2(tfe[2]), .tfe_3(tfe[3]), .tfe_4(tfe[4]), .tfe_5(tfe[5]),
        .tsk_0(tsk[0]), .tsk_1(tsk[1]), .tsk_2(tsk[2]), .tsk_3(tsk[3]),
        .dfe_en(dfe_en),
        .h_0(h[0]), .h_1(h[1]), .h_2(h[2]), .h_3(h[3]), .h_4(h[4]), .h_5(h[5]),
        .lv_0(lv[0]), .lv_1(lv[1]), .lv_2(lv[2]), .lv_3(lv[3]), .lv_4(lv[4]), .lv_5(lv[5]),
        .tne_0(dtrims[0]),  .tne_1(dtrims[1]),  .tne_2(dtrims[2]),  .tne_3(dtrims[3]),  .tne_4(dtrims[4]),  .tne_5(dtrims[5]),
        .tno_0(dtrims[6]),  .tno_1(dtrims[7]),  .tno_2(dtrims[8]),  .tno_3(dtrims[9]),  .tno_4(dtrims[10]), .tno_5(dtrims[11]),
        .txe_0(dtrims[12]), .txe_1(dtrims[13]), .txe_2(dtrims[14]), .txe_3(dtrims[15]), .txe_4(dtrims[16]), .txe_5(dtrims[17]),
        .tx_idle(tx_idle),
        .reg_wr(reg_wr), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata)
    );
endmodule
