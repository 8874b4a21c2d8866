"""Tests of the interpolator's phase measurements (kascaderx/pi_meas.py)."""

import numpy as np
import pytest

from kascaderx import pi_code, pi_meas
from kascaderx.measure import MeasureError

LSB = 125.0 / 64


def square(t_ps, rise_phase_ps, vdd=0.7, edge_ps=10.0):
    """A 125 ps clock whose rising vdd/2 crossing lies rise_phase_ps after each ck0 source
    crossing (7.5 ps into the period), high for half a period, with linear edges."""
    tx, vx = [], []
    for k in range(-1, int(t_ps[-1] / 125.0) + 2):
        r = k * 125.0 + pi_meas.T0_PS + rise_phase_ps
        f = r + 62.5
        tx += [r - edge_ps / 2, r + edge_ps / 2, f - edge_ps / 2, f + edge_ps / 2]
        vx += [0.0, vdd, vdd, 0.0]
    return np.interp(t_ps, tx, vx)


def test_rising_phase_known_and_not_falling():
    t = np.arange(0, 1000, 0.25)
    v = square(t, 40.0)
    tc, ph = pi_meas.rising_phases(t * 1e-12, v, 0.7)
    assert len(ph) >= 7
    assert np.allclose(ph, 40.0, atol=0.01)          # a falling-edge reader gives 102.5
    # the complement rises half a period later
    _, phb = pi_meas.rising_phases(t * 1e-12, 0.7 - v, 0.7)
    assert np.allclose(phb, 102.5, atol=0.01)


def test_ideal_line_step_and_inl():
    ph = np.mod(30.0 + LSB * np.arange(64), 125.0)
    step, inl, steps = pi_meas.step_inl(ph)
    assert step == pytest.approx(LSB, abs=1e-9)
    assert inl == pytest.approx(0.0, abs=1e-9)
    assert len(steps) == 64                             # 63 adjacent steps and the wrap 63 -> 0


def test_known_step_scale():
    # a slice with twice the ideal step over half the codes and none over the other half
    ph = np.where(np.arange(64) < 32, 2 * LSB * np.arange(64), 125.0)
    ph = np.mod(ph + 10.0, 125.0)
    step, _, _ = pi_meas.step_inl(ph)
    assert step == pytest.approx(2 * LSB, abs=1e-9)


@pytest.mark.parametrize("code,bump", [(20, 3.0), (20, -3.0), (50, 3.0), (5, -3.0)])
def test_inl_bump_both_signs_and_places(code, bump):
    ph = 30.0 + LSB * np.arange(64)
    ph[code] += bump
    step, inl, _ = pi_meas.step_inl(np.mod(ph, 125.0))
    assert inl == pytest.approx(abs(bump) * (1 - 1 / 64), abs=1e-9)
    assert step == pytest.approx(LSB + abs(bump), abs=1e-9)


@pytest.mark.parametrize("start", [120.0, 124.0, 0.5, 3.0, 62.0])
def test_unwrap_across_period_and_63_to_0(start):
    # the phase wraps past 125 -> 0 somewhere in the codes, or only at 63 -> 0
    ph = np.mod(start + LSB * np.arange(64), 125.0)
    step, inl, steps = pi_meas.step_inl(ph)
    assert step == pytest.approx(LSB, abs=1e-9)
    assert inl == pytest.approx(0.0, abs=1e-9)
    assert steps[-1] == pytest.approx(LSB, abs=1e-9)    # the wrap 63 -> 0


def test_wrap_step_counts():
    # a large step only at the wrap 63 -> 0
    ph = 10.0 + (125.0 - 5.0) / 63 * np.arange(64)
    step, _, steps = pi_meas.step_inl(np.mod(ph, 125.0))
    assert steps[-1] == pytest.approx(5.0, abs=1e-9)
    assert step == pytest.approx(5.0, abs=1e-9)


def test_phase_running_backwards_raises():
    ph = np.mod(100.0 - LSB * np.arange(64), 125.0)
    with pytest.raises(MeasureError):
        pi_meas.step_inl(ph)


@pytest.mark.parametrize("bad", [np.zeros(63), np.full(64, np.nan), np.zeros((2, 64))])
def test_missing_phases_raise(bad):
    with pytest.raises(MeasureError):
        pi_meas.step_inl(bad)


def test_spacing_modulo_period():
    d = pi_meas.spacing([120.0, 10.0], [26.25, 41.25])
    assert np.allclose(d, [31.25, 31.25])


def test_code_window_settled_and_not():
    tc = np.array([100.0, 225.0, 350.0, 475.0, 600.0])
    ok = pi_meas.code_window(tc, np.array([50.0, 52.0, 50.5, 50.45, 50.5]), 90, 700)
    assert ok["settled"] and ok["phase"] == pytest.approx(50.4833, abs=1e-3)
    bad = pi_meas.code_window(tc, np.array([50.0, 52.0, 50.5, 50.7, 50.9]), 90, 700)
    assert not bad["settled"]
    # a window straddling the 125 -> 0 wrap reads as one phase
    w = pi_meas.code_window(tc, np.array([124.9, 124.95, 0.02, 124.98, 0.0]), 90, 700)
    assert w["settled"] and (w["phase"] > 124.9 or w["phase"] < 0.1)
    with pytest.raises(MeasureError):
        pi_meas.code_window(tc, np.array([50.0] * 5), 400, 700)


def test_transient_peak_and_settle():
    t = 1000.0 + 125.0 * np.arange(10)
    final = 60.0
    dev = np.array([8.0, 4.0, -2.0, 1.0, 0.5, 0.3, 0.1, 0.05, 0.0, 0.0])
    peak, settle = pi_meas.transient(t, final + dev, final, 990.0)
    assert peak == pytest.approx(8.0)
    assert settle == pytest.approx((t[6] - 990.0) / 1e3)
    # a negative excursion is as large
    peak, _ = pi_meas.transient(t, final - dev, final, 990.0)
    assert peak == pytest.approx(8.0)
    with pytest.raises(MeasureError):
        pi_meas.transient(t, final + np.full(10, 1.0), final, 990.0)
    with pytest.raises(MeasureError):
        pi_meas.transient(t[:0], t[:0], final, 990.0)


def test_fold_quadrants():
    ideal = {net: [] for net in pi_meas.NETS}
    base = 20.0
    for n in range(16):
        ideal["ckd"].append(base + LSB * n)
        ideal["cke"].append(base + LSB * (n + 16))
        ideal["ckd_b"].append(base + LSB * (n + 32))
        ideal["cke_b"].append(base + LSB * (n + 48))
    ckd, cke = pi_meas.fold_quadrants(ideal)
    assert np.allclose(ckd, base + LSB * np.arange(64))
    assert np.allclose(np.mod(np.array(cke) - np.array(ckd), 125.0), 31.25)
    ideal["cke"] = ideal["cke"][:15]
    with pytest.raises(MeasureError):
        pi_meas.fold_quadrants(ideal)


