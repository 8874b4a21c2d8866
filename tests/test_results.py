"""kascaderx.results: the results tables from a sign-off run's files; kascaderx.benchcpu."""
import pathlib
import subprocess
import sys

import pytest

from kascaderx import benchcpu, results

LIMITS = '''
[[corner]]
name = "tt"
[[corner]]
name = "ss"
[[corner]]
name = "ff"
[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 60
unit = "mV"
about = "Eye"
[[spec]]
name = "pi_step_ss"
figure = "pi.step_ps"
max = 3
unit = "ps"
corners = ["ss"]
about = "Step | slow"
[[spec]]
name = "pi_step_die"
figure = "lane.pi_step_ps"
max = 3
unit = "ps"
stretch = true
'''

# as signoff writes it: each row named by its `about` (a `|` in it as `\|`), or by its name
HEAD = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
"""
EYE = "| Eye | at least 60 | 188.4 | mV | ff | 188.4 | 259 | met on the schematic |\n"
STEP = "| Step \\| slow | at most 3 | 2.67 | ps | ss | 2.67 | 2.67 | met on the schematic |\n"
DIE = "| pi_step_die | at most 3 |  | ps |  |  |  | not measured (stretch) |\n"
TABLE = HEAD + EYE + STEP + DIE

VALUES = """row,where,value,unit,netlist
eye_height,tt,259.0,mV,schematic
eye_height,ss,220.6,mV,schematic
eye_height,ff,188.4,mV,schematic
pi_step_ss,ss,2.67,ps,schematic
"""


@pytest.fixture(autouse=True)
def small_printed(monkeypatch):
    """The printed figures these runs' logs hold (the product's list follows the real benches)."""
    monkeypatch.setattr(results, "PRINTED", {"lane": ["eye_height_mv"], "pi": []})


def make_run(tmp, values=VALUES, table=TABLE, logs=None, ci=None, times=None):
    run = tmp / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec/values.csv").write_text(values)
    (run / "spec/table.md").write_text(table)
    logs = logs if logs is not None else {("lane", "tt"): 600.0, ("lane", "ss"): 1200.0,
                                          ("lane", "ff"): 900.0, ("pi", "ss"): 60.0}
    for (bench, point), cpu in logs.items():
        d = run / "spec" / bench / point
        d.mkdir(parents=True)
        line = "" if cpu is None else f"bench_cpu_s = {cpu}\n"
        value = {"tt": 259.0, "ss": 220.6, "ff": 188.4}[point]
        (d / "command.log").write_text(f"# a comment = 3\neye_height_mv = {value}\n"
                                       f"note = text\n{line}bench_wall_s = 3.0\n")
    (tmp / "limits.toml").write_text(LIMITS)
    (tmp / "config.toml").write_text('include = "limits.toml"\n')
    (tmp / "ci.txt").write_text(ci if ci is not None else
                                "commit abc1234\ndate 2026-12-21\ncores 2\nwall_s 6000\nsignoff_wall_s 5400\n")
    (tmp / "times.txt").write_text(times if times is not None else "0m1.500s 0m0.500s\n100m30.000s 2m0.000s\n")
    return ["--run", str(run), "--limits", str(tmp / "limits.toml"),
            "--config", str(tmp / "config.toml"), "--ci", str(tmp / "ci.txt"),
            "--times", str(tmp / "times.txt"), "--out", str(tmp / "results.md"), "--no-plots"]


def test_known_run_gives_each_figure_at_its_corner(tmp_path):
    args = make_run(tmp_path)
    assert results.main(args) == 0
    text = (tmp_path / "results.md").read_text()
    # the row's three corners in the limits file's order, not swapped
    assert "| `eye_height` | `lane.eye_height_mv` | 259 | 220.6 | 188.4 | mV | at least 60 | met on the schematic |" in text
    assert "| `pi_step_ss` | `pi.step_ps` |  | 2.67 |  | ps | at most 3 | met on the schematic |" in text
    assert "not measured (stretch)" in text
    # CPU: 102.5 min of times in all (1.5 + 0.5 + 6030 + 120 s = 6152 s), wall 100.0 min
    assert "102.5 CPU minutes" in text and "100.0 minutes of wall time" in text
    assert "90.0 of them in `signoff run`" in text and "on 2 cores" in text
    assert "commit `abc1234`" in text
    # benches ordered by their total, the larger first, in minutes a corner
    lane = text.index("| `lane` | 10.0 | 20.0 | 15.0 | 3 | 45.0 |")
    pi = text.index("| `pi` |  | 1.0 |  | 1 | 1.0 |")
    assert lane < pi
    assert "| 46.0 |" in text


def test_status_is_matched_by_row_name_in_any_order(tmp_path):
    """The table's lines in another order (and a blank line) give each row its own status."""
    table = HEAD + DIE + "\n" + STEP.replace("met on the schematic", "not met on the schematic") + EYE
    args = make_run(tmp_path, table=table)
    assert results.main(args) == 0
    text = (tmp_path / "results.md").read_text()
    assert "| `eye_height` | `lane.eye_height_mv` | 259 | 220.6 | 188.4 | mV | at least 60 | met on the schematic |" in text
    assert "| `pi_step_ss` | `pi.step_ps` |  | 2.67 |  | ps | at most 3 | not met on the schematic |" in text
    assert "| `pi_step_die` | `lane.pi_step_ps` |  |  |  | ps | at most 3 (stretch) | not measured (stretch) |" in text
    # the rows stay in the limits file's order
    assert text.index("`eye_height`") < text.index("`pi_step_ss`") < text.index("`pi_step_die`")


