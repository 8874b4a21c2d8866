"""Tests of the pulse extraction (kascaderx/pulse.py): a synthetic run with a known pulse and
steps on a clock-periodic ripple, a swapped sign, the reference's drift, and missing, short or
garbled inputs."""

import numpy as np
import pytest

from kascaderx import prbs, pulse
from kascaderx.measure import MeasureError

UI = pulse.UI


def tx():
    return prbs.Tx(None, len(pulse.pattern_bits()), UI, prbs.TR, pulse.T0)


def shape(x, amp=0.1, at=540e-12, width=25e-12):
    return amp * np.exp(-0.5 * ((x - at) / width) ** 2) * (x > 0)


def step(x, amp=0.2, at=540e-12, width=25e-12):
    from math import erf
    return amp * 0.5 * (1 + np.vectorize(erf)((x - at) / (np.sqrt(2) * width))) * (x > 0)


def synthetic(sign=1.0, drift=0.0):
    T = tx()
    t = np.arange(0, T.t_end + 8 * UI, 0.5e-12)
    ripple = 0.004 * np.sin(2 * np.pi * t / pulse.PERIOD) + 0.002 * np.cos(4 * np.pi * t / pulse.PERIOD)
    base = -0.12 + ripple + drift * (t - t[0])
    i_rise = pulse.PULSE_BIT + 1 + pulse.PULSE_TAIL
    i_fall = i_rise + pulse.STEP
    sig = (shape(t - T.start(pulse.PULSE_BIT)) + step(t - T.start(i_rise))
           - step(t - T.start(i_fall)))
    return T, t, base + sign * sig


def test_extract_known_pulse_and_steps():
    T, t, v = synthetic()
    r = pulse.extract(t, v, T)
    g = np.array(r["t"])
    assert np.max(np.abs(np.array(r["pulse"]) - shape(g))) < 1e-5
    assert np.max(np.abs(np.array(r["rise"]) - step(g))) < 1e-5
    assert np.max(np.abs(np.array(r["fall"]) - (0.2 - step(g)))) < 1e-5
    assert r["zero_level_v"] == pytest.approx(-0.12, abs=1e-5)
    assert r["settled_v"] == pytest.approx(0.2, abs=1e-4)
    assert r["after_pulse_ui"] == pulse.PULSE_TAIL + 1 and r["step_ui"] == pulse.STEP
    # the pulse peaks 540 ps after its launch: a swapped edge or a one-UI slip would move it
    assert g[int(np.argmax(r["pulse"]))] == pytest.approx(540e-12, abs=0.5e-12)


def test_extract_swapped_sign_fails():
    T, t, v = synthetic(sign=-1.0)
    with pytest.raises(MeasureError):
        pulse.extract(t, v, T)          # the run of ones ends below the zeros


def test_reference_drift_is_reported():
    T, t, v = synthetic(drift=1e6)       # 1 mV a ns
    r = pulse.extract(t, v, T)
    assert r["ref_drift_mv_per_ns"] == pytest.approx(1.0, rel=0.02)


