"""Tests of the logic's training harness (kascaderx/train.py), of the logic bench's measurements
(benches/logic.py) and two known-answer runs of RTL blocks in Icarus (the PRBS7 generator against
the transmitter's sequence, the Alexander detector's sign)."""
import importlib.util
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kascaderx import train
from kascaderx.prbs import prbs7

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)


# ---------------------------------------------------------------- harness and bench helpers

def test_read_defaults_known_and_garbled(tmp_path):
    d = train.read_defaults()
    assert set(d) == {"CDR_FRAC", "CDR_KP", "CDR_KI", "CDR_UPDATE_WORDS", "CDR_LATENCY_WORDS"}
    text = "\n".join(f"localparam int {k} = {v};" for k, v in
                     {"CDR_FRAC": 8, "CDR_KP": 48, "CDR_KI": 2, "CDR_UPDATE_WORDS": 2,
                      "CDR_LATENCY_WORDS": 4}.items())
    f = tmp_path / "d.svh"
    f.write_text(text)
    assert train.read_defaults(f) == {"CDR_FRAC": 8, "CDR_KP": 48, "CDR_KI": 2,
                                      "CDR_UPDATE_WORDS": 2, "CDR_LATENCY_WORDS": 4}
    f.write_text(text.replace("localparam int CDR_KI = 2;", ""))
    with pytest.raises(train.TrainError):
        train.read_defaults(f)
    f.write_text(text + "\nlocalparam int CDR_KP = 7;")
    with pytest.raises(train.TrainError):
        train.read_defaults(f)
    with pytest.raises(train.TrainError, match="missing.svh"):
        train.read_defaults(tmp_path / "missing.svh")


def test_read_vote_words_one_place_known_and_garbled(tmp_path):
    # the one place of VOTE_WORDS: the three modules take it as their default, none its own
    import re
    assert train.read_vote_words() == 16
    for name in ("offset_cal.sv", "fe_cal.sv", "cal_reader.sv"):
        text = (train.RTL / name).read_text()
        assert re.findall(r"parameter int VOTE_WORDS\s*=\s*(\S+)", text) == ["`CAL_VOTE_WORDS"]
    assert not re.search(r"VOTE_WORDS\s*\(", (train.RTL / "rx_logic.sv").read_text())
    f = tmp_path / "c.svh"
    f.write_text("`define CAL_VOTE_WORDS 8\n")
    assert train.read_vote_words(f) == 8
    for bad in ("", "`define CAL_VOTE_WORDS 1\n", "`define CAL_VOTE_WORDS 8\n`define CAL_VOTE_WORDS 9\n",
                "`define CAL_VOTE_WORDS x\n"):
        f.write_text(bad)
        with pytest.raises(train.TrainError):
            train.read_vote_words(f)
    with pytest.raises(train.TrainError, match="none.svh"):
        train.read_vote_words(tmp_path / "none.svh")


def test_train_errors_are_the_projects():
    from kascaderx.errors import KascaderxError
    assert issubclass(train.TrainError, KascaderxError)
    assert issubclass(train.TrainRunError, KascaderxError)
    with pytest.raises(train.TrainError):
        train._pack([2])
    with pytest.raises(train.TrainError):
        train.train(None, "/nonexistent", boost_code=4)


def test_pack_bit_order():
    assert train._pack([1, 0, 0, 0, 0, 0, 0, 0]) == 1
    assert train._pack([0, 0, 0, 0, 0, 0, 0, 1]) == 128
    assert train._pack([0, 1, 1]) == 6
    with pytest.raises(ValueError):
        train._pack([0, 2])


def test_ideal_code_sign_and_ends():
    # offset + (code - 32) x 1.4 mV nearest 0: +9 mV needs the code lowered
    assert logic.ideal_code(9.0) == 26
    assert logic.ideal_code(-6.5) == 37
    assert logic.ideal_code(0.0) == 32
    assert logic.ideal_code(9.0, step_mv=2.8) == 29          # a factor of 2 in the step
    assert logic.ideal_code(-58.0) == 63 and logic.ideal_code(60.0) == 0