def test_schedule_and_chains():
    assert pi_meas.split(list(range(16)), 2) == [list(range(8)), list(range(8, 16))]
    ch = pi_meas.chains(2)
    assert ch[0][0] == 0 and ch[-1][-1] == 63 and sum(len(c) for c in ch) == 64
    rows = pi_meas.schedule([0, 1, 2], 800.0, lambda c: 400.0 if c else 600.0)
    assert rows[0] == (63, 0.0, 800.0)                  # the chain starts at the code before
    assert rows[1] == (0, 800.0, 1400.0) and rows[3] == (2, 1800.0, 2200.0)


def test_edge_times_and_delay():
    tp = np.arange(0, 2000, 0.25)
    fast = square(tp, 40.0, edge_ps=10.0)
    rise, fall = pi_meas.edge_times(tp * 1e-12, fast, 0.7)
    assert rise == pytest.approx(8.0, abs=0.01) and fall == pytest.approx(8.0, abs=0.01)
    # a slower edge reads slower, whichever of the two is timed
    slow = square(tp, 40.0, edge_ps=20.0)
    assert pi_meas.edge_times(tp * 1e-12, slow, 0.7)[0] == pytest.approx(16.0, abs=0.01)
    late = square(tp, 52.0, edge_ps=10.0)
    assert pi_meas.delay_rising(tp * 1e-12, fast, late, 0.7) == pytest.approx(12.0, abs=0.01)
    # the other way round the next output edge is 113 ps away, beyond max_ps: nothing to pair
    with pytest.raises(MeasureError):
        pi_meas.delay_rising(tp * 1e-12, late, fast, 0.7, max_ps=60.0)
    with pytest.raises(MeasureError):
        pi_meas.delay_rising(tp * 1e-12, fast, np.zeros_like(tp), 0.7)
    with pytest.raises(MeasureError):
        pi_meas.edge_times(tp * 1e-12, np.zeros_like(tp), 0.7)


def test_worst_code_change_picks_the_largest_in_either_order():
    from kascaderx.pi_meas import worst_code_change
    a = {"peak": 2.0, "settle": 0.3}
    b = {"peak": 8.4, "settle": 0.1}
    c = {"peak": 1.0, "settle": 0.6}
    t1 = {0: {"ckd": a, "cke": c}, 1: {"ckd": b, "cke": a}}
    t2 = {0: {"ckd": b, "cke": a}, 1: {"ckd": a, "cke": c}}
    for t in (t1, t2):
        assert worst_code_change(t, [0, 1], nets=("ckd", "cke")) == (8.4, 0.6)


def test_worst_code_change_refuses_an_unsettled_window():
    from kascaderx.pi_meas import worst_code_change
    t = {0: {"ckd": {"peak": 2.0, "settle": float("inf")}}}
    with pytest.raises(MeasureError):
        worst_code_change(t, [0], nets=("ckd",))


def test_deck_tightens_the_tolerances_after_the_head(tmp_path):
    from kascaderx import runenv
    run = runenv.standalone("ss", tmp_path)
    pm = pi_meas
    rows = pm.schedule([8, 9], pm.T_START_PS, pm.dwell)
    deck = pm.write_deck(run, tmp_path / "chain.sp", rows, "light")[0]
    lines = deck.read_text().splitlines()
    head = next(i for i, l in enumerate(lines) if l.startswith(".option rshunt"))
    tight = lines.index(pm.PI_OPTIONS)
    assert tight > head and "abstol=1e-12" in lines[tight] and "vntol=1e-6" in lines[tight]


# --------------------------------------------------------------------------- a die's draws

def test_deck_devices_follow_the_lane():
    light = pi_meas.deck_devices("light")
    lane = pi_meas.deck_devices("lane")
    # the interpolator slices, their buffers and bias_gen under rx_lane's own instance names
    assert "xck.xpid.nswip0" in light and "xck.xpie.nswip0" in light
    assert any(p.startswith("xck.xbd.") for p in light) and any(p.startswith("xbias.") for p in light)
    # the slicers and demultiplexers only with the lane's load
    assert not any(p.startswith(("xsde.", "xdde.")) for p in light)
    assert light < lane and any(p.startswith("xsde.") for p in lane)
    assert any(p.startswith("xdeo.") for p in lane)
    # the bench's stand-in diodes are not the lane's
    assert not any(p.startswith("nd_") for p in lane)


def test_deck_draws_pick_the_decks_share_of_a_die():
    from kascaderx import mismatch
    table = mismatch.draws(1)
    share = pi_meas.deck_draws(table, "light")
    assert set(share) == pi_meas.deck_devices("light")       # every device of the deck, no other
    assert all(share[p] == table[p] for p in share)
    assert set(pi_meas.deck_draws(table, "lane")) == pi_meas.deck_devices("lane")
    with pytest.raises(MeasureError):
        pi_meas.deck_draws({"xfe.xls.ntail_p": 0.01}, "light")


def test_draw_lines_land_on_the_device_or_fail():
    lines = pi_meas.draw_lines({"xck.xpid.nswip0": 0.004, "xbias.nmii": -0.002}, "light")
    assert lines == ["alter @n.xck.xpid.nswip0[delvtrand] = 4.000000e-03",
                     "alter @n.xbias.nmii[delvtrand] = -2.000000e-03"]
    assert pi_meas.draw_lines(None, "light") == [] and pi_meas.draw_lines({}, "lane") == []
    # a slicer's draw lands with the lane's load, not on the light deck
    slicer_dev = sorted(p for p in pi_meas.deck_devices("lane") if p.startswith("xsde."))[0]
    assert len(pi_meas.draw_lines({slicer_dev: 0.01}, "lane")) == 1
    for bad in ({slicer_dev: 0.01},                      # not in the light deck
                {"xck.xpid.nnothere": 0.01},             # no such device
                {"xfe.xls.ntail_p": 0.01},               # the front end: not in the deck
                {"XCK.XPID.NIC0N": 0.01},                # not the table's lower case
                {"xck.xpid.nswip0": float("nan")},
                {"xck.xpid.nswip0": "4m"}):
        with pytest.raises(MeasureError):
            pi_meas.draw_lines(bad, "light")


def test_deck_carries_the_draws_before_the_transient(tmp_path):
    from kascaderx import runenv
    run = runenv.standalone("tt", tmp_path)
    rows = pi_meas.schedule([0, 1], pi_meas.T_START_PS, pi_meas.dwell)
    deck = pi_meas.write_deck(run, tmp_path / "chain.sp", rows, "light",
                              draws={"xck.xpie.nswip0": -0.003})[0]
    lines = deck.read_text().splitlines()
    alt = lines.index("alter @n.xck.xpie.nswip0[delvtrand] = -3.000000e-03")
    tran = next(i for i, l in enumerate(lines) if l.startswith("tran "))
    assert lines.index(".control") < alt < tran
    assert any(l.startswith("Xck ") and l.endswith(" rx_clocks") for l in lines)
    with pytest.raises(MeasureError):
        pi_meas.write_deck(run, tmp_path / "bad.sp", rows, "light", draws={"xck.nfoo": 0.01})


