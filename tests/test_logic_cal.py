"""Known answers of the calibration blocks alone in Icarus: offset_cal (the rule for each slicer
in both directions, a slicer failing downward at code 0 and upward at 63, two slicers flagged at
once, the bound on its words with every output stuck), fe_cal's bound with its decisions stuck
and its idle check (the threshold of 8 g < 3 r and of t2 met and missed by one, the reading's
last word left out of the check, idle lines whose data and edge slicers' probabilities differ,
in both orders, against the RTL's own count), cal_reader at other VOTE_WORDS than 4, and
train_seq waiting on calibrations that take longer than the time-outs that stood before."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

RTL = ROOT / "rtl"


def _build(tmp_path, tb_text, *files, params=()):
    tb = tmp_path / "tb.sv"
    tb.write_text(tb_text)
    exe = tmp_path / "sim.vvp"
    cmd = ["iverilog", "-g2012", "-I", str(RTL), "-o", str(exe)]
    for p in params:
        cmd += ["-P", p]
    subprocess.run(cmd + [str(tb)] + [str(RTL / f) for f in files], check=True,
                   capture_output=True)
    return exe


def _run(exe, *plus):
    out = subprocess.run(["vvp", "-n", str(exe), *plus], check=True, capture_output=True,
                         text=True).stdout
    return [int(ln.split()[1]) for ln in out.splitlines() if ln.startswith("W ")]


# offset_cal with the cal_reader it shares, wired as rx_logic wires them (the selected slicer's
# bits, the others zero). Each slicer's decision with cal high: 1 when its offset (OFF_s plus
# (code - 32) x 3 mV) is below 0; mode 1: every slicer stuck at its +stuck value whatever the code.
OC_TB = """`timescale 1ns/1ps
module tb;
  logic clk = 0, rst_n = 0, start = 0;
  logic [31:0] d, e, bits;
  logic [5:0] t0, t1, t2, t3;
  logic busy, done, upd, rd_clr, rd_add, rd_q;
  logic [3:0] mask; logic [1:0] slicer;
  int off[4], o0, o1, o2, o3, mode, stuck, n;
  offset_cal #(.WAIT_WORDS(4)) u (.clk(clk), .rst_n(rst_n), .start(start), .dfe(1'b0), .d_word(d),
      .e_word(e), .trim_de(t0), .trim_do(t1), .trim_ee(t2), .trim_eo(t3), .busy(busy),
      .done(done), .fail_mask(mask), .slicer(slicer), .upd(upd), .rd_clr(rd_clr),
      .rd_add(rd_add), .rd_q(rd_q));
  cal_reader r (.clk(clk), .rst_n(rst_n), .clr_n(rd_clr), .clr_w(1'b0), .add(rd_add),
      .bits(bits), .q(rd_q));
  always #1 clk = ~clk;
  function automatic logic dec(input int s, input logic [5:0] c);
    if (mode == 1) return stuck != 0;
    return (off[s] + (int'(c) - 32) * 3) < 0;
  endfunction
  always_comb begin
    for (int k = 0; k < 32; k++) begin
      d[k] = dec(k % 2, (k % 2) ? t1 : t0);
      e[k] = dec(2 + k % 2, (k % 2) ? t3 : t2);
    end
    for (int j = 0; j < 32; j++)
      bits[j] = (slicer == {1'b0, j[0]} && d[j]) || (slicer == {1'b1, j[0]} && e[j]);
  end
  initial begin
    if (!$value$plusargs("mode=%d", mode)) mode = 0;
    if (!$value$plusargs("stuck=%d", stuck)) stuck = 0;
    if (!$value$plusargs("o0=%d", o0)) o0 = 0;
    if (!$value$plusargs("o1=%d", o1)) o1 = 0;
    if (!$value$plusargs("o2=%d", o2)) o2 = 0;
    if (!$value$plusargs("o3=%d", o3)) o3 = 0;
    off[0] = o0; off[1] = o1; off[2] = o2; off[3] = o3;
    @(negedge clk); @(negedge clk); rst_n = 1;
    @(negedge clk); start = 1; @(negedge clk); start = 0;
    n = 1;
    while (!done && n < 5000) begin @(negedge clk); n++; end
    $display("W %0d", t0); $display("W %0d", t1); $display("W %0d", t2); $display("W %0d", t3);
    $display("W %0d", mask); $display("W %0d", done); $display("W %0d", n);
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def oc(tmp_path_factory):
    exe = _build(tmp_path_factory.mktemp("oc"), OC_TB, "offset_cal.sv", "cal_reader.sv", "popcount32.sv")
    return lambda *plus: _run(exe, *plus)


def test_offset_cal_alone_finds_each_slicers_code(oc):
    # 3 mV a code, offsets unequal and of both signs: de +10 -> 28 (-2 mV; 29 reads +1 mV high
    # first), do -10 -> 36 (+2 mV), ee +4 -> 31 (+1 mV ... the first toggle), eo -7 -> 35
    got = oc("+o0=10", "+o1=-10", "+o2=4", "+o3=-7")
    t, mask, done = got[:4], got[4], got[5]
    assert (mask, done) == (0, 1)
    res = [o + (c - 32) * 3 for o, c in zip((10, -10, 4, -7), t)]
    assert all(abs(x) <= 3 for x in res), (t, res)
    # the same offsets in the other order across the slicers: each code moves with its slicer
    got2 = oc("+o0=-7", "+o1=4", "+o2=-10", "+o3=10")
    assert got2[:4] == [t[3], t[2], t[1], t[0]] and got2[4] == 0


def test_offset_cal_fails_downward_at_code_0_and_two_slicers_at_once(oc):
    # do +200 mV: its decision stays low down to code 0 (0 - 32 x 3 = -96 mV short of zero):
    # flagged, left at code 0; the others calibrate
    got = oc("+o0=5", "+o1=200", "+o2=-5", "+o3=0")
    assert got[1] == 0 and got[4] == 0b0010 and got[5] == 1
    assert abs(5 + (got[0] - 32) * 3) <= 3 and abs(-5 + (got[2] - 32) * 3) <= 3
    # de -200 (upward: left at 63) and eo +200 (downward: left at 0) flagged together
    got = oc("+o0=-200", "+o1=2", "+o2=-2", "+o3=200")
    assert (got[0], got[3], got[4], got[5]) == (63, 0, 0b1001, 1)


@pytest.mark.parametrize("stuck, codes, words", [
    (0, 0, 4 * 33 * 20 + 1),     # stuck low: 33 readings a slicer, down to code 0, each flagged
    (1, 63, 4 * 32 * 20 + 1),    # stuck high: 32 readings a slicer, up to 63
])
def test_offset_cal_is_bounded_with_every_output_stuck(oc, stuck, codes, words):
    # the bound that replaced train_seq's CAL_TIMEOUT: 2,640 words at most, whatever the slicers
    got = oc("+mode=1", f"+stuck={stuck}")
    assert got[:4] == [codes] * 4 and got[4] == 0b1111 and got[5] == 1
    assert got[6] == words and got[6] <= 2640 + 1


# fe_cal and its reading with the data decisions stuck (all ones or all zeros, the edge's equal)
FE_STUCK_TB = """`timescale 1ns/1ps
module tb;
  logic clk = 0, rst_n = 0, start = 0;
  logic [31:0] d, e;
  logic [5:0] trim; logic busy, done, fail, not_idle, upd, rd_clr, rd_add, rd_q;
  int stuck, n;
  fe_cal u (.clk(clk), .rst_n(rst_n), .start(start), .abort(1'b0), .d_word(d), .e_word(e),
      .trim(trim), .busy(busy), .done(done), .fail(fail), .not_idle(not_idle), .upd(upd),
      .rd_clr(rd_clr), .rd_add(rd_add), .rd_q(rd_q));
  cal_reader r (.clk(clk), .rst_n(rst_n), .clr_n(1'b0), .clr_w(rd_clr), .add(rd_add),
      .bits(d), .q(rd_q));
  always #1 clk = ~clk;
  assign d = stuck ? 32'hFFFF_FFFF : 32'h0;
  assign e = d;
  initial begin
    if (!$value$plusargs("stuck=%d", stuck)) stuck = 0;
    @(negedge clk); @(negedge clk); rst_n = 1;
    @(negedge clk); start = 1; @(negedge clk); start = 0;
    n = 1;
    while (!done && n < 5000) begin @(negedge clk); n++; end
    $display("W %0d", trim); $display("W %0d", fail); $display("W %0d", not_idle);
    $display("W %0d", n);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("stuck, code, words", [(0, 0, 16 + 16 + 32 * 20 + 1),
                                               (1, 63, 16 + 16 + 31 * 20 + 1)])
def test_fe_cal_is_bounded_with_its_decisions_stuck(tmp_path, stuck, code, words):
    # the bound that replaced train_seq's FE_TIMEOUT: 672 words at most (the count here takes
    # the start's clock too, as offset_cal's above)
    exe = _build(tmp_path, FE_STUCK_TB, "fe_cal.sv", "cal_reader.sv", "popcount32.sv")
    assert _run(exe, f"+stuck={stuck}") == [code, 1, 0, words]
    assert words <= 672 + 1


# --------------------------------------------------------------------------- the idle check


def _table(readings):
    """A table for benches/logic_tb/idle_mc_tb.sv: `readings` is a list, one a calibration, of
    (64, VOTE) arrays of {e, d} words (or one (VOTE,) array used at every code)."""
    lines = []
    for rd in readings:
        rd = np.asarray(rd, dtype=np.uint64)
        if rd.ndim == 1:
            rd = np.tile(rd, (64, 1))
        lines += [f"{int(x):016x}" for x in rd.ravel()]
    return "\n".join(lines) + "\n"


def _words(d, e):
    return (np.uint64(e) << np.uint64(32)) | np.uint64(d)


@pytest.fixture(scope="module")
def idle_tb(tmp_path_factory):
    folder = tmp_path_factory.mktemp("idle")
    built = {}

    def run(readings, vote=4):
        n = len(readings)
        if (n, vote) not in built:
            exe = folder / f"sim{n}_{vote}.vvp"
            subprocess.run(["iverilog", "-g2012", "-I", str(RTL), "-P", f"idle_mc_tb.CALS={n}",
                            "-P", f"idle_mc_tb.VOTE={vote}", "-s", "idle_mc_tb", "-o", str(exe),
                            str(ROOT / "benches" / "logic_tb" / "idle_mc_tb.sv"),
                            str(RTL / "fe_cal.sv"), str(RTL / "cal_reader.sv"),
                            str(RTL / "popcount32.sv")],
                           check=True, capture_output=True)
            built[n, vote] = exe
        table = folder / "t.hex"
        table.write_text(_table(readings))
        out = subprocess.run(["vvp", "-n", str(built[n, vote]), f"+table={table}"], check=True,
                             capture_output=True, text=True).stdout
        return [[int(x) for x in ln.split()[1:]] for ln in out.splitlines() if ln.startswith("C ")]
    return run


def _search_word(rng, want):
    """A data and edge word whose own counts (t2, g, r) are `want` (a tuple, or a test of the
    three), by search: random data, the edge word the next data bit with some bits flipped."""
    ok = want if callable(want) else (lambda *c: c == tuple(want))
    for _ in range(200000):
        dw = rng.integers(0, 2, (1, 32))
        ew = np.append(dw[:, 1:], dw[:, :1], axis=1) ^ (rng.random((1, 32)) < rng.random())
        if ok(*logic.idle_counts(dw, ew, 1)):
            return (sum(int(b) << k for k, b in enumerate(dw[0])),
                    sum(int(b) << k for k, b in enumerate(ew[0])))
    raise AssertionError(f"no word with counts {want}")


def test_idle_check_threshold_met_and_missed_by_one(idle_tb):
    # three counted words, each with the counts below, then a last word that the check leaves
    # out. t2 over its limit needs 8 t2 > 90 x 3, t2 >= 34; live needs 8 g < 3 r as well.
    rng = np.random.default_rng(3)
    cases = []
    w_live = _search_word(rng, (12, 2, 6))        # 3 words: t2 36, 8 g = 48 < 3 r = 54
    w_tie = _search_word(rng, (12, 3, 8))         # 3 words: 8 g = 72 = 3 r = 72: not live
    w_low_t2 = _search_word(rng, (11, 1, 8))      # 3 words: t2 33 < 34 (8 g 24 < 3 r 72)
    w_t2_one = _search_word(rng, (12, 1, 8))      # t2 36 >= 34 with the same g, r: live
    # the last word, which the check leaves out: for the readings that are live, one with many
    # g and few r (counted, it would make them not live); for the others, one with many t2 and r
    # and no g (counted, it would make them live)
    last_kill = _search_word(rng, lambda t2, g, r: g >= 14 and r <= 4)
    last_make = _search_word(rng, lambda t2, g, r: t2 >= 14 and g == 0 and r >= 10)
    for w, live in ((w_live, 1), (w_tie, 0), (w_low_t2, 0), (w_t2_one, 1)):
        rd = np.array([_words(*w)] * 3 + [_words(*(last_kill if live else last_make))])
        cases.append((rd, live))
    got = idle_tb([rd for rd, _ in cases])
    for (rd, live), row in zip(cases, got):
        _, code, fail, not_idle, words = row
        if live:
            # found live at the first reading, at code 32: 3 + 4 settle words (VOTE 4 here)
            assert (code, fail, not_idle) == (32, 0, 1), row
        else:
            assert not_idle == 0, row


def _idle_readings(rng, p_data, p_edge, cals, vote):
    """Readings of an idle line with a probability of a one p_data at both data slicers and
    p_edge at both edge slicers, at every code (the rule walks to an end or toggles)."""
    out = []
    for _ in range(cals):
        d = (rng.random((64, vote, 32)) < p_data).astype(np.uint64)
        e = (rng.random((64, vote, 32)) < p_edge).astype(np.uint64)
        sh = np.arange(32, dtype=np.uint64)
        out.append(np.sum(d << sh, axis=-1, dtype=np.uint64)
                   | np.sum(e << (sh + np.uint64(32)), axis=-1, dtype=np.uint64))
    return out


def _predict(reading, vote, first_code=32):
    """fe_cal's outcome on a table (64, vote): the rule and the idle check in Python (logic.py's
    idle_counts and idle_live), for the RTL to match."""
    code, prev = first_code, None
    while True:
        w = reading[code]
        dw = np.array([[(int(x) >> k) & 1 for k in range(32)] for x in w])
        ew = np.array([[(int(x) >> (32 + k)) & 1 for k in range(32)] for x in w])
        if logic.idle_live(*logic.idle_counts(dw, ew, vote - 1), vote - 1):
            return code, 0, 1
        q = int(dw.sum()) > 16 * vote
        if prev is not None and q != prev:
            return code, 0, 0
        if (q and code == 63) or (not q and code == 0):
            return code, 1, 0
        prev, code = q, code + (1 if q else -1)


@pytest.mark.parametrize("p_data, p_edge", [(0.5, 0.5), (0.3, 0.07), (0.07, 0.3), (0.35, 0.65),
                                            (0.65, 0.35), (0.7, 0.93), (0.93, 0.7)])
def test_idle_line_with_unequal_probabilities_is_not_live(idle_tb, p_data, p_edge):
    # an idle line whose edge slicers give ones with another probability than the data slicers
    # (both orders of each unequal pair), 16 words a reading as in rx_logic: never found live,
    # and the RTL's outcome is the rule's and the check's own (_predict) on the same decisions.
    # With p_data 0.3 and p_edge 0.07 the check that stood before (g below 1/8 of its triples)
    # finds many readings live.
    rng = np.random.default_rng(int(1000 * p_data + p_edge * 10))
    readings = _idle_readings(rng, p_data, p_edge, 12, 16)
    got = idle_tb(readings, vote=16)
    assert len(got) == 12
    for rd, row in zip(readings, got):
        assert tuple(row[1:4]) == _predict(rd, 16), row
        assert row[3] == 0, row
    if (p_data, p_edge) == (0.3, 0.07):
        before = 0
        for rd in readings:
            w = rd[32]
            dw = np.array([[(int(x) >> k) & 1 for k in range(32)] for x in w])
            ew = np.array([[(int(x) >> (32 + k)) & 1 for k in range(32)] for x in w])
            t2, g, _ = logic.idle_counts(dw, ew, 16)
            before += logic.idle_live_before(t2, g, 16)
        assert before >= 4


def test_live_data_is_live_at_once(idle_tb):
    # live data in the table: PRBS7 words, each edge sample between two equal bits equal to
    # them and between two differing bits the later one: the first reading is live
    from kascaderx import prbs
    bits = prbs.prbs7(4 * 32 + 1, prbs.DEFAULT_SEED)
    rd = []
    for w in range(4):
        b = bits[32 * w:32 * w + 33]
        d = sum(b[k] << k for k in range(32))
        e = sum(b[k + 1] << k for k in range(32))
        rd.append(_words(d, e))
    got = idle_tb([np.array(rd)])
    assert tuple(got[0][1:4]) == (32, 0, 1)


def test_idle_counts_known_answers_and_garbled():
    dw = np.zeros((2, 32), int)
    ew = np.zeros((2, 32), int)
    assert logic.idle_counts(dw, ew, 2) == (0, 0, 0)
    ew[0, 5] = 1           # one edge against equal data neighbours: g 1, and r 1 (d[7] = d[8])
    assert logic.idle_counts(dw, ew, 2) == (0, 1, 1)
    dw[1, 0] = 1           # word 1: t2 1 (d0 != d2); g: (d0, d1) differ; r: k = 29 (d31, d0)
    assert logic.idle_counts(dw, ew, 2) == (1, 1, 1)
    assert logic.idle_counts(dw, ew, 1) == (0, 1, 1)
    # the threshold, both ways round: 8 g < 3 r
    assert logic.idle_live(34, 6, 17, 3) and not logic.idle_live(34, 6, 16, 3)
    assert not logic.idle_live(33, 0, 17, 3)
    assert not logic.idle_live(34, 17, 6, 3)
    with pytest.raises(ValueError):
        logic.idle_counts(dw[:, :31], ew, 2)
    with pytest.raises(ValueError):
        logic.idle_counts(dw, ew, 3)


# --------------------------------------------------------------------------- cal_reader
READER_TB = """`timescale 1ns/1ps
module tb;
  parameter int V = 4;
  logic clk = 0, rst_n = 0, clr_n = 0, clr_w = 0, add = 0;
  logic [31:0] bits = 0;
  logic q;
  int extra;
  cal_reader #(.VOTE_WORDS(V)) r (.clk(clk), .rst_n(rst_n), .clr_n(clr_n), .clr_w(clr_w),
      .add(add), .bits(bits), .q(q));
  always #1 clk = ~clk;
  function automatic logic [31:0] word(input int n);
    return (n >= 32) ? 32'hFFFF_FFFF : ((32'd1 << n) - 1);
  endfunction
  // a reading of V words with `per` ones a word, `extra` more in word `at`
  task automatic reading(input bit wide, input int per, input int ex, input int at);
    @(negedge clk); clr_n = !wide; clr_w = wide; @(negedge clk); clr_n = 0; clr_w = 0;
    for (int w = 0; w < V; w++) begin
      bits = word(per + ((w == at) ? ex : 0)); add = (w < V - 1);
      #0.5;
      if (w == V - 1) $display("W %0d", q);
      @(negedge clk);
    end
    add = 0;
  endtask
  initial begin
    @(negedge clk); @(negedge clk); rst_n = 1;
    reading(0, 8, 0, 0);          // narrow tie: 8 V of 16 V: low
    reading(0, 8, 1, 0);          // one more, in the first word: high
    reading(0, 8, 1, V - 1);      // one more, in the last word: high
    reading(1, 16, 0, 0);         // wide tie: low
    reading(1, 16, 1, V - 1);     // one more: high
    reading(1, 16, -1, 0);        // one fewer: low
    reading(0, 16, -8, V - 1);    // narrow: 16 V - 8 ones (high when V >= 2: above 8 V)
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("v", [2, 3, 16, 31])
def test_cal_reader_other_vote_words(tmp_path, v):
    exe = _build(tmp_path, READER_TB, "cal_reader.sv", "popcount32.sv", params=[f"tb.V={v}"])
    assert _run(exe) == [0, 1, 1, 0, 1, 0, 1]


# --------------------------------------------------------------------------- train_seq
SEQ_TB = """`timescale 1ns/1ps
module tb;
  logic clk = 0, rst_n = 0, start = 0;
  logic cal, cal_start, tx_idle, fe_start, cdr_en, cdr_kick, chk_en, retried, retry_cdr;
  logic [2:0] state, failed_step; logic [1:0] failed_slicer; logic [15:0] step_words;
  logic cal_done = 0, fe_done = 0;
  int t = 0, cal_at = -1, fe_at = -1;
  train_seq s (.clk(clk), .rst_n(rst_n), .start(start), .cal(cal), .cal_start(cal_start),
      .cal_done(cal_done), .cal_fail(4'd0), .tx_idle(tx_idle), .fe_start(fe_start),
      .fe_done(fe_done), .fe_fail(1'b0), .cdr_en(cdr_en), .cdr_kick(cdr_kick),
      .cdr_window(1'b0), .cdr_locked(1'b0), .cdr_parked(1'b0), .skew_start(),
      .skew_done(1'b1), .skew_skip(1'b0), .dfe_mode(1'b0), .dfe_skip(1'b0), .dfe_done(1'b0), .chk_en(chk_en),
      .chk_locked(1'b0), .chk_errors(32'd0), .chk_words(32'd0), .state(state),
      .failed_step(failed_step), .failed_slicer(failed_slicer), .step_words(step_words),
      .retried(retried), .retry_cdr(retry_cdr));
  always #1 clk = ~clk;
  always @(negedge clk) begin
    t++;
    if (cal_start) cal_at = t;
    if (fe_start) fe_at = t;
    cal_done = (cal_at > 0) && (t > cal_at + 9000);     // the calibrations take longer than
    fe_done = (fe_at > 0) && (t > fe_at + 1500);        // the time-outs that stood before
  end
  initial begin
    @(negedge clk); @(negedge clk); rst_n = 1;
    @(negedge clk); start = 1; @(negedge clk); start = 0;
    repeat (8500) @(negedge clk);
    $display("W %0d", state);
    repeat (1000) @(negedge clk);
    $display("W %0d", state);
    repeat (600) @(negedge clk);
    $display("W %0d", state);
    repeat (600) @(negedge clk);
    $display("W %0d", state); $display("W %0d", failed_step);
    $finish;
  end
endmodule
"""


def test_train_seq_waits_on_its_calibrations(tmp_path):
    # no time-out of its own on steps 1 and 2: still calibrating (1) after 8,500 words, the front
    # end's step (2) at 9,500 and still at 10,100 (some 1,100 words into it), then the CDR
    # step (3), no failure
    exe = _build(tmp_path, SEQ_TB, "train_seq.sv")
    assert _run(exe) == [1, 2, 2, 3, 0]
