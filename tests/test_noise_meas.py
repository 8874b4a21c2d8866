"""Known-answer tests of the noise arithmetic (kascaderx/noise_meas.py): band integrals of a flat
and a one-pole density, the band's top, the slicer's window average, the integration window from
two runs, the parts added in power and the net eye with noise, the reader on good, garbled, short
and missing files, and the deck's solver."""

import math
import pathlib

import numpy as np
import pytest

from kascaderx import model, noise_meas as nm, runenv
from kascaderx.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"


def grid(f0, f1, ppd=40):
    n = int(round(ppd * math.log10(f1 / f0)))
    return np.logspace(math.log10(f0), math.log10(f1), n + 1)


def one_pole(f, s0, fp):
    """Density (V/sqrt(Hz)) of a one-pole shape: density^2 = s0 / (1 + (f / fp)^2)."""
    return np.sqrt(s0 / (1 + (np.asarray(f) / fp) ** 2))


# ------------------------------------------------------------------ band integrals

def test_flat_density_over_a_band():
    f = grid(1e3, 1e9)
    d = np.full(f.size, 2e-8)                   # 2e-8 V/sqrt(Hz): 4e-16 V^2/Hz
    p = nm.band_power(f, d, 1e4, 1e8)
    assert p == pytest.approx(4e-16 * (1e8 - 1e4), rel=1e-9)
    # the density is squared (a reader that took it as V^2/Hz would give 2e-8 x band)
    assert nm.band_rms(f, d, 1e4, 1e8) == pytest.approx(2e-8 * math.sqrt(1e8 - 1e4), rel=1e-9)
    # bounds between grid points cut their interval
    assert nm.band_power(f, d, 1.234e4, 5.678e7) == pytest.approx(4e-16 * (5.678e7 - 1.234e4),
                                                                  rel=1e-9)


def test_one_pole_integral_is_pi_over_two_fp_s():
    s0, fp = 1e-16, 2e9
    f = grid(1.0, 1e15)
    d = one_pole(f, s0, fp)
    exact = s0 * fp * (math.atan(f[-1] / fp) - math.atan(f[0] / fp))
    assert nm.band_power(f, d) == pytest.approx(exact, rel=2e-4)
    assert exact == pytest.approx(math.pi / 2 * fp * s0, rel=1e-5)
    # twice the pole, twice the power; a density twice as large, four times
    assert nm.band_power(f, one_pole(f, s0, 2 * fp)) == pytest.approx(2 * exact, rel=1e-3)
    assert nm.band_power(f, 2 * d) == pytest.approx(4 * nm.band_power(f, d), rel=1e-9)


def test_band_outside_the_sweep_fails():
    f = grid(1e3, 1e9)
    d = np.full(f.size, 1e-8)
    with pytest.raises(MeasureError):
        nm.band_power(f, d, 1e2, 1e8)
    with pytest.raises(MeasureError):
        nm.band_power(f, d, 1e6, 1e10)
    with pytest.raises(MeasureError):
        nm.band_power(f, -d)
    with pytest.raises(MeasureError):
        nm.band_power(f[::-1], d)


def test_settled_top_of_a_one_pole():
    s0, fp = 1e-16, 1e9
    f = grid(1.0, 1e13)
    d = one_pole(f, s0, fp)
    top = nm.settled_top(f, d, 1e4)
    # 99 % of the rms is 98.01 % of the power: atan(x) = 0.9801 pi / 2
    x = math.tan(0.9801 * math.pi / 2)
    assert top / fp == pytest.approx(x, rel=0.06)             # within one grid step
    assert nm.band_rms(f, d, 1e4, top) >= 0.99 * nm.band_rms(f, d, 1e4)


def test_settled_top_fails_when_the_density_has_not_fallen():
    f = grid(1.0, 1e11)
    with pytest.raises(MeasureError):
        nm.settled_top(f, np.full(f.size, 1e-8), 1e4)        # flat to the sweep's end
    with pytest.raises(MeasureError):
        nm.settled_top(f, one_pole(f, 1e-16, 3e10), 1e4)      # the pole near the end
    with pytest.raises(MeasureError):
        nm.settled_top(f, np.zeros(f.size), 1e4)              # no noise at all