def test_fixed_window_deck_ramps_the_enables_that_change(tmp_path):
    # schedule([0, 1]): 63 from 0 to 800 ps, 0 to 1675 ps (a weight-8 dwell), then 1; each enable a PWL through
    # 1 kOhm with a 20 ps edge where its level changes, and flat where it does not
    from kascaderx import runenv
    run = runenv.standalone("tt", tmp_path)
    rows = pi_meas.schedule([0, 1], pi_meas.T_START_PS, pi_meas.dwell)
    assert [r[:2] for r in rows] == [(63, 0.0), (0, 800.0), (1, 1675.0)]
    lines = pi_meas.write_deck(run, tmp_path / "chain.sp", rows, "light")[0].read_text().splitlines()
    pwl = {l.split()[0][1:]: l.split(" ", 3)[3] for l in lines if l.startswith("Vpi_")}
    assert list(pwl) == pi_code.names("pi")
    assert pwl["pi_ip_e"] == "PWL(0.000000e+00 0 8.000000e-10 0 8.200000e-10 {vdd})"
    assert pwl["pi_qm_e"] == "PWL(0.000000e+00 {vdd} 8.000000e-10 {vdd} 8.200000e-10 0)"
    assert pwl["pi_ip_0"] == "PWL(0.000000e+00 {vdd} 1.675000e-09 {vdd} 1.695000e-09 0)"
    assert pwl["pi_qp_0"] == "PWL(0.000000e+00 0 1.675000e-09 0 1.695000e-09 {vdd})"
    assert pwl["pi_ip_3"] == "PWL(0.000000e+00 {vdd})" and pwl["pi_im_0"] == "PWL(0.000000e+00 0)"
    assert "Rpi_ip_0 pi_ip_0_s pi_ip_0 1k" in lines
    assert not any(l.startswith(("Bpi_", "Vold_")) for l in lines)


def test_every_deck_runs_klu_with_ramp_clocks(tmp_path):
    from kascaderx import runenv
    run = runenv.standalone("tt", tmp_path)
    rows = pi_meas.schedule([0, 1], pi_meas.T_START_PS, pi_meas.dwell)
    for load in ("lane", "next", "light"):
        lines = pi_meas.write_deck(run, tmp_path / f"{load}.sp", rows, load)[0].read_text().splitlines()
        assert pi_meas.PI_OPTIONS in lines and "klu" in pi_meas.PI_OPTIONS.split()
        assert not any("PULSE(" in l for l in lines)
        for name, d in (("ck0", 0.0), ("ck90", 31.25), ("ck180", 62.5), ("ck270", 93.75)):
            src = next(l for l in lines if l.startswith(f"B{name} {name}_s 0 V = "))
            assert src == pi_meas.clock_source(name, d * 1e-12, "ramp")
            assert f"R{name} {name}_s {name} 100" in lines
    # the PULSE form stays available to compare against (docs/notes/pi-bench-cost.md)
    lines = pi_meas.write_deck(run, tmp_path / "l.sp", rows, "light",
                               clocks="pulse")[0].read_text().splitlines()
    for name, d in (("ck0", 0.0), ("ck90", 31.25), ("ck180", 62.5), ("ck270", 93.75)):
        src = next(l for l in lines if l.startswith(f"V{name} {name}_s 0 PULSE(0 "))
        assert f"{d * 1e-12:.6e} 15p 15p" in src
    with pytest.raises(ValueError):
        pi_meas.clock_source("ck0", 0.0, "sine")


def test_the_chains_do_not_follow_the_number_of_jobs(tmp_path, monkeypatch):
    """The codes' split into chains is part of the measurement: the same decks whatever
    KASCADERX_JOBS says."""
    seen = {}

    def fake_run_chains(run, folder, rows_list, load, workers, tstep_ps, draws, until):
        seen.setdefault("groups", []).append([[r[0] for r in rows[1:]] for rows in rows_list])
        raise RuntimeError("stop here")
    monkeypatch.setattr(pi_meas, "run_chains", fake_run_chains)

    class Run:
        vdd = 0.7
    for jobs in ("1", "2", "5"):
        monkeypatch.setenv("KASCADERX_JOBS", jobs)
        with pytest.raises(RuntimeError):
            pi_meas.measure(Run(), tmp_path, list(range(16)), "light", pi_meas.NETS)
    assert len(seen["groups"]) == 3 and seen["groups"][0] == seen["groups"][1] == seen["groups"][2]
    assert len(seen["groups"][0]) == pi_meas.CHAINS == 2
    assert seen["groups"][0] == [list(range(8)), list(range(8, 16))]


def _run_ngspice(tmp_path, name, lines):
    import shutil
    import subprocess
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)


