"""kascaderx.results' plots and the datasheet's key figures, from the made-up run folder
tests/cases/results_run (written by tests/cases/write_results_run.py): each plot's figures are
that run's values.csv figures, and are in the matplotlib figure's text; a missing, garbled or
another run's data file stops it with one line and writes nothing."""
import csv
import json
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from kascaderx import results, run_plots
import plotcheck

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/results_run"


@pytest.fixture(autouse=True)
def small_printed(monkeypatch):
    """The made-up run's logs print the die and no other README figure."""
    monkeypatch.setattr(results, "PRINTED", {"lane": ["die"]})


def args_for(run, tmp, *more):
    # a configuration with no rows of its own: the made-up run's rows are its limits file's
    (tmp / "config.toml").write_text('include = "limits.toml"\n')
    return ["--run", str(run), "--limits", str(CASE / "limits.toml"),
            "--config", str(tmp / "config.toml"), "--ci", str(CASE / "ci-run.txt"),
            "--times", str(CASE / "ci-times.txt"), "--out", str(tmp / "results.md"),
            "--plots", str(tmp / "plots"), *more]


def copy_run(tmp):
    run = tmp / "run"
    shutil.copytree(CASE, run)
    return run


def case_values():
    """{(row, corner): value} of the case's values.csv, read here apart from results.py."""
    with open(CASE / "spec/values.csv", newline="") as f:
        return {(r["row"], r["where"]): float(r["value"]) for r in csv.DictReader(f)}


def printed_plot_lines(text):
    """{png name: {figure: text}} from the `plot PATH: a = 1, b = 2 (...)` lines."""
    out = {}
    for m in re.finditer(r"^plot (\S+): (.*) \(\w+ at \w+, run of commit (\w+)\)$", text, re.M):
        out[pathlib.Path(m.group(1)).name] = dict(kv.split(" = ") for kv in m.group(2).split(", "))
        assert m.group(3) == "abc1234"
    return out


def all_text(fig):
    """Every piece of text that a matplotlib figure draws: titles, labels, legends, notes."""
    import matplotlib.text
    return "\n".join(t.get_text() for t in fig.findobj(matplotlib.text.Text))


def test_each_plots_figures_are_the_runs_values(tmp_path, monkeypatch, capsys):
    kept = plotcheck.capture(monkeypatch)
    assert results.main(args_for(CASE, tmp_path)) == 0
    got = printed_plot_lines(capsys.readouterr().out)
    assert sorted(got) == sorted(["eye_tt.png", "bathtub_die1_tt.png", "bathtub_die1_ss.png",
                                  "bathtub_die1_ff.png", "bathtub_ss.png", "training_ss.png",
                                  "channel_loss.png"])
    v = case_values()
    # the eye plot against lane.eye_height_mv and lane.eye_width_ui at tt (row eye_height/width)
    assert got["eye_tt.png"] == {"eye_height_mv": results._num(v["eye_height", "tt"]),
                                 "eye_width_ui": results._num(v["eye_width", "tt"])}
    assert got["eye_tt.png"] == {"eye_height_mv": "274.73", "eye_width_ui": "0.864"}
    # the die-1 bathtub's margins at each corner, not swapped (0.348 / 0.299 / 0.161)
    for c in ("tt", "ss", "ff"):
        b = got[f"bathtub_die1_{c}.png"]
        assert b["timing_margin_noise_ui"] == results._num(v["timing_margin_noise", c])
        assert b["model_timing_margin_ui"] == results._num(v["timing_margin", c])
    assert got["bathtub_die1_ff.png"]["timing_margin_noise_ui"] == "0.161"
    assert got["bathtub_ss.png"]["eye_height_mv"] == results._num(v["model_eye_height_ss", "ss"])
    assert got["channel_loss.png"]["loss_8g_db"] == results._num(v["channel_loss", "tt"])
    # the same numbers in each figure's own text, with the run's commit
    assert len(kept) == 7
    texts = {p: all_text(f) for p, f in zip(
        ["eye_tt.png", "bathtub_die1_tt.png", "bathtub_die1_ss.png", "bathtub_die1_ff.png",
         "bathtub_ss.png", "training_ss.png", "channel_loss.png"], kept)}
    for png, figs in got.items():
        assert "sign-off run of commit abc1234" in texts[png], png
        for name, value in figs.items():
            if name != "training_plot_locked":
                assert value in texts[png], (png, name, value)
    assert "height 274.73 mV, width 0.864 UI" in texts["eye_tt.png"]
    assert "margin 0.39 UI, 0.161 UI with noise" in texts["bathtub_die1_ff.png"]
    assert "margin 0.44 UI, 0.348 UI with noise" in texts["bathtub_die1_tt.png"]
    assert "8 GHz: -15.15 dB" in texts["channel_loss.png"]
    assert "locked (+-0.125 UI to the end) after 1.5 us" in texts["training_ss.png"]
    for png in got:
        assert plotcheck.png_size(tmp_path / "plots" / png)[0] > 300