def test_expected_fe_code_known_answers():
    t = logic.linear_fe_table(40.0, 6.0)
    assert logic.expected_fe_code(t, [0, 0, 0, 0], [32] * 4) == (39, False)   # +40 mV: code up
    t = logic.linear_fe_table(-75.0, 6.0)
    assert logic.expected_fe_code(t, [0, 0, 0, 0], [32] * 4) == (19, False)   # -75 mV: code down
    assert logic.expected_fe_code(logic.linear_fe_table(183.0, 6.0), [0] * 4, [32] * 4) == (63, False)
    assert logic.expected_fe_code(logic.linear_fe_table(-200.0, 6.0), [0] * 4, [32] * 4) == (0, True)
    assert logic.expected_fe_code(logic.linear_fe_table(200.0, 6.0), [0] * 4, [32] * 4) == (63, True)
    # the majority of both data slicers: high only above both thresholds. do at +5 mV (offset
    # +5, code 32), de at -5 mV: +40 mV goes up until the table is below +5 mV (code 38, +4 mV),
    # not below -5 mV (code 40); the edge slicers' offsets play no part
    t = logic.linear_fe_table(40.0, 6.0)
    assert logic.expected_fe_code(t, [-5.0, 5.0, 99.0, -99.0], [32] * 4) == (38, False)
    assert logic.expected_fe_code(t, [5.0, -5.0, 0, 0], [32] * 4) == (38, False)
    # the slicers' trained codes count: de offset +9 mV at code 26 is +0.6 mV
    assert logic.expected_fe_code(t, [9.0, 0.0, 0, 0], [26, 32, 32, 32]) == (39, False)
    with pytest.raises(ValueError):
        logic.expected_fe_code(t[:63], [0] * 4, [32] * 4)


def test_fe_outcomes_known_answers():
    # no noise: the one code expected_fe_code finds
    for off in (40.0, -75.0, 183.0, -200.0):
        t = logic.linear_fe_table(off, 6.0)
        want = logic.expected_fe_code(t, [0.0] * 4, [32] * 4)
        assert logic.fe_outcomes(t, [0.0] * 4, [32] * 4, noise_mv=0.0) == {want}
    # with 12.5 mV rms: +40 mV at code 32 is +4 mV at code 38 and -2 mV at code 39; over 16
    # words the reading at +4 mV is ambiguous at z = 6 (0.399 x 4 / 12.5 = 0.128 against a spread
    # of 0.022 x 6 = 0.133), so 38, 39 and 40 can end it, nothing further
    t = logic.linear_fe_table(40.0, 6.0)
    assert logic.fe_outcomes(t, [0.0] * 4, [32] * 4, noise_mv=12.5) == {(38, False), (39, False),
                                                                        (40, False)}
    # a factor of 4 in the words halves the spread: only 39 and 40 (the -2 mV reading still ties)
    assert logic.fe_outcomes(t, [0.0] * 4, [32] * 4, noise_mv=12.5, words=64) == {(39, False),
                                                                                  (40, False)}
    # the slicers' thresholds shift the tie: both data slicers at +4 mV, so code 38 sits on it
    # (either reading), 37 is 6 mV above (high), 39 6 mV below (low)
    got = logic.fe_outcomes(t, [4.0, 4.0, 0, 0], [32] * 4, noise_mv=12.5)
    assert got == {(38, False), (39, False)}
    with pytest.raises(ValueError):
        logic.fe_outcomes(t[:63], [0] * 4, [32] * 4)
    with pytest.raises(ValueError):
        logic.fe_outcomes(t, [0] * 4, [32] * 4, noise_mv=-1.0)


def test_rule_noise_mc_known_answers():
    # no noise: a slicer stops within one step of zero, the front end within one step of the
    # slicers' thresholds (themselves within one slicer step)
    m = logic.rule_noise_mc(dies=300, noise_mv=0.0, words=1, slicer_step_mv=1.5, fe_step_mv=6.0)
    assert m["slicer_worst_mv"] <= 1.5 and m["fe_worst_mv"] <= 6.0 + 1.5
    assert m["fe_above_10mv"] == 0.0
    # 12.5 mV rms: one word a decision leaves the rule far off; 16 words bring it back
    one = logic.rule_noise_mc(dies=300, noise_mv=12.5, words=1, fe_step_mv=6.0)
    many = logic.rule_noise_mc(dies=300, noise_mv=12.5, words=16, fe_step_mv=6.0)
    assert one["slicer_worst_mv"] > 8.0 and many["slicer_worst_mv"] < 5.0
    assert one["fe_worst_mv"] > 12.0 and many["fe_worst_mv"] < 10.0
    # seeded: the same answer twice
    assert logic.rule_noise_mc(dies=50, seed=4) == logic.rule_noise_mc(dies=50, seed=4)


def test_edge_code_of_the_ideal_tables():
    t, v = logic.read_pulse()
    ckd = [c * 125.0 / 64 for c in range(64)]
    cke = [(c * 125.0 / 64 + 31.25) % 125.0 for c in range(64)]
    code, dist = logic.edge_code(t, v, ckd, cke)
    assert dist < 0.5 / 32 + 1e-9                  # within half a code (1/32 UI a code)
    # the tables delayed by 10 codes: the edge code moves 10 codes earlier
    ckd2 = [(c + 10 * 125.0 / 64) % 125.0 for c in ckd]
    cke2 = [(c + 10 * 125.0 / 64) % 125.0 for c in cke]
    code2, dist2 = logic.edge_code(t, v, ckd2, cke2)
    assert (code - code2) % 32 == 10 and dist2 == pytest.approx(dist, abs=1e-6)