@pytest.mark.parametrize("clocks", ["ramp", "smooth"])
def test_clock_sources_cross_where_the_pulse_does(tmp_path, clocks):
    from kascaderx.measure import read_wrdata
    vdd = 0.7
    lines = ["* bench clocks", ".param vdd=0.7"]
    for name, d in (("ck0", 0.0), ("ck90", 31.25), ("ck180", 62.5), ("ck270", 93.75)):
        lines += [pi_meas.clock_source(name, d * 1e-12, clocks), f"R{name} {name}_s 0 1k",
                  pi_meas.clock_source(name, d * 1e-12, "pulse").replace(f"V{name} {name}_s",
                                                                         f"V{name}p {name}_p"),
                  f"R{name}p {name}_p 0 1k"]
    out = tmp_path / "ck.txt"
    vecs = [f"v({n}_s)" for n in ("ck0", "ck90", "ck180", "ck270")] + ["v(ck90_p)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              "tran 0.05p 500p 0 0.05p", f"wrdata {out} {' '.join(vecs)}", "quit", ".endc", ".end"]
    _run_ngspice(tmp_path, "ck", lines)
    t, w = read_wrdata(out, vecs)
    for net, d in (("ck0", 0.0), ("ck90", 31.25), ("ck180", 62.5), ("ck270", 93.75)):
        v = w[f"v({net}_s)"]
        up = pi_meas.crossings(t, v, vdd / 2, +1) * 1e12
        down = pi_meas.crossings(t, v, vdd / 2, -1) * 1e12
        want_up = [d + pi_meas.T0_PS + 125 * k for k in range(4) if d + 7.5 + 125 * k < 500]
        assert up == pytest.approx(want_up, abs=0.01)          # the phase reference, T0_PS
        assert down[down > d] == pytest.approx([u + 62.5 for u in want_up if u + 62.5 < 500],
                                               abs=0.01)      # high for half a period
        assert np.min(v) >= -1e-9 and np.max(v) == pytest.approx(vdd, abs=1e-6)
    rise, fall = pi_meas.edge_times(t, w["v(ck90_s)"], vdd)
    want = 12.0 if clocks == "ramp" else 15.0 * (np.arccos(-0.8) - np.arccos(0.8)) / np.pi
    assert rise == pytest.approx(want, abs=0.02) and fall == pytest.approx(want, abs=0.02)
    if clocks == "ramp":
        # the same waveform as the PULSE source, point by point
        assert np.max(np.abs(w["v(ck90_s)"] - w["v(ck90_p)"])) < 1e-3


# --------------------------------------------------------------------------- the slicers' clock pins

def _devices(text):
    return [l.split() for l in text.splitlines() if l[:1] in "Nn"]


def test_slicer_clock_pins_are_the_cells_clock_devices():
    cell = pi_meas._slicer_lines()
    text, kept = pi_meas.slicer_clock_pins()
    devs = _devices(text)
    assert text.splitlines()[0] == ".subckt slicer_clock_pins in_p in_n ck ib vdd vss"
    # every device of the cell whose gate is on ck, line for line, and no other device on ck
    on_ck = [l for l in cell if l[0] in "Nn" and l.split()[2] == "ck"]
    assert len(on_ck) == 7 and {l.split()[0] for l in on_ck} == {
        "Ntail", "Npr_sp", "Npr_sn", "Npr_dp", "Npr_dn", "Neq_d", "Neq_s"}
    assert sorted(" ".join(d) for d in devs if d[2] == "ck") == sorted(on_ck)
    # the StrongARM core and the bias diode as the cell writes them; the names kept are those
    for name in ("Nin_p", "Nin_n", "Ncc_p", "Ncc_n", "Npc_p", "Npc_n", "Nib", "Nib_s"):
        line = next(l for l in cell if l.split()[0] == name)
        assert line in text.splitlines()
    assert set(kept) == {d[0].lower() for d in devs if not d[0].startswith(("Ng", "Nm"))}
    assert len(kept) == 15
    # the output inverters as gate capacitance: gate on so_p / so_n, drain and source on the bulk
    gates = [d for d in devs if d[0].startswith("Ng")]
    assert len(gates) == 4 and all(d[1] == d[3] == d[4] and d[2] in ("so_p", "so_n") for d in gates)
    # the trim DAC's sources on di_p and di_n merged: 64 units a side, off (source on the gate)
    merged = {d[1]: d for d in devs if d[0].startswith("Nm")}
    assert set(merged) == {"di_p", "di_n"}
    for d in merged.values():
        assert d[2] == d[3] == "ib" and "m=64" in d and "l=80n" in d
    # nothing of the latch, the calibration switch or the trim inverters
    assert not any(n in text.split() for n in ("q_p", "q_n", "cal", "t_0", "sb_p", "la_p"))


def _cell_copy(tmp_path, edit):
    src = (pi_meas.pathlib.Path(pi_meas.__file__).resolve().parents[1] / "cells" / "slicer.sp")
    lines = [edit(l) for l in src.read_text().splitlines()]
    path = tmp_path / "slicer.sp"
    path.write_text("\n".join(l for l in lines if l is not None) + "\n")
    return path


def test_slicer_clock_pins_refuse_a_cell_that_lacks_what_they_need(tmp_path):
    # a clock device dropped from the cell is dropped from the stand-in (generated, not copied)
    fewer = _cell_copy(tmp_path, lambda l: None if l.startswith("Neq_s ") else l)
    text, kept = pi_meas.slicer_clock_pins(fewer)
    assert "neq_s" not in kept and sum(1 for d in _devices(text) if d[2] == "ck") == 6
    # no device on ck at all
    with pytest.raises(MeasureError):
        pi_meas.slicer_clock_pins(_cell_copy(tmp_path, lambda l: l.replace(" ck ", " ckx ")
                                             if l.startswith("N") else l))
    # the bias diode missing
    with pytest.raises(MeasureError):
        pi_meas.slicer_clock_pins(_cell_copy(tmp_path, lambda l: None if l.startswith("Nib ") else l))
    # no slicer subcircuit
    with pytest.raises(MeasureError):
        pi_meas.slicer_clock_pins(_cell_copy(tmp_path, lambda l: l.replace(".subckt slicer ",
                                                                         ".subckt other ")))


def test_next_load_draws_land_on_the_stand_ins_kept_devices():
    from kascaderx import mismatch
    dev = pi_meas.deck_devices("next")
    kept = pi_meas.slicer_clock_pins()[1]
    seven = ("xsde", "xsdo", "xsee", "xseo", "xsne", "xsno", "xsxe")
    for sl in seven:
        assert {p for p in dev if p.startswith(sl + ".")} == {f"{sl}.{k}" for k in kept}
    # the seven slicers' kept devices and the DFE slicers' bias copy, whole
    assert dev - pi_meas.deck_devices("light") == {f"{sl}.{k}" for sl in seven for k in kept} | {
        "xdbias.ncd", "xdbias.ncds", "xdbias.ncp", "xdbias.ncs", "xdbias.npd", "xdbias.npm"}
    table = mismatch.draws(1)
    share = pi_meas.deck_draws(table, "next")
    assert set(share) == dev and all(share[p] == table[p] for p in share)
    assert len(pi_meas.draw_lines({"xsde.ntail": 0.01}, "next")) == 1
    for bad in ({"xsde.ntr_5p": 0.01},        # the trim DAC: merged, not the lane's device
                {"xsde.nnr_n1": 0.01},        # the latch: left out
                {"xsde.ngbu_pn": 0.01}):      # the stand-in's own gate load
        with pytest.raises(MeasureError):
            pi_meas.draw_lines(bad, "next")


# --------------------------------------------------------------------------- windows by settling

def test_stop_source_corners_lie_half_a_period_from_the_stops(tmp_path):
    from kascaderx import runenv
    assert pi_meas.stop_source(800.0) == ["Vstop stop_s 0 PULSE(0 1 112.5p 125p 125p 125p 375p)",
                                          "Rstop stop_s 0 1k"]
    assert pi_meas.stop_source(3000.0)[0].startswith("Vstop stop_s 0 PULSE(0 1 62.5p 125p ")
    run = runenv.standalone("tt", tmp_path)
    rows = pi_meas.schedule([0, 1], pi_meas.T_START_PS, lambda _: 375.0)
    for load, clocks, want in (("next", None, True), ("lane", None, True), ("light", None, True),
                               ("light", "pulse", False)):
        lines = pi_meas.write_deck(run, tmp_path / f"{load}.sp", rows, load, clocks=clocks,
                                   until=pi_meas.CHAIN_UNTIL)[0].read_text().splitlines()
        assert (pi_meas.stop_source(800.0)[0] in lines) == want
    # fixed windows (no stops) need none
    lines = pi_meas.write_deck(run, tmp_path / "f.sp", rows, "next")[0].read_text().splitlines()
    assert not any(l.startswith("Vstop") for l in lines)


def test_until_refuses_bad_rules():
    with pytest.raises(ValueError):
        pi_meas.Until(nets=("ckx",))
    with pytest.raises(ValueError):
        pi_meas.Until(stop_ps=0.0)
    with pytest.raises(ValueError):
        pi_meas.Until(stop_ps=2 * pi_meas.SETTLED_PS)       # looser than the bench's own test
    with pytest.raises(ValueError):
        pi_meas.Until(min_periods=2)                        # three crossings need three periods
    with pytest.raises(ValueError):
        pi_meas.Until(min_periods=8, max_periods=6)


def test_until_control_changes_each_code_once_and_stops_each_period():
    u = pi_meas.Until(("ckd", "cke"), 0.1, 3, 12)
    lines = pi_meas.until_control(u, [63, 0, 1], 800.0, 0.7, "tran 2p 1e-08 0 2p")
    tran = lines.index("tran 2p 1e-08 0 2p")
    assert "let t0 = 8e-10" in lines[:tran] and "stop when time = $&tb" in lines[:tran]
    # the decoded word: 63 -> 0 moves the extra unit from Q- to I+ (the 1..8 cells stay on I+);
    # 0 -> 1 moves the unit cell from I+ to Q+, and the two enables of the first change now hold
    first = lines.index("* code 0 (from 63)")
    second = lines.index("* code 1 (from 0)")
    after = lines.index("let tn = tb * 1e9", second)
    assert lines[first + 1:lines.index("let tn = tb * 1e9", first)] == [
        "alter vnew_ip_e dc = 0.7", "alter vnew_qm_e dc = 0"]
    assert lines[second + 1:after] == [
        "alter vnew_ip_0 dc = 0", "alter vold_ip_e dc = 0.7", "alter vnew_qp_0 dc = 0.7",
        "alter vold_qm_e dc = 0"]
    assert lines.count("resume") == 2 and lines.count("alter vtch dc = $&tn") == 2
    # the rule: both nets read at vdd/2 every stop, 0.1 ps, 3 to 12 periods
    assert sum(1 for l in lines if l.startswith("meas tran ckd_x when v(ckd)=0.35 rise=last")) == 2
    assert not any("ckd_b" in l for l in lines)
    assert "if sp > 1e-13" in lines and "if (ok = 1) & (np >= 3)" in lines and "if np >= 12" in lines
    assert lines[-1] == "echo PI_END $&jb"
    # a transient that did not reach the boundary ends the deck
    guard = lines.index("if tnow < tb - 1e-13")
    assert lines[guard - 2] == "resume" and lines[guard + 1:guard + 3] == ["echo PI_STALLED $&tnow", "quit"]
    # and so does one that ran past its stop, after the first transient and after every resume
    over = [i for i, l in enumerate(lines) if l == "if tnow > tb + 1e-13"]
    assert len(over) == 3 and lines.index("tran 2p 1e-08 0 2p") < over[0] < lines.index("resume")
    assert all(lines[i + 1:i + 3] == ["echo PI_OVERRAN $&tnow", "quit"] for i in over)
    with pytest.raises(ValueError):
        pi_meas.until_control(u, [5], 800.0, 0.7, "tran")
    with pytest.raises(ValueError):
        pi_meas.until_control(u, [5, 6], 810.0, 0.7, "tran")   # stop times not exact


LOG = """Circuit: pi chain
ckd_x = 1.0e-09
PI_WINDOW 0 0 0 6 1
PI_WINDOW 1 1 6 10 1
PI_WINDOW 2 2 10 22 0
PI_END 22
"""


def test_parse_windows_known_answer():
    rows, settled = pi_meas.parse_windows(LOG, [63, 0, 1, 2], 800.0)
    assert rows == [(63, 0.0, 800.0), (0, 800.0, 1550.0), (1, 1550.0, 2050.0),
                    (2, 2050.0, 3550.0)]
    assert settled == [0, 1]


@pytest.mark.parametrize("bad", [
    LOG.replace("PI_END 22\n", ""),                                   # the chain did not finish
    LOG.replace("PI_WINDOW 1 1 6 10 1\n", ""),                        # a window missing
    LOG.replace("PI_WINDOW 1 1 6 10 1", "PI_WINDOW 1 5 6 10 1"),       # another code
    LOG.replace("PI_WINDOW 1 1 6 10 1", "PI_WINDOW 1 1 7 10 1"),       # a gap
    LOG.replace("PI_WINDOW 1 1 6 10 1", "PI_WINDOW 1 1 6 6 1"),        # an empty window
    LOG.replace("PI_WINDOW 1 1 6 10 1", "PI_WINDOW 1 1 6 10"),         # garbled
    LOG.replace("PI_WINDOW 1 1 6 10 1", "PI_WINDOW 1 1 six 10 1"),
    LOG.replace("PI_WINDOW 1 1 6 10 1", "PI_WINDOW 1 1 6 10 2"),
    LOG.replace("PI_END 22", "PI_STALLED 1.9e-09\nPI_END 22"),      # stopped short
    LOG.replace("PI_END 22", "PI_OVERRAN 3.8e-09\nPI_END 22"),      # ran past a stop
])
def test_parse_windows_refuses_a_broken_log(bad):
    with pytest.raises(MeasureError):
        pi_meas.parse_windows(bad, [63, 0, 1, 2], 800.0)


def test_windows_in_periods():
    rows, _ = pi_meas.parse_windows(LOG, [63, 0, 1, 2], 800.0)
    assert pi_meas.windows([(rows, None, None)]) == {0: 6, 1: 4, 2: 12}


def test_phase_shift_signed_and_across_the_wrap():
    a = {0: {"ckd": {"phase": 124.9}, "cke": {"phase": 30.0}}}
    b = {0: {"ckd": {"phase": 0.1}, "cke": {"phase": 30.25}}}
    d = pi_meas.phase_shift(a, b, [0], nets=("ckd", "cke"))
    assert d[0]["ckd"] == pytest.approx(-0.2) and d[0]["cke"] == pytest.approx(-0.25)
    assert pi_meas.phase_shift(b, a, [0], nets=("ckd",))[0]["ckd"] == pytest.approx(0.2)
    with pytest.raises(MeasureError):
        pi_meas.phase_shift(a, {0: {"ckd": {"phase": float("nan")}}}, [0], nets=("ckd",))
    with pytest.raises(MeasureError):
        pi_meas.phase_shift(a, b, [1], nets=("ckd",))


def test_next_load_deck_holds_slicers_and_the_demux_clock_pins(tmp_path):
    from kascaderx import runenv
    run = runenv.standalone("tt", tmp_path)
    rows = pi_meas.schedule([0, 1], pi_meas.T_START_PS, lambda _: 375.0)
    lines = pi_meas.write_deck(run, tmp_path / "n.sp", rows, "next",
                               until=pi_meas.CHAIN_UNTIL)[0].read_text().splitlines()
    assert not any(l.endswith("levels/demux_1to4.sp") for l in lines)
    # the slicers as their clock-pin stand-in, on the lane's instance names and clock nets
    xs = sorted(l.split() for l in lines if l.startswith("Xs"))
    assert xs == sorted([f"Xs{sl} slc_p slc_n {ck} ib_s{sl} vdd 0 slicer_clock_pins".split()
                         for sl, ck in (("de", "ckd"), ("do", "ckd_b"), ("ee", "cke"),
                                        ("eo", "cke_b"))]
                        + [f"Xs{sl} slc_p slc_n {ck} ib_dfe vdd 0 slicer_clock_pins".split()
                           for sl, ck in (("ne", "ckd"), ("no", "ckd_b"), ("xe", "ckd"))])
    assert "Xdbias ib_sdf ib_dfe vdd 0 dfe_bias" in lines
    assert "Cw_ckd_dfe ckd 0 1.0f" in lines and "Cw_ckd_b_dfe ckd_b 0 0.5f" in lines
    assert ".subckt slicer_clock_pins in_p in_n ck ib vdd vss" in lines
    assert not any(l.endswith(" slicer") for l in lines)
    pins = [l.split() for l in lines if l.startswith("Xd") and l.endswith("_clock_pins")]
    # ck, cks, ck2g and the cell of each demultiplexer exactly as levels/rx_lane.sp wires them
    lane = [l.split() for l in (runenv.ROOT / "levels" / "rx_lane.sp").read_text().splitlines()
            if l.startswith(("Xdd", "Xde", "Xdx"))]
    want = sorted([w[0], w[2], w[3], w[4], w[-1] + "_clock_pins"] for w in lane)
    assert len(want) == 5 and sorted(p[:4] + [p[-1]] for p in pins) == want
    for cell in {w[-1] for w in want}:
        assert any(l.startswith(f".subckt {cell} ck cks ck2g vdd vss") for l in lines)
    # the decoded word from the ramped sources that the script alters, no PWL, on rx_clocks'
    # ports in pi_code's order
    assert not any(l.startswith("Vpi_") for l in lines)
    assert sum(1 for l in lines if l.startswith("Bpi_")) == 20 and "Vtch tch 0 DC 0" in lines
    assert "Bpi_qm_e pi_qm_e_s 0 V = v(old_qm_e) + (v(new_qm_e) - v(old_qm_e)) * " \
        "min(max((time * 1e9 - v(tch)) / 0.02, 0), 1)" in lines
    assert "Rpi_qm_e pi_qm_e_s pi_qm_e 1k" in lines
    # the start code 63: I+ weights 1..8 and the extra unit on Q-
    on = [l.split()[0][len("Vold_"):] for l in lines if l.startswith("Vold_") and l.endswith("{vdd}")]
    assert on == ["ip_0", "ip_1", "ip_2", "ip_3", "qm_e"]
    xck = next(l for l in lines if l.startswith("Xck ")).split()
    assert xck[5:25] == pi_code.names("pi") and xck[-1] == "rx_clocks"
    assert lines.index("resume") > lines.index(".control")
    # a slicer's draw lands on the next-stage deck, a demultiplexer's does not
    dev = pi_meas.deck_devices("next")
    assert any(p.startswith("xsde.") for p in dev) and not any(p.startswith("xdde.") for p in dev)
    with pytest.raises(ValueError):
        pi_meas.write_deck(run, tmp_path / "x.sp", rows, "half")


# A clock whose phase follows the code through one RC (tau ps): the deck's own script must end
# each window where the crossings agree, not before, and give up at max_periods.
def synthetic_deck(tmp_path, codes, tau_ps, until, lsb_ps=2.0):
    vdd = 0.7
    start = codes[0]
    lines = ["* synthetic clock", ".option klu", "Vtch tch 0 DC 0"]
    for k, b in zip(pi_meas.WORD_KEYS, pi_meas.word_levels(start)):
        lines += [f"Vold_{k} old_{k} 0 DC {vdd * b}", f"Vnew_{k} new_{k} 0 DC {vdd * b}",
                  f"Bpi_{k} pi_{k} 0 V = v(old_{k}) + (v(new_{k}) - v(old_{k})) * "
                  "min(max((time * 1e9 - v(tch)) / 0.02, 0), 1)"]
    # the phase lsb_ps times the code over the first two quadrants (codes 0 to 31): a unit on I+
    # counts 0, on Q+ 1, on I- 2, on Q- 3 steps
    per = {"ip": 0, "qp": 1, "im": 2, "qm": 3}
    word = " + ".join(f"{pi_code.UNITS[k.split('_')[1]] * per[k.split('_')[0]] * lsb_ps / vdd:g} "
                      f"* v(pi_{k})" for k in pi_meas.WORD_KEYS if per[k.split('_')[0]])
    lines += [f"Bw w 0 V = {word}", f"Rf w ph {tau_ps * 1e-3:g}k", "Cf ph 0 1p"]
    for n in pi_meas.NETS:
        lines.append(f"B{n} {n} 0 V = {vdd / 2} * (1 + tanh(6 * sin(2 * pi * "
                     f"(time * 1e12 - v(ph) - 7.5) / 125)))")
    tstop = 800e-12 + 125e-12 * until.max_periods * (len(codes) - 1)
    vecs = " ".join(f"v({n})" for n in pi_meas.NETS)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    lines += pi_meas.until_control(until, codes, 800.0, vdd, f"tran 0.5p {tstop:.6e} 0 0.5p")
    lines += [f"wrdata {tmp_path / 'syn.txt'} {vecs}", "quit", ".endc", ".end"]
    deck = tmp_path / "syn.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_synthetic(tmp_path, codes, tau_ps, until):
    import shutil
    import subprocess
    from kascaderx.measure import read_wrdata
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = synthetic_deck(tmp_path, codes, tau_ps, until)
    text = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                          text=True).stdout
    rows, settled = pi_meas.parse_windows(text, codes, 800.0)
    t, w = read_wrdata(tmp_path / "syn.txt", [f"v({n})" for n in pi_meas.NETS])
    return rows, settled, t, w


