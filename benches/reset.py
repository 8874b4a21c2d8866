"""Bench `reset`: rx_logic in Icarus (cocotb). First the codes at the lane's pins during reset,
before the clocks run (both clocks held low, every input 0, rst_n low): each code bit must be
known (no x or z), and each code is compared with its reset value (boost 3 on both stages, cal
and tx_idle low, every trim 32, the front end's too, interpolator code 0, the edge clock's skew
trim 8). Then every output bit
known at every clock edge after reset is released, the inputs random from a fixed seed after it
(benches/logic_tb/reset_test.py). Prints, for the codes in reset, one comment line a code with
its value (x for one not known), a line for each code bit x or z and for each code not at its
reset value, unknown_in_reset (those bits), reset_code_bits and reset_codes_wrong; for the run
after release, a line for each output bit that was ever x or z and unknown_after_release; then
unknown_outputs (the two unknown counts together: output bits x or z during reset before the
clocks or at any clock edge after release), output_bits, edges_checked, cpu_s; and
pi_word_mismatches, the words (ck500m falling edges after release) at which the interpolator's
decoded word at the pins was not pi_code.word of the code the registers hold (the override's with
OVR[1] set, else the CDR's): one or more fails the bench, after its figures. The word and the
register read data are taken on the word clock and need no value before it runs: their values in
reset are printed in a comment, not counted. Exits non-zero when the simulation cannot run.

    build/venv/bin/python benches/reset.py [--dir FOLDER]
Work folder: $SIGNOFF_DIR under signoff, else build/logic/reset."""
import argparse
import json
import os
import resource
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "logic_tb")]

from kascaderx import runenv  # noqa: E402
from kascaderx.errors import KascaderxError  # noqa: E402

WORDS = 3000
SEED = 7


class ResetBenchError(KascaderxError):
    """A check of the reset bench that ran and failed."""


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic" / "reset")))
    args = ap.parse_args()
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise runenv.SetupError(f"{tool} (Icarus Verilog) is not installed")
    from cocotb_tools.runner import get_runner
    from kascaderx.train import RTL, rtl_sources
    t0 = time.process_time()
    runner = get_runner("icarus")
    runner.build(sources=rtl_sources(), includes=[RTL], hdl_toplevel="rx_logic",
                 build_args=["-g2012"], build_dir=folder / "sim_build", always=True,
                 log_file=folder / "build.log")
    result = folder / "reset.json"
    if result.exists():
        result.unlink()
    runner.test(test_module="reset_test", hdl_toplevel="rx_logic", build_dir=folder / "sim_build",
                test_dir=folder, extra_env={"KASCADERX_RESULT": str(result),
                                            "KASCADERX_RESET_WORDS": str(WORDS),
                                            "KASCADERX_RESET_SEED": str(SEED)},
                results_xml="reset.results.xml", log_file=folder / "reset.log")
    if not result.exists():
        raise runenv.SetupError(f"the simulation wrote no result (see {folder / 'reset.log'})")
    r = json.loads(result.read_text())
    if r["edges_checked"] < 4 * WORDS:
        raise runenv.SetupError(f"only {r['edges_checked']} clock edges were checked")
    ir = r.get("in_reset")
    if not ir or not ir.get("expected") or set(ir.get("codes", {})) != set(ir["expected"]):
        raise runenv.SetupError("the simulation did not read the codes in reset")
    print(f"# in reset, before the clocks run ({ir['ps']} ps after rst_n went low, both clocks "
          f"low, inputs 0): the codes at the pins; Icarus, RTL")
    for code, val in ir["codes"].items():
        print(f"# {code} = {'x' if val is None else val} (reset value {ir['expected'][code]})")
    print(f"# word = {ir['not_clocked']['word']}, reg_rdata = {ir['not_clocked']['reg_rdata']} "
          f"(taken on the word clock: no value needed before it runs)")
    for name in ir["unknown"]:
        print(f"unknown in reset: {name}")
    for code in ir["wrong"]:
        print(f"wrong in reset: {code} = {ir['codes'][code]}, not {ir['expected'][code]}")
    for name in r["unknown"]:
        print(f"unknown after reset: {name}")
    cpu = time.process_time() + sum(getattr(resource.getrusage(resource.RUSAGE_CHILDREN), f)
                                    for f in ("ru_utime", "ru_stime")) - t0
    print(f"unknown_in_reset = {len(ir['unknown'])}")
    print(f"reset_code_bits = {ir['code_bits']}")
    print(f"reset_codes_wrong = {len(ir['wrong'])}")
    print(f"# {WORDS} words after reset, inputs random from seed {SEED}; Icarus, RTL")
    pw = r.get("pi_word")
    if not pw or pw["checked"] < WORDS - 20 or not pw["with_override"] or pw["codes"] < 2:
        raise runenv.SetupError(f"the interpolator word's check did not run through both of its "
                                f"sources ({pw})")
    print(f"# the interpolator's decoded word against the code held: {pw['checked']} words "
          f"checked, {pw['with_override']} with the override selected, {pw['codes']} codes seen")
    if pw["mismatches"]:
        print(f"interpolator word wrong: {pw['first']}")
    print(f"pi_word_mismatches = {pw['mismatches']}")
    print(f"unknown_after_release = {r['unknown_outputs']}")
    print(f"unknown_outputs = {r['unknown_outputs'] + len(ir['unknown'])}")
    print(f"output_bits = {r['output_bits']}")
    print(f"edges_checked = {r['edges_checked']}")
    print(f"cpu_s = {cpu:.1f}")
    if pw["mismatches"]:
        raise ResetBenchError(f"the interpolator's decoded word differs from the code held at "
                              f"{pw['mismatches']} words, first {pw['first']}")


if __name__ == "__main__":
    from kascaderx.errors import run_main  # noqa: E402
    sys.exit(run_main("reset", main))
