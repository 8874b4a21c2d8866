"""Bench `sdc`: the logic's constraints read back from the timer on the synthesised netlist.

    python flow/sdc.py [--work DIR]

A slip in flow/rx_logic.sdc (a clock's period, its port) is caught here in about half a CPU
minute, where bench `flow` needs the whole routed flow. Steps: the kit's stock OpenROAD flow's
synthesis target alone (Yosys with the slang front end, the slow library; flow/config.mk, as
bench `flow` runs it), then flow/sdc_readback.tcl in one OpenROAD session: the kit's slow
library, the synthesised netlist (1_synth.odb), flow/rx_logic.sdc read on it, and from the timer
each clock's period and source ports and the timer's own set-up check (check_setup). Prints, as
`name = value`: stream_clock_period_ns (ck2g), word_clock_period_ns (ck500m) and clocks (how
many the timer holds).

Nothing here is timed against a slack: before placement the clocks are ideal and the wires
unknown, so the slacks are bench `flow`'s, on the routed layout. A synthesis that fails, a clock
that is missing, has no source port or sits on another port than its own, a clock the
constraints do not name, a warning from check_setup, or a figure that cannot be read ends the
bench with an error and no figures.

Work folder: --work, else $SIGNOFF_DIR/sdc when signoff runs the bench, else build/sdc.
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

FLOW_DIR = pathlib.Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
for p in (str(FLOW_DIR), str(ROOT)):
    if p not in sys.path:
        sys.path.insert(0, p)
import flow as orfs  # noqa: E402  (flow/flow.py: the stock flow's targets and variables)

READBACK = FLOW_DIR / "sdc_readback.tcl"
# The clocks the constraints must hold, each on its own port: name -> (port, figure).
CLOCKS = {"ck2g": ("ck2g", "stream_clock_period_ns"),
          "ck500m": ("ck500m", "word_clock_period_ns")}


class SdcError(orfs.FlowError):
    """A synthesis that failed, or a read-back that is missing or cannot be read."""


def synthesise(flow_home, work, log):
    """The stock flow's synthesis target alone, one thread; returns the netlist's database."""
    with open(log, "a") as f:
        rc = subprocess.run(orfs.make_cmd(flow_home, work, "synth", 1), stdout=f,
                            stderr=subprocess.STDOUT, env=orfs.make_env()).returncode
    if rc != 0:
        raise SdcError(f"synthesis failed (exit {rc}); see {log}")
    odb = orfs.folders(work)["results"] / "1_synth.odb"
    if not odb.is_file():
        raise SdcError(f"synthesis left no {odb.name}")
    return odb


def parse(text):
    """The clocks (name -> (period in ps, [source ports])) and the check_setup section's lines
    from sdc_readback.tcl's output. A clock line that cannot be read, a clock given twice, a
    missing section or a missing end mark is an error."""
    if not re.search(r"^sdc_readback done$", text, re.M):
        raise SdcError("the read-back did not finish (no 'sdc_readback done')")
    clocks = {}
    for m in re.finditer(r"^sdc_clock (.*)$", text, re.M):
        parts = m.group(1).split()
        if len(parts) < 2:
            raise SdcError(f"unreadable clock line: {m.group(0)!r}")
        name, period, ports = parts[0], parts[1], parts[2:]
        try:
            value = float(period)
        except ValueError:
            raise SdcError(f"clock {name}'s period is not a number: {period!r}")
        if name in clocks:
            raise SdcError(f"clock {name} given twice")
        clocks[name] = (value, ports)
    m = re.search(r"^sdc_check_setup_begin\n(.*?)^sdc_check_setup_end$", text, re.M | re.S)
    if not m:
        raise SdcError("the read-back has no check_setup section")
    warnings = [ln for ln in m.group(1).splitlines() if ln.strip()]
    return clocks, warnings


def figures(clocks, warnings):
    """The bench's figures from parse(): each clock of CLOCKS on its own port alone, no other
    clock, a positive period (ps to ns), and nothing from the timer's set-up check."""
    if warnings:
        raise SdcError("the timer's check_setup reports: " + "; ".join(warnings[:5]))
    extra = sorted(set(clocks) - set(CLOCKS))
    if extra:
        raise SdcError(f"the constraints define clocks the logic does not have: {', '.join(extra)}")
    out = {}
    for name, (port, figure) in CLOCKS.items():
        if name not in clocks:
            raise SdcError(f"the timer holds no clock {name}")
        period, ports = clocks[name]
        if ports != [port]:
            raise SdcError(f"clock {name} is on {ports or 'no port'}, not on port {port}")
        if not period > 0:
            raise SdcError(f"clock {name}'s period {period} is not positive")
        out[figure] = period / 1000.0
    out["clocks"] = len(clocks)
    return out


def readback(flow_home, work, log):
    env = dict(os.environ)
    env.update({
        "RESULTS": str(orfs.folders(work)["results"]),
        "SDC": str(orfs.SDC),
        "SLOW_LIBS": orfs.make_var(flow_home, work, "SLOW_LIB_FILES"),
        "PLATFORM_TCL": orfs.make_var(flow_home, work, "PLATFORM_TCL"),
    })
    out = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(READBACK)],
                         env=env, capture_output=True, text=True, cwd=work)
    pathlib.Path(log).write_text(out.stdout + out.stderr)
    if out.returncode != 0:
        raise SdcError(f"the read-back on the synthesised netlist failed (exit {out.returncode}); "
                       f"see {log}")
    return figures(*parse(out.stdout))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", type=pathlib.Path)
    a = ap.parse_args(argv)
    flow_home, work = orfs.set_up(a.work, "sdc")
    t0 = time.time()
    synthesise(flow_home, work, work / "synth.log")
    out = readback(flow_home, work, work / "readback.log")
    print(f"# rx_logic synthesised by the stock ORFS asap7 flow (synthesis only); {orfs.SDC.name} "
          f"read by OpenROAD's timer on 1_synth.odb with the kit's slow library; work folder {work}")
    for k, v in out.items():
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    print(f"sdc_wall_s = {time.time() - t0:.0f}")
    return 0


if __name__ == "__main__":
    from kascaderx.errors import run_main  # noqa: E402
    sys.exit(run_main("sdc", main))
