"""The results tables of the README and the datasheet, written from one sign-off run's own files,
so that every figure in them names its run by construction.

    build/venv/bin/python -m kascaderx.results [--run build/signoff/kascaderx]
        [--ci build/ci-run.txt] [--times build/ci-times.txt] [--out docs/results.md]
        [--readme README.md] [--datasheet docs/datasheet.md] [--plots docs/plots | --no-plots]

Reads, from the run folder that `signoff run signoff/kascaderx.toml` leaves:
  spec/values.csv      every row's value at every point (row, where, value, unit, netlist)
  spec/table.md        signoff's verdict on each row, a line each, named by the row's `about`
                       (its name where it has none), matched to the limits file's rows by that
  spec/BENCH/POINT/command.log   each bench run's `bench_cpu_s` line (kascaderx/benchcpu.py)
  faults/NAME/...      the planted faults' bench runs, their `bench_cpu_s` lines where present
and, from `.ci/run`'s record of itself, build/ci-run.txt (`key value` lines: commit, date,
cores, wall_s, signoff_wall_s, make_test_wall_s) and build/ci-times.txt (bash's `times`: this
script's user and system time, then its children's). The limits (row names, figures, corners,
min, max, stretch) come from signoff/kascaderx.limits.toml, and the project's own rows from
signoff/kascaderx.toml's [[spec]] entries (--config).

Writes docs/results.md (the run, every row at every corner with its limit and signoff's status,
and the benchmark: each bench's CPU minutes a corner, the faults', the whole run's wall and CPU
time) and, with --readme, the same tables between the README's two marker lines; with
--datasheet, the key figures (KEY_ROWS: each at its corners with its limit, signoff's status
and whether schematic or model made it) between the datasheet's two key-figure marker lines.
It draws the plots of the sign-off figures into --plots (default docs/plots; --no-plots leaves
them) from the data files that the benches left in the same run's folders (spec/BENCH/POINT/
plot_*.json, kascaderx/run_plots.py), each figure on them checked against that bench run's own
log and values.csv first, each plot titled with the run's commit, and prints the figures it
wrote on each.

Everything it writes is read from those files; a file, a column, a row, a bench run's CPU line,
a marker or a plot's data file that is missing or cannot be read, or a plot's figure that is not
the run's, stops it with one line (exit 2), and nothing is written.
"""

from __future__ import annotations

import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

from kascaderx import run_plots
from kascaderx.errors import KascaderxError, run_main

ROOT = pathlib.Path(__file__).resolve().parents[1]
BEGIN = "<!-- results: written by `python -m kascaderx.results` from the sign-off run; do not edit by hand -->"
END = "<!-- results: end -->"
KEY_BEGIN = ("<!-- key figures: written by `python -m kascaderx.results --datasheet` from the "
             "sign-off run; do not edit by hand -->")
KEY_END = "<!-- key figures: end -->"

# The datasheet's key figures: the rows a reviewer reads first, in this order, each with words
# for it and what made its figure (schematic: the bench's transistor runs; model: the link model
# on the sign-off die's schematic block runs; model against schematic: the two eyes compared).
KEY_ROWS = [
    ("prbs", "PRBS7 bit errors", "schematic"),
    ("prbs_bits", "bits compared", "schematic"),
    ("eye_height_ss", "eye height at the slicer input", "schematic"),
    ("eye_width_ss", "eye width", "schematic"),
    ("ctle_peaking_ss", "equaliser peaking, 8 GHz over DC", "schematic"),
    ("slicer_offset_trimmed", "slicer offset after trim", "schematic"),
    ("frontend_offset_trimmed", "front-end offset after trim", "schematic"),
    ("pi_step_ss", "interpolator step", "schematic"),
    ("pi_inl_ss", "interpolator INL", "schematic"),
    ("latency_ss", "latency, pad to stream output", "schematic"),
    ("energy_tt", "energy a bit", "schematic"),
    ("pd_eye_error", "model eye against transistor eye", "model against schematic"),
    ("timing_margin_noise", "timing margin at 1e-12 with device noise", "model"),
    ("cdr_lock", "CDR lock at +-300 ppm", "model"),
]