def test_frontend_figures_need_the_low_bound_in_the_sweep():
    f = grid(1e5, 1e13)
    d = one_pole(f, 1e-16, 1e9)
    with pytest.raises(MeasureError):
        nm.frontend_figures(f, d)                     # the sweep starts above F_LO
    f = grid(1.0, 1e13)
    fig = nm.frontend_figures(f, one_pole(f, 1e-16, 1e9))
    exact = math.sqrt(1e-16 * 1e9 * (math.atan(1e4) - math.atan(nm.F_LO / 1e9)))
    assert fig["rms_mv"] == pytest.approx(1e3 * exact, rel=1e-3)
    assert fig["f_lo_hz"] == pytest.approx(1 / (2 * math.pi * 100 * 100e-9))


# ------------------------------------------------------------------ slicer

def test_boxcar_of_a_white_density():
    s, t_int = 4e-17, 4e-12
    for top in (1e12, 1e13):                      # the analytic tail carries a short sweep
        f = grid(1e6, top)
        p = nm.boxcar_power(f, np.full(f.size, math.sqrt(s)), t_int)
        assert p == pytest.approx(s / (2 * t_int), rel=0.01)
    # a window twice as long averages half the power away
    f = grid(1e6, 1e13)
    assert nm.boxcar_power(f, np.full(f.size, math.sqrt(s)), 2 * t_int) == pytest.approx(
        s / (4 * t_int), rel=0.01)
    with pytest.raises(MeasureError):
        nm.boxcar_power(f, np.full(f.size, math.sqrt(s)), 0.0)


def test_slicer_figures_known_answer():
    f = grid(1e6, 1e13)
    d = np.full(f.size, 5e-9)
    t_int, gain, c, temp = 4e-12, 4.0, 1.5e-15, 25.0
    fig = nm.slicer_figures(f, d, t_int, gain, c, temp)
    p_int = 25e-18 / (2 * t_int)
    p_reset = 2 * nm.K_B * 298.15 / (c * gain ** 2)
    assert fig["int_mv"] == pytest.approx(1e3 * math.sqrt(p_int), rel=0.01)
    assert fig["reset_mv"] == pytest.approx(1e3 * math.sqrt(p_reset), rel=1e-9)
    assert fig["sigma_mv"] == pytest.approx(1e3 * math.sqrt(p_int + p_reset), rel=0.01)
    assert fig["density_10g_nv"] == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        nm.slicer_figures(f, d, t_int, -gain, c, temp)


def integration_runs(t0=100e-12, t_peak=104e-12, a_peak=4.0, vdd=0.7):
    t = np.arange(80e-12, 140e-12, 0.02e-12)
    ck = vdd / (1 + np.exp(-(t - t0) / 1e-12))               # crosses vdd/2 at t0
    a = a_peak * np.exp(-(((t - t_peak) / 2e-12) ** 2)) * (t > t0 - 3e-12)
    dv = 1e-3
    return t, ck, 0.5 * a * dv, -0.5 * a * dv


def test_integration_window_known_answer():
    t, ck, dp, dm = integration_runs()
    w = nm.integration_window(t, ck, dp, dm, 0.7)
    assert w["t0_s"] == pytest.approx(100e-12, abs=0.02e-12)
    assert w["t_int_s"] == pytest.approx(4e-12, abs=0.03e-12)
    assert w["gain"] == pytest.approx(4.0, rel=1e-3)


def test_integration_window_fails_on_a_swapped_input_or_no_edge():
    t, ck, dp, dm = integration_runs()
    with pytest.raises(MeasureError):
        nm.integration_window(t, ck, dm, dp, 0.7)           # the runs swapped: gain negative
    with pytest.raises(MeasureError):
        nm.integration_window(t, np.zeros_like(t), dp, dm, 0.7)
    t, ck, dp, dm = integration_runs(t_peak=130e-12)
    with pytest.raises(MeasureError):
        nm.integration_window(t, ck, dp, dm, 0.7, span=15e-12)   # still rising at the end


