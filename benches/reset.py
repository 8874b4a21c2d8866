"""Bench `reset`: rx_logic in Icarus (cocotb), every output bit known (no x or z) at every clock
edge after reset is released. Inputs are known (0) during reset and random from a fixed seed
after it (benches/logic_tb/reset_test.py). Prints unknown_outputs (bits that were ever x or z),
output_bits, edges_checked, cpu_s. Exits non-zero when the simulation cannot run.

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

WORDS = 3000
SEED = 7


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
    for name in r["unknown"]:
        print(f"unknown after reset: {name}")
    cpu = time.process_time() + sum(getattr(resource.getrusage(resource.RUSAGE_CHILDREN), f)
                                    for f in ("ru_utime", "ru_stime")) - t0
    print(f"# {WORDS} words after reset, inputs random from seed {SEED}; Icarus, RTL")
    print(f"unknown_outputs = {r['unknown_outputs']}")
    print(f"output_bits = {r['output_bits']}")
    print(f"edges_checked = {r['edges_checked']}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    from kascaderx.errors import run_main  # noqa: E402
    sys.exit(run_main("reset", main))