def test_last_lock_words_counts_from_a_kick_in_the_cdr_step():
    entries = [["cal", 3], ["fecal", 500], ["cdr", 700], ["prbs", 1200], ["done", 2200]]
    assert train._last_lock_words(entries) == 500
    assert train._last_lock_words(entries, kicks=[[900, 0, 16]]) == 300     # kicked at 900
    assert train._last_lock_words(entries, kicks=[[100, 0, 16]]) == 500     # before the step
    assert train._last_lock_words([["cdr", 10], ["failed", 90]]) is None


def test_decode_train_fields():
    zero = {"fe_fail": 0, "dfe_timed_out": 0, "dfe_saturated": 0, "failed_slicer_hi": 0,
            "fail_mask_hi": 0}
    assert train.decode_train(0b101) == {"retried": 1, "retry_cdr": 0, "fe_not_idle": 1,
                                         "skew_timed_out": 0, **zero}
    assert train.decode_train(0b1010) == {"retried": 0, "retry_cdr": 1, "fe_not_idle": 0,
                                          "skew_timed_out": 1, **zero}
    # the DFE mode's bits and the front end's time-out (TRAIN[4], once STATUS[15])
    d = train.decode_train((1 << 4) | (1 << 6) | (1 << 7) | (0b101 << 8))
    assert d == {"retried": 0, "retry_cdr": 0, "fe_not_idle": 0, "skew_timed_out": 0,
                 "fe_fail": 1, "dfe_timed_out": 0, "dfe_saturated": 1, "failed_slicer_hi": 1,
                 "fail_mask_hi": 0b101}
    assert train.decode_train(1 << 5)["dfe_timed_out"] == 1


def test_settle_and_dither_known_trace():
    p = np.zeros(2000)
    p[100] = 0.3
    assert logic.settle_words(p) == 101
    p[100] = -0.3
    assert logic.settle_words(p) == 101
    p[100] = 0.1                                             # within 0.125 UI: settled from 0
    assert logic.settle_words(p) == 0
    assert logic.settle_words(np.zeros(100)) is None
    q = np.zeros(600)
    q[-1] = 0.05
    assert logic.dither_ui(q) == pytest.approx(0.05 - 0.05 / 512)
    q = np.full(600, 0.49)
    q[-1] = -0.49                                            # across the bit's edge: 0.02 UI apart
    assert logic.dither_ui(q) < 0.03


def test_read_pulse_missing_and_garbled(tmp_path):
    from kascaderx.runenv import SetupError
    with pytest.raises(SetupError, match="none.csv"):
        logic.read_pulse(tmp_path / "none.csv")
    f = tmp_path / "p.csv"
    f.write_text("# a comment\ntime,volts\n" + "\n".join(f"{k}e-12,0.1" for k in range(20)))
    with pytest.raises(SetupError):
        logic.read_pulse(f)
    f.write_text("# a comment\nt_s,v_diff_v\n0,0.1\n1e-12,0.2\n")
    with pytest.raises(SetupError):
        logic.read_pulse(f)
    f.write_text("# a comment\nt_s,v_diff_v\n" + "\n".join(f"{k}e-12,x" for k in range(20)))
    with pytest.raises(SetupError):
        logic.read_pulse(f)
    f.write_text("# a comment\nt_s,v_diff_v\n" + "\n".join(f"{k}e-12,{k / 100}" for k in range(20)))
    t, v = logic.read_pulse(f)
    assert t[3] == pytest.approx(3e-12) and v[3] == pytest.approx(0.03)


def test_read_pi_tables_known_missing_and_garbled(tmp_path):
    from kascaderx.runenv import SetupError
    rows = [f"{c},{c * 1.5:.4f},{(c * 1.5 + 62.0) % 125:.4f},{c * 1.5 + 30.0:.4f},"
            f"{(c * 1.5 + 93.0) % 125:.4f}" for c in range(64)]
    f = tmp_path / "t.csv"
    f.write_text("# a comment\n" + logic.PI_TABLE_HEADER + "\n" + "\n".join(rows) + "\n")
    got = logic.read_pi_tables(f)
    # the columns land on their own nets, in code order (a swapped pair of nets shows here)
    assert got["ckd"][3] == pytest.approx(4.5) and got["ckd_b"][3] == pytest.approx(66.5)
    assert got["cke"][3] == pytest.approx(34.5) and got["cke_b"][3] == pytest.approx(97.5)
    assert got["ckd_b"][63] == pytest.approx((63 * 1.5 + 62.0) % 125)
    with pytest.raises(SetupError, match="none.csv"):
        logic.read_pi_tables(tmp_path / "none.csv")
    for bad in ("code,ckd,ckd_b,cke,cke_b\n" + "\n".join(rows),          # another header
                logic.PI_TABLE_HEADER + "\n" + "\n".join(rows[:63]),     # a code short
                logic.PI_TABLE_HEADER + "\n" + "\n".join(rows[1:] + rows[:1]),   # out of order
                logic.PI_TABLE_HEADER + "\n" + "\n".join(rows).replace("4.5000", "x"),
                logic.PI_TABLE_HEADER + "\n" + "\n".join(rows).replace("4.5000", "nan"),
                logic.PI_TABLE_HEADER + "\n" + "\n".join(rows).replace("4.5000", "125.5"),
                logic.PI_TABLE_HEADER + "\n" + "\n".join(r + ",1" for r in rows)):
        f.write_text(bad + "\n")
        with pytest.raises(SetupError):
            logic.read_pi_tables(f)