def test_probe_subckt_adds_the_nodes_as_ports():
    text = (runenv.ROOT / "cells" / "slicer.sp").read_text()
    lines = nm.probe_subckt(text)
    head = lines[0].split()
    assert head[:2] == [".subckt", "slicer_probe"] and head[-4:] == list(nm.PROBE_NODES)
    assert lines[-1] == ".ends slicer_probe"
    # the same ports as the cell before them
    cell = [ln for ln in text.splitlines() if ln.lower().startswith(".subckt slicer")][0].split()
    assert head[2:-4] == cell[2:]
    with pytest.raises(Exception):
        nm.probe_subckt(text.replace("di_p", "dx_p"))


# ------------------------------------------------------------------ parts and the net eye

def test_total_in_power_both_orders():
    assert nm.total_rms_mv(3.0, 4.0) == pytest.approx(5.0)
    assert nm.total_rms_mv(4.0, 3.0) == pytest.approx(5.0)
    assert nm.total_rms_mv(12.0, 0.0) == pytest.approx(12.0)
    for bad in ((-1.0, 2.0), (2.0, float("nan")), (None, 1.0), (True, 1.0)):
        with pytest.raises(MeasureError):
            nm.total_rms_mv(*bad)


def test_eye_net_with_noise():
    assert nm.Q_1E12 == model.Q_1E12
    assert nm.eye_net_noise_mv(200.0, 5.0) == pytest.approx(200.0 - 2 * 7.03 * 5.0)
    assert nm.eye_net_noise_mv(50.0, 5.0) == pytest.approx(50.0 - 70.3)   # closed: negative
    with pytest.raises(MeasureError):
        nm.eye_net_noise_mv(200.0, -1.0)
    with pytest.raises(MeasureError):
        nm.eye_net_noise_mv(float("nan"), 1.0)


def test_model_figures_unequal_parts_both_orders():
    def noise(fe, sl):
        return {"frontend": {c: {"rms_mv": fe + c, "f_lo_hz": 1.6e4, "f_hi_hz": 5e10}
                             for c in range(4)}, "slicer": {"sigma_mv": sl}}
    a = nm.model_figures(noise(3.0, 4.0), 0, 250.0)
    b = nm.model_figures(noise(4.0, 3.0), 0, 250.0)
    for r, fe, sl in ((a, 3.0, 4.0), (b, 4.0, 3.0)):
        assert r["noise_frontend_mv_rms"] == pytest.approx(fe)
        assert r["noise_slicer_mv_rms"] == pytest.approx(sl)
        assert r["noise_mv_rms"] == pytest.approx(5.0)
        assert r["eye_net_noise_mv"] == pytest.approx(250.0 - 70.3)
    # at the picked code, not another
    c = nm.model_figures(noise(3.0, 4.0), 1, 250.0)
    assert c["noise_frontend_mv_rms"] == pytest.approx(4.0)
    assert c["noise_mv_rms"] == pytest.approx(math.hypot(4.0, 4.0))
    assert c["noise_frontend_code3_mv_rms"] == pytest.approx(6.0)
    with pytest.raises(MeasureError):
        nm.model_figures(noise(3.0, 4.0), 5, 250.0)


# ------------------------------------------------------------------ reading and decks

def test_read_noise_good_file():
    f, cols = nm.read_noise(CASES / "noise_onepole.txt")
    assert f[0] == pytest.approx(1.0) and f[-1] == pytest.approx(1e12)
    d = cols["onoise_spectrum"]
    # one pole at 1 GHz, 1e-8 V/sqrt(Hz) below it, 10 points a decade: pi / 2 fp s0
    assert nm.band_power(f, d) == pytest.approx(math.pi / 2 * 1e9 * 1e-16, rel=0.003)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_short.txt", "no_such_file.txt"])
def test_read_noise_bad_file_fails(name):
    with pytest.raises(MeasureError):
        nm.read_noise(CASES / name)


