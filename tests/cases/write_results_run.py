"""Writes tests/cases/results_run/: a small made-up sign-off run folder for tests/test_run_plots.py
(a generated case: run `build/venv/bin/python tests/cases/write_results_run.py` to write it
again). It is not a run of the design: every figure in it is made up, unequal at each corner so
that a swap shows, and the same in the benches' logs, values.csv and the plots' data files, as a
real run leaves them.

  limits.toml              the rows the key figures and the plots take (names as in the real
                           limits file), three corners
  ci-run.txt, ci-times.txt `.ci/run`'s record (commit abc1234)
  spec/values.csv, spec/table.md
  spec/BENCH/POINT/command.log   each bench run's printed figures and bench_cpu_s
  spec/lane/C/plot_eye.json, plot_bathtub_die.json; spec/model/ss/plot_bathtub.json,
  plot_training.json; spec/channel/tt/plot_channel_loss.json
"""

import json
import pathlib
import shutil
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kascaderx import run_plots  # noqa: E402

OUT = pathlib.Path(__file__).resolve().parent / "results_run"
CORNERS = ("tt", "ss", "ff")

# (row, figure, unit, min, max, corners or None, stretch, about)
ROWS = [
    ("channel_loss", "channel.loss_8g_db", "dB", 15, None, ["tt"], False, "Channel loss"),
    ("prbs", "lane.bit_errors", "", None, 0, None, False, "PRBS7 bit errors, every corner"),
    ("prbs_bits", "lane.bits_checked", "bits", 254, None, None, False, "Bits compared"),
    ("eye_height_ss", "lane.eye_height_mv", "mVppd", 60, None, ["ss"], False, "Eye height, slow"),
    ("eye_width_ss", "lane.eye_width_ui", "UI", 0.4, None, ["ss"], False, "Eye width, slow"),
    ("eye_height", "lane.eye_height_mv", "mVppd", 60, None, None, True, "Eye height"),
    ("eye_width", "lane.eye_width_ui", "UI", 0.4, None, None, True, "Eye width"),
    ("latency_ss", "lane.latency_ui", "UI", None, 24, ["ss"], False, "Latency, slow"),
    ("energy_tt", "lane.energy_pj_per_bit", "pJ/bit", None, 1, ["tt"], False, "Energy"),
    ("pd_eye_error", "lane.pd_eye_error_pct", "%", None, 20, None, False, "Model against lane"),
    ("ctle_peaking_ss", "ctle.peaking_db", "dB", 12, None, ["ss"], False, "Peaking, slow"),
    ("slicer_offset_trimmed", "slicer.offset_trimmed_mv", "mV", None, 10, None, False, "Slicer offset"),
    ("frontend_offset_trimmed", "ctle.frontend_offset_trimmed_mv", "mV", None, 10, None, False,
     "Front-end offset"),
    ("pi_step_ss", "pi.step_ps", "ps", None, 3, ["ss"], False, "PI step, slow"),
    ("pi_inl_ss", "pi.inl_ps", "ps", None, 6, ["ss"], False, "PI INL, slow"),
    ("model_eye_height_ss", "model.eye_height_mv", "mV", 60, None, ["ss"], False, "Model eye, slow"),
    ("timing_margin", "lane.model_timing_margin_ui", "UI", 0.25, None, None, True, "Margin"),
    ("timing_margin_noise", "lane.timing_margin_noise_ui", "UI", 0.25, None, None, True,
     "Margin with noise"),
    ("cdr_lock", "lane.model_cdr_lock_us", "us", None, 4, None, True, "CDR lock"),
]