def expected_window(step_ps, tau_ps, tol=0.1):
    """The window (periods) that the 0.1 ps test needs for a phase step decaying through one RC
    that starts at the code change (the middle of the 20 ps ramp), 50 ps into a period: the
    crossings come 7.5 ps plus the phase after each period start, the first 82.5 ps after the
    change."""
    d = [step_ps * np.exp(-(82.5 + step_ps + 125.0 * k - 10.0) / tau_ps) for k in range(40)]
    for k in range(3, 40):
        if abs(d[k - 3] - d[k - 1]) <= tol:
            return k
    raise AssertionError("no window")


def test_until_ends_each_window_where_the_phase_has_settled(tmp_path):
    # tau 100 ps: a step of A ps decays by exp(-1.25) a period; 0 -> 1 is a 2 ps step, 1 -> 17 a
    # 32 ps one, which needs about two periods more
    u = pi_meas.Until(("ckd", "cke"), 0.1, 3, 12)
    rows, settled, t, w = run_synthetic(tmp_path, [0, 1, 17], 100.0, u)
    assert settled == [1, 17]
    win = pi_meas.windows([(rows, t, w)])
    assert abs(win[1] - expected_window(2.0, 100.0)) <= 1
    assert abs(win[17] - expected_window(32.0, 100.0)) <= 1 and win[17] >= win[1] + 2
    table = pi_meas.analyse([(rows, t, w)], 0.7, codes=[1, 17])
    for code, want in ((1, 2.0), (17, 34.0)):
        assert table[code]["ckd"]["settled"] and table[code]["ckd"]["spread"] <= 0.1
        # the settled phase is the code's (the RC's end) within the tolerance, not short of it
        assert table[code]["ckd"]["phase"] == pytest.approx(want, abs=0.1)
    # one boundary earlier the same test would have failed on the crossings then
    for code, t_on, t_off in rows[1:]:
        tc, ph = pi_meas.rising_phases(t, w["v(ckd)"], 0.7)
        early = pi_meas.code_window(tc, ph, t_on, t_off - pi_meas.PERIOD_PS)
        assert not early["spread"] <= 0.1 or t_off - t_on <= 3 * pi_meas.PERIOD_PS