def test_read_noise_wrong_header_or_values_fail(tmp_path):
    good = (CASES / "noise_onepole.txt").read_text().splitlines()
    cases = {
        "header": ["frequency inoise_spectrum", *good[1:]],
        "nan": [*good[:5], " 1.0e+02 nan", *good[6:]],
        "negative": [*good[:5], " 1.0e+02 -1e-9", *good[6:]],
        "order": [good[0], *good[:0:-1]],
        "empty": [],
    }
    for name, lines in cases.items():
        p = tmp_path / f"{name}.txt"
        p.write_text("\n".join(lines) + "\n")
        with pytest.raises(MeasureError):
            nm.read_noise(p)


def fake_run(tmp_path):
    return runenv.Run("tt", 0.7, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice",
                      tmp_path, {})


def test_frontend_deck_keeps_the_sparse_solver(tmp_path):
    deck, out = nm.write_frontend_deck(fake_run(tmp_path), tmp_path, 2)
    lines = deck.read_text().lower().splitlines()
    assert nm.NOISE_OPTIONS in lines
    assert not any("klu" in ln.split() for ln in lines if ln.startswith(".option"))
    assert any(ln.startswith("noise v(slc_p,slc_n) vsp dec 20 1 1e+12") for ln in lines)
    # the source through the AC coupling onto the pads, the lane's load at the code asked
    assert "cacp ac_p pad_p 1e-07" in lines and "rsp src_p ac_p 50" in lines
    assert "vb1_0 b1_0_s 0 0" in lines and "vb1_1 b1_1_s 0 {vdd}" in lines
    assert str(out).lower() in " ".join(lines)
    with pytest.raises(MeasureError):
        nm.write_frontend_deck(fake_run(tmp_path), tmp_path, 4)


def test_window_rms_of_a_one_pole_far_below_the_window():
    # a pole at 1 GHz under a 4 ps window (sinc^2 about 1 up to 10 GHz): the plain band's rms
    f = grid(1.0, 1e13)
    d = one_pole(f, 1e-16, 1e9)
    plain = 1e3 * nm.band_rms(f, d, nm.F_LO)
    assert nm.window_rms_mv(f, d, 4e-12) == pytest.approx(plain, rel=0.01)
    # a pole far above the window's reach: white to the window, S / (2 T)
    d = one_pole(f, 1e-16, 1e14)
    assert nm.window_rms_mv(f, d, 4e-12) == pytest.approx(1e3 * math.sqrt(1e-16 / 8e-12), rel=0.02)


def test_unsettled_band_takes_the_slicer_window():
    """A density still flat at the sweep's end has no plain band top: frontend_figures marks it,
    and the window-weighted rms (a white density S over a window T: S / (2 T)) is what stands."""
    f = grid(1.0, 1e12)
    flat = np.full(f.size, 1e-8)
    fig = nm.frontend_figures(f, flat)
    assert fig["band_settled"] is False and fig["f_hi_hz"] == pytest.approx(1e12)
    fig1 = nm.frontend_figures(f, one_pole(f, 1e-16, 1e9))
    assert fig1["band_settled"] is True
    w = nm.window_rms_mv(f, flat, 4e-12)
    assert w == pytest.approx(1e3 * math.sqrt(1e-16 / 8e-12), rel=0.02)
    with pytest.raises(MeasureError):
        nm.frontend_figures(f, np.zeros(f.size))          # no noise at all still fails


def test_a_die_noise_deck_carries_its_draws_and_trim(tmp_path):
    from kascaderx import mismatch
    d = nm.fm.load_draws(mismatch.draws(3))
    deck, _ = nm.write_frontend_deck(fake_run(tmp_path), tmp_path, 1, tfe=40, draws=d)
    lines = deck.read_text().lower().splitlines()
    alters = [ln for ln in lines if ln.startswith("alter @n.")]
    assert len(alters) == len(d)
    assert lines.index(alters[-1]) < lines.index("op")
    assert "vtfe_3 tfe_3_s 0 {vdd}" in lines and "vtfe_5 tfe_5_s 0 {vdd}" in lines   # 40 = 101000
    assert "vtfe_0 tfe_0_s 0 0" in lines
    with pytest.raises(MeasureError):
        nm.frontend_noise(fake_run(tmp_path), tmp_path, (0, 1), draws=mismatch.draws(3), tfe={1: 32})


