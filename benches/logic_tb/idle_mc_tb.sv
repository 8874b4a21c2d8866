`timescale 1ns / 1ps
// Bench top of the idle check's count (benches/logic.py --idle-mc; not synthesised): fe_cal and
// the cal_reader it shares, as rx_logic wires them, run one calibration after another on an idle
// line whose decisions come from a table. The table holds, for each calibration, each of the 64
// front-end codes and each of the VOTE_WORDS words of a reading, the data word and the edge word
// of that reading ({e, d}, 64 bits a line, $readmemh): the rule reads each code at most once (it
// is monotonic up to its first toggle), so a table drawn before the run gives every reading its
// own independent draws. In the wait words the words are zero (fe_cal counts nothing there).
// One line a calibration: "C index code fail not_idle words".
`include "cal_defaults.svh"
module idle_mc_tb;
    parameter int CALS = 1;
    parameter int VOTE = `CAL_VOTE_WORDS;   // fe_cal's and cal_reader's VOTE_WORDS
    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic [31:0] d, e;
    logic [5:0]  trim;
    logic busy, done, fail, not_idle, upd, rd_clr, rd_add, rd_q;
    logic [63:0] mem [0:CALS*64*VOTE-1];
    int cal_i = 0;
    int idx;
    string file;

    fe_cal #(.VOTE_WORDS(VOTE)) u (.clk(clk), .rst_n(rst_n), .start(start), .abort(1'b0), .d_word(d), .e_word(e),
              .trim(trim), .busy(busy), .done(done), .fail(fail), .not_idle(not_idle),
              .upd(upd), .rd_clr(rd_clr), .rd_add(rd_add), .rd_q(rd_q));
    cal_reader #(.VOTE_WORDS(VOTE)) r (.clk(clk), .rst_n(rst_n), .clr_n(1'b0), .clr_w(rd_clr), .add(rd_add),
                  .bits(d), .q(rd_q));

    always #1 clk = ~clk;
    // the reading's word: fe_cal's step counter counts VOTE - 1 .. 0 over the reading
    assign idx = (cal_i * 64 + int'(trim)) * VOTE + (VOTE - 1 - int'(u.wcnt));
    assign {e, d} = (int'(u.wcnt) < VOTE) ? mem[idx] : 64'h0;

    initial begin
        int n;
        if (!$value$plusargs("table=%s", file)) $fatal(1, "no +table=FILE");
        $readmemh(file, mem);
        @(negedge clk); @(negedge clk);
        rst_n = 1'b1;
        for (cal_i = 0; cal_i < CALS; cal_i++) begin
            @(negedge clk); start = 1'b1;
            @(negedge clk); start = 1'b0;
            n = 1;
            while (!done) begin
                @(negedge clk);
                n++;
                if (n > 4000) $fatal(1, "calibration %0d not done in 4000 words", cal_i);
            end
            $display("C %0d %0d %0d %0d %0d", cal_i, trim, fail, not_idle, n);
        end
        $finish;
    end
endmodule
