"""Bench `flow`: rx_logic through the kit's stock OpenROAD flow (ORFS, asap7, from $FLOW_HOME),
then read back from the timer on the routed layout.

    python flow/flow.py [--work DIR] [--cores N] [--activity VCD]

Steps: synthesis (Yosys, slang front end, the slow library), floorplan, placement, clock tree,
routing and the flow's final report (extraction with the platform's OpenRCX rules, the GDS), each
a target of the stock Makefile with flow/config.mk and flow/rx_logic.sdc; then flow/readback.tcl
in one OpenROAD session with the slow and the fast corner. Prints, as `name = value`:
route_violations (the detailed router's last count), setup_slack_ss_ns, hold_slack_ss_ns,
setup_slack_ff_ns, hold_slack_ff_ns (worst, from the timer on the routed, extracted layout;
ss is the kit's slow library, ff its fast one), derate_pct (the smaller of the early and the late
derate the timer applied, measured on it), stream_clock_period_ns and word_clock_period_ns, the
layout's size and power, and the detailed router's cost from its log: droute_iterations (how many
iterations it ran), droute_stubborn_iterations (its stubborn-tiles iterations, its last resort on
a few markers it could not clear), droute_markers_0, droute_markers_1 ... (each iteration's violation count at its
end) and droute_iterations_cpu_s (their CPU seconds together).

Power from a trained run's activity: the logic bench's record of its 0 ppm case (benches/logic.py
writes ppm_0.vcd: rx_logic's ports in the RTL from reset on, the window of ACTIVITY_WORDS words
after training marked) is replayed on the routed netlist (flow/activity.py: every output bit
compared with the RTL's at every 2 GHz cycle), and the replay's VCD of every cell pin over the
window goes into the timer's power at both corners (readback.tcl, read_vcd). --activity names the
record; without it the bench runs the logic bench's 0 ppm case itself (benches/logic.py --only
ppm_0, in the work folder's logic/), so that the record is of the RTL that was routed. Printed
beside the default-activity power: power_act_ss_mw and power_act_ff_mw, activity_pins (every pin
of every cell and port) and activity_pins_annotated (those the file set), and the logic's energy
per bit at each corner (power / 16 Gb/s). The bench prints only what it measures here: no other
block's energy is added to the logic's. An annotated share below MIN_ANNOTATED_PCT fails the
bench.

Any step that fails, and any result or report that is missing or cannot be read (the activity
record among them), ends the bench with an error and no figures.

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
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from kascaderx.errors import KascaderxError  # noqa: E402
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
    "instances", "instance_area_um2", "core_area_um2", "die_area_um2", "tie_cells",
]
# The replay dumps every pin of every cell, so all but the ports' pins that no cell drives or
# loads should be annotated; far fewer means the file's names did not meet the netlist's.
MIN_ANNOTATED_PCT = 95.0
LINE_RATE_GBPS = 16.0


class FlowError(KascaderxError):
    """A flow step that failed, or a report or figure that cannot be read."""


def folders(work):
    return {k: work / k / PLATFORM / DESIGN / VARIANT for k in ("results", "logs", "reports", "objects")}


def make_cmd(flow_home, work, target, cores):
    return ["make", "--no-print-directory", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={cores}", target]


def make_env():
    """The environment for the stock flow's make: this one without the variables that an outer
    make passes down (MAKEFLAGS, MFLAGS, MAKELEVEL, MAKEOVERRIDES), whose command-line assignments (`make sim
    CORNER=tt` sets CORNER) would override flow/config.mk's own (its CORNER = WC, the slow
    library) and leave synthesis with no library."""
    env = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)
    return env


def make_var(flow_home, work, name):
    """A variable as the stock Makefile sets it with this design's configuration."""
    out = subprocess.run(make_cmd(flow_home, work, f"print-{name}", 1), capture_output=True,
                         text=True, env=make_env())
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
                                stderr=subprocess.STDOUT, env=make_env()).returncode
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


