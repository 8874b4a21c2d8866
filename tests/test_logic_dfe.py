"""Known answers of the DFE mode's logic in Icarus: dfe_lms alone around a model error slicer (each
error sample the data's level, A for a one and -A for a zero, plus B times the bit before, plus
Gaussian noise, against xe's threshold STEP x lv): it settles with H(h) at B (half the first
post-cursor) and H(dlev) at A at three unequal pairs; an error decision stuck at 1 or at 0 never
settles; a level of a one after a one beyond xe's range pins it up (done, the saturation flag);
the freeze after done, and track; and train_seq's step 8 with its time-out and the override's
pass."""
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"

LMS_TB = """`timescale 1ns/1ps
module tb;
  logic clk = 0, rst_n = 0, start = 0, abort = 0, track = 0;
  logic [31:0] d; logic [15:0] x;
  logic [5:0] h, dlev, lv; logic busy, done, sat, upd;
  int a_uv, b_uv, n_uv, step_uv, mode, words, seed, trk, t, done_at, ups;
  dfe_lms u (.clk(clk), .rst_n(rst_n), .start(start), .abort(abort), .track(track),
      .d_word(d), .x_word(x), .h(h), .dlev(dlev), .lv(lv), .busy(busy), .done(done),
      .saturated(sat), .upd(upd));
  always #1 clk = ~clk;
  logic prev;
  initial begin
    if (!$value$plusargs("a=%d", a_uv)) a_uv = 60000;
    if (!$value$plusargs("b=%d", b_uv)) b_uv = 25000;
    if (!$value$plusargs("n=%d", n_uv)) n_uv = 4000;
    if (!$value$plusargs("step=%d", step_uv)) step_uv = 1450;
    if (!$value$plusargs("mode=%d", mode)) mode = 0;
    if (!$value$plusargs("words=%d", words)) words = 4000;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("track=%d", trk)) trk = 0;
    track = trk;
    prev = 0; d = 0; x = 0; done_at = -1; ups = 0;
    @(negedge clk); @(negedge clk); rst_n = 1;
    @(negedge clk); start = 1; @(negedge clk); start = 0;
    for (t = 0; t < words; t++) begin
      // a new word of data and its error samples, taken with the codes as they are now
      for (int k = 0; k < 32; k++) begin
        int v;
        d[k] = $urandom(seed) % 2; seed = seed + 7;
        if (k % 2 == 0) begin
          v = (d[k] ? a_uv : -a_uv) + (prev ? b_uv : -b_uv) + $dist_normal(seed, 0, n_uv);
          if (mode == 1) x[k / 2] = 1'b1;
          else if (mode == 2) x[k / 2] = 1'b0;
          else x[k / 2] = v > step_uv * int'(lv);
        end
        prev = d[k];
      end
      @(negedge clk);
      if (upd) ups++;
      if (done && done_at < 0) done_at = t;
      if (upd) $display("U %0d %0d %0d %0d", t, h, dlev, lv);
    end
    $display("E %0d %0d %0d %0d %0d %0d %0d", done, sat, h, dlev, lv, done_at, ups);
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def lms(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lms")
    tb = folder / "tb.sv"
    tb.write_text(LMS_TB)
    exe = folder / "sim.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(RTL), "-o", str(exe), str(tb),
                    str(RTL / "dfe_lms.sv"), str(RTL / "popcount32.sv")], check=True,
                   capture_output=True)

    def run(**plus):
        out = subprocess.run(["vvp", "-n", str(exe), *[f"+{k}={v}" for k, v in plus.items()]],
                             check=True, capture_output=True, text=True).stdout
        ups = [tuple(int(v) for v in ln.split()[1:]) for ln in out.splitlines()
               if ln.startswith("U ")]
        end = [ln.split()[1:] for ln in out.splitlines() if ln.startswith("E ")]
        assert len(end) == 1, out[-500:]
        keys = ("done", "sat", "h", "dlev", "lv", "done_at", "upds")
        return dict(zip(keys, (int(v) for v in end[0]))), ups
    return run


@pytest.mark.parametrize("a_mv, b_mv, seed", [(60.0, 25.0, 1), (40.0, 30.0, 2), (55.0, 10.0, 3)])
def test_lms_settles_at_half_the_post_cursor(lms, a_mv, b_mv, seed):
    """H(h) = B and H(dlev) = A within two codes (the hop moves u and w two codes a step, the
    noise 4 mV rms); a factor of 2 on h or the two levels swapped would miss by far more."""
    step = 1.45
    end, ups = lms(a=int(a_mv * 1000), b=int(b_mv * 1000), seed=seed)
    assert end["done"] == 1 and end["sat"] == 0
    assert abs(end["h"] * step - b_mv) <= 2 * step + 0.5, end
    assert abs(end["dlev"] * step - a_mv) <= 2 * step + 0.5, end
    assert 0 <= end["done_at"] < 2000
    # frozen after done: no update after the window that set it
    assert all(w <= end["done_at"] for w, *_ in ups)
    # one code a step: h and dlev move by at most one at each update but the last, and the hop's
    # lv is dlev + h and dlev - h by turns
    prev = (0, 32)
    for k, (w, h, dlev, lv) in enumerate(ups):
        if k < len(ups) - 1:
            assert abs(h - prev[0]) <= 1 and abs(dlev - prev[1]) <= 1
        want = dlev - h if k % 2 == 0 else dlev + h
        assert lv == min(63, max(0, want))
        prev = (h, dlev)
    # the last update (the freeze) puts h at the rounded mean of the codes that the window's 32
    # blocks ran with: the codes after the 32 updates before it
    window = ([0] + [h for _, h, _, _ in ups])[-33:-1]      # h is 0 before the first update
    assert len(window) == 32 and ups[-1][1] == (sum(window) + 16) // 32
    assert ups[-1][2] == ups[-2][2] or abs(ups[-1][2] - ups[-2][2]) == 1


@pytest.mark.parametrize("mode", [1, 2])
def test_stuck_error_decision_never_settles(lms, mode):
    end, _ = lms(mode=mode, words=4000)
    assert end["done"] == 0
    assert end["sat"] == 1            # dlev run to 63 (stuck at 1) or 0 (stuck at 0)
    assert end["dlev"] == (63 if mode == 1 else 0)


def test_level_beyond_range_pins_up_and_saturates(lms):
    # a one after a one at 160 + 100 mV, far above H(63) = 91 mV; after a zero at 60 mV
    end, _ = lms(a=160000, b=100000)
    assert end["done"] == 1 and end["sat"] == 1 and end["dlev"] == 63
    assert abs((end["dlev"] - end["h"]) * 1.45 - 60.0) <= 2 * 1.45 + 0.5, end
    # both levels beyond (the bench channel's full swing): h stays at 0 or 1
    end, _ = lms(a=165000, b=500)
    assert end["done"] == 1 and end["sat"] == 1 and end["dlev"] == 63 and end["h"] <= 1


def test_track_goes_on_after_done(lms):
    end, ups = lms(track=1, words=3000)
    assert end["done"] == 1
    assert any(w > end["done_at"] + 100 for w, *_ in ups)


SEQ_TB = """`timescale 1ns/1ps
module tb;
  logic clk = 0, rst_n = 0, start = 0;
  logic cal, cal_start, tx_idle, fe_start, cdr_en, cdr_kick, chk_en, retried, retry_cdr;
  logic [3:0] state; logic [2:0] failed_step, failed_slicer; logic [15:0] step_words;
  logic dfe_start, dfe_abort, dfe_on, dfe_done = 0;
  int mode, t, dfe_at, prbs_at, starts, en_low;
  logic cdr_window = 0;
  train_seq #(.DFE_TIMEOUT(100)) s (.clk(clk), .rst_n(rst_n), .start(start), .cal(cal),
      .cal_start(cal_start), .cal_done(1'b1), .cal_fail(7'd0), .tx_idle(tx_idle),
      .fe_start(fe_start), .fe_done(1'b1), .fe_fail(1'b0), .cdr_en(cdr_en), .cdr_kick(cdr_kick),
      .cdr_window(cdr_window), .cdr_locked(1'b1), .cdr_parked(1'b0), .skew_start(),
      .skew_done(1'b1), .skew_skip(1'b0), .dfe_mode(mode != 0), .dfe_skip(mode == 3),
      .dfe_start(dfe_start), .dfe_abort(dfe_abort), .dfe_on(dfe_on), .dfe_done(dfe_done),
      .chk_en(chk_en), .chk_locked(chk_en), .chk_errors(32'd0),
      .chk_words(chk_en ? 32'd5000 : 32'd0), .state(state), .failed_step(failed_step),
      .failed_slicer(failed_slicer), .step_words(step_words), .retried(retried),
      .retry_cdr(retry_cdr));
  always #1 clk = ~clk;
  always @(negedge clk) begin
    t++;
    cdr_window <= (t % 8 == 0);
    if (dfe_start) begin dfe_at = t; starts++; end
    if (state == 4'd4 && prbs_at < 0) prbs_at = t;
    if (state == 4'd8 && !cdr_en) en_low++;
    // mode 2: the loop reports done 30 words after its start
    if (mode == 2 && dfe_at >= 0 && t == dfe_at + 30) dfe_done <= 1'b1;
  end
  initial begin
    if (!$value$plusargs("mode=%d", mode)) mode = 0;
    t = 0; dfe_at = -1; prbs_at = -1; starts = 0; en_low = 0;
    @(negedge clk); @(negedge clk); rst_n = 1;
    @(negedge clk); start = 1; @(negedge clk); start = 0;
    repeat (600) @(negedge clk);
    $display("R %0d %0d %0d %0d %0d %0d %0d", state, failed_step, starts, dfe_on,
             prbs_at >= 0, en_low, dfe_at >= 0 ? prbs_at - dfe_at : -1);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("mode, want", [
    (0, (5, 0, 0, 0, 1, 0)),      # the first mode: no DFE step, done, dfe_on low
    (1, (6, 5, 1, 1, 0, 0)),      # the DFE mode, the loop never done: fails at step 5 (dfe)
    (2, (5, 0, 1, 1, 1, 0)),      # done 30 words after its start: on to the PRBS step, done
    (3, (5, 0, 0, 1, 1, 0)),      # the override: the step passed over, dfe_on high
])
def test_train_seq_dfe_step(tmp_path, mode, want):
    tb = tmp_path / "tb.sv"
    tb.write_text(SEQ_TB)
    exe = tmp_path / "sim.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(RTL), "-o", str(exe), str(tb),
                    str(RTL / "train_seq.sv")], check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(exe), f"+mode={mode}"], check=True,
                         capture_output=True, text=True).stdout
    got = [ln.split()[1:] for ln in out.splitlines() if ln.startswith("R ")]
    vals = tuple(int(v) for v in got[0])
    assert vals[:6] == want
    if mode == 2:
        assert 30 <= vals[6] <= 33          # the PRBS step follows done at once


# offset_cal in the DFE mode with the cal_reader and rx_logic's reading, and a model of the
# lane's selection: with force_odd (do and no at code 63: the odd half's selected decisions 0)
# the even data bits are ne's, with force_even the odd bits are no's, else de's and do's; xe's on
# the error word. Each slicer's decision with cal high: 1 when OFF_s + (code - 32) x 3 mV < 0,
# the code the one at the pins (63 for the forced ones: their decisions 0). mode 1: xe stuck at 1.
OC7_TB = """`timescale 1ns/1ps
module tb;
  logic clk = 0, rst_n = 0, start = 0, dfe;
  logic [31:0] d, e, bits; logic [15:0] x;
  logic [5:0] t[7], pin[7];
  logic busy, done, upd, rd_clr, rd_add, rd_q, fo, fe;
  logic [6:0] mask; logic [2:0] slicer;
  int off[7], mode, n, dfe_i, bad_force, o0, o1, o2, o3, o4, o5, o6;
  offset_cal #(.WAIT_WORDS(4)) u (.clk(clk), .rst_n(rst_n), .start(start), .dfe(dfe),
      .d_word(d), .e_word(e), .trim_de(t[0]), .trim_do(t[1]), .trim_ee(t[2]), .trim_eo(t[3]),
      .trim_ne(t[4]), .trim_no(t[5]), .trim_xe(t[6]), .busy(busy), .done(done),
      .fail_mask(mask), .slicer(slicer), .force_odd(fo), .force_even(fe), .upd(upd),
      .rd_clr(rd_clr), .rd_add(rd_add), .rd_q(rd_q));
  cal_reader r (.clk(clk), .rst_n(rst_n), .clr_n(rd_clr), .clr_w(1'b0), .add(rd_add),
      .bits(bits), .q(rd_q));
  always #1 clk = ~clk;
  function automatic logic dec(input int s, input logic [5:0] c);
    if (mode == 1 && s == 6) return 1'b1;
    return (off[s] + (int'(c) - 32) * 3) < 0;
  endfunction
  always_comb begin
    pin[0] = fe ? 6'd63 : t[0]; pin[1] = fo ? 6'd63 : t[1]; pin[2] = t[2]; pin[3] = t[3];
    pin[4] = fe ? 6'd63 : t[4]; pin[5] = fo ? 6'd63 : t[5]; pin[6] = t[6];
    for (int k = 0; k < 32; k++) begin
      // the selection with dfe_en: even = prev odd ? de : ne, odd = prev even ? do : no; with
      // the forced pair's decisions 0 the other half carries its -h slicer alone
      if (fo)      d[k] = (k % 2 == 0) ? dec(4, pin[4]) : 1'b0;
      else if (fe) d[k] = (k % 2 == 1) ? dec(5, pin[5]) : 1'b0;
      else         d[k] = (k % 2 == 0) ? dec(0, pin[0]) : dec(1, pin[1]);
      e[k] = dec(2 + k % 2, pin[2 + k % 2]);
    end
    for (int j = 0; j < 16; j++) x[j] = dec(6, pin[6]);
    for (int j = 0; j < 32; j++)
      bits[j] = ((slicer == 3'd0 || slicer == 3'd4) && j % 2 == 0 && d[j]) ||
                ((slicer == 3'd1 || slicer == 3'd5) && j % 2 == 1 && d[j]) ||
                (slicer == 3'd2 && j % 2 == 0 && e[j]) || (slicer == 3'd3 && j % 2 == 1 && e[j]) ||
                (slicer == 3'd6 && j < 16 && x[j % 16]);
  end
  always @(negedge clk) begin
    if (fo && slicer != 3'd4) bad_force++;
    if (fe && slicer != 3'd5) bad_force++;
    if (busy && slicer == 3'd4 && !fo) bad_force++;
    if (busy && slicer == 3'd5 && !fe) bad_force++;
  end
  initial begin
    if (!$value$plusargs("mode=%d", mode)) mode = 0;
    if (!$value$plusargs("dfe=%d", dfe_i)) dfe_i = 1;
    dfe = dfe_i != 0;
    bad_force = 0;
    if (!$value$plusargs("o0=%d", o0)) o0 = 0;
    if (!$value$plusargs("o1=%d", o1)) o1 = 0;
    if (!$value$plusargs("o2=%d", o2)) o2 = 0;
    if (!$value$plusargs("o3=%d", o3)) o3 = 0;
    if (!$value$plusargs("o4=%d", o4)) o4 = 0;
    if (!$value$plusargs("o5=%d", o5)) o5 = 0;
    if (!$value$plusargs("o6=%d", o6)) o6 = 0;
    off[0] = o0; off[1] = o1; off[2] = o2; off[3] = o3; off[4] = o4; off[5] = o5; off[6] = o6;
    @(negedge clk); @(negedge clk); rst_n = 1;
    @(negedge clk); start = 1; @(negedge clk); start = 0;
    n = 1;
    while (!done && n < 8000) begin @(negedge clk); n++; end
    for (int s = 0; s < 7; s++) $display("W %0d", t[s]);
    $display("W %0d", mask); $display("W %0d", done); $display("W %0d", n);
    $display("W %0d", bad_force);
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def oc7(tmp_path_factory):
    folder = tmp_path_factory.mktemp("oc7")
    (folder / "tb.sv").write_text(OC7_TB)
    exe = folder / "sim.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(RTL), "-o", str(exe), str(folder / "tb.sv"),
                    str(RTL / "offset_cal.sv"), str(RTL / "cal_reader.sv"),
                    str(RTL / "popcount32.sv")], check=True, capture_output=True)

    def run(*plus):
        out = subprocess.run(["vvp", "-n", str(exe), *plus], check=True, capture_output=True,
                             text=True).stdout
        return [int(ln.split()[1]) for ln in out.splitlines() if ln.startswith("W ")]
    return run


OFFS7 = (10, -10, 4, -7, -13, 8, 5)


def test_offset_cal_trims_seven_in_the_dfe_mode(oc7):
    got = oc7(*[f"+o{s}={o}" for s, o in enumerate(OFFS7)])
    codes, mask, done, words, bad = got[:7], got[7], got[8], got[9], got[10]
    assert (mask, done, bad) == (0, 1, 0)
    res = [o + (c - 32) * 3 for o, c in zip(OFFS7, codes)]
    assert all(abs(x) <= 3 for x in res), (codes, res)
    assert words <= 7 * 33 * 20 + 1
    # each of the DFE's three codes moves with its own slicer's offset: ne's and no's swapped
    swapped = list(OFFS7)
    swapped[4], swapped[5] = swapped[5], swapped[4]
    got2 = oc7(*[f"+o{s}={o}" for s, o in enumerate(swapped)])
    assert got2[4] == codes[5] and got2[5] == codes[4] and got2[:4] == codes[:4]


def test_offset_cal_first_mode_leaves_the_dfe_trims(oc7):
    got = oc7("+dfe=0", *[f"+o{s}={o}" for s, o in enumerate(OFFS7)])
    assert got[4:7] == [32, 32, 32] and got[7] == 0 and got[8] == 1 and got[10] == 0
    assert got[9] <= 4 * 33 * 20 + 1


def test_offset_cal_flags_a_dfe_slicer(oc7):
    # xe stuck at 1 with its input shorted: it steps up to 63 and is flagged (bit 6)
    got = oc7("+mode=1", *[f"+o{s}={o}" for s, o in enumerate(OFFS7)])
    assert got[6] == 63 and got[7] == 0b1000000 and got[8] == 1
    # ne at +200 mV: flagged at code 0 (bit 4), the others calibrate
    offs = list(OFFS7)
    offs[4] = 200
    got = oc7(*[f"+o{s}={o}" for s, o in enumerate(offs)])
    assert got[4] == 0 and got[7] == 0b0010000 and abs(8 + (got[5] - 32) * 3) <= 3


REGS_TB = """`timescale 1ns/1ps
module tb;
  logic clk = 0, rst_n = 0, reg_wr = 0;
  logic [4:0] reg_addr = 0; logic [15:0] reg_wdata = 0, reg_rdata;
  logic dfe_mode, dfe_track, ovr_dfe; logic [5:0] ovr_h, ovr_dlev, ovr_ne, ovr_no, ovr_xe;
  rx_regs u (.clk(clk), .rst_n(rst_n), .reg_wr(reg_wr), .reg_addr(reg_addr),
      .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .start(), .clear(), .b1(), .b2(), .kp(),
      .ki(), .ovr_trim(), .ovr_pi(), .ovr_cal(), .ovr_cal_val(), .ovr_tfe(), .ovr_tfe_code(),
      .ovr_tsk(), .ovr_tsk_code(), .ovr_de(), .ovr_do(), .ovr_ee(), .ovr_eo(), .ovr_pi_code(),
      .ovr_pi_next(), .ovr_pi_code_next(), .dfe_mode(dfe_mode), .dfe_track(dfe_track),
      .ovr_dfe(ovr_dfe), .ovr_h(ovr_h), .ovr_dlev(ovr_dlev), .ovr_ne(ovr_ne), .ovr_no(ovr_no),
      .ovr_xe(ovr_xe), .trim_de(6'd0), .trim_do(6'd0), .trim_ee(6'd0), .trim_eo(6'd0),
      .trim_ne(6'd21), .trim_no(6'd42), .trim_xe(6'd7), .h(6'd17), .dlev(6'd36), .lv(6'd53),
      .dfe_timed_out(1'b1), .dfe_saturated(1'b0), .pi_code(6'd0), .trim_fe(6'd0), .tsk(4'd8),
      .skew_timed_out(1'b0), .state(4'd8), .failed_step(3'd5), .failed_slicer(3'd6),
      .fail_mask(7'b1010001), .cdr_locked(1'b0), .chk_locked(1'b0), .tx_idle(1'b0),
      .fe_fail(1'b1), .fe_not_idle(1'b0), .retried(1'b0), .retry_cdr(1'b0),
      .err_count(32'd0), .word_count(32'd0), .step_words(16'd0), .integ(16'd0));
  always #1 clk = ~clk;
  task automatic rd(input logic [4:0] a);
    reg_addr = a; @(negedge clk); @(negedge clk); $display("W %0d", reg_rdata);
  endtask
  task automatic wr(input logic [4:0] a, input logic [15:0] v);
    reg_wr = 1; reg_addr = a; reg_wdata = v; @(negedge clk); reg_wr = 0;
  endtask
  initial begin
    @(negedge clk); @(negedge clk); rst_n = 1; @(negedge clk);
    $display("W %0d", {dfe_mode, dfe_track, ovr_dfe});     // reset: 0
    rd(5'h18); rd(5'h19); rd(5'h1A); rd(5'h1D); rd(5'h1E);
    wr(5'h18, 16'hFFFF); wr(5'h19, 16'h0A2B); wr(5'h1A, 16'h0315); wr(5'h1D, 16'h3F01);
    wr(5'h1E, 16'hFF3E); wr(5'h05, 16'h0040);
    @(negedge clk);
    $display("W %0d", {dfe_mode, dfe_track, ovr_dfe});     // 7
    $display("W %0d %0d %0d %0d %0d", ovr_h, ovr_dlev, ovr_ne, ovr_no, ovr_xe);
    rd(5'h18); rd(5'h19); rd(5'h1A); rd(5'h1B); rd(5'h1C); rd(5'h1D); rd(5'h1E); rd(5'h1F);
    rd(5'h0C); rd(5'h15); rd(5'h05);
    wr(5'h1B, 16'h1234); wr(5'h1C, 16'h1234); wr(5'h1F, 16'h1234);   // read-only: ignored
    rd(5'h1B); rd(5'h1C); rd(5'h1F);
    $finish;
  end
endmodule
"""


def test_rx_regs_dfe_registers(tmp_path):
    (tmp_path / "tb.sv").write_text(REGS_TB)
    exe = tmp_path / "sim.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(RTL), "-o", str(exe), str(tmp_path / "tb.sv"),
                    str(RTL / "rx_regs.sv")], check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(exe)], check=True, capture_output=True,
                         text=True).stdout
    lines = [ln.split()[1:] for ln in out.splitlines() if ln.startswith("W ")]
    vals = [int(v[0]) for v in lines if len(v) == 1]
    pins = [list(map(int, v)) for v in lines if len(v) == 5]
    # reset: the DFE off, overrides h 0, dlev 0, the trims 32 (0x2020, xe 0x20 in TRIM_X's low
    # byte and its trained 7 in the high one)
    assert vals[:6] == [0, 0, 0, 0, 0x2020, (7 << 8) | 0x20]
    assert vals[6] == 7
    assert pins == [[0x2B, 0x15, 1, 0x3F, 0x3E]]
    assert vals[7:15] == [3, 0x2B, 0x15, (53 << 8) | 17, 36, 0x3F01, (7 << 8) | 0x3E,
                          (42 << 8) | 21]
    # STATUS: step 8 as {[15], [2:0]} = {1, 0}, failed step 5, failed slicer 6's low bits 2, the
    # mask's low four 0b0001; TRAIN: fe's time-out [4], the DFE's [5], slicer bit 2 [7], the
    # mask of ne, no, xe [10:8] = 0b101
    st = vals[15]
    assert st & 7 == 0 and st >> 15 == 1 and (st >> 3) & 7 == 5 and (st >> 6) & 3 == 2
    assert (st >> 8) & 15 == 0b0001
    assert vals[16] == (1 << 4) | (1 << 5) | (1 << 7) | (0b101 << 8)
    assert vals[17] == 0x40
    assert vals[18:21] == [(53 << 8) | 17, 36, (42 << 8) | 21]