# The table that `signoff sim signoff/kascaderx.toml sdc` wrote (build/signoff/kascaderx.sim.sdc,
# commit 2a30630), its two lines in the other order.
SIM_SDC = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Period of the 2 GHz stream clock as the timer reads the constraints on the synthesised netlist | at most 0.5 | 0.5 | ns | tt | 0.5 | 0.5 | met |
| Period of the 500 MHz word clock as the timer reads the constraints on the synthesised netlist | at most 2 | 2 | ns | tt | 2 | 2 | met |
"""


def test_signoffs_own_table_matches_the_limits_files_rows(tmp_path):
    rows, _ = results.read_limits(pathlib.Path(__file__).resolve().parents[1] / "signoff/kascaderx.limits.toml")
    rows = [r for r in rows if r["name"] in ("sdc_word_clock", "sdc_stream_clock")]
    assert [r["name"] for r in rows] == ["sdc_word_clock", "sdc_stream_clock"]
    path = tmp_path / "table.md"
    path.write_text(SIM_SDC.replace("0.5 | 0.5 | met", "0.5 | 0.5 | not met"))
    assert results.read_status(path, rows) == {"sdc_word_clock": "met", "sdc_stream_clock": "not met"}


OWN = '''include = "limits.toml"
[[spec]]
name = "logic_own"
figure = "logic.own_failures"
max = 0
corners = ["tt"]
about = "Own failures"
'''


def test_the_configurations_own_rows_join_the_limits_files(tmp_path):
    args = make_run(tmp_path, values=VALUES + "logic_own,tt,0,,schematic\n",
                    table=TABLE + "| Own failures | at most 0 | 0 |  | tt | 0 | 0 | met |\n")
    (tmp_path / "config.toml").write_text(OWN)
    results.main(args)
    own = [ln for ln in (tmp_path / "results.md").read_text().splitlines() if "`logic_own`" in ln]
    assert len(own) == 1 and "`logic.own_failures`" in own[0] and "met" in own[0]
    rows, _ = results.read_limits(tmp_path / "limits.toml", tmp_path / "config.toml")
    assert [r["name"] for r in rows] == ["eye_height", "pi_step_ss", "pi_step_die", "logic_own"]
    # with a configuration of no rows of its own the row is one the limits file lacks: it stops
    (tmp_path / "bare.toml").write_text('include = "limits.toml"\n')
    with pytest.raises(results.ResultsError, match="logic_own"):
        results.main(args[:args.index("--config")] + args[args.index("--config") + 2:]
                     + ["--config", str(tmp_path / "bare.toml")])
    # a row in both files stops it
    (tmp_path / "config.toml").write_text(OWN.replace('"logic_own"', '"eye_height"'))
    with pytest.raises(results.ResultsError, match="both"):
        results.read_limits(tmp_path / "limits.toml", tmp_path / "config.toml")
    with pytest.raises(results.ResultsError):
        results.read_limits(tmp_path / "limits.toml", tmp_path / "none.toml")


def test_two_rows_of_one_label_cannot_be_matched(tmp_path):
    args = make_run(tmp_path)
    (tmp_path / "limits.toml").write_text(LIMITS.replace('about = "Step | slow"', 'about = "Eye"'))
    with pytest.raises(results.ResultsError, match="share the label"):
        results.main(args)
    assert not (tmp_path / "results.md").exists()


def test_the_run_line_claims_only_what_the_record_holds(tmp_path):
    args = make_run(tmp_path)
    assert results.main(args) == 0
    text = (tmp_path / "results.md").read_text()
    assert "Run: `.ci/run` on commit `abc1234`, 2026-12-21, on 2 cores" in text
    assert "clean" not in text


def test_benches_ordered_by_total_either_way(tmp_path):
    args = make_run(tmp_path, logs={("lane", "tt"): 60.0, ("pi", "ss"): 600.0})
    assert results.main(args) == 0
    text = (tmp_path / "results.md").read_text()
    assert text.index("| `pi` |") < text.index("| `lane` |")


def test_readme_block_is_replaced_between_markers(tmp_path):
    args = make_run(tmp_path)
    readme = tmp_path / "README.md"
    readme.write_text(f"# x\nbefore\n{results.BEGIN}\nold table 1 2 3\n{results.END}\nafter\n")
    assert results.main(args + ["--readme", str(readme)]) == 0
    text = readme.read_text()
    assert "old table" not in text and text.startswith("# x\nbefore\n") and text.endswith("after\n")
    assert "| `eye_height` |" in text


@pytest.mark.parametrize("change", [
    dict(values="row,where,value\neye_height,tt,1\n"),                       # header garbled
    dict(values=VALUES + "eye_height,tt,250,mV,schematic\n"),                   # a point twice
    dict(values=VALUES.replace("259.0", "nan")),                               # not finite
    dict(values=VALUES.replace("259.0", "abc")),                               # not a number
    dict(values=VALUES + "eye_height,tt_hot,1,mV,schematic\n"),                # unknown point
    dict(values=VALUES + "other_row,tt,1,mV,schematic\n"),                     # unknown row
    dict(logs={("lane", "tt"): None}),                                         # no cpu line
    dict(logs={}),                                                             # no bench ran
    dict(ci="commit abc\ndate 2026-12-21\ncores two\nwall_s 1\nsignoff_wall_s 1\n"),
    dict(ci="commit abc\n"),
    dict(times="0m1.5s\n"),
    dict(times="0m1.5s 0m0.5s\n1h2m 0m1s\n"),
])
def test_garbled_or_missing_input_fails_and_writes_nothing(tmp_path, change):
    args = make_run(tmp_path, **change)
    with pytest.raises(results.ResultsError):
        results.main(args)
    assert not (tmp_path / "results.md").exists()


@pytest.mark.parametrize("table, words", [
    (HEAD + EYE + STEP, "lacks the rows pi_step_die"),
    (HEAD + DIE + STEP + DIE + EYE, "row pi_step_die ('pi_step_die') given twice"),
    (HEAD + EYE + STEP + DIE.replace("pi_step_die", "Die step"), "'Die step' is no row"),
    (HEAD + EYE + STEP.replace("Step \\| slow", "Step | slow") + DIE, "line 4: not the eight cells"),
    (HEAD + EYE + STEP + DIE.replace(" | ps | ", " | ns | "), "row pi_step_die in 'ns'"),
    (HEAD + EYE + STEP + "| pi_step_die | at most 3 |  | ps |  |  |\n", "line 5: not the eight cells"),
    (HEAD + EYE + STEP + DIE.replace("not measured (stretch)", ""), "line 5: not the eight cells"),
    (HEAD + EYE + "garbled line\n" + STEP + DIE, "line 4: not a table line"),
    (HEAD.replace("| Row |", "| Name |") + EYE + STEP + DIE, "header line"),
    (HEAD.replace("|---|---|---|---|---|---|---|---|", "| x |") + EYE + STEP + DIE, "header line"),
    ("", "header line"),
])
def test_a_garbled_or_incomplete_status_table_fails_and_writes_nothing(tmp_path, table, words):
    args = make_run(tmp_path, table=table)
    with pytest.raises(results.ResultsError) as err:
        results.main(args)
    assert words in str(err.value) and "\n" not in str(err.value)
    assert not (tmp_path / "results.md").exists()


def test_missing_files_fail(tmp_path):
    args = make_run(tmp_path)
    (tmp_path / "run/spec/values.csv").unlink()
    with pytest.raises(results.ResultsError):
        results.main(args)
    args = make_run(tmp_path / "b")
    (tmp_path / "b/times.txt").unlink()
    with pytest.raises(results.ResultsError):
        results.main(args)


def test_readme_without_markers_fails(tmp_path):
    args = make_run(tmp_path)
    readme = tmp_path / "README.md"
    readme.write_text("# no markers\n")
    with pytest.raises(results.ResultsError):
        results.main(args + ["--readme", str(readme)])
    assert readme.read_text() == "# no markers\n" and not (tmp_path / "results.md").exists()


def test_entry_point_prints_one_line_and_exits_2(tmp_path):
    args = make_run(tmp_path, values="garbled\n")
    p = subprocess.run([sys.executable, "-m", "kascaderx.results", *args], capture_output=True,
                       text=True, cwd=pathlib.Path(__file__).resolve().parents[1])
    assert p.returncode == 2
    assert p.stderr.count("\n") == 1 and p.stderr.startswith("results: ")


def test_benchcpu_counts_the_child_and_keeps_its_exit_code(tmp_path, capfd):
    script = tmp_path / "burn.py"
    script.write_text("import sys, time\nt = time.process_time()\n"
                      "while time.process_time() - t < 0.4: pass\nprint('x = 1')\nsys.exit(3)\n")
    assert benchcpu.main([str(script)]) == 3
    out = capfd.readouterr().out.splitlines()
    assert out[0] == "x = 1"
    cpu = float(out[1].split(" = ")[1])
    wall = float(out[2].split(" = ")[1])
    assert out[1].startswith("bench_cpu_s = ") and out[2].startswith("bench_wall_s = ")
    # 0.4 s burnt: not 0, not doubled
    assert 0.35 <= cpu < 0.8 and wall >= 0.35


def test_benchcpu_refuses_a_missing_script(tmp_path, capfd):
    assert benchcpu.main([str(tmp_path / "none.py")]) == 2
    assert "no bench script" in capfd.readouterr().err
    assert benchcpu.main([]) == 2


def test_printed_figures_at_their_corners_and_a_missing_one_fails(tmp_path, monkeypatch):
    args = make_run(tmp_path)
    assert results.main(args) == 0
    assert "| `lane.eye_height_mv` | 259 | 220.6 | 188.4 |" in (tmp_path / "results.md").read_text()
    monkeypatch.setattr(results, "PRINTED", {"lane": ["eye_height_mv", "code_pi"]})
    (tmp_path / "results.md").unlink()
    with pytest.raises(results.ResultsError, match="code_pi"):
        results.main(args)
    assert not (tmp_path / "results.md").exists()
    monkeypatch.setattr(results, "PRINTED", {"model": ["eye_height_mv"]})
    with pytest.raises(results.ResultsError, match="model"):
        results.main(args)