# The detailed router's log (OpenROAD's FlexDR): each iteration starts with a line
# "Start 0th optimization iteration." (or "... stubborn tiles iteration.", "... guides tiles
# iteration."), ends with "Number of violations = N." and the iteration's "cpu time = H:MM:SS"
# line, and the routing with "Complete detail routing.".
DR_START = re.compile(r"\bStart (\d+)(st|nd|rd|th) ([a-z][a-z ]*?) iteration\.\s*$")
DR_COUNT = re.compile(r"\bNumber of violations = (\d+)\.\s*$")
DR_CPU = re.compile(r"\bcpu time = (\d+):(\d\d):(\d\d),")
DR_DONE = "Complete detail routing."


def droute_iterations(text):
    """The detailed router's iterations from its log, in order: a list of {"kind", "markers",
    "cpu_s"} (the iteration's kind, its violation count at its end, its CPU seconds). The
    iterations must be numbered 0, 1, 2 ... with the right ordinal, each with one count and one
    CPU time before the next starts, and the log must end its routing; else FlowError."""
    its, cur = [], None

    def close(where):
        if cur is None:
            return
        if cur["markers"] is None or cur["cpu_s"] is None:
            raise FlowError(f"detailed-route log: iteration {len(its)} ({cur['kind']}) has no "
                            f"{'violation count' if cur['markers'] is None else 'cpu time'} "
                            f"before {where}")
        its.append(cur)

    done = False
    for ln in text.splitlines():
        m = DR_START.search(ln)
        if m:
            close(f"iteration {len(its) + 1}")
            n, suffix = int(m.group(1)), m.group(2)
            want = "th" if n % 100 in (11, 12, 13) else {1: "st", 2: "nd", 3: "rd"}.get(n % 10, "th")
            if n != len(its) or suffix != want:
                raise FlowError(f"detailed-route log: iteration {m.group(1)}{suffix} where "
                                f"iteration {len(its)} was due")
            cur = {"kind": m.group(3), "markers": None, "cpu_s": None}
            continue
        m = DR_COUNT.search(ln)
        if m:
            if cur is None or cur["markers"] is not None:
                raise FlowError(f"detailed-route log: a violation count outside an iteration: {ln.strip()!r}")
            cur["markers"] = int(m.group(1))
            continue
        m = DR_CPU.search(ln)
        if m and cur is not None and cur["markers"] is not None and cur["cpu_s"] is None:
            h, mi, sec = (int(g) for g in m.groups())
            if mi > 59 or sec > 59:
                raise FlowError(f"detailed-route log: an unreadable cpu time: {ln.strip()!r}")
            cur["cpu_s"] = 3600 * h + 60 * mi + sec
            continue
        if DR_DONE in ln:
            close("the end of routing")
            cur, done = None, True
    if not done:
        raise FlowError("detailed-route log: the routing never completes (no "
                        f"{DR_DONE!r} line)")
    if not its:
        raise FlowError("detailed-route log: no iteration")
    return its


def route_iterations(work, violations):
    """The detailed router's iterations (droute_iterations) from the flow's log; the last one's
    count must be the violation count the metrics give."""
    logf = folders(work)["logs"] / "5_2_route.log"
    if not logf.is_file():
        raise FlowError(f"no detailed-route log ({logf})")
    its = droute_iterations(logf.read_text())
    if its[-1]["markers"] != violations:
        raise FlowError(f"detailed route: the last iteration ends at {its[-1]['markers']} "
                        f"violations, the metrics say {violations}")
    return its


def droute_figures(its):
    """The detailed router's figures: its iteration count, its stubborn-tiles iterations (the
    router's last resort on a few markers it could not clear), each iteration's marker count at
    its end (droute_markers_0 ...) and their CPU seconds together."""
    out = {"droute_iterations": len(its),
           "droute_stubborn_iterations": sum(1 for i in its if i["kind"] == "stubborn tiles")}
    for k, i in enumerate(its):
        out[f"droute_markers_{k}"] = i["markers"]
    out["droute_iterations_cpu_s"] = sum(i["cpu_s"] for i in its)
    return out


def activity_record(work, given):
    """The logic bench's record of its trained 0 ppm case: the file given, else the bench's own
    run of that case in work/logic (its failures fail the flow)."""
    if given is not None:
        p = pathlib.Path(given).resolve()
        if not p.is_file() or p.stat().st_size == 0:
            raise FlowError(f"the activity record {p} is missing or empty")
        return p
    folder = work / "logic"
    out = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--only", "ppm_0",
                          "--dir", str(folder)], capture_output=True, text=True)
    (work / "logic.log").write_text(out.stdout + out.stderr)
    m = re.search(r"^failures = (\d+)$", out.stdout, re.M)
    if out.returncode != 0 or not m or int(m.group(1)) != 0:
        raise FlowError(f"the logic bench's 0 ppm case did not pass; see {work / 'logic.log'}")
    p = folder / "ppm_0.vcd"
    if not p.is_file():
        raise FlowError(f"the logic bench wrote no activity record ({p})")
    return p