def test_until_gives_up_on_a_phase_too_slow_to_settle(tmp_path):
    # tau 2 ns: after 4 periods a 2 ps step still moves by 0.1 ps a period
    u = pi_meas.Until(("ckd",), 0.05, 3, 4)
    rows, settled, t, w = run_synthetic(tmp_path, [0, 1], 2000.0, u)
    assert settled == [] and pi_meas.windows([(rows, t, w)]) == {1: 4}
    table = pi_meas.analyse([(rows, t, w)], 0.7, nets=("ckd",), codes=[1])
    assert not table[1]["ckd"]["settled"]


def test_deck_drives_the_skew_trim_on_rx_clocks_ports(tmp_path):
    """rx_clocks' tsk_0 .. tsk_3 (after pi_qm_e) from static sources through 1 kOhm: the reset
    code 8 unless told, the code given otherwise; a code out of 0 .. 15 fails."""
    from kascaderx import runenv
    run = runenv.standalone("tt", tmp_path)
    rows = pi_meas.schedule([0, 1], pi_meas.T_START_PS, pi_meas.dwell)
    for kw, want in (({}, ["0", "0", "0", "{vdd}"]), ({"tsk": 3}, ["{vdd}", "{vdd}", "0", "0"])):
        lines = pi_meas.write_deck(run, tmp_path / "c.sp", rows, "light", **kw)[0].read_text().splitlines()
        assert [next(l for l in lines if l.startswith(f"Vtsk_{k} tsk_{k}_s 0 DC ")).split()[-1]
                for k in range(4)] == want
        assert all(f"Rtsk_{k} tsk_{k}_s tsk_{k} 1k" in lines for k in range(4))
        xck = next(l for l in lines if l.startswith("Xck ")).split()
        assert xck[24:31] == ["pi_qm_e", "tsk_0", "tsk_1", "tsk_2", "tsk_3", "ib_pid", "ib_pie"]
    sub = (pi_meas.pathlib.Path(runenv.ROOT) / "levels" / "rx_clocks.sp").read_text()
    ports = next(l for l in sub.replace("\n+", " ").splitlines() if l.startswith(".subckt rx_clocks"))
    # the deck's Xck ports are rx_clocks', in its order (vss is the deck's ground)
    assert [a for a, b in zip(xck[1:-1], ports.split()[2:]) if a != b] == ["0"]
    assert len(ports.split()) - 2 == len(xck) - 2
    for bad in (16, -1, 2.5, True):
        with pytest.raises(MeasureError):
            pi_meas.write_deck(run, tmp_path / "b.sp", rows, "light", tsk=bad)
    # a chain of skew codes needs the deck's own script
    with pytest.raises(MeasureError):
        pi_meas.write_deck(run, tmp_path / "b.sp", rows, "light", tsk=[8, 9])


