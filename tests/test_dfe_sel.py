"""dfe_sel's function on the schematic (cells/dfe_sel.sp, ngspice operating point at tt): every
one of the 16 input states, its output against q = a if (s or not en) else b, with a = not a_n
and b = not b_n. 1 GOhm from every node to ground (as the lane deck's option) gives the stacks'
inner nodes a DC path while both their devices are off."""

import itertools

import pytest

from kascaderx import measure, runenv
from kascaderx.runenv import SetupError


def expected(a_n, b_n, s, en):
    a, b = 1 - a_n, 1 - b_n
    return a if (s or not en) else b


def run_states(tmp_path):
    run = runenv.standalone("tt", tmp_path, cells=["dfe_sel"])
    lines = [f"* dfe_sel states", runenv.include(run.header), runenv.include(run.netlist),
             ".option rshunt=1e9", "Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}", "Vlo lo 0 0"]
    states = list(itertools.product((0, 1), repeat=4))
    for k, st in enumerate(states):
        pins = " ".join("hi" if x else "lo" for x in st)
        lines += [f"X{k} {pins} q{k} vdd 0 dfe_sel", f"Cl{k} q{k} 0 1f"]
    lines += [".control", "op", "print all", "quit", ".endc", ".end"]
    deck = tmp_path / "states.sp"
    deck.write_text("\n".join(lines) + "\n")
    text = runenv.ngspice(deck, run, tmp_path / "states.log")
    return states, measure.read_op_print(text, min_nodes=16), run.vdd


def test_every_state(tmp_path):
    try:
        states, op, vdd = run_states(tmp_path)
    except SetupError as exc:       # a check that cannot run fails, with its reason
        pytest.fail(f"dfe_sel's deck did not run: {exc}")
    for k, st in enumerate(states):
        v = op[f"q{k}"]
        want = expected(*st)
        # rail to rail: within 5 % of the rail it should sit on
        assert (v > 0.95 * vdd) if want else (v < 0.05 * vdd), (st, v)


def test_the_rule_itself():
    # en low passes a whatever s is; en high picks a after a 1 and b after a 0
    assert [expected(0, 1, s, 0) for s in (0, 1)] == [1, 1]
    assert [expected(0, 1, s, 1) for s in (0, 1)] == [0, 1]
    assert [expected(1, 0, s, 1) for s in (0, 1)] == [1, 0]
