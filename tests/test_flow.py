"""Tests of the flow bench's read-back (flow/flow.py): figures from the timer's output, the
detailed router's violation count, and the bench's figures in ns. The inputs are typed-in
read-back text and metrics in the form flow/readback.tcl and the stock flow write them."""
import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.00e-04   2.00e-05   1.00e-08   1.20e-04  40.0%
Combinational          5.00e-05   1.00e-04   1.00e-08   1.50e-04  50.0%
----------------------------------------------------------------
Total                  {tot_i}   1.20e-04   2.00e-08   {total}  100.0%
"""


def readback_text(check="", usage_total=10449, activity=None, annotation=("7960", "40"), **over):
    f = {
        "period_ck2g": "500.000000", "period_ck500m": "2000.000000",
        "setup_slack_slow": "21.5", "setup_endpoint_slow": "u_regs.r/D",
        "hold_slack_slow": "48.7", "hold_endpoint_slow": "u_deser.a/D",
        "setup_slack_fast": "123.0", "setup_endpoint_fast": "u_deser.b/D",
        "hold_slack_fast": "-7.25", "hold_endpoint_fast": "u_deser.c/D",
        "derate_late_pct": "5.000", "derate_early_pct": "4.000",
        "instances": "10449", "instance_area_um2": "1166.5", "core_area_um2": "1100.0",
        "die_area_um2": "1300.0", "tie_cells": "513",
    }

    f.update(over)
    lines = [f"readback {k} {v}" for k, v in f.items() if v is not None]
    lines += ["readback_check_setup_begin"] + ([check] if check else []) + ["readback_check_setup_end"]
    for corner, total in (("slow", "2.50e-04"), ("fast", "4.75e-04")):
        lines += [f"readback_power_begin {corner}",
                  POWER.format(tot_i="1.50e-04", total=total), f"readback_power_end {corner}"]
    if activity is not None:
        lines += ["readback_activity_annotation_begin", "Pin activity sources",
                  "---------------------"]
        lines += [f"vcd         {annotation[0]}"] if annotation[0] is not None else []
        lines += [f"unannotated     {annotation[1]}", "readback_activity_annotation_end"]
        for corner, total in zip(("slow", "fast"), activity):
            lines += [f"readback_power_activity_begin {corner}",
                      POWER.format(tot_i="1.50e-04", total=total),
                      f"readback_power_activity_end {corner}"]
    lines += ["readback_area_begin", "Design area 463 um^2 41% utilization.", "readback_area_end"]
    lines += ["readback_cell_usage_begin", "Cell type report:                       Count       Area",
              "  Fill cell                              5863     643.63",
              "  Tap cell                                316       9.21",
              "  Sequential cell                         511     193.71",
              "  Multi-Input combinational cell         3759     320.00",
              f"  Total                                 {usage_total}    1166.55",
              "readback_cell_usage_end", "readback done"]
    return "\n".join(lines) + "\n"


def test_readback_known_values():
    fig = flow.parse_readback(readback_text())
    assert fig["setup_slack_slow"] == 21.5
    assert fig["hold_slack_fast"] == -7.25          # the sign survives
    assert fig["power_slow_w"] == pytest.approx(2.5e-4)
    assert fig["power_fast_w"] == pytest.approx(4.75e-4)   # each corner its own section
    assert fig["utilisation_pct"] == 41.0
    assert fig["design_area_um2"] == 463.0
    assert fig["hold_endpoint_fast"] == "u_deser.c/D"
    assert fig["cells"] == 10449 - 5863 - 316           # fill and tap cells left out
    assert fig["registers"] == 511


def test_cell_usage_that_disagrees_with_the_database_fails():
    with pytest.raises(flow.FlowError, match="cell usage"):
        flow.parse_readback(readback_text(usage_total=10448))


def test_figures_in_ns_and_named_by_corner():
    out = flow.figures(flow.parse_readback(readback_text()), 0)
    assert out["stream_clock_period_ns"] == pytest.approx(0.5)
    assert out["word_clock_period_ns"] == pytest.approx(2.0)
    assert out["setup_slack_ss_ns"] == pytest.approx(0.0215)
    assert out["hold_slack_ss_ns"] == pytest.approx(0.0487)
    assert out["setup_slack_ff_ns"] == pytest.approx(0.123)
    assert out["hold_slack_ff_ns"] == pytest.approx(-0.00725)
    assert out["power_ss_mw"] == pytest.approx(0.25)
    assert out["power_ff_mw"] == pytest.approx(0.475)
    assert out["route_violations"] == 0


@pytest.mark.parametrize("late,early,want", [("5.0", "4.0", 4.0), ("4.0", "5.0", 4.0),
                                             ("5.0", "5.0", 5.0),
                                             ("4.999999486896067", "4.999996306373744", 5.0)])
def test_derate_is_the_smaller_of_early_and_late(late, early, want):
    text = readback_text(derate_late_pct=late, derate_early_pct=early)
    assert flow.figures(flow.parse_readback(text), 0)["derate_pct"] == pytest.approx(want)


@pytest.mark.parametrize("name", ["period_ck2g", "setup_slack_fast", "hold_slack_slow",
                                  "derate_early_pct", "instances"])
def test_a_missing_figure_fails(name):
    with pytest.raises(flow.FlowError, match=name):
        flow.parse_readback(readback_text(**{name: None}))


def test_a_garbled_figure_fails():
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.parse_readback(readback_text(setup_slack_slow="INF?"))


def test_a_timer_warning_fails():
    text = readback_text(check="Warning: There is 1 input port missing set_input_delay.")
    with pytest.raises(flow.FlowError, match="check_setup"):
        flow.parse_readback(text)


@pytest.mark.parametrize("cut", ["readback_power_begin fast", "readback_area_begin",
                                 "readback_check_setup_begin", "readback_cell_usage_begin"])
def test_a_missing_report_section_fails(cut):
    text = readback_text().replace(cut + "\n", "")
    with pytest.raises(flow.FlowError):
        flow.parse_readback(text)


def test_a_period_that_is_not_positive_fails():
    fig = flow.parse_readback(readback_text(period_ck2g="0"))
    with pytest.raises(flow.FlowError, match="period"):
        flow.figures(fig, 0)


def route_folder(tmp_path, metrics, log):
    d = flow.folders(tmp_path)["logs"]
    d.mkdir(parents=True)
    if metrics is not None:
        (d / "5_2_route.json").write_text(json.dumps(metrics))
    if log is not None:
        (d / "5_2_route.log").write_text(log)
    return tmp_path


LOG = ("[INFO DRT-0199]   Number of violations = 797.\n"
       "[INFO DRT-0199]   Number of violations = 52.\n"
       "[INFO DRT-0199]   Number of violations = {n}.\n")


def test_route_violations_last_count(tmp_path):
    w = route_folder(tmp_path, {"detailedroute__route__drc_errors": 3}, LOG.format(n=3))
    assert flow.route_violations(w) == 3


def test_route_violations_disagreeing_reports_fail(tmp_path):
    w = route_folder(tmp_path, {"detailedroute__route__drc_errors": 0}, LOG.format(n=52))
    with pytest.raises(flow.FlowError, match="violations"):
        flow.route_violations(w)


@pytest.mark.parametrize("metrics,log", [(None, LOG.format(n=0)),
                                         ({"other": 1}, LOG.format(n=0)),
                                         ({"detailedroute__route__drc_errors": 0}, None),
                                         ({"detailedroute__route__drc_errors": 0}, "no count\n")])
def test_route_violations_missing_report_fails(tmp_path, metrics, log):
    w = route_folder(tmp_path, metrics, log)
    with pytest.raises(flow.FlowError):
        flow.route_violations(w)


# --- the power from a trained run's activity ----------------------------------------------------
ACT = ("1.60e-03", "3.20e-03")      # W at slow and fast


def test_activity_power_known_values_and_energy_per_bit():
    fig = flow.parse_readback(readback_text(activity=ACT), activity=True)
    assert (fig["activity_pins"], fig["activity_pins_annotated"]) == (8000, 7960)
    assert fig["power_act_slow_w"] == pytest.approx(1.6e-3)
    assert fig["power_act_fast_w"] == pytest.approx(3.2e-3)     # each corner its own section
    assert fig["power_slow_w"] == pytest.approx(2.5e-4)        # the default's apart
    assert fig["activity_annotated_pct"] == pytest.approx(99.5)
    out = flow.activity_figures(fig)
    assert out["power_act_ss_mw"] == pytest.approx(1.6)
    assert out["power_act_ff_mw"] == pytest.approx(3.2)
    # 1.6 mW at 16 Gb/s is 0.1 pJ/b; 3.2 mW 0.2 pJ/b; the default's 0.25 mW 0.015625 pJ/b
    assert out["logic_pj_per_bit_ss"] == pytest.approx(0.1)
    assert out["logic_pj_per_bit_ff"] == pytest.approx(0.2)
    assert out["logic_pj_per_bit_default_ss"] == pytest.approx(0.015625)
    assert out["logic_pj_per_bit_default_ff"] == pytest.approx(0.0296875)
    # only what the bench measured: no other block's energy typed in beside the logic's
    assert not [k for k in out if k.startswith("rx_")]


def test_tie_cells_read_back():
    out = flow.figures(flow.parse_readback(readback_text(tie_cells="52")), 0)
    assert out["tie_cells"] == 52


@pytest.mark.parametrize("cut", ["readback_power_activity_begin slow",
                                 "readback_power_activity_begin fast",
                                 "readback_activity_annotation_begin", "vcd "])
def test_a_missing_activity_section_fails(cut):
    text = "\n".join(ln for ln in readback_text(activity=ACT).splitlines()
                     if not ln.startswith(cut)) + "\n"
    with pytest.raises(flow.FlowError):
        flow.parse_readback(text, activity=True)


def test_activity_sections_are_not_needed_without_activity():
    fig = flow.parse_readback(readback_text())
    assert "power_act_slow_w" not in fig


@pytest.mark.parametrize("ann,ok", [(("7600", "400"), True), (("7599", "401"), False),
                                    (("120", "7880"), False), (("0", "8000"), False)])
def test_a_small_annotated_share_fails(ann, ok):
    # 7600 of 8000 is 95 %, the least that passes
    text = readback_text(activity=ACT, annotation=ann)
    if ok:
        assert flow.parse_readback(text, activity=True)["activity_annotated_pct"] == pytest.approx(95.0)
    else:
        with pytest.raises(flow.FlowError, match="activity"):
            flow.parse_readback(text, activity=True)


def test_a_garbled_activity_total_fails():
    text = readback_text(activity=("1.6e-03", "n/a"))
    with pytest.raises(flow.FlowError):
        flow.parse_readback(text, activity=True)


def test_a_missing_activity_record_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.activity_record(tmp_path, tmp_path / "none.vcd")
    empty = tmp_path / "empty.vcd"
    empty.write_text("")
    with pytest.raises(flow.FlowError, match="missing or empty"):
        flow.activity_record(tmp_path, empty)


def test_make_env_drops_an_outer_make_s_assignments(monkeypatch):
    # `make sim CORNER=tt` hands CORNER=tt to every make below it through MAKEFLAGS, which would
    # override flow/config.mk's CORNER = WC; the stock flow's make must not see it
    monkeypatch.setenv("MAKEFLAGS", " -- CORNER=tt BENCH=sdc")
    monkeypatch.setenv("MAKELEVEL", "1")
    monkeypatch.setenv("MFLAGS", "")
    monkeypatch.setenv("FLOW_HOME", "/somewhere")
    env = flow.make_env()
    assert not {"MAKEFLAGS", "MAKELEVEL", "MFLAGS"} & set(env)
    assert env["FLOW_HOME"] == "/somewhere"


def test_set_up_refuses_a_missing_flow_home(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.set_up(tmp_path / "w", "sdc")
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.set_up(tmp_path / "w", "sdc")


def test_set_up_empties_the_bench_s_own_folder(monkeypatch, tmp_path):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text("all:\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setattr(flow.shutil, "which", lambda tool: "/bin/" + tool)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    old = tmp_path / "run" / "sdc" / "left.txt"
    old.parent.mkdir(parents=True)
    old.write_text("from an earlier run")
    got_home, work = flow.set_up(None, "sdc")
    assert (got_home, work) == (str(home), (tmp_path / "run" / "sdc").resolve())
    assert work.is_dir() and not any(work.iterdir())
    # a folder given wins over signoff's
    _, work = flow.set_up(tmp_path / "mine", "flow")
    assert work == (tmp_path / "mine").resolve()
    monkeypatch.setattr(flow.shutil, "which", lambda tool: None if tool == "yosys" else "/bin/x")
    with pytest.raises(flow.FlowError, match="yosys is not on PATH"):
        flow.set_up(None, "sdc")


# --- the detailed router's iterations from its log ------------------------------------------------
DR_LOG = (ROOT / "tests" / "cases" / "droute_log_excerpt.log").read_text()


def test_droute_iterations_known_answer():
    its = flow.droute_iterations(DR_LOG)
    assert [i["markers"] for i in its] == [827, 99, 50, 4, 4, 0]
    assert [i["kind"] for i in its] == ["optimization"] * 5 + ["stubborn tiles"]
    assert [i["cpu_s"] for i in its] == [245, 220, 90, 31, 12, 107]
    fig = flow.droute_figures(its)
    assert fig["droute_iterations"] == 6 and fig["droute_stubborn_iterations"] == 1
    assert [fig[f"droute_markers_{k}"] for k in range(6)] == [827, 99, 50, 4, 4, 0]
    assert "droute_markers_6" not in fig
    assert fig["droute_iterations_cpu_s"] == 705


def test_route_iterations_reads_the_flow_s_log(tmp_path):
    w = route_folder(tmp_path, {"detailedroute__route__drc_errors": 0}, DR_LOG)
    assert len(flow.route_iterations(w, flow.route_violations(w))) == 6
    with pytest.raises(flow.FlowError, match="metrics say 3"):
        flow.route_iterations(w, 3)


def test_route_iterations_missing_log_fails(tmp_path):
    w = route_folder(tmp_path, {"detailedroute__route__drc_errors": 0}, None)
    with pytest.raises(flow.FlowError, match="no detailed-route log"):
        flow.route_iterations(w, 0)


@pytest.mark.parametrize("old,new,what", [
    ("[INFO DRT-0199]   Number of violations = 50.\n", "", "no violation count"),
    ("[INFO DRT-0267] cpu time = 00:00:31, elapsed", "[INFO DRT-0267] cpu tim = 00:00:31, elapsed",
     "no cpu time"),
    ("Number of violations = 99.", "Number of violations = 9x.", "no violation count"),
    ("Start 3rd optimization", "Start 3th optimization", "iteration 3th"),
    ("Start 2nd optimization iteration.\n[INFO DRT-0199]   Number of violations = 50.\n"
     "[INFO DRT-0267] cpu time = 00:01:30, elapsed time = 00:00:46, memory = 1700.00 (MB), "
     "peak = 1900.00 (MB)\n", "", "iteration 3rd"),
    ("Complete detail routing.", "Complete detail", "never completes"),
    ("cpu time = 00:01:47,", "cpu time = 00:61:47,", "unreadable cpu time"),
    ("Start 5th stubborn tiles iteration.\n", "", "outside an iteration"),
])
def test_droute_iterations_garbled_log_fails(old, new, what):
    assert old in DR_LOG
    with pytest.raises(flow.FlowError, match=what):
        flow.droute_iterations(DR_LOG.replace(old, new))


@pytest.mark.parametrize("text", ["", "[INFO DRT-0198] Complete detail routing.\n",
                                  DR_LOG.split("[INFO DRT-0195]")[0]])
def test_droute_iterations_log_without_iterations_fails(text):
    with pytest.raises(flow.FlowError):
        flow.droute_iterations(text)


def test_a_guides_tiles_iteration_is_not_a_stubborn_one():
    its = flow.droute_iterations(DR_LOG.replace("Start 3rd optimization", "Start 3rd guides tiles"))
    assert its[3]["kind"] == "guides tiles" and its[3]["markers"] == 4
    assert flow.droute_figures(its)["droute_stubborn_iterations"] == 1
    assert flow.droute_figures(its[:5])["droute_stubborn_iterations"] == 0