class ResultsError(KascaderxError):
    """A run's file that is missing, garbled or incomplete."""


# --------------------------------------------------------------------------- reading

def _spec_rows(path, what):
    try:
        data = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise ResultsError(f"cannot read the {what} {path}: {exc}") from exc
    rows = [dict(name=r["name"], figure=r.get("figure", ""), corners=r.get("corners"),
                 min=r.get("min"), max=r.get("max"), stretch=bool(r.get("stretch")),
                 unit=r.get("unit", ""), about=r.get("about", "")) for r in data.get("spec", [])]
    return data, rows


def read_limits(path, config=None):
    """[{name, figure, corners or None, min, max, stretch, unit, about}] in the limits file's
    order, then the project's own rows of the configuration file `config` (its [[spec]] entries,
    which signoff adds to the included limits; none when config is None), and the list of corner
    names (the limits file's). A name that both files hold stops it."""
    data, rows = _spec_rows(path, "limits file")
    corners = [c["name"] for c in data.get("corner", [])]
    if not corners or not rows:
        raise ResultsError(f"the limits file {path} has no corners or no rows")
    if config is not None:
        _, own = _spec_rows(config, "configuration")
        twice = sorted({r["name"] for r in own} & {r["name"] for r in rows})
        if twice:
            raise ResultsError(f"rows in both {path} and {config}: {', '.join(twice)}")
        rows += own
    return rows, corners