def replay_activity(flow_home, work, record):
    if str(FLOW_DIR) not in sys.path:
        sys.path.insert(0, str(FLOW_DIR))
    import activity
    try:
        return activity.replay(record, folders(work)["results"] / "6_final.v", flow_home,
                               work / "activity")
    except activity.ActivityError as e:
        raise FlowError(f"activity: {e}")


def readback(flow_home, work, log, act=None):
    d = folders(work)
    env = dict(os.environ)
    env.update({
        "RESULTS": str(d["results"]),
        "SDC": str(SDC),
        "SLOW_LIBS": make_var(flow_home, work, "SLOW_LIB_FILES"),
        "FAST_LIBS": make_var(flow_home, work, "FAST_LIB_FILES"),
        "PLATFORM_TCL": make_var(flow_home, work, "PLATFORM_TCL"),
        "ACTIVITY_VCD": str(act["vcd"]) if act else "",
        "ACTIVITY_SCOPE": act["scope"] if act else "",
    })
    out = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(READBACK)],
                         env=env, capture_output=True, text=True, cwd=work)
    pathlib.Path(log).write_text(out.stdout + out.stderr)
    if out.returncode != 0 or "readback done" not in out.stdout:
        raise FlowError(f"the read-back on the routed layout failed (exit {out.returncode}); see {log}")
    return parse_readback(out.stdout, activity=act is not None)


def power_total(text, begin, end):
    """The Total line's total power (W) of the report_power section between two marker lines."""
    m = re.search(rf"^{begin}\n(.*?)^{end}", text, re.M | re.S)
    if not m:
        raise FlowError(f"read-back has no power report ({begin})")
    tot = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", m.group(1), re.M)
    if not tot:
        raise FlowError(f"the power report ({begin}) has no Total line")
    try:
        return float(tot.group(4))
    except ValueError:
        raise FlowError(f"the power report ({begin}) has an unreadable total {tot.group(4)!r}")


def activity_annotation(text):
    """(pins, annotated) from the timer's report_activity_annotation section: every row's count
    summed, and the vcd row's. A section without a vcd row, or with nothing counted, fails."""
    m = re.search(r"^readback_activity_annotation_begin\n(.*?)^readback_activity_annotation_end",
                  text, re.M | re.S)
    if not m:
        raise FlowError("read-back has no activity annotation report")
    rows = {}
    for ln in m.group(1).splitlines():
        r = re.match(r"^\s*([A-Za-z_]+)\s+(\d+)\s*$", ln)
        if r:
            if r.group(1) in rows:
                raise FlowError(f"the activity annotation report has two {r.group(1)} rows")
            rows[r.group(1)] = int(r.group(2))
    if "vcd" not in rows:
        raise FlowError("activity: the timer annotated no pin from the file (no vcd row)")
    total = sum(rows.values())
    if total <= 0:
        raise FlowError("activity: the annotation report counts no pin")
    return total, rows["vcd"]


def parse_readback(text, activity=False):
    """Figures and report sections from readback.tcl's output. A missing or unreadable figure,
    or a warning from the timer's set-up check, is an error. With activity, the power from the
    trained run's activity and the annotated pins must be there too, and the annotated share
    at least MIN_ANNOTATED_PCT."""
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
        fig[f"power_{corner}_w"] = power_total(text, f"readback_power_begin {corner}",
                                               f"readback_power_end {corner}")
        if activity:
            fig[f"power_act_{corner}_w"] = power_total(
                text, f"readback_power_activity_begin {corner}",
                f"readback_power_activity_end {corner}")
    if activity:
        pins, ann = activity_annotation(text)
        fig["activity_pins"], fig["activity_pins_annotated"] = pins, ann
        fig["activity_annotated_pct"] = 100.0 * ann / pins
        if fig["activity_annotated_pct"] < MIN_ANNOTATED_PCT:
            raise FlowError(f"activity: the file annotated {ann:.0f} of the design's {pins:.0f} "
                            f"pins ({fig['activity_annotated_pct']:.1f} %, under "
                            f"{MIN_ANNOTATED_PCT} %): its names did not meet the netlist's")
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
        "tie_cells": int(fig["tie_cells"]),
        "power_ss_mw": fig["power_slow_w"] * 1e3,
        "power_ff_mw": fig["power_fast_w"] * 1e3,
    }