def test_the_benchs_pi_tables_are_the_interpolators():
    # each committed corner's tables read, one period over 64 codes on each net, the odd nets
    # about half a period after the even ones and the edge nets about a quarter after the data
    for corner, path in logic.PI_TABLES.items():
        m = logic.read_pi_tables(path)
        for net in ("ckd", "ckd_b", "cke", "cke_b"):
            steps = np.diff(np.unwrap(np.asarray(m[net] + m[net][:1]) * 2 * np.pi / 125)) \
                * 125 / (2 * np.pi)
            assert steps.sum() == pytest.approx(125.0, abs=1e-6), (corner, net)
            assert np.all(steps > 0) and np.max(steps) < 6.0, (corner, net)
        for a, b, want in (("ckd", "ckd_b", 62.5), ("cke", "cke_b", 62.5), ("ckd", "cke", 31.25)):
            d = (np.asarray(m[b]) - np.asarray(m[a])) % 125
            assert np.all(np.abs(d - want) < 6.0), (corner, a, b)


# ---------------------------------------------------------------- RTL known answers (Icarus)

def _run_icarus(tmp_path, tb_text, sources):
    tb = tmp_path / "tb.sv"
    tb.write_text(tb_text)
    exe = tmp_path / "sim.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(exe), str(tb),
                    *[str(ROOT / "rtl" / s) for s in sources]], check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(exe)], check=True, capture_output=True, text=True).stdout
    return [ln.split()[1] for ln in out.splitlines() if ln.startswith("W ")]


def test_prbs7_gen_matches_transmitter(tmp_path):
    tb = """`timescale 1ns/1ps
module tb;
  logic clk = 0, rst_n = 0, adv = 0;
  logic [31:0] w; logic [6:0] h;
  prbs7_gen g(.clk(clk), .rst_n(rst_n), .load(1'b0), .load_hist(7'd0), .adv(adv), .word(w), .hist(h));
  always #1 clk = ~clk;
  initial begin
    @(negedge clk); @(negedge clk);
    rst_n = 1; adv = 1;                         // released just after a falling edge
    #0.5 $display("W %h", w);                   // the first word from reset
    repeat (3) begin @(negedge clk); $display("W %h", w); end
    $finish;
  end
endmodule
"""
    words = _run_icarus(tmp_path, tb, ["prbs7_gen.sv"])
    bits = prbs7(7 + 4 * 32)
    want = [sum(bits[7 + 32 * n + j] << j for j in range(32)) for n in range(4)]
    assert [int(x, 16) for x in words] == want


def test_bbpd_sign(tmp_path):
    # alternating data, every pair a transition; edge samples equal to the earlier bit of each
    # pair = clock early = +1 each (32), equal to the later bit = -32
    tb = """`timescale 1ns/1ps
module tb;
  logic clk = 0, rst_n = 0;
  logic [31:0] d, e; logic signed [6:0] v;
  cdr_bbpd p(.clk(clk), .rst_n(rst_n), .d_word(d), .e_word(e), .vote(v));
  always #1 clk = ~clk;
  initial begin
    d = 32'h5555_5555; e = 32'h5555_5555;      // E[k] = D[k]
    @(negedge clk); @(negedge clk);
    rst_n = 1;                                  // released just after a falling edge
    @(negedge clk); @(negedge clk); $display("W %0d", v);
    e = ~d;                                     // E[k] = D[k+1]
    @(negedge clk); @(negedge clk); $display("W %0d", v);
    d = 32'h0; e = 32'h0;                       // no transition in the word but at its start
    @(negedge clk); $display("W %0d", v);
    @(negedge clk); $display("W %0d", v);
    $finish;
  end
endmodule
"""
    got = [int(x) for x in _run_icarus(tmp_path, tb, ["cdr_bbpd.sv", "popcount32.sv"])]
    # third: the pair across the boundary (previous D[31] = 0, this D[0] = 0) makes no vote
    assert got == [32, -32, 0, 0]