def test_frontend_deck_starts(tmp_path):
    """Start 0 holds the front end's own operating-point options, start 1 gmin stepping in
    their place (its own deck and output names); another start fails."""
    d0, o0 = nm.write_frontend_deck(fake_run(tmp_path), tmp_path, 3)
    d1, o1 = nm.write_frontend_deck(fake_run(tmp_path), tmp_path, 3, start=1)
    l0, l1 = d0.read_text().splitlines(), d1.read_text().splitlines()
    assert nm.fm.OP_OPTIONS in l0 and ".option noopiter" not in l0
    assert ".option noopiter" in l1 and nm.fm.OP_OPTIONS not in l1
    assert d1.name == "frontend_c3_start1.sp" and o1.name == "frontend_c3_start1.txt"
    # the two decks differ in the start's line and the output's name, nowhere else
    assert len(l0) == len(l1)
    diff = [(a, b) for a, b in zip(l0, l1) if a != b]
    assert diff[0] == (nm.fm.OP_OPTIONS, ".option noopiter")
    assert len(diff) == 2 and diff[1][0].startswith("wrdata") and o1.name in diff[1][1]
    for bad in (2, -1, True):
        with pytest.raises(MeasureError):
            nm.write_frontend_deck(fake_run(tmp_path), tmp_path, 3, start=bad)


def _noise_log(deck, cm=0.454):
    """A fake ngspice run: the log's operating point and a flat-then-falling density file."""
    f = grid(1.0, 1e12)
    d = one_pole(f, 1e-16, 5e9)
    out = pathlib.Path(str(deck)[:-3] + ".txt")
    out.write_text("frequency onoise_spectrum\n" + "\n".join(f"{a:.9e} {b:.9e}" for a, b in zip(f, d)))
    return f"v(slc_p) = {cm:.8e}\nv(slc_n) = {cm:.8e}\n"


@pytest.mark.parametrize("fail_first, message, want_start", [
    (False, None, 0),
    (True, "Error: The operating point could not be simulated successfully.", 1),
    (True, "Error: no such vector onoise_spectrum", None),
])
def test_frontend_noise_falls_back_on_a_failed_operating_point(monkeypatch, tmp_path, fail_first,
                                                               message, want_start):
    """A code whose first start's operating point fails runs again from gmin stepping and says
    so (op_start 1); a failure of another kind is not retried and raises."""
    seen = []

    def fake_ngspice(deck, run, log):
        seen.append(pathlib.Path(deck).name)
        if fail_first and "_start" not in pathlib.Path(deck).name:
            raise runenv.SetupError(f"ngspice failed on {pathlib.Path(deck).name} (exit 0): {message}")
        return _noise_log(deck)
    monkeypatch.setattr(runenv, "ngspice", fake_ngspice)
    if want_start is None:
        with pytest.raises(runenv.SetupError):
            nm.frontend_noise(fake_run(tmp_path), tmp_path, (3,))
        assert seen == ["frontend_c3.sp"]
        return
    got = nm.frontend_noise(fake_run(tmp_path), tmp_path, (3,))
    assert got[3]["op_start"] == want_start
    assert seen == (["frontend_c3.sp", "frontend_c3_start1.sp"] if want_start else ["frontend_c3.sp"])


def test_frontend_noise_second_start_failing_raises(monkeypatch, tmp_path):
    def fake_ngspice(deck, run, log):
        raise runenv.SetupError("ngspice failed: Error: The operating point could not be simulated")
    monkeypatch.setattr(runenv, "ngspice", fake_ngspice)
    with pytest.raises(runenv.SetupError):
        nm.frontend_noise(fake_run(tmp_path), tmp_path, (3,))