# every bench's printed figures at each point: {bench: {point: {name: value}}}
LANE = {
    "tt": dict(die=1, bit_errors=0, bits_checked=304, eye_height_mv=274.73, eye_width_ui=0.864,
               latency_ui=13.649, energy_pj_per_bit=0.19803, pd_eye_error_pct=2.4481,
               model_timing_margin_ui=0.44, timing_margin_noise_ui=0.348,
               model_bathtub_opening_1e12_ui=0.812, model_bathtub_opening_noise_1e12_ui=0.616,
               model_cdr_lock_us=1.25),
    "ss": dict(die=1, bit_errors=0, bits_checked=296, eye_height_mv=236.36, eye_width_ui=0.848,
               latency_ui=14.301, energy_pj_per_bit=0.17, pd_eye_error_pct=1.4959,
               model_timing_margin_ui=0.41, timing_margin_noise_ui=0.299,
               model_bathtub_opening_1e12_ui=0.792, model_bathtub_opening_noise_1e12_ui=0.584,
               model_cdr_lock_us=1.75),
    "ff": dict(die=1, bit_errors=0, bits_checked=304, eye_height_mv=249.02, eye_width_ui=0.92,
               latency_ui=13.162, energy_pj_per_bit=0.21, pd_eye_error_pct=8.0461,
               model_timing_margin_ui=0.39, timing_margin_noise_ui=0.161,
               model_bathtub_opening_1e12_ui=0.768, model_bathtub_opening_noise_1e12_ui=0.528,
               model_cdr_lock_us=2.5),
}
PRINTS = {
    "lane": LANE,
    "model": {"ss": dict(eye_height_mv=240.02, boost_code=2, bathtub_opening_1e12_ui=0.804,
                         bathtub_opening_noise_1e12_ui=0.6, training_plot_lock_us=1.5,
                         training_plot_locked=1)},
    "channel": {"tt": dict(loss_8g_db=15.15, pulse_error_pct=0.0621)},
    "ctle": {c: dict(peaking_db=p, frontend_offset_trimmed_mv=o)
             for c, p, o in (("tt", 19.037, 4.6444), ("ss", 17.861, 3.4766), ("ff", 17.566, 7.0049))},
    "slicer": {c: dict(offset_trimmed_mv=o) for c, o in (("tt", 4.572), ("ss", 3.7673), ("ff", 5.2934))},
    "pi": {"ss": dict(step_ps=2.4536, inl_ps=1.5372)},
}


def limits_toml():
    L = ['[[corner]]\nname = "tt"\n', '[[corner]]\nname = "ss"\n', '[[corner]]\nname = "ff"\n']
    for name, fig, unit, lo, hi, corners, stretch, about in ROWS:
        r = [f'[[spec]]\nname = "{name}"\nfigure = "{fig}"\nunit = "{unit}"\nabout = "{about}"']
        if lo is not None:
            r.append(f"min = {lo}")
        if hi is not None:
            r.append(f"max = {hi}")
        if corners:
            r.append(f"corners = {json.dumps(corners)}")
        if stretch:
            r.append("stretch = true")
        L.append("\n".join(r) + "\n")
    return "\n".join(L)


def figure_at(fig, corner):
    bench, _, name = fig.partition(".")
    return PRINTS.get(bench, {}).get(corner, {}).get(name)


def values_and_table():
    vals = ["row,where,value,unit,netlist"]
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for name, fig, unit, lo, hi, corners, stretch, about in ROWS:
        got = {c: figure_at(fig, c) for c in (corners or CORNERS)}
        got = {c: v for c, v in got.items() if v is not None}
        for c, v in got.items():
            vals.append(f"{name},{c},{v:g},{unit},schematic")
        limit = (f"at least {lo:g}" if lo is not None else f"at most {hi:g}")
        worst = min(got.values()) if lo is not None else max(got.values())
        where = [c for c, v in got.items() if v == worst][0]
        met = all((lo is None or v >= lo) and (hi is None or v <= hi) for v in got.values())
        status = ("met" if met else "missed") + " on the schematic" + (" (stretch)" if stretch else "")
        table.append(f"| {about} | {limit} | {worst:g} | {unit} | {where} | {min(got.values()):g} | "
                     f"{max(got.values()):g} | {status} |")
    return "\n".join(vals) + "\n", "\n".join(table) + "\n"


def eye(corner):
    """Six 2-UI traces of a made-up eye whose opening at the best phase (31.25 ps) is the
    corner's eye height."""
    f = LANE[corner]
    h = f["eye_height_mv"]
    ph = np.arange(-31.25, 93.75, 6.25)
    traces = []
    shape = np.cos((ph - 31.25) / 62.5 * np.pi) * 0.3 + 0.7      # 1 at the best phase
    for level, extra in ((1, 0), (-1, 0), (1, 10), (1, 20), (-1, 15), (-1, 30)):
        traces.append(level * (h / 2 + extra) * shape)
    return run_plots.make_data(
        "eye", "lane", corner, f, {"phase_ps": ph, "traces_mv": np.array(traces)},
        {"die": 1, "best_phase_ps": 31.25, "low_one_mv": h / 2, "high_zero_mv": -h / 2},
        source="made-up case (tests/cases/write_results_run.py)")