def read_values(path, corners):
    """{row: {where: (value, netlist)}} from spec/values.csv."""
    path = pathlib.Path(path)
    try:
        with open(path, newline="") as f:
            table = list(csv.reader(f))
    except OSError as exc:
        raise ResultsError(f"cannot read {path}: {exc}") from exc
    if not table or table[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ResultsError(f"{path} does not start with the header row,where,value,unit,netlist")
    out = {}
    for n, line in enumerate(table[1:], start=2):
        if len(line) != 5:
            raise ResultsError(f"{path} line {n}: {len(line)} fields, not 5")
        row, where, value, _unit, netlist = line
        if where not in corners:
            raise ResultsError(f"{path} line {n}: point {where!r} is not a corner of the limits file")
        try:
            number = float(value)
        except ValueError as exc:
            raise ResultsError(f"{path} line {n}: value {value!r} is not a number") from exc
        if not math.isfinite(number):
            raise ResultsError(f"{path} line {n}: value {value!r} is not finite")
        if where in out.setdefault(row, {}):
            raise ResultsError(f"{path} line {n}: row {row} at {where} given twice")
        out[row][where] = (number, netlist)
    return out


def table_label(row):
    """The text that signoff's spec/table.md gives a row in its first column: the row's `about`,
    else its name, each `|` written as `\\|`."""
    return (row.get("about") or row["name"]).replace("|", r"\|")


def read_status(path, rows):
    """{row name: signoff's status} from spec/table.md, each line matched to its row of `rows`
    (read_limits) by the label signoff gives it (table_label), never by position. A line of no
    row, a row given twice or not at all, a line that is not the table's eight cells, a unit that
    is not the row's, or two rows of one label, is an error."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise ResultsError(f"cannot read {path}: {exc}") from exc
    if len(lines) < 2 or not lines[0].startswith("| Row |") or not re.fullmatch(r"(\|---)+\|", lines[1]):
        raise ResultsError(f"{path} does not start with signoff's header line '| Row | ...' and its rule")
    by_label = {}
    for row in rows:
        label = table_label(row)
        if label in by_label:
            raise ResultsError(f"rows {by_label[label]['name']} and {row['name']} share the label "
                               f"{label!r} in {path}: their lines cannot be told apart")
        by_label[label] = row
    status = {}
    for n, line in enumerate(lines[2:], start=3):
        if not line.strip():
            continue
        if not line.startswith("|"):
            raise ResultsError(f"{path} line {n}: not a table line: {line}")
        cells = [c.strip() for c in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8 or not cells[-1]:
            raise ResultsError(f"{path} line {n}: not the eight cells of a row with its status: {line}")
        row = by_label.get(cells[0])
        if row is None:
            raise ResultsError(f"{path} line {n}: {cells[0]!r} is no row of the limits file")
        if row["name"] in status:
            raise ResultsError(f"{path} line {n}: row {row['name']} ({cells[0]!r}) given twice")
        if cells[3] != row["unit"]:
            raise ResultsError(f"{path} line {n}: row {row['name']} in {cells[3]!r}, where the limits "
                               f"file has {row['unit']!r}")
        status[row["name"]] = cells[-1]
    if missing := [r["name"] for r in rows if r["name"] not in status]:
        raise ResultsError(f"{path} lacks the rows {', '.join(missing)}")
    return status


CPU_LINE = re.compile(r"^bench_cpu_s = ([0-9.]+)\s*$", re.M)


def bench_cpu(log):
    """The bench_cpu_s figure of one bench run's command.log (the last one printed), or None
    when the log holds none."""
    text = pathlib.Path(log).read_text(errors="replace")
    found = CPU_LINE.findall(text)
    return float(found[-1]) if found else None


def read_benches(run):
    """{bench: {point: CPU s}} of the spec check's bench runs (spec/BENCH/POINT/command.log).
    A run whose log holds no bench_cpu_s line is an error: its cost would go uncounted."""
    spec = pathlib.Path(run) / "spec"
    out = {}
    for log in sorted(spec.glob("*/*/command.log")):
        bench, point = log.parent.parent.name, log.parent.name
        cpu = bench_cpu(log)
        if cpu is None:
            raise ResultsError(f"{log} has no bench_cpu_s line (is the bench run through "
                               "kascaderx.benchcpu?)")
        out.setdefault(bench, {})[point] = cpu
    if not out:
        raise ResultsError(f"no bench run's command.log under {spec}")
    return out


# Figures that no row reads but the README and datasheet cite: each bench's own prints
# (`name = number` in its command.log), at every corner it ran. A listed figure that a bench run
# did not print is an error, so the list follows the benches.
PRINTED = {
    "lane": ["die", "code_boost", "code_tde", "code_tdo", "code_tee", "code_teo", "code_tfe",
             "code_pi", "slicer_raw_de_mv", "slicer_raw_do_mv", "slicer_raw_ee_mv",
             "slicer_raw_eo_mv", "frontend_raw_mv", "frontend_trimmed_mv", "model_eye_height_mv",
             "model_cdr_lock_us_p300", "model_cdr_lock_us_m300", "model_cdr_unlocked_runs",
             "train_cdr_retried", "lane_op_zero_trims", "lane_cpu_s_per_ui", "code_tsk",
             "train_skew_timed_out", "pi_edge_skew_ps", "pi_edge_skew_trimmed_ps",
             "pi_odd_skew_ckd_b_ps", "pi_odd_skew_cke_b_ps", "model_cdr_lock_skew_code"],
    "model": ["boost_code", "eye_net_mv", "noise_mv_rms", "noise_frontend_mv_rms",
              "noise_slicer_mv_rms", "bathtub_opening_1e12_ui", "cdr_lock_us_p300",
              "cdr_lock_us_m300", "budget_frontend_offset_mv"],
    "ctle": [], "slicer": [], "pi": ["skew_trim_range_ps", "skew_trim_step_ps"], "channel": [],
    "logic": [], "reset": [], "flow": [],
    "sdc": [],
}
FIGURE_LINE = re.compile(r"^([A-Za-z_][\w.]*) = (\S+)\s*$")


def printed_figures(log):
    """{name: number} of every `name = number` line of a bench run's log (the last of a name)."""
    out = {}
    for line in pathlib.Path(log).read_text(errors="replace").splitlines():
        m = FIGURE_LINE.match(line.strip())
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                continue
    return out


def read_printed(run, printed):
    """{(bench, name): {point: value}} for the figures of `printed` ({bench: [names]})."""
    spec = pathlib.Path(run) / "spec"
    out = {}
    for bench, names in printed.items():
        if not names:
            continue
        logs = sorted(spec.glob(f"{bench}/*/command.log"))
        if not logs:
            raise ResultsError(f"bench {bench} has no run under {spec}")
        for log in logs:
            got = printed_figures(log)
            for name in names:
                if name not in got:
                    raise ResultsError(f"{log} does not print {name}")
                out.setdefault((bench, name), {})[log.parent.name] = got[name]
    return out


def read_faults(run):
    """{fault: CPU s or None} over every command.log under faults/NAME (None: no bench_cpu_s
    line under it, said so in the table)."""
    faults = pathlib.Path(run) / "faults"
    out = {}
    if not faults.is_dir():
        return out
    for folder in sorted(p for p in faults.iterdir() if p.is_dir()):
        cpus = [bench_cpu(log) for log in sorted(folder.rglob("command.log"))]
        cpus = [c for c in cpus if c is not None]
        out[folder.name] = sum(cpus) if cpus else None
    return out


def read_ci(path):
    """{key: text} from `.ci/run`'s `key value` record."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as exc:
        raise ResultsError(f"cannot read {path}: {exc}") from exc
    out = {}
    for l in lines:
        if l.strip():
            key, _, value = l.strip().partition(" ")
            out[key] = value.strip()
    need = ("commit", "date", "cores", "wall_s", "signoff_wall_s")
    if missing := [k for k in need if not out.get(k)]:
        raise ResultsError(f"{path} lacks {', '.join(missing)}")
    for k in ("cores", "wall_s", "signoff_wall_s"):
        if not re.fullmatch(r"[0-9]+", out[k]):
            raise ResultsError(f"{path}: {k} {out[k]!r} is not a whole number")
    return out


TIME = re.compile(r"^(\d+)m([0-9.]+)s$")


def read_times(path):
    """CPU seconds in all from bash's `times` output: two lines, each `USERmS.SSSs SYSmS.SSSs`
    (the shell's own, then its children's)."""
    try:
        lines = [l.split() for l in pathlib.Path(path).read_text().splitlines() if l.strip()]
    except OSError as exc:
        raise ResultsError(f"cannot read {path}: {exc}") from exc
    if len(lines) != 2 or any(len(l) != 2 for l in lines):
        raise ResultsError(f"{path} is not the two lines of bash's times")
    total = 0.0
    for word in (w for l in lines for w in l):
        m = TIME.match(word)
        if not m:
            raise ResultsError(f"{path}: {word!r} is not a time of the form 1m2.345s")
        total += 60 * int(m.group(1)) + float(m.group(2))
    return total


# --------------------------------------------------------------------------- writing

def _num(x):
    """A figure as the table prints it: five significant digits, no trailing zeros."""
    return "" if x is None else f"{x:.5g}"


def _limit(row):
    parts = []
    if row["min"] is not None:
        parts.append(f"at least {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts) or "printed"
    return text + (" (stretch)" if row["stretch"] else "")


def tables(rows, corners, values, status, benches, faults, ci, cpu_s, printed=None):
    """The generated Markdown (a list of lines): the run, the rows, the printed figures, the
    benchmark."""
    L = [f"Run: `.ci/run` on commit `{ci['commit']}`, {ci['date']}, on "
         f"{ci['cores']} cores (`nproc`); {int(ci['wall_s']) / 60:.1f} minutes of wall time in all "
         f"({int(ci['signoff_wall_s']) / 60:.1f} of them in `signoff run`), "
         f"{cpu_s / 60:.1f} CPU minutes (user and system time of `.ci/run` and everything it ran, "
         "bash's `times`). The status is signoff's: *on the schematic* where the bench ran on the "
         "hand-written transistor netlists (nothing on this kit is an extracted layout); the "
         "bench named before the figure's dot says what made the figure (README, Results).", "",
         "| row | figure | " + " | ".join(corners) + " | unit | limit | signoff's status |",
         "|---|---|" + "---|" * len(corners) + "---|---|---|"]
    for row in rows:
        st = status[row["name"]]
        got = values.get(row["name"], {})
        cells = [_num(got[c][0]) if c in got else "" for c in corners]
        L.append(f"| `{row['name']}` | `{row['figure']}` | " + " | ".join(cells)
                 + f" | {row['unit']} | {_limit(row)} | {st} |")
    if printed:
        L += ["", "Figures that the benches print beside the rows (the same run; `lane` is die 1, "
              "*schematic* block runs and the transistor lane, `model` the link model on matched "
              "devices):", "",
              "| figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
        for (bench, name), pts in printed.items():
            L.append(f"| `{bench}.{name}` | " + " | ".join(_num(pts.get(c)) for c in corners) + " |")
    L += ["", "Each bench's CPU minutes a corner (`bench_cpu_s`, printed by kascaderx/benchcpu.py "
          "after the bench: user and system time of the bench and every process it ran):", "",
          "| bench | " + " | ".join(corners) + " | runs | CPU minutes in all |",
          "|---|" + "---|" * len(corners) + "---|---|"]
    total = 0.0
    for bench in sorted(benches, key=lambda b: -sum(benches[b].values())):
        pts = benches[bench]
        cells = [f"{pts[c] / 60:.1f}" if c in pts else "" for c in corners]
        other = [p for p in pts if p not in corners]
        if other:
            raise ResultsError(f"bench {bench} ran at {other}, not a corner of the limits file")
        s = sum(pts.values())
        total += s
        L.append(f"| `{bench}` | " + " | ".join(cells) + f" | {len(pts)} | {s / 60:.1f} |")
    L.append(f"| all benches of the spec check | " + " | " * len(corners) + f" | {total / 60:.1f} |")
    if faults:
        L += ["", "| planted fault | CPU minutes of its bench runs |", "|---|---|"]
        for name, cpu in faults.items():
            L.append(f"| `{name}` | " + (f"{cpu / 60:.1f}" if cpu is not None else
                                         "not recorded: no bench_cpu_s line under its folder")
                     + " |")
    return L


def document(block, ci):
    return ["# Results of the sign-off run", "",
            "Written by `build/venv/bin/python -m kascaderx.results` (kascaderx/results.py) from "
            "the files of one sign-off run (`spec/values.csv`, `spec/table.md` and each bench "
            "run's log, which signoff leaves) and `.ci/run`'s record of itself; do not edit by "
            "hand. Every figure below is that run's.", "", *block, ""]


def splice(text, block, begin=BEGIN, end=END, what="the README"):
    """`text` with the lines between `begin` and `end` replaced by `block`."""
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ResultsError(f"{what} lacks the {'results' if begin == BEGIN else 'key-figure'} "
                           "markers (one BEGIN line, then one END line)")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(block) + "\n" + end + tail


def _made_by(tag, netlists):
    net = " and ".join(sorted(netlists))
    if tag == "schematic":
        return net
    if tag == "model":
        return f"model (the link model on the sign-off die's {net} block runs)"
    return f"model against {net}"


def key_figures(rows, corners, values, status, ci, key_rows=None):
    """The datasheet's key figures (a list of lines): each row of `key_rows` (KEY_ROWS) at each
    corner it holds at, its limit, signoff's status and what made it. A row that the limits file
    lacks, or that values.csv lacks at one of its corners, is an error."""
    by_name = {r["name"]: r for r in rows}
    L = [f"Key figures of the sign-off run on commit `{ci['commit']}`, {ci['date']} (every row at "
         "every corner: docs/results.md, which names the run; how each is measured: section 2).",
         "", "| figure | row | " + " | ".join(corners) + " | unit | limit | signoff's status | made by |",
         "|---|---|" + "---|" * len(corners) + "---|---|---|---|"]
    for name, words, tag in key_rows or KEY_ROWS:
        row = by_name.get(name)
        if row is None:
            raise ResultsError(f"the key figure row {name} is not a row of the limits file")
        got = values.get(name, {})
        want = row["corners"] or corners
        if missing := [c for c in want if c not in got]:
            raise ResultsError(f"the key figure row {name} has no value at {', '.join(missing)} "
                               "in values.csv")
        cells = [_num(got[c][0]) if c in got else "" for c in corners]
        made = _made_by(tag, {got[c][1] for c in want})
        L.append(f"| {words} | `{name}` | " + " | ".join(cells)
                 + f" | {row['unit']} | {_limit(row)} | {status[name]} | {made} |")
    return L


def plot_sources(run, rows, values):
    """(printed_of, values_of) for run_plots.load_run: a bench run's printed figures, and
    values.csv's figures of that bench at that point by the name the bench prints them by."""
    spec = pathlib.Path(run) / "spec"

    def printed_of(bench, point):
        log = spec / bench / point / "command.log"
        try:
            return printed_figures(log)
        except OSError as exc:
            raise ResultsError(f"cannot read {log}: {exc.strerror or exc}") from exc

    def values_of(bench, point):
        out = {}
        for r in rows:
            b, _, name = r["figure"].partition(".")
            if b == bench and point in values.get(r["name"], {}):
                v = values[r["name"]][point][0]
                if name in out and not run_plots.close(out[name], v):
                    raise ResultsError(f"values.csv gives {r['figure']} at {point} two values")
                out[name] = v
        return out
    return printed_of, values_of


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--run", default=str(ROOT / "build/signoff/kascaderx"))
    ap.add_argument("--limits", default=str(ROOT / "signoff/kascaderx.limits.toml"))
    ap.add_argument("--config", default=str(ROOT / "signoff/kascaderx.toml"),
                    help="the configuration whose own [[spec]] rows join the limits file's")
    ap.add_argument("--ci", default=str(ROOT / "build/ci-run.txt"))
    ap.add_argument("--times", default=str(ROOT / "build/ci-times.txt"))
    ap.add_argument("--out", default=str(ROOT / "docs/results.md"))
    ap.add_argument("--readme", help="also write the tables between this file's markers")
    ap.add_argument("--datasheet", help="also write the key figures between this file's key-figure "
                    "markers")
    ap.add_argument("--plots", default=str(ROOT / "docs/plots"),
                    help="draw the sign-off run's plots here (default docs/plots)")
    ap.add_argument("--no-plots", action="store_true", help="leave the plots as they are")
    args = ap.parse_args(argv)
    run = pathlib.Path(args.run)
    rows, corners = read_limits(args.limits, args.config)
    values = read_values(run / "spec/values.csv", corners)
    unknown = sorted(set(values) - {r["name"] for r in rows})
    if unknown:
        raise ResultsError(f"values.csv names rows the limits file lacks: {', '.join(unknown)}")
    status = read_status(run / "spec/table.md", rows)
    benches = read_benches(run)
    faults = read_faults(run)
    printed = read_printed(run, PRINTED)
    ci = read_ci(args.ci)
    cpu_s = read_times(args.times)
    block = tables(rows, corners, values, status, benches, faults, ci, cpu_s, printed)
    readme = sheet = loaded = None
    if args.readme:
        readme = splice(_read(args.readme), block)
    if args.datasheet:
        sheet = splice(_read(args.datasheet), key_figures(rows, corners, values, status, ci),
                       KEY_BEGIN, KEY_END, "the datasheet")
    if not args.no_plots:
        try:
            loaded = run_plots.load_run(run, corners, *plot_sources(run, rows, values))
        except run_plots.PlotDataError as exc:
            raise ResultsError(str(exc)) from exc
    pathlib.Path(args.out).write_text("\n".join(document(block, ci)))
    if readme is not None:
        pathlib.Path(args.readme).write_text(readme)
    if sheet is not None:
        pathlib.Path(args.datasheet).write_text(sheet)
    print(f"results: {len(rows)} rows, {len(benches)} benches, run of commit {ci['commit']} "
          f"-> {args.out}" + (f" and {args.readme}" if args.readme else "")
          + (f" and {args.datasheet}" if args.datasheet else ""))
    if loaded is not None:
        run_plots.draw_run(loaded, args.plots, ci["commit"])
    return 0


def _read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as exc:
        raise ResultsError(f"cannot read {path}: {exc.strerror or exc}") from exc


if __name__ == "__main__":
    sys.exit(run_main("results", main))