def activity_figures(fig):
    """The power from the trained run's activity and the logic's energy per bit at each corner
    (power / 16 Gb/s), with the default activity and with the trained run's."""
    out = {
        "activity_pins": int(fig["activity_pins"]),
        "activity_pins_annotated": int(fig["activity_pins_annotated"]),
        "activity_annotated_pct": fig["activity_annotated_pct"],
    }
    for c, corner in (("ss", "slow"), ("ff", "fast")):
        out[f"power_act_{c}_mw"] = fig[f"power_act_{corner}_w"] * 1e3
    for c, corner in (("ss", "slow"), ("ff", "fast")):
        # W / (Gb/s) = 1e-9 J/b = 1e3 pJ/b
        out[f"logic_pj_per_bit_default_{c}"] = fig[f"power_{corner}_w"] / LINE_RATE_GBPS * 1e3
        out[f"logic_pj_per_bit_{c}"] = fig[f"power_act_{corner}_w"] / LINE_RATE_GBPS * 1e3
    return out


def set_up(given, name):
    """What a bench on the stock flow needs before it starts: FLOW_HOME holding the flow scripts,
    make, openroad and yosys on PATH, and its work folder made empty (`given`, else
    $SIGNOFF_DIR/NAME when signoff runs the bench, else build/NAME). Returns (flow_home, work)."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow scripts")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    if given:
        work = pathlib.Path(given).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / name
    else:
        work = ROOT / "build" / name
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    return flow_home, work


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", type=pathlib.Path)
    # Two threads: CI runs on two cores, and the detailed router and its pin access spend more
    # CPU time the more threads share their work (docs/notes/flow-route-cost.md).
    ap.add_argument("--cores", type=int, default=2,
                    help="threads for the flow's steps (NUM_CORES); default 2")
    ap.add_argument("--activity", type=pathlib.Path, default=None,
                    help="the logic bench's record of its 0 ppm case (ppm_0.vcd); default: run it")
    a = ap.parse_args(argv)
    flow_home, work = set_up(a.work, "flow")
    log = work / "flow.log"
    t0 = time.time()
    record = activity_record(work, a.activity)
    run_steps(flow_home, work, a.cores, log)
    violations = route_violations(work)
    its = route_iterations(work, violations)
    act = replay_activity(flow_home, work, record)
    fig = readback(flow_home, work, work / "readback.log", act)
    out = figures(fig, violations)
    out.update(droute_figures(its))
    out.update(activity_figures(fig))
    print(f"# rx_logic, stock ORFS asap7 flow, routed and extracted; timer: OpenROAD, "
          f"slow = the kit's SS library, fast = its FF library; work folder {work}")
    print(f"# worst setup endpoint at ss: {fig['setup_endpoint_slow']}; "
          f"hold at ff: {fig['hold_endpoint_fast']}")
    print(f"# activity: {record}, replayed on the routed netlist over {act['cycles']} cycles "
          f"of 2 GHz from reset, {act['bits_compared']} output bits equal to the RTL's; the "
          f"window: {act['words']} words from {act['t_start_ps'] / 1e3:.3f} ns (trained, 0 ppm, "
          f"the logic bench's behavioural lane)")
    print("# detailed route: " + ", ".join(f"{k}: {i['kind']}, {i['markers']} markers, "
                                           f"{i['cpu_s']} CPU s" for k, i in enumerate(its)))
    print(f"# energy per bit: the logic's power / {LINE_RATE_GBPS:g} Gb/s at ss or ff")
    for k, v in out.items():
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    print(f"flow_wall_s = {time.time() - t0:.0f}")
    return 0


if __name__ == "__main__":
    from kascaderx.errors import run_main  # noqa: E402
    sys.exit(run_main("flow", main))
