// activity_tb.v: bench top of the flow's gate-level replay (flow/activity.py); not synthesised.
// The routed netlist of rx_logic (results/.../6_final.v) runs with the kit's combinational models
// and flow/sim_seq.v's flip-flops, every gate at zero delay, and replays the inputs that the RTL
// took in a trained run of the logic bench, cycle by cycle from reset. The clocks are made as the
// logic bench's top makes them (benches/logic_tb/tb_rx_logic.sv): ck2g rising at 500 ps x i,
// ck500m rising TD_PS after every fourth ck2g rising edge. That top drives every input on ck2g's
// falling edges, so the inputs of 2 GHz cycle i (ck2g falling at 250 + 500 i ps) are applied on
// that falling edge here too.
//
// Files (paths in plusargs, written and read by flow/activity.py):
//   +stim=FILE   one hex line a cycle from cycle 0: {rst_n, d[7:0], e[7:0], reg_wr,
//                reg_addr[4:0], reg_wdata[15:0]} (39 bits)
//   +outs=FILE   written here: one line a cycle, the outputs at ck2g's rising edge that ends
//                cycle i (500 (i + 1) ps) in binary, in OUT_ORDER below; x or z where a bit is
//                unknown (binary, so that an unknown bit leaves its neighbours readable)
//   +vcd=FILE    written here: every pin of every cell (the netlist's scope and one level of
//                cells below it) from T_START - 1 ps to T_END - 1 ps, so that each clock edge
//                of the window [T_START, T_END) is counted once; the marker at T_END - 1 ps
//                closes the file's time span on the window's end.
// OUT_ORDER, most significant first: word[31:0], reg_rdata[15:0], b1_0, b1_1, b2_0, b2_1, cal,
// tx_idle, tde_0..5, tdo_0..5, tee_0..5, teo_0..5, pi_ip_0 .. pi_qm_e (the interpolator code's
// 20 decoded enables in kascaderx/pi_code.py's bit order: pi_ip_0..3, pi_ip_e, pi_im_0..3,
// pi_im_e, pi_qp_..., pi_qm_...), tfe_0..5, tsk_0..3 (108 bits).
`timescale 1ps / 1ps
module activity_tb;
    parameter integer TD_PS   = 40;
    parameter integer CYCLES  = 1;
    parameter [63:0]  T_START = 64'd0;
    parameter [63:0]  T_END   = 64'd0;

    reg ck2g, ck500m;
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

    reg [38:0] stim [0:CYCLES - 1];
    reg        rst_n;
    reg [7:0]  d, e;
    reg        reg_wr;
    reg [4:0]  reg_addr;
    reg [15:0] reg_wdata;
    wire [31:0] word;
    wire [15:0] reg_rdata;
    wire b1_0, b1_1, b2_0, b2_1, cal, tx_idle;
    wire [5:0] tde, tdo, tee, teo, tfe;
    wire [3:0] tsk;
    wire [19:0] pi_en;          // bit 5 p + j: pi_ip_0 is bit 0, pi_qm_e bit 19

    rx_logic u_rx (
        .ck2g(ck2g), .ck500m(ck500m), .rst_n(rst_n),
        .d_0(d[0]), .d_1(d[1]), .d_2(d[2]), .d_3(d[3]), .d_4(d[4]), .d_5(d[5]), .d_6(d[6]), .d_7(d[7]),
        .e_0(e[0]), .e_1(e[1]), .e_2(e[2]), .e_3(e[3]), .e_4(e[4]), .e_5(e[5]), .e_6(e[6]), .e_7(e[7]),
        .word(word), .b1_0(b1_0), .b1_1(b1_1), .b2_0(b2_0), .b2_1(b2_1), .cal(cal),
        .tde_0(tde[0]), .tde_1(tde[1]), .tde_2(tde[2]), .tde_3(tde[3]), .tde_4(tde[4]), .tde_5(tde[5]),
        .tdo_0(tdo[0]), .tdo_1(tdo[1]), .tdo_2(tdo[2]), .tdo_3(tdo[3]), .tdo_4(tdo[4]), .tdo_5(tdo[5]),
        .tee_0(tee[0]), .tee_1(tee[1]), .tee_2(tee[2]), .tee_3(tee[3]), .tee_4(tee[4]), .tee_5(tee[5]),
        .teo_0(teo[0]), .teo_1(teo[1]), .teo_2(teo[2]), .teo_3(teo[3]), .teo_4(teo[4]), .teo_5(teo[5]),
        .pi_ip_0(pi_en[0]), .pi_ip_1(pi_en[1]), .pi_ip_2(pi_en[2]), .pi_ip_3(pi_en[3]), .pi_ip_e(pi_en[4]),
        .pi_im_0(pi_en[5]), .pi_im_1(pi_en[6]), .pi_im_2(pi_en[7]), .pi_im_3(pi_en[8]), .pi_im_e(pi_en[9]),
        .pi_qp_0(pi_en[10]), .pi_qp_1(pi_en[11]), .pi_qp_2(pi_en[12]), .pi_qp_3(pi_en[13]), .pi_qp_e(pi_en[14]),
        .pi_qm_0(pi_en[15]), .pi_qm_1(pi_en[16]), .pi_qm_2(pi_en[17]), .pi_qm_3(pi_en[18]), .pi_qm_e(pi_en[19]),
        .tfe_0(tfe[0]), .tfe_1(tfe[1]), .tfe_2(tfe[2]), .tfe_3(tfe[3]), .tfe_4(tfe[4]), .tfe_5(tfe[5]),
        .tsk_0(tsk[0]), .tsk_1(tsk[1]), .tsk_2(tsk[2]), .tsk_3(tsk[3]),
        .tx_idle(tx_idle),
        .reg_wr(reg_wr), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata)
    );

    // bit k of each 6-bit code first (tde_0 .. tde_5), as OUT_ORDER lists them
    function [5:0] rev6(input [5:0] x);
        rev6 = {x[0], x[1], x[2], x[3], x[4], x[5]};
    endfunction
    function [3:0] rev4(input [3:0] x);
        rev4 = {x[0], x[1], x[2], x[3]};
    endfunction
    // the enables bit 0 (pi_ip_0) first, as OUT_ORDER lists them
    function [19:0] rev20(input [19:0] x);
        integer k;
        for (k = 0; k < 20; k = k + 1) rev20[19 - k] = x[k];
    endfunction
    wire [107:0] outs = {word, reg_rdata, b1_0, b1_1, b2_0, b2_1, cal, tx_idle,
                         rev6(tde), rev6(tdo), rev6(tee), rev6(teo), rev20(pi_en), rev6(tfe),
                         rev4(tsk)};

    task apply(input integer i);
        {rst_n, d, e, reg_wr, reg_addr, reg_wdata} = stim[i];
    endtask

    reg [1023:0] stim_file, outs_file, vcd_file;
    integer fo;
    reg mark;
    initial begin
        mark = 1'b0;
        if (!$value$plusargs("stim=%s", stim_file) || !$value$plusargs("outs=%s", outs_file)
            || !$value$plusargs("vcd=%s", vcd_file)) begin
            $display("activity_tb: +stim, +outs and +vcd are needed");
            $finish;
        end
        $readmemh(stim_file, stim);
        fo = $fopen(outs_file, "w");
        apply(0);
    end
    // 2 GHz cycle i: ck2g falls at 250 + 500 i ps (the fall at 250 ps is no edge: ck2g is low)
    always @(negedge ck2g)
        if ($time >= 750 && ($time - 250) / 500 < CYCLES) apply(($time - 250) / 500);
    always @(posedge ck2g)
        if ($time / 500 - 1 < CYCLES) $fwrite(fo, "%b\n", outs);

    initial begin
        #(T_START - 1);
        $dumpfile(vcd_file);
        $dumpvars(2, u_rx);
        $dumpvars(0, mark);
        #(T_END - T_START);
        mark = 1'b1;
        $fclose(fo);
        $finish;
    end
endmodule
