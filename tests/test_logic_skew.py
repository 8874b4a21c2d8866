"""Known answers of the edge clock's skew step: skew_cal alone in Icarus (the rule up and down
with a tie reading low, the parity of the edge samples ee and eo, the pair across the word
boundary, the bound on its words with its votes stuck either way, abort), train_seq's step 7
between the CDR and PRBS steps (passed over with the override, no time-out of its own), rx_regs'
OVR_TSK, TSK and TRAIN[3], and the Python side: the parameters' one place, the logic bench's skew
helpers and its vote count against the RTL's on the same words."""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from kascaderx import train  # noqa: E402

RTL = ROOT / "rtl"
SK = train.read_skew_defaults()
STEP = SK["SKEW_WAIT_WORDS"] + SK["SKEW_VOTE_WORDS"] + 1      # words a reading


def _build(tmp_path, tb_text, *files):
    tb = tmp_path / "tb.sv"
    tb.write_text(tb_text)
    exe = tmp_path / "sim.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(RTL), "-o", str(exe), str(tb)]
                   + [str(RTL / f) for f in files], check=True, capture_output=True)
    return exe


def _run(exe, *plus):
    out = subprocess.run(["vvp", "-n", str(exe), *plus], check=True, capture_output=True,
                         text=True).stdout
    return [int(ln.split()[1]) for ln in out.splitlines() if ln.startswith("W ")]


