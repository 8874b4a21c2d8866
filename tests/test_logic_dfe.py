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
    # one code a step: h and dlev move by at most one at each update, and the hop's lv is
    # dlev + h and dlev - h by turns
    prev = (0, 32)
    for k, (w, h, dlev, lv) in enumerate(ups):
        assert abs(h - prev[0]) <= 1 and abs(dlev - prev[1]) <= 1
        want = dlev - h if k % 2 == 0 else dlev + h
        assert lv == min(63, max(0, want))
        prev = (h, dlev)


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