def test_prbs7_chk_counts_each_wrong_bit_once(tmp_path):
    # 40 words of PRBS7 from an arbitrary phase; word 20 carries three wrong bits, word 30 one.
    # A self-synchronising count would see each wrong bit up to three times.
    bits = prbs7(2000)[37:37 + 40 * 32]
    words = [sum(bits[32 * n + j] << j for j in range(32)) for n in range(40)]
    words[20] ^= (1 << 3) | (1 << 17) | (1 << 31)
    words[30] ^= 1 << 9
    mem = "\n".join(f"{w:08x}" for w in words)
    (tmp_path / "words.hex").write_text(mem + "\n")
    tb = f"""`timescale 1ns/1ps
module tb;
  logic clk = 0, rst_n = 0, en = 0;
  logic [31:0] w; logic locked; logic [31:0] errs, nw;
  logic [31:0] mem [0:39];
  prbs7_chk c(.clk(clk), .rst_n(rst_n), .en(en), .clear(1'b0), .word(w),
              .locked(locked), .err_count(errs), .word_count(nw));
  always #1 clk = ~clk;
  initial begin
    $readmemh("{tmp_path / 'words.hex'}", mem);
    w = 0;
    @(negedge clk); @(negedge clk);
    rst_n = 1; en = 1;                          // released just after a falling edge
    for (int n = 0; n < 40; n++) begin w = mem[n]; @(negedge clk); end
    w = 0; @(negedge clk);
    $display("W %0d", errs); $display("W %0d", nw); $display("W %0d", locked);
    $finish;
  end
endmodule
"""
    errs, nw, locked = [int(x) for x in _run_icarus(tmp_path, tb, ["prbs7_chk.sv", "prbs7_gen.sv", "popcount32.sv"])]
    # word 0 fails its self-check (no history after reset), words 1..4 pass, the generator is
    # seeded from word 4, words 5..39 are compared (35) and counted a clock later; the all-zero
    # word after them is compared but not yet counted when the counts are read
    assert (errs, nw, locked) == (4, 35, 1)


def test_cdr_filter_kick(tmp_path):
    # the kick adds 16 codes (modulo 64) only with en low, clears the integral path, and shows
    # for one clock on kicked; with en high it is ignored
    tb = """`timescale 1ns/1ps
module tb;
  logic clk = 0, rst_n = 0, en = 0, kick = 0;
  logic signed [6:0] vote = 0;
  logic [5:0] code; logic upd, kicked, locked, parked, window; logic signed [15:0] integ;
  int kicked_clocks = 0;
  cdr_filter f(.clk(clk), .rst_n(rst_n), .en(en), .kick(kick), .vote(vote), .dbad(1'b0),
               .kp(10'd48), .ki(10'd2), .code(code), .upd(upd), .kicked(kicked),
               .locked(locked), .parked(parked), .window(window), .integ(integ));
  always #1 clk = ~clk;
  always @(posedge clk) #0.1 if (kicked) kicked_clocks++;
  initial begin
    @(negedge clk); @(negedge clk);
    rst_n = 1;
    repeat (5) begin kick = 1; @(negedge clk); kick = 0; @(negedge clk); $display("W %0d", code); end
    en = 1; vote = 32; repeat (40) @(negedge clk);
    $display("W %0d", code); $display("W %0d", integ);
    en = 0; kick = 1; @(negedge clk); kick = 0;
    $display("W %0d", code); $display("W %0d", integ);
    en = 1; vote = 0; kick = 1; repeat (3) @(negedge clk); kick = 0; @(negedge clk);
    $display("W %0d", code); $display("W %0d", kicked_clocks);
    $finish;
  end
endmodule
"""
    got = [int(x) for x in _run_icarus(tmp_path, tb, ["cdr_filter.sv"])]
    # 5 kicks from 0: 16, 32, 48, 0 (modulo 64), 16. Then 20 updates of pd = +1 from code 16:
    # acc = 16 x 256 + 20 x 48 + 2 x (0 + 1 + ... + 19) = 4096 + 960 + 380 = 5436, code 21,
    # integ 40. The kick: code 37, integ 0. With en high the kick does nothing (pd 0, integ 0).
    assert got == [16, 32, 48, 0, 16, 21, 40, 37, 0, 37, 6]


