"""Known answers of the front end's calibration (rtl/fe_cal.sv) in Icarus: a behavioural front
end whose offset at the slicers is OFF - (code - 32) x 6 mV, read back as an all-ones or all-zeros
data word; the code the calibration rule must find, in both directions, at the end of the trim's
reach, beyond it (time-out at either end), and a tie of the word's decisions reading low; the
decision as a majority over the reading's words (a reading whose words disagree); the idle check
(live data stops the rule at once with not_idle; random decisions of an idle line near its trip
point do not). Also the sequencer's status layout as kascaderx/train.py decodes it."""
import subprocess
from pathlib import Path

import pytest

from kascaderx import train

ROOT = Path(__file__).resolve().parents[1]

TB = """`timescale 1ns/1ps
module tb;
  logic clk = 0, rst_n = 0, start = 0;
  logic [31:0] d, e;
  logic [5:0] trim; logic busy, done, fail, not_idle, upd;
  logic rd_clr, rd_add, rd_q;
  int off, mode, offs, changes_off_upd, upds, n = 0, seed = 12345, eoff, pmd, pme;
  logic [5:0] last;
  logic [6:0] lfsr = 7'h7F;
  fe_cal #(.SETTLE_WORDS(3), .WAIT_WORDS(2), .VOTE_WORDS(4)) u (.clk(clk), .rst_n(rst_n),
      .start(start), .abort(1'b0), .d_word(d), .e_word(e), .trim(trim), .busy(busy),
      .done(done), .fail(fail), .not_idle(not_idle), .upd(upd), .rd_clr(rd_clr),
      .rd_add(rd_add), .rd_q(rd_q));
  // the majority reading fe_cal shares with offset_cal in rx_logic, as rx_logic wires it
  cal_reader #(.VOTE_WORDS(4)) r (.clk(clk), .rst_n(rst_n), .clr_n(1'b0), .clr_w(rd_clr),
      .add(rd_add), .bits(d), .q(rd_q));
  always #1 clk = ~clk;
  always @(posedge clk) n++;
  // the front end's offset at the slicers, mV: off at code 32, 6 mV lower a code
  always_comb begin
    offs = off - (int'(trim) - 32) * 6;
    if (mode == 0) d = (offs > 0) ? 32'hFFFF_FFFF : 32'h0;
    else if (mode == 1) d = (offs > 0) ? 32'h0000_FFFF : 32'h0;     // a tie: 16 ones of 32
    // the words of a reading disagree: one word in four all ones, the others all zeros when
    // the offset is below 0, all ones above it (the majority over the reading decides)
    else if (mode == 2) d = (offs > 0 || n % 4 == 0) ? 32'hFFFF_FFFF : 32'h0;
    if (mode < 3) e = d;
  end
  // live data (mode 3): a PRBS7 word every clock, the edge sample between two equal bits equal
  // to them, between two differing bits the later one; idle line at its trip point (mode 4):
  // every decision an independent coin (the data and the edge slicers alike)
  always @(posedge clk) if (mode >= 3) begin
    for (int k = 0; k < 32; k++) begin
      lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
      d[k] = lfsr[0];
    end
    for (int k = 0; k < 32; k++) e[k] = (k < 31) ? d[k+1] : d[k];
    if (mode == 4) begin d = $urandom(seed); e = $urandom(seed); end
    // an idle line through a noisy front end (mode 5): every decision its slicer's own draw, a
    // one with probability p = 0.5 + v / 12 mV clipped to 0..1 (in per mille), v the front end's
    // offset at the data slicers and that plus +eoff mV at the edge slicers (their residuals):
    // unequal probabilities, which move with the code
    if (mode == 5) begin
      pmd = 500 + offs * 1000 / 12;
      pme = 500 + (offs + eoff) * 1000 / 12;
      if (pmd < 0) pmd = 0; if (pmd > 1000) pmd = 1000;
      if (pme < 0) pme = 0; if (pme > 1000) pme = 1000;
      for (int k = 0; k < 32; k++) begin
        d[k] = (($random(seed) & 32'h7FFF_FFFF) % 1000) < pmd;
        e[k] = (($random(seed) & 32'h7FFF_FFFF) % 1000) < pme;
      end
    end
  end
  initial begin
    if (!$value$plusargs("off=%d", off)) $fatal(1, "no +off");
    if (!$value$plusargs("mode=%d", mode)) mode = 0;
    if (!$value$plusargs("eoff=%d", eoff)) eoff = 0;
    if (!$value$plusargs("seed=%d", seed)) seed = 12345;
    changes_off_upd = 0; upds = 0;
    @(negedge clk); @(negedge clk);
    rst_n = 1;
    @(negedge clk); start = 1; @(negedge clk); start = 0;
    last = trim;
    repeat (2000) begin
      @(posedge clk); #0.1;
      if (upd) upds++;
      if (trim != last && !upd) changes_off_upd++;
      last = trim;
    end
    $display("W %0d", trim); $display("W %0d", done); $display("W %0d", fail);
    $display("W %0d", changes_off_upd); $display("W %0d", upds); $display("W %0d", not_idle);
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def sim(tmp_path_factory):
    d = tmp_path_factory.mktemp("fecal")
    (d / "tb.sv").write_text(TB)
    exe = d / "sim.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(exe), str(d / "tb.sv"),
                    str(ROOT / "rtl" / "fe_cal.sv"), str(ROOT / "rtl" / "cal_reader.sv"),
                    str(ROOT / "rtl" / "popcount32.sv")],
                   check=True, capture_output=True)

    def run(off, mode=0, eoff=0, seed=12345):
        out = subprocess.run(["vvp", "-n", str(exe), f"+off={off}", f"+mode={mode}", f"+eoff={eoff}",
                              f"+seed={seed}"], check=True, capture_output=True, text=True).stdout
        return [int(ln.split()[1]) for ln in out.splitlines() if ln.startswith("W ")]
    return run


@pytest.mark.parametrize("off, code, fail, steps", [
    (40, 39, 0, 7),          # positive offset: code up; 38 is +4 mV, 39 is -2 mV
    (-75, 19, 0, 13),        # negative: code down; 20 is -3 mV, 19 is +3 mV
    (183, 63, 0, 31),        # near the reach: the toggle at the last code
    (-200, 0, 1, 32),        # beyond the reach downward: still low at code 0, time-out there
    (200, 63, 1, 31),        # beyond it upward: still high at code 63
])
def test_fe_cal_rule(sim, off, code, fail, steps):
    got_code, done, got_fail, bad, upds, not_idle = sim(off)
    assert (got_code, done, got_fail, not_idle) == (code, 1, fail, 0)
    assert bad == 0                                   # the code moves only with upd
    assert upds == steps                              # one a step (start's is before the count)


def test_fe_cal_tie_reads_low(sim):
    # 16 ones of 32 read low: the code goes down from 32 to 0 though the offset is +40 mV
    got_code, done, got_fail, bad, _, not_idle = sim(40, mode=1)
    assert (got_code, done, got_fail, bad, not_idle) == (0, 1, 1, 0, 0)


@pytest.mark.parametrize("off, code", [(40, 39), (-75, 19)])
def test_fe_cal_majority_over_the_reading(sim, off, code):
    # one word of four reads high whatever the offset: the majority over the reading's four words
    # still finds the code of an all-agreeing reading (a one-word decision would go astray)
    got_code, done, got_fail, bad, _, not_idle = sim(off, mode=2)
    assert (got_code, done, got_fail, bad, not_idle) == (code, 1, 0, 0, 0)


def test_fe_cal_live_data_is_not_idle(sim):
    # live data: the first reading is found live: stop at code 32, not_idle, no time-out
    got_code, done, got_fail, bad, upds, not_idle = sim(40, mode=3)
    assert (got_code, done, got_fail, bad, upds, not_idle) == (32, 1, 0, 0, 0, 1)


def test_fe_cal_idle_noise_is_not_live(sim):
    # an idle line at its trip point: random decisions, data and edge alike. Not live (the edge
    # decisions disagree with equal data neighbours as often as data neighbours differ); the
    # decisions' majority wanders, and the rule stops somewhere by its own toggle or time-out
    got_code, done, got_fail, bad, _, not_idle = sim(0, mode=4)
    assert (done, bad, not_idle) == (1, 0, 0)


@pytest.mark.parametrize("off, eoff, code, steps", [
    (40, 4, 39, 7),        # code up; at 38 the data slicers' p is 0.83, at 39 0.33 (t2 0.44 > 3/8)
    (40, -4, 39, 7),       # the edge slicers' p below the data slicers', not above
    (-75, 4, 19, 13),      # code down; at 20 p is 0.25, at 19 0.75 (t2 0.375)
    (-75, -4, 19, 13),
])
@pytest.mark.parametrize("seed", [12345, 777])
def test_fe_cal_noisy_idle_line_finds_the_code(sim, off, eoff, code, steps, seed):
    """An idle line with device noise: each decision a one with its slicer's own probability,
    the data and the edge slicers' unequal (edge slicers 4 mV above or below) and moving with the
    code. The idle check does not take it for live data (t2 is above 3/8 of its pairs at the trip
    point, but g and r share their expectation), and the rule finds the noise-free code (its two
    neighbours' probabilities, 0.25 to 0.83, lie far enough from a half for a reading of four words)."""
    got_code, done, got_fail, bad, upds, not_idle = sim(off, mode=5, eoff=eoff, seed=seed)
    assert (got_code, done, got_fail, bad, not_idle) == (code, 1, 0, 0, 0)
    assert upds == steps


def test_decode_status_fields():
    st = (5 << 0) | (2 << 3) | (3 << 6) | (0b1010 << 8) | (1 << 12) | (0 << 13) | (1 << 14)
    d = train.decode_status(st)
    assert d == {"state": 5, "failed_step": 2, "failed_slicer": 3, "fail_mask": 0b1010,
                 "cdr_locked": 1, "chk_locked": 0, "tx_idle": 1}
    assert train.STEP_NAMES[d["failed_step"]] == "fecal"
    assert train.STATE_NAMES[6] == "failed" and train.STATE_NAMES[2] == "fecal"
    # STATUS[15] is the step's bit 3: the DFE step reads 8, not idle
    d = train.decode_status((1 << 15) | (5 << 3))
    assert d["state"] == 8 and train.STATE_NAMES[8] == "dfe"
    assert train.STEP_NAMES[d["failed_step"]] == "dfe"


READER_TB = """`timescale 1ns/1ps
module tb;
  logic clk = 0, rst_n = 0, clr_n = 0, clr_w = 0, add = 0;
  logic [31:0] bits = 0;
  logic q;
  int ones[4];
  cal_reader #(.VOTE_WORDS(4)) r (.clk(clk), .rst_n(rst_n), .clr_n(clr_n), .clr_w(clr_w),
      .add(add), .bits(bits), .q(q));
  always #1 clk = ~clk;
  // a word with n ones among the bits the loop reads (16 of them narrow, 32 wide)
  function automatic logic [31:0] word(input int n);
    return (n >= 32) ? 32'hFFFF_FFFF : ((32'd1 << n) - 1);
  endfunction
  task automatic reading(input bit wide);
    @(negedge clk); clr_n = !wide; clr_w = wide; @(negedge clk); clr_n = 0; clr_w = 0;
    for (int w = 0; w < 4; w++) begin
      bits = word(ones[w]); add = (w < 3);
      #0.5;
      if (w == 3) $display("W %0d", q);
      @(negedge clk);
    end
    add = 0;
  endtask
  initial begin
    @(negedge clk); @(negedge clk); rst_n = 1;
    // narrow (offset_cal, 16 a word x 4 words): more than 32 ones reads high, 32 (a tie) low
    ones = '{8, 8, 8, 9};   reading(0);
    ones = '{8, 8, 8, 8};   reading(0);
    ones = '{16, 16, 1, 0}; reading(0);
    ones = '{0, 1, 16, 16}; reading(0);
    // wide (fe_cal, 32 a word x 4 words): more than 64 ones reads high, 64 low; a count that
    // passes its limit early stays high however many words follow
    ones = '{16, 16, 16, 17}; reading(1);
    ones = '{16, 16, 16, 16}; reading(1);
    ones = '{32, 32, 32, 32}; reading(1);
    ones = '{32, 32, 1, 0};   reading(1);
    ones = '{0, 0, 0, 0};     reading(1);
    // the limit is the mode's at the clear: 33 ones is high narrow and low wide
    ones = '{9, 8, 8, 8};     reading(1);
    ones = '{9, 8, 8, 8};     reading(0);
    $finish;
  end
endmodule
"""


def test_cal_reader_majority_both_widths(tmp_path):
    # known answers of the shared reading, in both of its widths, both orders of an unequal
    # reading, a tie, and the flag that keeps a count past its limit
    (tmp_path / "tb.sv").write_text(READER_TB)
    exe = tmp_path / "sim.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(exe),
                    str(tmp_path / "tb.sv"), str(ROOT / "rtl" / "cal_reader.sv"),
                    str(ROOT / "rtl" / "popcount32.sv")], check=True,
                   capture_output=True)
    out = subprocess.run(["vvp", "-n", str(exe)], check=True, capture_output=True, text=True)
    got = [int(l.split()[1]) for l in out.stdout.splitlines() if l.startswith("W ")]
    assert got == [1, 0, 1, 1, 1, 0, 1, 1, 0, 0, 1]