def test_the_eye_plot_draws_the_opening_at_the_best_phase(tmp_path, monkeypatch):
    kept = plotcheck.capture(monkeypatch)
    data = run_plots.read_data(CASE / "spec/lane/tt/plot_eye.json", "eye")
    run_plots.draw_eye(data, tmp_path / "e.png", "x")
    (ax,) = kept[-1].axes
    lines = plotcheck.curves(ax)
    x, y = lines["eye height 274.73 mV"]
    assert list(x) == [31.25, 31.25] and y[1] - y[0] == pytest.approx(274.73)
    x, y = lines["traces"]
    assert (~(x == x)).sum() == 6          # six traces, each ended by a NaN


def break_file(run, rel, change):
    path = run / "spec" / rel
    if change is None:
        path.unlink()
    elif callable(change):
        data = json.loads(path.read_text())
        change(data)
        path.write_text(json.dumps(data))
    else:
        path.write_text(change)


def _set(part, key, value):
    def f(d):
        d[part][key] = value
    return f


def _drop(part, key):
    def f(d):
        del d[part][key]
    return f


@pytest.mark.parametrize("rel, change, words", [
    ("lane/tt/plot_eye.json", None, "cannot read the plot data"),
    ("lane/ss/plot_bathtub_die.json", None, "cannot read the plot data"),
    ("channel/tt/plot_channel_loss.json", "{not json", "is not a JSON plot data file"),
    ("lane/tt/plot_eye.json", _set("figures", "eye_width_ui", 0.88), "eye_width_ui = 0.88 is not the run's 0.864"),
    ("lane/ff/plot_bathtub_die.json", _set("figures", "timing_margin_noise_ui", 0.26), "not the run's 0.161"),
    ("lane/ff/plot_bathtub_die.json", _drop("figures", "timing_margin_noise_ui"), "lacks figure timing_margin_noise_ui"),
    ("lane/tt/plot_bathtub_die.json", _drop("curves", "log10_ber_noise"), "curve log10_ber_noise is missing"),
    ("model/ss/plot_bathtub.json", _set("curves", "eye_mv", [1.0, None]), "not finite"),
    ("model/ss/plot_training.json", _set("curves", "cdr_err_ui", [0.1, 0.2]), "not one length"),
    ("model/ss/plot_bathtub.json", lambda d: d.update(kind="eye"), "'eye' plot data, not 'model_bathtub'"),
    ("lane/tt/plot_eye.json", _set("params", "low_one_mv", 100.0), "is not the eye height"),
    ("lane/ss/plot_bathtub_die.json", _set("params", "die", 2), "die 2"),
    ("channel/tt/command.log", "bench_cpu_s = 1\n", "does not print loss_8g_db"),
])
def test_a_missing_garbled_or_other_runs_plot_data_fails_and_writes_nothing(tmp_path, rel, change, words):
    run = copy_run(tmp_path)
    break_file(run, rel, change)
    with pytest.raises(results.ResultsError) as err:
        results.main(args_for(run, tmp_path))
    assert words in str(err.value) and "\n" not in str(err.value)
    assert not (tmp_path / "results.md").exists() and not (tmp_path / "plots").exists()


def test_one_corners_data_in_anothers_folder_fails(tmp_path):
    run = copy_run(tmp_path)
    shutil.copy(run / "spec/lane/ss/plot_bathtub_die.json", run / "spec/lane/ff/plot_bathtub_die.json")
    with pytest.raises(results.ResultsError, match="at ss, not lane's at ff"):
        results.main(args_for(run, tmp_path))
    shutil.copy(CASE / "spec/lane/ff/plot_bathtub_die.json", run / "spec/lane/ff/plot_bathtub_die.json")
    assert results.main(args_for(run, tmp_path)) == 0


def test_a_plot_figure_that_values_csv_gives_otherwise_fails(tmp_path):
    """The log and the data agree but values.csv (what the tables print) does not."""
    run = copy_run(tmp_path)
    p = run / "spec/values.csv"
    p.write_text(p.read_text().replace("eye_width,tt,0.864", "eye_width,tt,0.88"))
    with pytest.raises(results.ResultsError, match="eye_width_ui = 0.864 is not values.csv's 0.88"):
        results.main(args_for(run, tmp_path))