_LOCK_TB = """`timescale 1ns/1ps
module tb;
  logic clk = 0, rst_n = 0, en = 0, dbad = 0;
  logic signed [6:0] vote = 0;
  logic [5:0] code; logic upd, kicked, locked, parked, window; logic signed [15:0] integ;
  int mode, k, t = 0, wins = 0, nlocked = 0, nparked = 0;
  cdr_filter f(.clk(clk), .rst_n(rst_n), .en(en), .kick(1'b0), .vote(vote), .dbad(dbad),
               .kp(10'd0), .ki(10'd0), .code(code), .upd(upd), .kicked(kicked),
               .locked(locked), .parked(parked), .window(window), .integ(integ));
  always #1 clk = ~clk;
  // votes: balanced (pd +1, -1 in turn: the sign changes every update of two words) or one-sided
  // (mode 1); dbad: k words of every 16 fail the self-check
  always @(negedge clk) if (en) begin
    t++;
    vote = (mode == 1 || (t / 2) % 2 == 0) ? 7'sd20 : -7'sd20;
    dbad = (t % 16) < k;
  end
  always @(posedge clk) #0.1 if (window) begin
    wins++; if (locked) nlocked++; if (parked) nparked++;
  end
  initial begin
    if (!$value$plusargs("mode=%d", mode)) $fatal(1, "no +mode");
    if (!$value$plusargs("k=%d", k)) $fatal(1, "no +k");
    @(negedge clk); @(negedge clk);
    vote = 7'sd20; dbad = (k > 0);      // the pattern's values at t = 0, for the first clock
    rst_n = 1; en = 1;
    repeat (4 * 128 + 4) @(negedge clk);
    $display("W %0d", wins); $display("W %0d", nlocked); $display("W %0d", nparked);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("mode, k, want", [
    (0, 0, [4, 4, 0]),      # votes balanced, data clean: locked in every window
    (0, 1, [4, 4, 0]),      # 8 of the 128 words failing: still lock (LOCK_BAD = 8)
    (0, 2, [4, 0, 0]),      # 16 failing: neither lock nor parked
    (0, 7, [4, 0, 0]),      # 56 failing: neither
    (0, 8, [4, 0, 4]),      # 64 failing: parked (PARK_BAD = 64), the data clock on the edge
    (0, 16, [4, 0, 4]),     # every word failing: parked
    (1, 0, [4, 0, 0]),      # one-sided votes, data clean: not lock (the loop still slews)
    (1, 16, [4, 0, 0]),     # one-sided votes, data failing: not parked either
])
def test_cdr_filter_lock_needs_clean_data(tmp_path, mode, k, want):
    tb = tmp_path / "tb.sv"
    tb.write_text(_LOCK_TB)
    exe = tmp_path / "sim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(tb), str(ROOT / "rtl" / "cdr_filter.sv")],
                   check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(exe), f"+mode={mode}", f"+k={k}"], check=True,
                         capture_output=True, text=True).stdout
    got = [int(ln.split()[1]) for ln in out.splitlines() if ln.startswith("W ")]
    assert got == want      # windows evaluated, of them locked, of them parked


_LOCK_SEQ_TB = """`timescale 1ns/1ps
module tb;
  logic clk = 0, rst_n = 0, en = 0, dbad = 0;
  logic signed [6:0] vote = 0;
  logic [5:0] code; logic upd, kicked, locked, parked, window; logic signed [15:0] integ;
  logic [7:0] seq [0:N - 1];       // a clock each: {dbad, vote}
  int t = 0;
  cdr_filter f(.clk(clk), .rst_n(rst_n), .en(en), .kick(1'b0), .vote(vote), .dbad(dbad),
               .kp(10'd0), .ki(10'd0), .code(code), .upd(upd), .kicked(kicked),
               .locked(locked), .parked(parked), .window(window), .integ(integ));
  always #1 clk = ~clk;
  always @(negedge clk) if (en) begin
    t++;
    if (t < N) begin vote = seq[t][6:0]; dbad = seq[t][7]; end
  end
  always @(posedge clk) #0.1 if (window) $display("W %0d %0d", locked, parked);
  initial begin
    $readmemh("seq.hex", seq);
    @(negedge clk); @(negedge clk);
    vote = seq[0][6:0]; dbad = seq[0][7];
    rst_n = 1; en = 1;
    repeat (N + 2) @(negedge clk);
    $finish;
  end
endmodule
"""


def _lock_sequence(seed=7):
    """A pd sequence a window at a time (runs of 24, of 25 and of 12, sums of 16 and 17, zeros,
    random runs; each designed window starting against the last non-zero pd, so that its runs are
    its own) and, for each window, that many failing self-checks among its 128 words, shuffled:
    8, 9, 63, 64 and more, so that the windows fall on both sides of each limit."""
    rng = np.random.default_rng(seed)
    pd, bad = [], []
    for kind, nbad in (("r24", 8), ("r25", 64), ("s16", 64), ("s17", 0), ("zeros", 9),
                       ("rand", 63), ("r24", 0), ("rand", 128), ("r12", 64), ("r25", 0),
                       ("rand", 3), ("r24", 63), ("rand", 0), ("s16", 9)):
        last = next((x for x in reversed(pd) if x), -1)
        if kind[0] == "r" and kind != "rand":
            r = int(kind[1:])
            pd += [-last if (u // r) % 2 == 0 else last for u in range(64)]
        elif kind[0] == "s":
            n = int(kind[1:])
            pd += [-last] * n + [0] * (64 - n)
        elif kind == "zeros":
            pd += [0] * 64
        else:                                   # random runs of 1 to 29, cut to the window
            w = []
            while len(w) < 64:
                w += [int(rng.choice([-1, 1]))] * int(rng.integers(1, 30))
            pd += w[:64]
        w = [True] * nbad + [False] * (128 - nbad)
        rng.shuffle(w)
        bad += w
    return pd, bad


def test_lock_windows_is_the_rtls_lock_indicator(tmp_path):
    """The Python lock indicator (cal_rules.lock_windows with the RTL's own parameters, read by
    train.read_lock_params) against cdr_filter in Icarus on one sequence of pd and self-checks:
    the same locked and parked in every window."""
    from kascaderx import cal_rules
    p = {**train.read_lock_params(), "UPDATE_WORDS": 2}
    pd, bad = _lock_sequence()
    words = []
    for u, x in enumerate(pd):
        for j in range(2):
            v = (5 * x) & 0x7F
            words.append(f"{(int(bad[2 * u + j]) << 7) | v:02x}")
    (tmp_path / "seq.hex").write_text("\n".join(words) + "\n")
    tb = tmp_path / "tb.sv"
    tb.write_text(_LOCK_SEQ_TB.replace("[0:N - 1]", f"[0:{len(words) - 1}]")
                  .replace("t < N", f"t < {len(words)}").replace("N + 2", f"{len(words) + 2}"))
    exe = tmp_path / "sim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(tb),
                    str(ROOT / "rtl" / "cdr_filter.sv")], check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(exe)], check=True, capture_output=True, text=True,
                         cwd=tmp_path).stdout
    rtl = [tuple(bool(int(x)) for x in ln.split()[1:]) for ln in out.splitlines()
           if ln.startswith("W ")]
    py = [(w["locked"], w["parked"]) for w in cal_rules.lock_windows(pd, bad, p)]
    assert len(py) == len(pd) // 64 == len(rtl)
    assert rtl == py
    # the sequence reaches both sides of each limit
    assert {x[0] for x in py} == {True, False} and {x[1] for x in py} == {True, False}


def test_read_lock_params_known_and_garbled(tmp_path):
    p = train.read_lock_params()
    assert p == {"LOCK_UPDATES": 64, "LOCK_SUM": 16, "LOCK_RUN": 24, "LOCK_BAD": 8,
                 "PARK_BAD": 64}
    text = (ROOT / "rtl" / "cdr_filter.sv").read_text()
    f = tmp_path / "cdr_filter.sv"
    for bad in (text.replace("parameter int LOCK_RUN     = 24,", ""),
                text.replace("parameter int LOCK_RUN     = 24,", "parameter int LOCK_RUN = 64,"),
                text.replace("parameter int LOCK_BAD     = 8,", "parameter int LOCK_BAD = 64,"),
                text.replace("parameter int LOCK_SUM     = 16,",
                             "parameter int LOCK_SUM = 16,\n    parameter int LOCK_SUM = 8,")):
        assert bad != text
        f.write_text(bad)
        with pytest.raises(train.TrainError):
            train.read_lock_params(f)
    with pytest.raises(train.TrainError):
        train.read_lock_params(tmp_path / "none.sv")


_SEQ_TB = """`timescale 1ns/1ps
module tb;
  logic clk = 0, rst_n = 0, start = 0;
  logic cal, cal_start, tx_idle, fe_start, cdr_en, cdr_kick, chk_en, retried, retry_cdr;
  logic [2:0] state, failed_step; logic [1:0] failed_slicer; logic [15:0] step_words;
  logic cdr_window = 0, chk_locked = 0, cdr_locked = 1, cdr_parked = 0;
  logic [31:0] chk_errors = 0, chk_words = 0;
  int mode, kicks, kick_en, cdr_entries, prbs_entries, t;
  logic [2:0] last;
  train_seq #(.CDR_TIMEOUT(64), .LOCK_WINDOWS(2),
              .PRBS_LOCK_TIMEOUT(16), .CHECK_WORDS(8)) s (
      .clk(clk), .rst_n(rst_n), .start(start), .cal(cal), .cal_start(cal_start),
      .cal_done(1'b1), .cal_fail(4'd0), .tx_idle(tx_idle),
      .fe_start(fe_start), .fe_done(1'b1), .fe_fail(1'b0), .cdr_en(cdr_en),
      .cdr_kick(cdr_kick), .cdr_window(cdr_window), .cdr_locked(cdr_locked),
      .cdr_parked(cdr_parked), .skew_start(), .skew_done(1'b1), .skew_skip(1'b0), .dfe_mode(1'b0), .dfe_skip(1'b0), .dfe_done(1'b0),
      .chk_en(chk_en),
      .chk_locked(chk_locked), .chk_errors(chk_errors), .chk_words(chk_words), .state(state),
      .failed_step(failed_step), .failed_slicer(failed_slicer), .step_words(step_words),
      .retried(retried), .retry_cdr(retry_cdr));
  always #1 clk = ~clk;
  // the filter's lock window every 4 clocks; the checker as the mode says, in step 4
  always @(negedge clk) begin
    t++;
    cdr_window = (t % 4 == 0);
    // modes 5 and 6: the CDR parked on the edge (votes balanced, data failing) until a kick
    // (mode 5), or whatever the kicks (mode 6)
    if (mode >= 5) begin
      cdr_parked = (mode == 6) || (kicks == 0);
      cdr_locked = !cdr_parked;
    end
    chk_locked = chk_en && ((mode == 1) || (mode == 2 && (prbs_entries == 2 || step_words > 2))
                            || (mode == 3 && prbs_entries == 2) || (mode == 4 && step_words > 2)
                            || mode == 5);
    chk_errors = ((mode == 2 && prbs_entries == 1 || mode == 4) && step_words > 4) ? 1 : 0;
    chk_words = chk_locked ? chk_words + 1 : 0;
  end
  always @(posedge clk) #0.1 begin
    if (cdr_kick) begin kicks++; if (cdr_en) kick_en++; end
    if (state != last && state == 3'd3) cdr_entries++;
    if (state != last && state == 3'd4) prbs_entries++;
    last = state;
  end
  initial begin
    if (!$value$plusargs("mode=%d", mode)) $fatal(1, "no +mode");
    @(negedge clk); @(negedge clk);
    rst_n = 1;
    @(negedge clk); start = 1; @(negedge clk); start = 0;
    repeat (600) @(negedge clk);
    $display("W %0d", state); $display("W %0d", failed_step); $display("W %0d", retried);
    $display("W %0d", cdr_entries); $display("W %0d", kicks); $display("W %0d", kick_en);
    $display("W %0d", retry_cdr);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("mode, want", [
    (1, [5, 0, 0, 1, 0, 0, 0]),  # the checker locks at once: done, no retry
    (0, [6, 4, 1, 2, 1, 0, 0]),  # never locks: one retry with one kick (cdr_en low), then fails
    (2, [5, 0, 1, 2, 1, 0, 0]),  # locks, a wrong bit: the retry; the second pass is clean: done
    (3, [5, 0, 1, 2, 1, 0, 0]),  # locks only on the second pass: done after the retry
    (4, [6, 4, 1, 2, 1, 0, 0]),  # a wrong bit after lock on both passes: fails at prbs
    (5, [5, 0, 1, 1, 1, 0, 1]),  # parked on the edge: the retry from the CDR step, then done
    (6, [6, 3, 1, 1, 1, 0, 1]),  # parked whatever the kick: one retry only, the CDR times out
])
def test_train_seq_retry(tmp_path, mode, want):
    tb = tmp_path / "tb.sv"
    tb.write_text(_SEQ_TB)
    exe = tmp_path / "sim.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(exe), str(tb),
                    str(ROOT / "rtl" / "train_seq.sv")],
                   check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(exe), f"+mode={mode}"], check=True, capture_output=True,
                         text=True).stdout
    got = [int(ln.split()[1]) for ln in out.splitlines() if ln.startswith("W ")]
    # state 5 done / 6 failed; failed_step 4 = prbs, 3 = cdr; retried; CDR steps entered; kicks;
    # kicks with cdr_en high (must be none); the retry taken from the CDR step
    assert got == want


