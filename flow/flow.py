"""Bench `flow`: rx_logic through the kit's stock OpenROAD flow (ORFS, asap7, from $FLOW_HOME),
then read back from the timer on the routed layout.

    python flow/flow.py [--work DIR] [--cores N]

Steps: synthesis (Yosys, slang front end, the slow library), floorplan, placement, clock tree,
routing and the flow's final report (extraction with the platform's OpenRCX rules, the GDS), each
a target of the stock Makefile with flow/config.mk and flow/rx_logic.sdc; then flow/readback.tcl
in one OpenROAD session with the slow and the fast corner. Prints, as `name = value`:
route_violations (the detailed router's last count), setup_slack_ss_ns, hold_slack_ss_ns,
setup_slack_ff_ns, hold_slack_ff_ns (worst, from the timer on the routed, extracted layout;
ss is the kit's slow library, ff its fast one), derate_pct (the smaller of the early and the late
derate the timer applied, measured on it), stream_clock_period_ns and word_clock_period_ns, and the
layout's size and power. Any step that fails, and any result or report that is missing or cannot
be read, ends the bench with an error and no figures.

Work folder: --work, else $SIGNOFF_DIR/flow when signoff runs the bench, else build/flow. The GDS,
ODB and reports stay there (results/asap7/rx_logic/base/6_final.gds and .odb, reports/, logs/).
"""
import argparse
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "rx_logic.sdc"
READBACK = FLOW_DIR / "readback.tcl"
PLATFORM, DESIGN, VARIANT = "asap7", "rx_logic", "base"
# The stock flow's targets in order, each with the result that shows it finished.
STEPS = [
    ("synth", "1_synth.odb"),
    ("floorplan", "2_floorplan.odb"),
    ("place", "3_place.odb"),
    ("cts", "4_cts.odb"),
    ("route", "5_route.odb"),
    ("finish", "6_final.odb"),
]
FINAL = ["6_final.odb", "6_final.gds", "6_final.spef", "6_final.v", "1_2_yosys.v"]
READBACK_FIGURES = [
    "period_ck2g", "period_ck500m",
    "setup_slack_slow", "hold_slack_slow", "setup_slack_fast", "hold_slack_fast",
    "derate_late_pct", "derate_early_pct",
    "instances", "instance_area_um2", "core_area_um2", "die_area_um2",
]


class FlowError(Exception):
    pass


def folders(work):
    return {k: work / k / PLATFORM / DESIGN / VARIANT for k in ("results", "logs", "reports", "objects")}


def make_cmd(flow_home, work, target, cores):
    return ["make", "--no-print-directory", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={cores}", target]


def make_var(flow_home, work, name):
    """A variable as the stock Makefile sets it with this design's configuration."""
    out = subprocess.run(make_cmd(flow_home, work, f"print-{name}", 1), capture_output=True,
                         text=True)
    m = re.search(rf"^{re.escape(name)}: (.*)$", out.stdout, re.M)
    if out.returncode != 0 or not m or not m.group(1).strip():
        raise FlowError(f"the flow does not set {name}: {out.stderr.strip()[-300:]}")
    return m.group(1).strip()


def run_steps(flow_home, work, cores, log):
    d = folders(work)
    for target, result in STEPS:
        t0 = time.time()
        with open(log, "a") as f:
            f.write(f"\n#### {target}\n")
            f.flush()
            rc = subprocess.run(make_cmd(flow_home, work, target, cores), stdout=f,
                                stderr=subprocess.STDOUT).returncode
        if rc != 0:
            raise FlowError(f"flow step {target} failed (exit {rc}); see {log}")
        if not (d["results"] / result).is_file():
            raise FlowError(f"flow step {target} left no {result}")
        print(f"# step {target}: {time.time() - t0:.0f} s", flush=True)
    for name in FINAL:
        if not (d["results"] / name).is_file():
            raise FlowError(f"the flow left no {name}")


def route_violations(work):
    """The detailed router's violation count after its last iteration, from its metrics file,
    checked against its log's last count."""
    d = folders(work)
    metrics = d["logs"] / "5_2_route.json"
    if not metrics.is_file():
        raise FlowError(f"no detailed-route metrics ({metrics})")
    m = json.loads(metrics.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in m:
        raise FlowError(f"detailed-route metrics have no {key}")
    n = int(m[key])
    logf = d["logs"] / "5_2_route.log"
    if not logf.is_file():
        raise FlowError(f"no detailed-route log ({logf})")
    counts = re.findall(r"Number of violations = (\d+)", logf.read_text())
    if not counts:
        raise FlowError("the detailed-route log gives no violation count")
    if int(counts[-1]) != n:
        raise FlowError(f"detailed route: metrics say {n} violations, log says {counts[-1]}")
    return n


def readback(flow_home, work, log):
    d = folders(work)
    env = dict(os.environ)
    env.update({
        "RESULTS": str(d["results"]),
        "SDC": str(SDC),
        "SLOW_LIBS": make_var(flow_home, work, "SLOW_LIB_FILES"),
        "FAST_LIBS": make_var(flow_home, work, "FAST_LIB_FILES"),
        "PLATFORM_TCL": make_var(flow_home, work, "PLATFORM_TCL"),
    })
    out = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(READBACK)],
                         env=env, capture_output=True, text=True, cwd=work)
    pathlib.Path(log).write_text(out.stdout + out.stderr)
    if out.returncode != 0 or "readback done" not in out.stdout:
        raise FlowError(f"the read-back on the routed layout failed (exit {out.returncode}); see {log}")
    return parse_readback(out.stdout)