# ---------------------------------------------------------------- a die's four nets, none folded

def four_tables(plant=None, start=14.0):
    """Ideal four-net tables (ckd_b half a period behind ckd, cke a quarter, cke_b three
    quarters), with `plant` {net: {code: ps}} added."""
    ckd = start + LSB * np.arange(64)
    base = {"ckd": ckd, "ckd_b": ckd + 62.5, "cke": ckd + 31.25, "cke_b": ckd + 93.75}
    out = {}
    for net, ph in base.items():
        ph = ph.copy()
        for code, ps in (plant or {}).get(net, {}).items():
            ph[code] += ps
        out[f"{net}_phase_ps"] = np.mod(ph, 125.0).tolist()
    return out


def test_four_net_ideal_tables():
    got = pi_meas.four_net_figures(four_tables())
    assert got["step_ps"] == pytest.approx(LSB) and got["inl_ps"] == pytest.approx(0.0, abs=1e-9)
    assert (got["back_step_ps"], got["back_step_code"], got["back_step_net"]) == (0.0, -1, "")
    for k in ("edge_skew_ps", "edge_skew_even_ps", "edge_skew_odd_ps", "odd_skew_ckd_b_ps",
              "odd_skew_cke_b_ps"):
        assert got[k] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("cke,cke_b,value,net", [(3.0, -1.0, 3.0, "cke"), (1.0, -3.0, -3.0, "cke_b"),
                                                 (-1.5, 0.75, -1.5, "cke")])
def test_edge_skew_signed_worst_over_both_phases(cke, cke_b, value, net):
    # a skew planted over codes 48 to 63 of each edge net: the larger magnitude wins, sign kept
    plant = {"cke": {c: cke for c in range(48, 64)}, "cke_b": {c: cke_b for c in range(48, 64)}}
    got = pi_meas.four_net_figures(four_tables(plant))
    assert got["edge_skew_ps"] == pytest.approx(value) and got["edge_skew_net"] == net
    assert got["edge_skew_even_ps"] == pytest.approx(cke)
    assert got["edge_skew_odd_ps"] == pytest.approx(cke_b)
    assert 48 <= got["edge_skew_code"] <= 63
    # cke_b against cke + 62.5 sees both; ckd_b against ckd sees neither
    assert got["odd_skew_cke_b_ps"] == pytest.approx(cke_b - cke)
    assert got["odd_skew_ckd_b_ps"] == pytest.approx(0.0, abs=1e-9)