def die_bathtub(corner):
    f = LANE[corner]
    x = np.linspace(-0.5, 0.5, 41)
    return run_plots.make_data(
        "die_bathtub", "lane", corner, f,
        {"x_ui": x, "log10_ber": np.minimum(0, -16 + 60 * x ** 2),
         "log10_ber_noise": np.minimum(0, -14 + 80 * x ** 2)},
        {"die": 1, "boost_code": 2, "rj_ps": 0.3, "budget_mv": 12.5, "noise_mv_rms": 2.1,
         "cdr_x_ui": -0.03}, source="made-up case (tests/cases/write_results_run.py)")


def model_bathtub():
    f = PRINTS["model"]["ss"]
    x = np.linspace(-0.5, 0.5, 41)
    e = f["eye_height_mv"] * (1 - 4 * x ** 2)
    return run_plots.make_data(
        "model_bathtub", "model", "ss", f,
        {"x_ui": x, "eye_mv": e, "eye_pulse_mv": e + 5, "eye_net_noise_mv": e - 40,
         "log10_ber": np.minimum(0, -16 + 60 * x ** 2), "log10_ber_noise": np.minimum(0, -14 + 80 * x ** 2)},
        {"rj_ps": 0.3, "budget_mv": 12.5, "noise_mv_rms": 2.1, "cdr_x_ui": -0.03},
        source="made-up case (tests/cases/write_results_run.py)")


def training():
    f = PRINTS["model"]["ss"]
    n = 8
    return run_plots.make_data(
        "training", "model", "ss", f,
        {"cal_t_ns": np.arange(n) * 2.0, "cal_de": 32 - np.arange(n), "cal_do": 32 + np.arange(n),
         "cal_ee": np.full(n, 32), "cal_eo": 32 - 2 * np.arange(n), "cdr_t_us": np.arange(10) * 0.5,
         "cdr_err_ui": 0.5 * 0.5 ** np.arange(10)},
        {"ppm": 300.0, "lock_tol_ui": 0.125, "offset_de_mv": 9.0, "offset_do_mv": -6.0,
         "offset_ee_mv": 3.0, "offset_eo_mv": -12.0},
        source="made-up case (tests/cases/write_results_run.py)")


def channel():
    f = np.linspace(10e6, 20e9, 21)
    s21 = 10 ** (-(15.15 * f / 8e9) / 20)
    return run_plots.channel_data(f, s21, PRINTS["channel"]["tt"]["loss_8g_db"], title="bench channel")


def main():
    if OUT.exists():
        shutil.rmtree(OUT)
    spec = OUT / "spec"
    spec.mkdir(parents=True)
    (OUT / "limits.toml").write_text(limits_toml())
    (OUT / "ci-run.txt").write_text("commit abc1234\ndate 2026-12-21\ncores 2\nwall_s 6000\n"
                                    "signoff_wall_s 5400\nmake_test_wall_s 180\n")
    (OUT / "ci-times.txt").write_text("0m1.500s 0m0.500s\n100m30.000s 2m0.000s\n")
    vals, table = values_and_table()
    (spec / "values.csv").write_text(vals)
    (spec / "table.md").write_text(table)
    for bench, points in PRINTS.items():
        for point, figs in points.items():
            d = spec / bench / point
            d.mkdir(parents=True)
            lines = [f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}" for k, v in figs.items()]
            (d / "command.log").write_text("# made-up run (tests/cases/write_results_run.py)\n"
                                           + "\n".join(lines) + "\nbench_cpu_s = 60.0\n")
    for c in CORNERS:
        run_plots.write_data(spec / "lane" / c / run_plots.EYE_FILE, eye(c))
        run_plots.write_data(spec / "lane" / c / run_plots.DIE_BATHTUB_FILE, die_bathtub(c))
    run_plots.write_data(spec / "model/ss" / run_plots.MODEL_BATHTUB_FILE, model_bathtub())
    run_plots.write_data(spec / "model/ss" / run_plots.TRAINING_FILE, training())
    run_plots.write_data(spec / "channel/tt" / run_plots.CHANNEL_FILE, channel())
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