# skew_cal fed words made from the code it holds. Mode 0: every pair a transition (data
# 0x55555555: bits 0, 2, .. ones; across the boundary D[31] = 0, D[0] = 1), the residual skew
# r = s0 + (code - 8) in steps: r < 0 (cke_b early) eo's samples early and ee's late (eo less ee
# +32 a word), r > 0 the other way round (-32), r = 0 both early (0: a tie). Mode 1: data
# 0x00000003 each word, so the only transitions are D[1] -> D[2] (edge E[1], eo's) and D[31] ->
# the next D[0] (E[31], eo's, across the boundary); E[1] early (+1) and E[31] late (-1): 0 a
# word, a tie, when the boundary pair is counted. Mode 2: as mode 0, with abort one clock at
# word 300 (the second reading).
SC_TB = """`timescale 1ns/1ps
module tb;
  logic clk = 0, rst_n = 0, start = 0, abort = 0;
  logic [31:0] d, e;
  logic [3:0] code; logic busy, done, timed_out, upd;
  int s0, mode, n, r, ups;
  skew_cal u (.clk(clk), .rst_n(rst_n), .start(start), .abort(abort), .d_word(d), .e_word(e),
      .code(code), .busy(busy), .done(done), .timed_out(timed_out), .upd(upd));
  always #1 clk = ~clk;
  always_comb begin
    r = s0 + int'(code) - 8;
    if (mode == 1) begin
      d = 32'h0000_0003;
      e = 32'h0;
      e[1] = 1'b1;            // equal to D[1]: early
      e[31] = 1'b1;           // equal to the next word's D[0] = 1: late
    end else begin
      d = 32'h5555_5555;
      for (int k = 0; k < 32; k++) begin
        // pair (D[k], D[k+1]): early when E[k] equals D[k]
        logic ee_early, eo_early;
        ee_early = (r >= 0);
        eo_early = (r <= 0);
        e[k] = ((k % 2) ? eo_early : ee_early) ? d[k] : ~d[k];
      end
    end
  end
  always @(posedge clk) if (upd) ups++;
  initial begin
    ups = 0;
    if (!$value$plusargs("s0=%d", s0)) s0 = 0;
    if (!$value$plusargs("mode=%d", mode)) mode = 0;
    @(negedge clk); @(negedge clk); rst_n = 1;
    @(negedge clk);
    $display("W %0d", code);
    start = 1; @(negedge clk); start = 0;
    n = 1;
    while (!done && n < 5000) begin
      @(negedge clk); n++;
      if (mode == 2 && n == 300) begin abort = 1; @(negedge clk); abort = 0; n++; end
      if (mode == 2 && n > 400) break;
    end
    $display("W %0d", code); $display("W %0d", timed_out); $display("W %0d", done);
    $display("W %0d", n); $display("W %0d", busy); $display("W %0d", ups);
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def sc(tmp_path_factory):
    exe = _build(tmp_path_factory.mktemp("sc"), SC_TB, "skew_cal.sv", "popcount32.sv")
    return lambda *plus: _run(exe, *plus)


@pytest.mark.parametrize("s0, code, readings", [
    (-5, 13, 6),    # cke_b early: 8 .. 12 read up, 13 a tie (low): the toggle, result 13
    (3, 4, 5),      # late: 8 .. 6 read down, 5 a tie (low, no toggle), 4 reads up: result 4
    (-1, 9, 2),     # one step: 8 up, 9 a tie
    (1, 6, 3),      # 8 down, 7 a tie (low: no toggle), 6 up: result 6
])
def test_skew_cal_rule_both_ways(sc, s0, code, readings):
    got = sc(f"+s0={s0}")
    assert got[0] == SK["SKEW_RESET"] == 8                 # the reset code before start
    assert got[1:4] == [code, 0, 1], got
    assert got[4] == readings * STEP + 1, got              # the start's clock, then the readings
    assert got[6] == readings, got                         # upd: start and each code change


@pytest.mark.parametrize("s0, code, readings", [
    (-20, 15, 8),   # votes stuck up: 8 .. 15, the ninth step would leave the range
    (20, 0, 9),     # stuck down: 8 .. 0
])
def test_skew_cal_bound_with_its_votes_stuck(sc, s0, code, readings):
    # the bound that lets train_seq go without a time-out of its own: 9 readings at most
    got = sc(f"+s0={s0}")
    assert got[1:4] == [code, 1, 1], got
    assert got[4] == readings * STEP + 1 <= 9 * STEP + 1, got


def test_skew_cal_counts_the_pair_across_the_boundary(sc):
    # eo's early vote inside the word and its late vote across the boundary cancel: a tie a
    # reading, so the rule walks down to its time-out at 0 (without the boundary pair it would
    # read +1 and walk up to 15)
    got = sc("+mode=1")
    assert got[1:4] == [0, 1, 1], got


def test_skew_cal_abort_keeps_the_code(sc):
    got = sc("+mode=2", "+s0=-5")
    # aborted in the third reading (code 10 after two steps up): stopped there, not done
    assert got[1] == 10 and got[3] == 0 and got[5] == 0, got


# train_seq around the skew step: the CDR's lock windows pass at once, the checker locks and
# counts at once; the skew step takes SKEW clocks after its start (or never ends with
# SKEW = 0); +skip sets skew_skip. The states entered are printed in order.
SEQ_TB = """`timescale 1ns/1ps
module tb;
  logic clk = 0, rst_n = 0, start = 0;
  logic cal, cal_start, tx_idle, fe_start, cdr_en, cdr_kick, chk_en, retried, retry_cdr;
  logic skew_start, skew_done = 0, skip;
  logic [2:0] state, failed_step, last = 0; logic [1:0] failed_slicer; logic [15:0] step_words;
  logic cdr_window = 0;
  int t = 0, sk_at = -1, skew, skips, starts = 0, en_in_skew = 0;
  train_seq s (.clk(clk), .rst_n(rst_n), .start(start), .cal(cal), .cal_start(cal_start),
      .cal_done(1'b1), .cal_fail(4'd0), .tx_idle(tx_idle), .fe_start(fe_start),
      .fe_done(1'b1), .fe_fail(1'b0), .cdr_en(cdr_en), .cdr_kick(cdr_kick),
      .cdr_window(cdr_window), .cdr_locked(1'b1), .cdr_parked(1'b0), .skew_start(skew_start),
      .skew_done(skew_done), .skew_skip(skip), .dfe_mode(1'b0), .dfe_skip(1'b0), .dfe_done(1'b0), .chk_en(chk_en), .chk_locked(chk_en),
      .chk_errors(32'd0), .chk_words(chk_en ? 32'd5000 : 32'd0), .state(state),
      .failed_step(failed_step), .failed_slicer(failed_slicer), .step_words(step_words),
      .retried(retried), .retry_cdr(retry_cdr));
  always #1 clk = ~clk;
  always @(negedge clk) begin
    t++;
    cdr_window = (t % 4 == 0);
    if (skew_start) begin sk_at = t; starts++; end
    skew_done = (skew > 0) && (sk_at > 0) && (t > sk_at + skew);
    if (state == 3'd7 && cdr_en) en_in_skew++;
    if (state != last) $display("S %0d", state);
    last = state;
  end
  initial begin
    if (!$value$plusargs("skew=%d", skew)) skew = 10;
    if (!$value$plusargs("skip=%d", skips)) skips = 0;
    skip = (skips != 0);
    @(negedge clk); @(negedge clk); rst_n = 1;
    @(negedge clk); start = 1; @(negedge clk); start = 0;
    repeat (3500) @(negedge clk);
    $display("W %0d", state); $display("W %0d", failed_step); $display("W %0d", starts);
    $display("W %0d", en_in_skew > 0);
    $finish;
  end
endmodule
"""


def _seq(exe, *plus):
    out = subprocess.run(["vvp", "-n", str(exe), *plus], check=True, capture_output=True,
                         text=True).stdout
    states = [int(ln.split()[1]) for ln in out.splitlines() if ln.startswith("S ")]
    return states, [int(ln.split()[1]) for ln in out.splitlines() if ln.startswith("W ")]


@pytest.fixture(scope="module")
def seq(tmp_path_factory):
    exe = _build(tmp_path_factory.mktemp("seq"), SEQ_TB, "train_seq.sv")
    return lambda *plus: _seq(exe, *plus)


def test_train_seq_runs_the_skew_step_between_cdr_and_prbs(seq):
    states, w = seq("+skew=10")
    assert states == [1, 2, 3, 7, 4, 5], states
    assert w == [5, 0, 1, 1], w          # done, no failure, one start, the CDR running in it


def test_train_seq_skew_step_has_no_time_out_of_its_own(seq):
    # 2,500 words (longer than the CDR step's time-out of 2,048): still in step 7, no failure,
    # then the PRBS step and done
    states, w = seq("+skew=2500")
    assert states == [1, 2, 3, 7, 4, 5], states
    states, w = seq("+skew=0")           # never done: the sequencer waits in step 7
    assert states == [1, 2, 3, 7] and w[:2] == [7, 0], (states, w)


def test_train_seq_passes_over_the_skew_step_with_the_override(seq):
    states, w = seq("+skew=10", "+skip=1")
    assert states == [1, 2, 3, 4, 5], states
    assert w[:3] == [5, 0, 0], w         # no skew start


# rx_regs: the override's register and select, the trained code's read-back, TRAIN[3]
REGS_TB = """`timescale 1ns/1ps
module tb;
  logic clk = 0, rst_n = 0, reg_wr = 0;
  logic [4:0] reg_addr = 0; logic [15:0] reg_wdata = 0, reg_rdata;
  logic ovr_tsk; logic [3:0] ovr_tsk_code; logic sto = 0;
  rx_regs u (.clk(clk), .rst_n(rst_n), .reg_wr(reg_wr), .reg_addr(reg_addr),
      .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .start(), .clear(), .b1(), .b2(), .kp(),
      .ki(), .ovr_trim(), .ovr_pi(), .ovr_cal(), .ovr_cal_val(), .ovr_tfe(), .ovr_tfe_code(),
      .ovr_tsk(ovr_tsk), .ovr_tsk_code(ovr_tsk_code), .ovr_de(), .ovr_do(), .ovr_ee(),
      .ovr_eo(), .ovr_pi_code(), .ovr_pi_next(), .ovr_pi_code_next(), .trim_de(6'd0),
      .trim_do(6'd0), .trim_ee(6'd0), .trim_eo(6'd0), .pi_code(6'd0), .trim_fe(6'd0),
      .tsk(4'd11), .skew_timed_out(sto), .state(3'd7), .failed_step(3'd0),
      .failed_slicer(2'd0), .fail_mask(4'd0), .cdr_locked(1'b0), .chk_locked(1'b0),
      .tx_idle(1'b0), .fe_fail(1'b0), .fe_not_idle(1'b0), .retried(1'b0), .retry_cdr(1'b0),
      .err_count(32'd0), .word_count(32'd0), .step_words(16'd0), .integ(16'd0),
      .trim_ne(6'd0), .trim_no(6'd0), .trim_xe(6'd0), .h(6'd0), .dlev(6'd0), .lv(6'd0),
      .dfe_timed_out(1'b0), .dfe_saturated(1'b0));
  always #1 clk = ~clk;
  task automatic rd(input logic [4:0] a);
    reg_addr = a; @(negedge clk); @(negedge clk); $display("W %0d", reg_rdata);
  endtask
  task automatic wr(input logic [4:0] a, input logic [15:0] v);
    reg_wr = 1; reg_addr = a; reg_wdata = v; @(negedge clk); reg_wr = 0;
  endtask
  initial begin
    @(negedge clk); @(negedge clk); rst_n = 1; @(negedge clk);
    rd(5'h16); $display("W %0d", ovr_tsk_code); $display("W %0d", ovr_tsk);
    rd(5'h17); rd(5'h15); sto = 1; rd(5'h15); rd(5'h0C);
    wr(5'h16, 16'hFFF5); wr(5'h05, 16'h0020);
    rd(5'h16); $display("W %0d", ovr_tsk_code); $display("W %0d", ovr_tsk); rd(5'h05);
    $finish;
  end
endmodule
"""


def test_rx_regs_skew_registers(tmp_path):
    exe = _build(tmp_path, REGS_TB, "rx_regs.sv")
    got = _run(exe)
    # OVR_TSK resets to 8 (select off), TSK reads the trained code, TRAIN[3] the time-out, the
    # state field 7; then OVR_TSK written (its four bits), OVR[5] set
    assert got == [8, 8, 0, 11, 0, 8, 7, 5, 5, 1, 32], got


# --------------------------------------------------------------------------- Python side

def test_read_skew_defaults_one_place_known_and_garbled(tmp_path):
    d = train.read_skew_defaults()
    assert d["SKEW_RESET"] == 8 and d["SKEW_WAIT_WORDS"] >= 3 and d["SKEW_VOTE_WORDS"] >= 1
    # the Python side's reset code and width (decks, behavioural lane) are the RTL's
    from kascaderx import behav_lane, skew_code
    assert skew_code.RESET == behav_lane.SKEW_RESET == d["SKEW_RESET"]
    assert skew_code.CODES == behav_lane.SKEW_CODES == 1 << len(skew_code.names())
    # skew_cal takes them as its defaults, rx_logic overrides neither
    text = (RTL / "skew_cal.sv").read_text()
    assert re.findall(r"parameter int VOTE_WORDS\s*=\s*(\S+)", text) == ["`SKEW_VOTE_WORDS"]
    assert re.findall(r"parameter int WAIT_WORDS\s*=\s*(\S+)", text) == ["`SKEW_WAIT_WORDS,"]
    assert "u_skew (" in (RTL / "rx_logic.sv").read_text()
    assert not re.search(r"skew_cal\s*#", (RTL / "rx_logic.sv").read_text())
    f = tmp_path / "s.svh"
    good = "`define SKEW_RESET 8\n`define SKEW_WAIT_WORDS 4\n`define SKEW_VOTE_WORDS 32\n"
    f.write_text(good)
    assert train.read_skew_defaults(f) == {"SKEW_RESET": 8, "SKEW_WAIT_WORDS": 4,
                                           "SKEW_VOTE_WORDS": 32}
    for bad in (good.replace("`define SKEW_RESET 8\n", ""), good + "`define SKEW_RESET 9\n",
                good.replace("SKEW_RESET 8", "SKEW_RESET 16"),
                good.replace("SKEW_VOTE_WORDS 32", "SKEW_VOTE_WORDS 0")):
        f.write_text(bad)
        with pytest.raises(train.TrainError):
            train.read_skew_defaults(f)
    with pytest.raises(train.TrainError, match="none.svh"):
        train.read_skew_defaults(tmp_path / "none.svh")


def test_step_words_and_lock_words_with_the_skew_step():
    entries = [["cal", 3], ["fecal", 500], ["cdr", 700], ["skew", 1200], ["prbs", 2000],
               ["done", 3000]]
    assert train._step_words(entries, "cdr", train.PASSED_CDR) == 500
    assert train._step_words(entries, "skew", ("prbs",)) == 800
    assert train._last_lock_words(entries) == 500
    assert train._step_words([["cdr", 10], ["failed", 90]], "cdr", train.PASSED_CDR) is None
    assert train._step_words([["cdr", 10]], "skew", ("prbs",)) is None
    # the override: the CDR step straight on to the PRBS step
    assert train._step_words([["cdr", 10], ["prbs", 90]], "cdr", train.PASSED_CDR) == 80
    assert logic.skew_steps(entries) == [800]
    retried = entries[:5] + [["cdr", 2100], ["skew", 2400], ["prbs", 3200]]
    assert logic.skew_steps(retried) == [800, 800]
    assert logic.skew_steps([["cdr", 1], ["skew", 5]]) == [None]


def test_bench_skew_table_and_residual():
    t = logic.SKEW_TRIM_PS
    assert len(t) == 16 and t[8] == 0.0 and all(b > a for a, b in zip(t, t[1:]))
    steps = np.diff(t)
    assert 0.42 < steps.min() < 0.45 and 0.59 < steps.max() < 0.61     # not linear
    assert logic.skew_step_ps() == pytest.approx(0.60)
    # unequal skews in both orders: the code's entry adds to the skew
    assert logic.skew_residual_ps(-2.5, 13) == pytest.approx(0.10)
    assert logic.skew_residual_ps(2.5, 3) == pytest.approx(-0.06)
    assert logic.skew_residual_ps(-2.5, 3) == pytest.approx(-5.06)
    with pytest.raises(ValueError):
        logic.skew_residual_ps(0.0, 16)
    with pytest.raises(ValueError):
        logic.skew_step_ps(t[:15])
    ckeb = logic.skew_tables(-2.5, [(c * 125 / 64 + 31.25) % 125 for c in range(64)])
    assert ckeb[0] == pytest.approx(91.25) and ckeb[63] == pytest.approx((63 * 125 / 64 + 91.25)
                                                                         % 125)
    with pytest.raises(ValueError):
        logic.skew_tables(40.0, ckeb)


def _bits(x):
    return [(x >> k) & 1 for k in range(32)]


def test_skew_votes_known_answer_and_garbled():
    # word 0 then word 1, each the alternating data with every edge sample of eo early and of ee
    # late: +32 a word (eo +16, ee -(-16)); then only E[31] across the boundary and E[1]
    d = [0x55555555] * 3
    e = []
    for _ in range(3):
        e.append(sum((((d[0] >> k) & 1) if k % 2 else 1 - ((d[0] >> k) & 1)) << k
                     for k in range(32)))
    dw = np.array([_bits(x) for x in d])
    ew = np.array([_bits(x) for x in e])
    assert logic.skew_votes(dw, ew).tolist() == [32, 32]
    ew2 = 1 - ew                      # eo late, ee early: the sign swaps
    assert logic.skew_votes(dw, ew2).tolist() == [-32, -32]
    # the boundary pair (E[31], eo) early and E[1] (eo) early: +2 a word
    dw = np.array([_bits(0x3)] * 3)
    ew = np.array([_bits(0x2)] * 3)       # E[1] = D[1] = 1 early, E[31] = D[31] = 0 early
    assert logic.skew_votes(dw, ew).tolist() == [2, 2]
    with pytest.raises(ValueError):
        logic.skew_votes(dw[:1], ew[:1])
    with pytest.raises(ValueError):
        logic.skew_votes(dw[:, :31], ew[:, :31])


def test_skew_votes_match_the_rtl_on_random_words(tmp_path):
    # the bench's count against skew_cal's own: random words, one reading of VOTE_WORDS words at
    # code 8, its sign read from the code the rule steps to (up when above zero)
    rng = np.random.default_rng(5)
    n = SK["SKEW_VOTE_WORDS"] + SK["SKEW_WAIT_WORDS"] + 4
    tb = """`timescale 1ns/1ps
module tb;
  logic clk = 0, rst_n = 0, start = 0;
  logic [31:0] d, e, dm [0:N-1], em [0:N-1];
  logic [3:0] code; logic busy, done, timed_out, upd;
  int w = 0;
  skew_cal u (.clk(clk), .rst_n(rst_n), .start(start), .abort(1'b0), .d_word(d), .e_word(e),
      .code(code), .busy(busy), .done(done), .timed_out(timed_out), .upd(upd));
  always #1 clk = ~clk;
  assign d = dm[w]; assign e = em[w];
  initial begin
    $readmemh("d.hex", dm); $readmemh("e.hex", em);
    @(negedge clk); @(negedge clk); rst_n = 1;
    start = 1; @(negedge clk); start = 0; w = 1;
    repeat (N - 2) begin @(negedge clk); w++; if (upd) $display("W %0d", code); end
    $display("A %0d", $signed(u.acc));
    $finish;
  end
endmodule
""".replace("N-1", str(n - 1)).replace("N - 2", str(n - 2))
    # word w is at the block's input in clock w (w = 0: the start's clock); skew_cal registers
    # a word's votes and adds them in the reading's words, its counter loaded at start with
    # WAIT + VOTE: so the reading adds the votes of words WAIT .. WAIT + VOTE - 1
    for trial in range(3):
        dw = rng.integers(0, 2, (n, 32))
        ew = rng.integers(0, 2, (n, 32))
        bias = (trial - 1) * 0.1                      # eo early more (or less) often
        for wi in range(n):
            for k in range(1, 32, 2):
                if rng.random() < abs(bias):
                    ew[wi, k] = dw[wi, k] if bias > 0 else 1 - dw[wi, k]
        folder = tmp_path / f"t{trial}"
        folder.mkdir()
        (folder / "d.hex").write_text("\n".join(f"{int(''.join(map(str, r[::-1])), 2):08x}"
                                                for r in dw) + "\n")
        (folder / "e.hex").write_text("\n".join(f"{int(''.join(map(str, r[::-1])), 2):08x}"
                                                for r in ew) + "\n")
        (folder / "tb.sv").write_text(tb)
        exe = folder / "sim.vvp"
        subprocess.run(["iverilog", "-g2012", "-I", str(RTL), "-o", str(exe), str(folder / "tb.sv"),
                        str(RTL / "skew_cal.sv"), str(RTL / "popcount32.sv")], check=True, capture_output=True)
        out = subprocess.run(["vvp", "-n", str(exe)], check=True, capture_output=True, text=True,
                             cwd=folder).stdout
        codes = [int(ln.split()[1]) for ln in out.splitlines() if ln.startswith("W ")]
        votes = logic.skew_votes(dw, ew)        # entry j: word j + 1
        wait = SK["SKEW_WAIT_WORDS"]
        want = int(votes[wait - 1:wait - 1 + SK["SKEW_VOTE_WORDS"]].sum())
        assert codes == [9 if want > 0 else 7], (codes, want, trial)


def test_skew_stats_sign_on_the_behavioural_lane():
    # cke_b 1 ps early against 1 ps late, on the bench's lane: eo's votes less ee's of opposite
    # signs and well away from zero (the model's +3.4 / -5.5 a word at the lock point's codes)
    t_s, v = logic.read_pulse()
    got = logic.skew_stats(t_s, v, skews_ps=(-1.0, 1.0), words=200)
    assert [g["skew_ps"] for g in got] == [-1.0, -1.0, 1.0, 1.0]
    assert all(g["mean"] > 1.0 for g in got[:2]) and all(g["mean"] < -1.0 for g in got[2:])
    assert all(1.0 < g["sd"] < 8.0 for g in got)
    assert got[1]["code"] == (got[0]["code"] + 1) % 64