def test_a_data_net_late_shows_as_its_edge_net_early():
    got = pi_meas.four_net_figures(four_tables({"ckd_b": {10: 2.0}}))
    assert got["edge_skew_ps"] == pytest.approx(-2.0) and got["edge_skew_net"] == "cke_b"
    assert got["edge_skew_code"] == 10
    assert got["odd_skew_ckd_b_ps"] == pytest.approx(2.0) and got["odd_skew_ckd_b_code"] == 10
    assert got["step_net"] == "ckd_b" and got["step_ps"] == pytest.approx(LSB + 2.0)


@pytest.mark.parametrize("a,b,step_net,inl_net", [(3.0, 2.0, "ckd", "ckd"), (2.0, 3.0, "ckd_b", "ckd_b")])
def test_step_and_inl_worst_over_the_data_nets_in_both_orders(a, b, step_net, inl_net):
    got = pi_meas.four_net_figures(four_tables({"ckd": {20: a}, "ckd_b": {40: b}}))
    assert got["step_net"] == step_net and got["inl_net"] == inl_net
    assert got["step_ps"] == pytest.approx(LSB + max(a, b))
    assert got["inl_ps"] == pytest.approx(max(a, b) * (1 - 1 / 64))
    assert got["nets"]["ckd"]["step_ps"] == pytest.approx(LSB + a)
    assert got["nets"]["ckd_b"]["step_ps"] == pytest.approx(LSB + b)
    # the edge nets are not data nets: a larger error there moves no step or INL
    got = pi_meas.four_net_figures(four_tables({"ckd": {20: a}, "ckd_b": {40: b},
                                                "cke_b": {30: 6.0}}))
    assert got["step_ps"] == pytest.approx(LSB + max(a, b))


def test_back_step_named_on_its_net():
    got = pi_meas.four_net_figures(four_tables({"ckd_b": {21: -3.0}, "ckd": {5: -1.0}}))
    assert got["back_step_net"] == "ckd_b" and got["back_step_code"] == 20
    assert got["back_step_ps"] == pytest.approx(3.0 - LSB)
    assert got["nets"]["ckd"]["back_step_ps"] == 0.0 and got["nets"]["ckd"]["back_step_code"] == -1
    # the wrap 63 -> 0
    got = pi_meas.four_net_figures(four_tables({"ckd": {63: 3.0}}))
    assert got["back_step_net"] == "ckd" and got["back_step_code"] == 63


@pytest.mark.parametrize("bad", ["short", "missing", "nan", "backwards", "flat edge net"])
def test_four_net_figures_refuse_a_table_missing_or_garbled(bad):
    t = four_tables()
    if bad == "short":
        t["cke_b_phase_ps"] = t["cke_b_phase_ps"][:63]
    elif bad == "missing":
        del t["ckd_b_phase_ps"]
    elif bad == "nan":
        t["cke_phase_ps"][7] = float("nan")
    elif bad == "backwards":
        t["ckd_b_phase_ps"] = t["ckd_b_phase_ps"][::-1]
    else:
        t["cke_phase_ps"] = [40.0] * 64
    with pytest.raises(MeasureError):
        pi_meas.four_net_figures(t)


def test_die_tables_measure_every_code_of_every_net(monkeypatch, tmp_path):
    """die_tables measures the 64 codes on the four nets (no fold) and returns each net's own
    table; a code that the run lacks fails."""
    t = four_tables({"cke_b": {c: -2.5 for c in range(48, 64)}})
    seen = {}

    def fake_measure(run, folder, codes, load, settle_nets, draws=None, chains_of=None, counts=None,
                     tstep_ps=None):
        seen.update(codes=list(codes), load=load, nets=settle_nets, draws=draws, tstep=tstep_ps)
        counts["time_points"] = 1234
        table = {c: {n: {"phase": t[f"{n}_phase_ps"][c], "peak": 1.0 + (c == 40) * n.startswith("cke"),
                         "settle": 0.2} for n in pi_meas.NETS} for c in codes}
        return table, 99.0, [3], None
    monkeypatch.setattr(pi_meas, "measure", fake_measure)

    class Run:
        vdd = 0.7
    got = pi_meas.die_tables(Run(), tmp_path, draws={"xck.x": 0.01})
    assert seen["codes"] == list(range(64)) and seen["load"] == "light"
    assert seen["tstep"] == pi_meas.TSTEP_PS
    assert tuple(seen["nets"]) == pi_meas.NETS
    for net in pi_meas.NETS:
        assert got[f"{net}_phase_ps"] == pytest.approx(t[f"{net}_phase_ps"])
    assert got["pi_edge_skew_ps"] == pytest.approx(-2.5) and got["edge_skew_net"] == "cke_b"
    assert got["odd_skew_cke_b_ps"] == pytest.approx(-2.5)
    assert got["code_change_transient_ps"] == 2.0
    assert (got["cpu_s"], got["codes_retried"], got["time_points"], got["draws"]) == (99.0, 1, 1234, 1)

    def short_measure(run, folder, codes, load, settle_nets, draws=None, chains_of=None, counts=None,
                      tstep_ps=None):
        table, *rest = fake_measure(run, folder, codes, load, settle_nets, draws, chains_of, counts)
        table[37]["ckd_b"]["phase"] = float("nan")
        return (table, *rest)
    monkeypatch.setattr(pi_meas, "measure", short_measure)
    with pytest.raises(MeasureError):
        pi_meas.die_tables(Run(), tmp_path)


def test_demux_clock_pins_follow_the_cells_delay_chain():
    # the stand-in's delay inverters before ckb are as many as demux_1to4 and demux_1to4_do draw
    from kascaderx import runenv
    text = (runenv.ROOT / "levels" / "demux_1to4.sp").read_text()
    for cell in ("demux_1to4", "demux_1to4_do"):
        body = text[text.index(f".subckt {cell} "):text.index(f".ends {cell}\n")]
        chain = [ln for ln in body.splitlines() if ln.startswith("Xckd")]
        assert len(chain) == pi_meas.DEMUX_DELAY_STAGES
        assert f"Xckb ckd{pi_meas.DEMUX_DELAY_STAGES} ckb vdd vss inv_3n4p" in body
        pins = pi_meas.DEMUX_PINS_SUBCKT.split(f".subckt {cell}_clock_pins ")[1].split(".ends")[0]
        # two devices an inverter, the first on ck, ckb's inverter on the last
        assert sum(1 for ln in pins.splitlines() if ln.startswith("Nckd")) == 2 * pi_meas.DEMUX_DELAY_STAGES
        assert any(ln.startswith("Nckd1p ckd1 ck ") for ln in pins.splitlines())
        assert any(ln.startswith(f"Nckbp ckb ckd{pi_meas.DEMUX_DELAY_STAGES} ") for ln in pins.splitlines())
    for cell in ("demux_1to4_late", "demux_1to4_eo"):
        body = text[text.index(f".subckt {cell} "):text.index(f".ends {cell}\n")]
        assert "Xckb ck ckb vdd vss inv_3n4p" in body and "Xckd" not in body