def test_entry_point_prints_one_line_for_missing_plot_data(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec/model/ss/plot_training.json").unlink()
    p = subprocess.run([sys.executable, "-c", "import sys; from kascaderx import results, errors; "
                        "results.PRINTED = {'lane': ['die']}; "
                        "sys.exit(errors.run_main('results', results.main, sys.argv[1:]))",
                        *args_for(run, tmp_path)], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2 and p.stderr.count("\n") == 1
    assert p.stderr.startswith("results: cannot read the plot data") and "plot_training.json" in p.stderr


def sheet(tmp):
    path = tmp / "datasheet.md"
    path.write_text(f"# sheet\nintro\n{results.KEY_BEGIN}\nold 1 2 3\n{results.KEY_END}\n## 1. rest\n")
    return path


def test_datasheet_key_figures_from_the_run(tmp_path):
    path = sheet(tmp_path)
    assert results.main(args_for(CASE, tmp_path, "--no-plots", "--datasheet", str(path))) == 0
    text = path.read_text()
    assert text.startswith("# sheet\nintro\n" + results.KEY_BEGIN) and text.endswith(results.KEY_END + "\n## 1. rest\n")
    assert "old 1 2 3" not in text and "commit `abc1234`" in text
    assert "| eye height at the slicer input | `eye_height_ss` |  | 236.36 |  | mVppd | at least 60 | met on the schematic | schematic |" in text
    assert ("| timing margin at 1e-12 with device noise | `timing_margin_noise` | 0.348 | 0.299 | 0.161 | UI | "
            "at least 0.25 (stretch) | missed on the schematic (stretch) | model (the link model on the "
            "sign-off die's schematic block runs) |") in text
    assert "| CDR lock at +-300 ppm | `cdr_lock` | 1.25 | 1.75 | 2.5 | us | at most 4 (stretch) |" in text
    assert "| `pd_eye_error` | 2.4481 | 1.4959 | 8.0461 | % | at most 20 | met on the schematic | model against schematic |" in text
    for name, _words, _tag in results.KEY_ROWS:
        assert f"| `{name}` |" in text
    assert not (tmp_path / "plots").exists()


def test_a_key_row_missing_from_the_run_or_the_limits_fails(tmp_path):
    run = copy_run(tmp_path)
    p = run / "spec/values.csv"
    p.write_text("".join(l for l in p.read_text().splitlines(True) if not l.startswith("cdr_lock,ss")))
    path = sheet(tmp_path)
    with pytest.raises(results.ResultsError, match="key figure row cdr_lock has no value at ss"):
        results.main(args_for(run, tmp_path, "--no-plots", "--datasheet", str(path)))
    assert "old 1 2 3" in path.read_text() and not (tmp_path / "results.md").exists()
    rows, corners = results.read_limits(CASE / "limits.toml")
    values = results.read_values(CASE / "spec/values.csv", corners)
    status = results.read_status(CASE / "spec/table.md", rows)
    ci = results.read_ci(CASE / "ci-run.txt")
    with pytest.raises(results.ResultsError, match="row latency is not a row"):
        results.key_figures(rows, corners, values, status, ci, [("latency", "x", "schematic")])


def test_datasheet_without_key_markers_fails(tmp_path):
    path = tmp_path / "datasheet.md"
    path.write_text(f"# sheet\n{results.BEGIN}\n{results.END}\n")
    with pytest.raises(results.ResultsError, match="the datasheet lacks the key-figure markers"):
        results.main(args_for(CASE, tmp_path, "--no-plots", "--datasheet", str(path)))
    assert not (tmp_path / "results.md").exists()


def test_the_real_limits_file_holds_every_key_row():
    rows, _ = results.read_limits(ROOT / "signoff/kascaderx.limits.toml")
    names = {r["name"] for r in rows}
    assert [n for n, _w, _t in results.KEY_ROWS if n not in names] == []


def test_the_datasheet_holds_the_key_figure_markers_once():
    text = (ROOT / "docs/datasheet.md").read_text()
    assert text.count(results.KEY_BEGIN) == 1 and text.count(results.KEY_END) == 1
    assert text.index(results.KEY_BEGIN) < text.index("## 1.")


def test_made_data_refuses_a_non_finite_figure():
    with pytest.raises(run_plots.PlotDataError, match="loss_8g_db is not finite"):
        run_plots.channel_data([1e9, 8e9], [0.5, 0.2], float("nan"))


def test_eye_data_of_a_known_waveform():
    """A +-100 mV NRZ of 25 ps linear edges from 0 s: folded, its opening at the best phase is
    the eye's height (200 mV, flat between the edges), one 2-UI trace a bit but the last two."""
    import numpy as np
    from kascaderx import measure
    ui = 62.5e-12
    bits = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0]
    t = np.arange(-ui, (len(bits) + 1) * ui, 0.25e-12)
    level = np.array([2 * b - 1 for b in bits], float) * 0.1
    # each bit's edge from its start to 25 ps after it, from the bit before's level
    before = np.concatenate([level[:1], level[:-1]])
    v = np.interp(t, (np.arange(len(bits)) * ui)[:, None].repeat(2, 1).ravel()
                  + np.tile([0, 25e-12], len(bits)), np.column_stack([before, level]).ravel())
    eye = measure.fold_eye(t, v, bits, 0.0)
    data = run_plots.read_back(run_plots.eye_data(t, v, bits, 0.0, eye, "tt", die=1))
    assert data["figures"]["eye_height_mv"] == pytest.approx(200.0)
    assert data["params"]["low_one_mv"] - data["params"]["high_zero_mv"] == pytest.approx(200.0)
    assert 25.0 - 1e-9 <= data["params"]["best_phase_ps"] < 62.5   # after the edge, not in it
    assert data["curves"]["traces_mv"].shape == (len(bits) - 2, 250)
    assert data["curves"]["phase_ps"][0] == pytest.approx(-31.25)


def test_a_design_runs_plot_names_its_command_and_commit():
    label = run_plots.design_label("make lane")
    assert re.fullmatch(r"design run `make lane` on commit \w+( \+ changes)?", label)
