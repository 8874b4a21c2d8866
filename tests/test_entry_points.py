"""Every entry point (make targets' modules, the benches) reports the project's own errors as one
line on standard error and exit code 2, never as a traceback (kascaderx/errors.py)."""
import os
import pathlib
import subprocess
import sys

import pytest

from kascaderx import errors

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run(args, tmp_path, env=None):
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    environment.update(env or {})
    return subprocess.run([sys.executable, *args], cwd=ROOT, capture_output=True, text=True,
                          env=environment, timeout=300)


# (entry point's arguments, a word its one line must hold); each input is wrong on purpose
CASES = {
    "ctle": (["benches/ctle.py", "--corner", "nokit", "--dir", "{tmp}/c"], "nokit"),
    "negcap": (["benches/negcap.py", "--corners", "nokit"], "nokit"),
    "channel": (["benches/channel.py", "--channel", "{tmp}/none.sp"], "--standalone"),
    "logic": (["benches/logic.py", "--dir", "{tmp}/l", "--only", "no_such_case"], "no_such_case"),
    "logic-pulse": (["benches/logic.py", "--dir", "{tmp}/l2", "--pulse", "{tmp}/none.csv"],
                    "none.csv"),
    "reset": (["benches/reset.py", "--dir", "{tmp}/r"], "Icarus"),
    "touchstone": (["-m", "kascaderx.touchstone", "{tmp}/none.s4p", "--out", "{tmp}/o"], "none.s4p"),
    "dies": (["-m", "kascaderx.dies", "--from", "{tmp}/none.json", "--record", "{tmp}/d.md",
              "--plot", "{tmp}/d.png"], "none.json"),
    "wire-sweep": (["-m", "kascaderx.wire_sweep", "--from", "{tmp}/none.json", "--record",
                    "{tmp}/w.md", "--plot", "{tmp}/w.png"], "none.json"),
    "results": (["-m", "kascaderx.results", "--run", "{tmp}/none", "--out", "{tmp}/r.md"], "none"),
    "benchcpu": (["-m", "kascaderx.benchcpu", "{tmp}/none.py"], "none.py"),
    "pi": (["benches/pi.py", "--corner", "nokit", "--dir", "{tmp}/p"], "nokit"),
    "slicer": (["benches/slicer.py", "nokit", "{tmp}/s"], "nokit"),
    "slicer-usage": (["benches/slicer.py"], "usage"),
    "model": (["benches/model.py", "--corner", "nokit", "--dir", "{tmp}/m"], "nokit"),
    "lane": (["-m", "kascaderx.lane", "--corner", "nokit", "--dir", "{tmp}/l"], "nokit"),
    "lane-bench": (["benches/lane.py", "--corner", "nokit", "--dir", "{tmp}/lb"], "nokit"),
    "dfe-bench": (["benches/dfe.py", "--corner", "nokit", "--dir", "{tmp}/dfe"], "nokit"),
    "pulse": (["-m", "kascaderx.pulse", "--corner", "nokit", "--dir", "{tmp}/pu"], "nokit"),
    "noise": (["-m", "kascaderx.noise_meas", "--corner", "nokit", "--dir", "{tmp}/n"], "nokit"),
    "flow": (["flow/flow.py", "--work", "{tmp}/f"], "FLOW_HOME"),
    "mismatch": (["-m", "kascaderx.mismatch", "--die", "1", "--root", "{tmp}/none"], "none"),
}


@pytest.mark.parametrize("name", sorted(CASES))
def test_entry_point_error_is_one_line_and_exit_2(tmp_path, name):
    args, word = CASES[name]
    args = [a.replace("{tmp}", str(tmp_path)) for a in args]
    # reset's wrong input is a machine without Icarus (a PATH that holds no iverilog), the flow's
    # a FLOW_HOME that holds no flow scripts
    env = ({"PATH": str(tmp_path)} if name == "reset" else
           {"FLOW_HOME": str(tmp_path)} if name == "flow" else None)
    done = run(args, tmp_path, env)
    lines = done.stderr.strip().splitlines()
    assert done.returncode == errors.EXIT_ERROR, done.stderr[-2000:]
    assert len(lines) == 1, done.stderr[-2000:]
    assert "Traceback" not in done.stderr and word in lines[0]


def test_run_main_passes_a_bug_through_and_folds_a_message():
    def boom(argv):
        raise errors.KascaderxError("two\n  lines")
    assert errors.run_main("x", boom, []) == 2
    def bug(argv):
        raise KeyError("a bug keeps its traceback")
    with pytest.raises(KeyError):
        errors.run_main("x", bug, [])
    assert errors.run_main("x", lambda argv: None, []) == 0
    assert errors.run_main("x", lambda argv: 3, []) == 3
    assert errors.one_line(errors.KascaderxError("a\n b")) == "a b"