def test_window_outside_run_and_short_runs(tmp_path):
    T, t, v = synthetic()
    with pytest.raises(MeasureError):
        pulse.extract(t[: t.size // 2], v[: t.size // 2], T)
    missing = tmp_path / "none.txt"
    with pytest.raises(MeasureError):
        pulse.read_diff(missing, 1e-9)
    f = tmp_path / "short.txt"
    f.write_text("time v(slc_p) v(slc_n)\n0 0.5 0.5\n1e-12 0.5 0.5\n")
    with pytest.raises(MeasureError):
        pulse.read_diff(f, 1e-9)


def test_codes_checked():
    for bad in ([], [4], [1, 1], [True], ["3"]):
        with pytest.raises(MeasureError):
            pulse._check_codes(bad)


def test_csv_round_trip_and_garbled(tmp_path):
    t = np.arange(20) * 1e-12
    v = np.sin(t * 1e11)
    f = tmp_path / "p.csv"
    pulse.write_csv(f, t, v, "test")
    t2, v2 = pulse.read_csv(f)
    assert np.allclose(t2, t) and np.allclose(v2, v, atol=1e-6)
    f.write_text("# x\nt,v\n0,1\n")
    with pytest.raises(MeasureError):
        pulse.read_csv(f)
    f.write_text("# x\nt_s,v_diff_v\n" + "\n".join(f"{k}e-12,abc" for k in range(12)))
    with pytest.raises(MeasureError):
        pulse.read_csv(f)


# The full-swing pulse's peak at the slicer input at tt by boost code, mV, and its time, ps
# (python -m kascaderx.pulse --corner tt --codes 0,1,2,3, schematic, commit f620813): the codes'
# peaks lie 9.4 mV or more apart, so a case whose content is another code's, or another
# circuit's, is told from its header.
PULSE_PEAK_TT_MV = {0: 340.1, 1: 330.7, 2: 310.6, 3: 283.3}
PULSE_PEAK_TT_PS = {0: 546.5, 1: 544.2, 2: 540.2, 3: 538.2}


def case_header(path):
    """(corner, code, header line) that the generator wrote in the case's first line."""
    import re
    head = path.read_text().splitlines()[0]
    corner = re.search(r"corner (\w+), boost code (\d) on both stages", head)
    command = re.search(r"python -m kascaderx\.pulse --corner (\w+) --codes ([\d,]+) --csv <this file> "
                        r"--csv-code (\d)", head)
    assert head.startswith("# full-swing pulse response at the slicer input, schematic") and corner and command, head
    assert command.group(1) == corner.group(1) and command.group(3) == corner.group(2), head
    assert corner.group(2) in command.group(2).split(","), head
    return corner.group(1), int(corner.group(2)), head


def test_committed_pulse_case_is_what_its_header_states():
    """The case's header (corner, boost code, the generator's command) against its content: the
    peak and its time are the stated code's at the stated corner (the recorded run above, within
    3 mV and 2 ps), the record the generator's (0 to 2 ns on a 0.25 ps grid), at rest before the
    bit, and no other code's peak lies as near."""
    import pathlib
    path = pathlib.Path(__file__).parent / "cases" / "pulse_tt.csv"
    corner, code, _ = case_header(path)
    assert corner == "tt"
    t, v = pulse.read_csv(path)
    assert len(t) == 8001 and t[0] == 0 and t[-1] == pytest.approx(2e-9)
    assert np.allclose(np.diff(t), 0.25e-12, rtol=1e-6)
    peak_mv, at_ps = v.max() * 1e3, t[int(np.argmax(v))] * 1e12
    assert peak_mv == pytest.approx(PULSE_PEAK_TT_MV[code], abs=3.0), (code, peak_mv)
    assert at_ps == pytest.approx(PULSE_PEAK_TT_PS[code], abs=2.0), (code, at_ps)
    nearest = min(PULSE_PEAK_TT_MV, key=lambda c: abs(PULSE_PEAK_TT_MV[c] - peak_mv))
    assert nearest == code
    assert np.max(np.abs(v[t < 100e-12])) < 1e-3          # at rest before the bit reaches the slicer


def test_pulse_case_header_check_catches_a_mislabelled_case(tmp_path):
    """The stale case (made on commit f97cf9a: code 2 in its header, a peak of 286.1 mV) and a
    case whose header and command disagree both fail the check above."""
    t = np.arange(8001) * 0.25e-12
    v = 0.2861 * np.exp(-((t - 544.25e-12) / 40e-12) ** 2)
    head = ("full-swing pulse response at the slicer input, schematic (ngspice), corner tt, boost code 2 on "
            "both stages, time from the transmitter's launch of the bit; made by kascaderx/pulse.py: python -m "
            "kascaderx.pulse --corner tt --codes 0,1,2,3 --csv <this file> --csv-code 2")
    f = tmp_path / "p.csv"
    pulse.write_csv(f, t, v, head)
    corner, code, _ = case_header(f)
    assert (corner, code) == ("tt", 2)
    assert abs(v.max() * 1e3 - PULSE_PEAK_TT_MV[code]) > 3.0        # the content is not code 2's
    pulse.write_csv(f, t, v, head.replace("--csv-code 2", "--csv-code 1"))
    with pytest.raises(AssertionError):
        case_header(f)


def test_extract_states_the_run_geometry():
    T, t, v = synthetic()
    r = pulse.extract(t, v, T)
    # the transmitter leaves its mid level HOLD_UI + PULSE_BIT UI before the single one, and the
    # reference window spans REF_PERIODS clock periods ending REF_END_UI after its launch
    assert r["zero_start_ui"] == -(pulse.HOLD_UI + pulse.PULSE_BIT) == -58
    assert r["ref_window_ui"] == [pulse.REF_END_UI - 8, pulse.REF_END_UI]


def test_channel_grid_known_short_and_garbled():
    tl = pulse.CHANNEL_LAUNCH_UI * UI
    t = np.linspace(0, tl + 70 * UI, 20001)
    tau = 3 * UI
    v = 0.2 * np.exp(-np.clip(t - tl - 500e-12, 0, None) / tau) * (t > tl + 400e-12)
    g, c = pulse.channel_grid(t, v, tl, 64)
    assert g[1] - g[0] == pytest.approx(pulse.CHANNEL_DT)
    assert g[-1] == pytest.approx(64 * UI)
    k = np.searchsorted(g, 500e-12 + 2 * tau)
    assert c[k] == pytest.approx(0.2 * np.exp(-(g[k] - 500e-12) / tau), rel=1e-3)  # about e^-2
    with pytest.raises(MeasureError):
        pulse.channel_grid(t, v, tl, 80)                         # the run ends at 70 UI
    bad = v.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        pulse.channel_grid(t, bad, tl, 64)
    with pytest.raises(MeasureError):
        pulse.channel_grid(t, -v, tl, 64)                        # a pulse that never rises
    with pytest.raises(MeasureError):
        pulse.channel_grid(t[:5], v[:5], tl, 64)


def test_channel_deck(tmp_path):
    import types
    from kascaderx import runenv
    run = types.SimpleNamespace(corner="tt", header=tmp_path / "h.spice",
                                netlist=tmp_path / "c.spice", channel=runenv.FIXTURE_CHANNEL)
    deck, tl, tstop, out = pulse.write_channel_deck(run, tmp_path, n_ui=100)
    text = deck.read_text()
    assert f".include {runenv.FIXTURE_CHANNEL}" in text and "Xch tx_p tx_n pad_p pad_n channel" in text
    assert tl == pytest.approx(pulse.CHANNEL_LAUNCH_UI * UI)
    assert tstop == pytest.approx(tl + 100 * UI)
    # each side moves 0.6 V open circuit, opposite signs, from 0 V, through 50 Ohm into 50 Ohm
    assert " 0.6 " in text.split("Vsp", 1)[1].splitlines()[0]
    assert " -0.6 " in text.split("Vsn", 1)[1].splitlines()[0]
    # the pads terminated as the front end's input is at the corner: rx_term's 50 Ohm x rfac
    assert "Rsp src_p tx_p 50" in text and "Rtp pad_p 0 {50*rfac}" in text
    assert "Rtn pad_n 0 {50*rfac}" in text and "Rtp pad_p 0 50\n" not in text
    assert f"{tstop:.6e}" in text and str(out) in text


def test_term_ohm_follows_the_corner():
    import types
    from kascaderx import runenv
    want = {"tt": 50.0, "ss": 57.5, "ff": 42.5}
    for corner, ohm in want.items():
        assert pulse.term_ohm(types.SimpleNamespace(corner=corner)) == pytest.approx(ohm)
    with pytest.raises(runenv.SetupError):
        pulse.term_ohm(types.SimpleNamespace(corner="nosuch"))


def test_run_ends_just_past_the_fall_window():
    # the run stops END_UI after the last bit; the fall window (STEP UI from the first zero
    # after the ones) still fits, and a run that stops before the last bit's end does not
    T, t, v = synthetic()
    keep = t <= T.t_end + pulse.END_UI * UI
    r = pulse.extract(t[keep], v[keep], T)
    assert len(r["fall"]) == len(r["rise"])
    short = t <= T.t_end - UI
    with pytest.raises(MeasureError):
        pulse.extract(t[short], v[short], T)


def test_deck_stops_end_ui_after_the_last_bit(tmp_path):
    import types
    from kascaderx import runenv
    run = types.SimpleNamespace(corner="tt", header=tmp_path / "h.spice",
                                netlist=tmp_path / "c.spice", wsens=1.0,
                                channel=runenv.FIXTURE_CHANNEL)
    deck, T, tstop, out = pulse.write_deck(run, tmp_path, 1, "pulse", pulse.pattern_bits())
    assert tstop == pytest.approx(T.t_end + pulse.END_UI * UI)
    text = deck.read_text()
    assert f"{tstop:.6e}" in text and ".option noopiter" in text


def test_zero_pad_level_known_and_garbled():
    # the transmitter's zero is half its 1.2 V open-circuit step below the mid level
    assert pulse.zero_pad_level_v({"dc_gain": 0.475}) == pytest.approx(-0.285)
    for g in (0.0, 1.2, float("nan"), -0.3):
        with pytest.raises(MeasureError):
            pulse.zero_pad_level_v({"dc_gain": g})


def test_frontend_ac_deck(tmp_path):
    from kascaderx import runenv
    run = runenv.Run("tt", 0.7, 27.0, tmp_path / "h.sp", tmp_path / "n.sp", tmp_path, {})
    deck, outs = pulse.write_frontend_ac_deck(run, tmp_path, 2, -0.285)
    text = deck.read_text()
    # the pads at the run of zeros' level, differential, 1 V ac, from a floating node
    assert "Vsp pad_p src_cm dc -1.425000e-01 ac 0.5" in text
    assert "Vsn pad_n src_cm dc 1.425000e-01 ac -0.5" in text
    assert "ac dec 10 1 1e7" in text and "ac lin 10000 1e+07 1e+11" in text
    assert "b1_0 b1_1 b2_0 b2_1" in text and "Vb1_1 b1_1_s 0 {vdd}" in text    # code 2
    assert text.count("slicer") >= 4 and len(outs) == 2


def test_read_frontend_ac_known_and_garbled(tmp_path):
    head = "frequency hre him ire iim\n"
    low = tmp_path / "low.txt"
    high = tmp_path / "high.txt"
    low.write_text(head + "".join(f"{f:g} 0.5 0.0 -0.01 0.0\n" for f in (1, 10, 100, 1e3, 1e4,
                                                                          1e5, 1e6, 1e7)))
    fs = np.linspace(1e7, 1e11, 101)
    high.write_text(head + "".join(f"{f:g} 0.5 -0.1 -0.01 -1e-4\n" for f in fs))
    f, h, y = pulse.read_frontend_ac([low, high])
    assert f[0] == 1.0 and f[-1] == pytest.approx(1e11) and np.all(np.diff(f) > 0)
    assert h[-1] == pytest.approx(0.5 - 0.1j)
    assert y[0] == pytest.approx(0.01)           # the pads draw -i(vsp): 100 Ohm differential
    with pytest.raises(MeasureError):
        pulse.read_frontend_ac([low])                          # stops at 10 MHz
    with pytest.raises(MeasureError):
        pulse.read_frontend_ac([low, tmp_path / "missing.txt"])
    high.write_text(head + "1e7 0.5 x -0.01 0\n")
    with pytest.raises(MeasureError):
        pulse.read_frontend_ac([low, high])


def test_clocks_start_late_enough_for_every_supported_delay():
    # the clocks start at least 40 UI after the transmitter leaves its mid level for every
    # window end the supported delays give (2 to 10 UI: ends 0 to 8 UI), and on the clock grid
    from kascaderx import channel_check
    lo, hi = channel_check.DELAY_RANGE_UI
    for end in range(0, int(hi - pulse.REF_GAP_UI) + 1, 2):
        pulse.check_timing(end)
        start = pulse.clock_start(end)
        assert start >= (pulse.LEAD_UI + 40) * UI - 1e-15
    assert pulse.clock_start(0) == pytest.approx((pulse.LEAD_UI + 42) * UI, abs=1e-15)
    # the fixture's window (6 UI): clocks from 3.5 ns, 5 periods before the single one
    assert pulse.clock_start(6) == pytest.approx(3.5e-9, abs=1e-15)
    assert pulse.T0 + pulse.PULSE_BIT * UI - pulse.clock_start(6) == pytest.approx(5 * pulse.PERIOD)


def test_a_die_deck_carries_its_draws_and_trim(tmp_path):
    """A die's pulse deck: the draws of bias_gen, the front end and the four slicers by their
    rx_lane paths (the deck's own instance names), each by alter before the run, and the front
    end at the trim asked (39 = 100111: t_0, t_1, t_2 and t_5 high); the deck's clock buffers
    carry none. A table without one of those instances fails."""
    import types
    from kascaderx import mismatch, runenv
    from kascaderx import slicer_load
    table = mismatch.draws(2)
    whole = pulse.deck_draws(table, slicers="whole")
    assert set(whole) == {p for p in table if p.startswith(pulse.DIE_UNDER)}
    assert any(p.startswith("xsee.") for p in whole) and not any(p.startswith("xck.") for p in whole)
    # the load's: bias_gen's and the front end's as they are, each slicer's mapped onto the load
    d = pulse.deck_draws(table)
    kept, merged, dropped = slicer_load.check()
    assert {p: v for p, v in d.items() if not p.startswith("xs")} == {
        p: v for p, v in whole.items() if not p.startswith("xs")}
    for sl in ("xsde.", "xsdo.", "xsee.", "xseo.", "xsne.", "xsno.", "xsxe."):
        assert {p[len(sl):] for p in d if p.startswith(sl)} == set(kept) | set(merged)
        assert d[sl + "nin_p"] == table[sl + "nin_p"] and sl + "nnr_n1" not in d
    with pytest.raises(MeasureError):
        pulse.deck_draws(table, slicers="half")
    run = types.SimpleNamespace(corner="tt", header=tmp_path / "h.spice",
                                netlist=tmp_path / "c.spice", wsens=1.0,
                                channel=runenv.FIXTURE_CHANNEL)
    deck = pulse.write_deck(run, tmp_path, 1, "pulse", pulse.pattern_bits(), tfe=39, draws=d)[0]
    text = deck.read_text().splitlines()
    xfe = next(ln for ln in text if ln.startswith("Xfe "))
    assert xfe.split()[9:15] == ["thi", "thi", "thi", "tlo", "tlo", "thi"]
    alters = [ln for ln in text if ln.startswith("alter @n.")]
    assert len(alters) == len(d)
    assert text.index(alters[0]) > text.index(".control") and text.index(alters[-1]) < next(
        i for i, ln in enumerate(text) if ln.startswith("tran "))
    p = "xfe.xls.ntail_p"
    assert f"alter @n.{p}[delvtrand] = {table[p]:.6e}" in alters
    # the matched deck: trim 32, no alter
    plain = pulse.write_deck(run, tmp_path, 1, "plain", pulse.pattern_bits())[0].read_text()
    assert "tlo tlo tlo tlo tlo thi" in plain and "alter @" not in plain
    # the seven slicers (the first mode's four and the DFE mode's ne, no, xe on dfe_bias's
    # ib_dfe): the load, included from its file, or whole slicers at code 32
    assert plain.count(" slicer_load\n") == 7 and " slicer\n" not in plain
    assert plain.count(" ib_dfe vdd 0 slicer_load\n") == 3
    assert "Xdbias ib_sdf ib_dfe vdd 0 dfe_bias" in plain
    assert "Cw_slc_p slc_p 0 {2.6f*wsens}" in plain
    assert runenv.include(pulse.LOAD_CELL) in plain
    full = pulse.write_deck(run, tmp_path, 1, "full", pulse.pattern_bits(),
                            slicers="whole")[0].read_text()
    assert full.count(" slicer\n") == 7 and "slicer_load" not in full
    assert full.count(" ib_dfe vdd 0 slicer\n") == 3
    # the DFE slicers on rx_lane's instance names, so that their draws (xsne. ...) land
    assert all(any(ln.startswith(f"Xs{sl} slc_p slc_n ck_{sl} ") for ln in full.splitlines())
               for sl in ("ne", "no", "xe"))
    whole_d = pulse.deck_draws(table, slicers="whole")
    fd = pulse.write_deck(run, tmp_path, 1, "fulld", pulse.pattern_bits(), slicers="whole",
                          draws=whole_d)[0].read_text()
    assert f"alter @n.xsne.nin_p[delvtrand] = {table['xsne.nin_p']:.6e}" in fd
    assert "Xsde slc_p slc_n ck_de cal tlo tlo tlo tlo tlo thi 0 0 0 0 0 0 vdd q_de qn_de ib_sde vdd 0 slicer" in full
    with pytest.raises(MeasureError):
        pulse.write_deck(run, tmp_path, 1, "x", pulse.pattern_bits(), slicers="half")
    with pytest.raises(MeasureError):
        pulse.deck_draws({k: v for k, v in table.items() if not k.startswith("xsdo.")})


def test_a_die_ac_deck_carries_its_draws_and_trim(tmp_path):
    from kascaderx import frontend_meas, mismatch, runenv
    run = runenv.Run("tt", 0.7, 27.0, tmp_path / "h.sp", tmp_path / "n.sp", tmp_path, {})
    d = frontend_meas.load_draws(mismatch.draws(2))
    deck, _ = pulse.write_frontend_ac_deck(run, tmp_path, 1, -0.285, tfe=26, draws=d)
    text = deck.read_text().splitlines()
    # 26 = 011010: t_1, t_3 and t_4 high
    assert [ln for ln in text if ln.startswith("Vtfe_")] == [
        "Vtfe_0 tfe_0_s 0 0", "Vtfe_1 tfe_1_s 0 {vdd}", "Vtfe_2 tfe_2_s 0 0",
        "Vtfe_3 tfe_3_s 0 {vdd}", "Vtfe_4 tfe_4_s 0 {vdd}", "Vtfe_5 tfe_5_s 0 0"]
    alters = [ln for ln in text if ln.startswith("alter @n.")]
    assert len(alters) == len(d) and any(ln.startswith("alter @n.xs_de.") for ln in alters)
    assert text.index(alters[-1]) < next(i for i, ln in enumerate(text) if ln.startswith("ac "))
    with pytest.raises(MeasureError):
        pulse.frontend_ac(run, tmp_path, [0, 1], -0.285, tfe={0: 32})