def test_read_dfe_defaults(tmp_path):
    d = train.read_dfe_defaults()
    assert d == {"DFE_WAIT_WORDS": 4, "DFE_BLOCK_WORDS": 16, "DFE_WIN_BLOCKS": 16,
                 "DFE_BAL_LIM": 8, "DFE_DLEV_START": 32, "DFE_TIMEOUT": 4096}
    # dfe_lms and train_seq take them from there, and rx_logic leaves them so
    text = (train.RTL / "dfe_lms.sv").read_text()
    for name in ("WAIT_WORDS", "BLOCK_WORDS", "WIN_BLOCKS", "BAL_LIM", "DLEV_START"):
        assert f"parameter int {name:<11} = `DFE_{name}" in text, name
    assert "DFE_TIMEOUT       = `DFE_TIMEOUT" in (train.RTL / "train_seq.sv").read_text()
    assert "dfe_lms u_lms (" in (train.RTL / "rx_logic.sv").read_text()
    bad = tmp_path / "d.svh"
    bad.write_text((train.RTL / "dfe_defaults.svh").read_text().replace("`define DFE_BAL_LIM 8\n", ""))
    with pytest.raises(train.TrainError):
        train.read_dfe_defaults(bad)
    bad.write_text((train.RTL / "dfe_defaults.svh").read_text().replace("BLOCK_WORDS 16", "BLOCK_WORDS 0"))
    with pytest.raises(train.TrainError):
        train.read_dfe_defaults(bad)
