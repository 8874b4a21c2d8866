"""rtl/pi_decode.sv in Icarus (tests/cases/pi_decode_tb.v): for each of the 64 codes the
registered word equals kascaderx.pi_code.word of the code, the word in reset is the decode of
code 0 whatever the input, and the word changes only at the clock's rising edges."""
import pathlib
import random
import re
import shutil
import subprocess

import pytest

from kascaderx import pi_code

ROOT = pathlib.Path(__file__).resolve().parents[1]
TB = ROOT / "tests" / "cases" / "pi_decode_tb.v"
RTL = ROOT / "rtl" / "pi_decode.sv"
EDGES = [1000 + 2000 * k for k in range(64)]


def run_bench(tmp_path, order):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed: the decoder cannot be run")
    (tmp_path / "order.hex").write_text("".join(f"{c:02x}\n" for c in order))
    sim = tmp_path / "pi_decode.vvp"
    out = subprocess.run(["iverilog", "-g2012", "-o", str(sim), "-s", "pi_decode_tb", str(TB),
                          str(RTL)], capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    out = subprocess.run(["vvp", "-n", str(sim), f"+order={tmp_path / 'order.hex'}"],
                         capture_output=True, text=True)
    assert out.returncode == 0 and "DONE" in out.stdout, out.stdout + out.stderr
    return out.stdout


def parse(text):
    reset = [int(m, 16) for m in re.findall(r"^R ([0-9a-fA-F]{5})$", text, re.M)]
    codes = [(int(c), int(b, 16), int(a, 16))
             for c, b, a in re.findall(r"^C (\d+) ([0-9a-fA-F]{5}) ([0-9a-fA-F]{5})$", text, re.M)]
    changes = [(int(t), int(w, 16)) for t, w in re.findall(r"^E (\d+) ([0-9a-fA-F]{5})$", text, re.M)]
    return reset, codes, changes


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    order = list(range(64))
    random.Random(11).shuffle(order)          # each code after an unrelated one
    return order, parse(run_bench(tmp_path_factory.mktemp("pidec"), order))


def test_reset_value_is_code_0_decoded(bench):
    _, (reset, _, _) = bench
    assert reset == [pi_code.word(0)] == [0x0001F]


def test_every_code_registered_at_its_edge(bench):
    order, (_, codes, _) = bench
    assert [c for c, _, _ in codes] == order
    prev = pi_code.word(0)
    for code, before, after in codes:
        assert before == prev, code          # not yet: the word waits for the edge
        assert after == pi_code.word(code), code
        prev = after


def test_word_changes_only_at_rising_edges(bench):
    order, (_, _, changes) = bench
    assert changes, "the word never changed"
    assert all(t in EDGES for t, _ in changes), [t for t, _ in changes if t not in EDGES][:5]
    # one change an edge at most (all 20 bits together), and one at every edge whose code
    # changes the word
    times = [t for t, _ in changes]
    assert len(times) == len(set(times))
    words = [pi_code.word(0)] + [pi_code.word(c) for c in order]
    want = [EDGES[k] for k in range(64) if words[k + 1] != words[k]]
    assert times == want


def test_the_parser_refuses_a_bench_that_checked_nothing():
    reset, codes, changes = parse("R 0001G\nC 5 xxxxx 0001f\n")
    assert reset == [] and codes == [] and changes == []