def parse_readback(text):
    """Figures and report sections from readback.tcl's output. A missing or unreadable figure,
    or a warning from the timer's set-up check, is an error."""
    fig = {}
    for m in re.finditer(r"^readback (\S+) (\S+)\s*$", text, re.M):
        name, value = m.group(1), m.group(2)
        if name == "done":
            continue
        if "_endpoint_" in name:
            fig[name] = value
            continue
        try:
            fig[name] = float(value)
        except ValueError:
            raise FlowError(f"read-back figure {name} is not a number: {value!r}")
    missing = [k for k in READBACK_FIGURES if k not in fig]
    if missing:
        raise FlowError("read-back figures missing: " + ", ".join(missing))
    m = re.search(r"^readback_check_setup_begin\n(.*?)^readback_check_setup_end", text, re.M | re.S)
    if not m:
        raise FlowError("read-back has no check_setup section")
    warnings = [ln for ln in m.group(1).splitlines() if ln.strip()]
    if warnings:
        raise FlowError("the timer's check_setup reports: " + "; ".join(warnings[:5]))
    for corner in ("slow", "fast"):
        m = re.search(rf"^readback_power_begin {corner}\n(.*?)^readback_power_end {corner}", text,
                      re.M | re.S)
        if not m:
            raise FlowError(f"read-back has no power report at {corner}")
        tot = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", m.group(1), re.M)
        if not tot:
            raise FlowError(f"the power report at {corner} has no Total line")
        fig[f"power_{corner}_w"] = float(tot.group(4))
    m = re.search(r"^readback_area_begin\n(.*?)^readback_area_end", text, re.M | re.S)
    ua = re.search(r"Design area\s+(\S+)\s+\S+\s+(\S+)% utilization", m.group(1)) if m else None
    if not ua:
        raise FlowError("read-back has no design area line")
    fig["design_area_um2"] = float(ua.group(1))
    fig["utilisation_pct"] = float(ua.group(2))
    m = re.search(r"^readback_cell_usage_begin\n(.*?)^readback_cell_usage_end", text, re.M | re.S)
    if not m:
        raise FlowError("read-back has no cell usage report")
    usage = {}
    for ln in m.group(1).splitlines():
        u = re.match(r"^\s+(\S.*?)\s+(\d+)\s+([\d.]+)\s*$", ln)
        if u:
            usage[u.group(1)] = int(u.group(2))
    if "Total" not in usage:
        raise FlowError("the cell usage report has no Total line")
    if usage["Total"] != int(fig["instances"]):
        raise FlowError(f"cell usage counts {usage['Total']} instances, the database {int(fig['instances'])}")
    # Cells that do the logic's work: all but the physical-only fill and tap cells.
    fig["cells"] = usage["Total"] - usage.get("Fill cell", 0) - usage.get("Tap cell", 0)
    fig["registers"] = usage.get("Sequential cell", 0)
    return fig


def figures(fig, violations):
    """The bench's figures, in the configuration's names and ns, from the read-back's ps."""
    if fig["period_ck2g"] <= 0 or fig["period_ck500m"] <= 0:
        raise FlowError("a clock period the timer holds is not positive")
    return {
        "route_violations": violations,
        "setup_slack_ss_ns": fig["setup_slack_slow"] / 1000.0,
        "hold_slack_ss_ns": fig["hold_slack_slow"] / 1000.0,
        "setup_slack_ff_ns": fig["setup_slack_fast"] / 1000.0,
        "hold_slack_ff_ns": fig["hold_slack_fast"] / 1000.0,
        # to 0.001 %: the arrivals the ratio comes from carry six digits
        "derate_pct": round(min(fig["derate_late_pct"], fig["derate_early_pct"]), 3),
        "stream_clock_period_ns": fig["period_ck2g"] / 1000.0,
        "word_clock_period_ns": fig["period_ck500m"] / 1000.0,
        "instances": int(fig["instances"]),
        "cells": fig["cells"],
        "registers": fig["registers"],
        "design_area_um2": fig["design_area_um2"],
        "core_area_um2": fig["core_area_um2"],
        "utilisation_pct": fig["utilisation_pct"],
        "power_ss_mw": fig["power_slow_w"] * 1e3,
        "power_ff_mw": fig["power_fast_w"] * 1e3,
    }


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", type=pathlib.Path)
    ap.add_argument("--cores", type=int, default=4)
    a = ap.parse_args(argv)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow scripts")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    if a.work:
        work = a.work.resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "flow.log"
    t0 = time.time()
    run_steps(flow_home, work, a.cores, log)
    violations = route_violations(work)
    fig = readback(flow_home, work, work / "readback.log")
    out = figures(fig, violations)
    print(f"# rx_logic, stock ORFS asap7 flow, routed and extracted; timer: OpenROAD, "
          f"slow = the kit's SS library, fast = its FF library; work folder {work}")
    print(f"# worst setup endpoint at ss: {fig['setup_endpoint_slow']}; "
          f"hold at ff: {fig['hold_endpoint_fast']}")
    for k, v in out.items():
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    print(f"flow_wall_s = {time.time() - t0:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
