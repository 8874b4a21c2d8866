"""The pulse decks' slicer load against the whole slicer: its devices (kept, merged, dropped),
a die's draws mapped onto it, and the whole-cell comparison's arithmetic."""

import numpy as np
import pytest

from kascaderx import mismatch, pulse, slicer_load
from kascaderx.measure import MeasureError

UI = pulse.UI


def test_the_load_holds_the_cells_devices():
    kept, merged, dropped = slicer_load.check()
    assert len(kept) == 31 and len(merged) == 6 and len(dropped) == 58
    # 31 + 36 + 58 = the cell's 125 (the threshold DAC's two switches onto di_p and di_n kept,
    # the rest of it dropped)
    assert sum(len(p) for p in merged.values()) == 36
    cell, _ = slicer_load._devices(slicer_load.CELL_FILE, "slicer")
    assert len(cell) == 125
    assert "nh_an" in kept and "nh_ap" in kept
    for core in ("ntail", "nin_p", "nin_n", "ncc_p", "ncal_sn", "nib", "nbu_pn", "ntr_5n"):
        assert core in kept
    assert not any(n.startswith(("nnr_", "ntb_")) for n in kept)


def _copy(tmp_path, cell_edit=None, load_edit=None):
    cell = slicer_load.CELL_FILE.read_text()
    load = slicer_load.LOAD_FILE.read_text()
    if cell_edit:
        cell = cell_edit(cell)
    if load_edit:
        load = load_edit(load)
    (tmp_path / "slicer.sp").write_text(cell)
    (tmp_path / "slicer_load.sp").write_text(load)
    return tmp_path / "slicer.sp", tmp_path / "slicer_load.sp"


@pytest.mark.parametrize("cell_edit,load_edit", [
    # a device added to the cell that the load neither keeps, merges nor drops
    (lambda t: t.replace(".ends slicer", "Nnew q_p q_n vss vss nmos_lvt l=20n nfin=1\n.ends slicer"), None),
    # a kept device resized in the load
    (None, lambda t: t.replace("Nin_p di_p in_p tl vss nmos_slvt l=20n nfin=16",
                               "Nin_p di_p in_p tl vss nmos_slvt l=20n nfin=8")),
    # a merged device with the wrong multiplier (31 units: the fixed cell left out)
    (None, lambda t: t.replace("Nmtr_p di_p ib e_mp vss nmos_lvt l=80n nfin=1 m=32",
                               "Nmtr_p di_p ib e_mp vss nmos_lvt l=80n nfin=1 m=31")),
    # a merged switch at the wrong gate level (the parked side's switches on)
    (None, lambda t: t.replace("Nmtr_sn e_mn vss vss vss", "Nmtr_sn e_mn vdd vss vss")),
    # a kept trim gate tied to the wrong rail
    (None, lambda t: t.replace("Ntr_s5n e_5n vdd vss vss", "Ntr_s5n e_5n vss vss vss")),
    # a device that the load lacks (the input pair's second half)
    (None, lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("Nin_n"))),
    # a device of the load that is no device of the cell
    (None, lambda t: t.replace(".ends slicer_load", "Nx in_p in_n vss vss nmos_lvt l=20n nfin=1\n.ends slicer_load")),
])
def test_a_load_that_parts_from_the_cell_fails(tmp_path, cell_edit, load_edit):
    c, l = _copy(tmp_path, cell_edit, load_edit)
    with pytest.raises(MeasureError):
        slicer_load.check(c, l)


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        slicer_load.check(tmp_path / "none.sp", slicer_load.LOAD_FILE)
    c, l = _copy(tmp_path, load_edit=lambda t: t.replace("slicer_load", "other"))
    with pytest.raises(MeasureError):
        slicer_load.check(c, l)


def _zero_table():
    cell, _ = slicer_load._devices(slicer_load.CELL_FILE, "slicer")
    return {n: 0.0 for n in cell}


def test_draws_land_on_the_same_devices_and_merge_by_units():
    t = _zero_table()
    t["nin_p"] = 0.010
    t["ntr_4p"] = 0.032          # 16 of the 32 merged units on di_p
    t["ntr_kfn"] = 0.006         # one of the six merged parks on di_n
    t["nnr_n1"] = 0.5            # the latch: dropped
    d = slicer_load.load_draws(t)
    kept, merged, _ = slicer_load.check()
    assert set(d) == set(kept) | set(merged)
    assert d["nin_p"] == pytest.approx(0.010)
    assert d["nmtr_p"] == pytest.approx(0.016)
    assert d["nmtr_kn"] == pytest.approx(0.001)
    assert d["nmtr_n"] == 0.0 and "nnr_n1" not in d
    t2 = _zero_table()
    t2["ntr_fp"] = 0.032         # the fixed cell: 1 unit of 32
    assert slicer_load.load_draws(t2)["nmtr_p"] == pytest.approx(0.001)


def test_a_table_not_of_this_cell_fails():
    t = _zero_table()
    with pytest.raises(MeasureError):
        slicer_load.load_draws({**t, "nzz": 0.0})
    del t["ntr_3n"]
    with pytest.raises(MeasureError):
        slicer_load.load_draws(t)


def test_a_die_table_maps_per_slicer():
    table = mismatch.draws(1)
    d = pulse.deck_draws(table)
    sub = mismatch.subset(table, "xsdo.")
    want = slicer_load.load_draws(sub)
    assert {p[5:]: v for p, v in d.items() if p.startswith("xsdo.")} == want
    # a slicer of the table that lost a device fails
    bad = {p: v for p, v in table.items() if p != "xsee.ncc_n"}
    with pytest.raises(MeasureError):
        pulse.deck_draws(bad)


def test_waveform_error_known_answer_both_orders():
    t = np.linspace(0.0, 1e-9, 2001)
    a = 0.1 * np.sin(2 * np.pi * t / 2e-10)
    b = a + 2e-4 * np.exp(-((t - 6e-10) / 2e-11) ** 2)     # a 0.2 mV bump at 0.6 ns
    assert pulse.waveform_error_mv((t, a), (t, b), 1e-10, 9e-10) == pytest.approx(0.2, rel=1e-3)
    assert pulse.waveform_error_mv((t, b), (t, a), 1e-10, 9e-10) == pytest.approx(0.2, rel=1e-3)
    # outside the window it is not counted
    assert pulse.waveform_error_mv((t, a), (t, b), 1e-10, 4e-10) < 1e-6
    # different grids, the same wave
    t2 = np.linspace(0.0, 1e-9, 1377)
    assert pulse.waveform_error_mv((t, a), (t2, np.interp(t2, t, a)), 1e-10, 9e-10) < 0.05


def test_waveform_error_refuses_short_or_garbled_runs():
    t = np.linspace(0.0, 1e-9, 2001)
    a = np.zeros_like(t)
    with pytest.raises(MeasureError):
        pulse.waveform_error_mv((t, a), (t[:1000], a[:1000]), 1e-10, 9e-10)   # stops short
    with pytest.raises(MeasureError):
        pulse.waveform_error_mv((t[::-1], a), (t, a), 1e-10, 9e-10)           # time backwards
    bad = a.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        pulse.waveform_error_mv((t, a), (t, bad), 1e-10, 9e-10)
    with pytest.raises(MeasureError):
        pulse.waveform_error_mv((t, a), (t, a), 9e-10, 1e-10)                 # empty window


def test_the_window_is_the_reference_and_the_pulse():
    t0, t1 = pulse.load_window(6)
    launch = pulse.T0 + pulse.PULSE_BIT * UI
    assert t0 == pytest.approx(launch + 6 * UI - pulse.REF_PERIODS * pulse.PERIOD)
    assert t1 == pytest.approx(launch + pulse.PULSE_TAIL * UI)


def test_the_bound_is_judged():
    ok = {"code": 1, "error_mv": 0.05, "pulse_error_mv": 0.06, "bound_mv": pulse.LOAD_BOUND_MV}
    pulse.check_load_error(ok)
    for key in ("error_mv", "pulse_error_mv"):
        with pytest.raises(MeasureError, match="over its"):
            pulse.check_load_error({**ok, key: 2 * pulse.LOAD_BOUND_MV})
    with pytest.raises(MeasureError):
        pulse.check_load_error({k: v for k, v in ok.items() if k != "error_mv"})
    with pytest.raises(MeasureError):
        pulse.check_load_error({**ok, "pulse_error_mv": float("nan")})
    # well under the decks' own time-step error (2.6 to 3.8 mV)
    assert pulse.LOAD_BOUND_MV <= 2.6 / 4


def test_a_missing_waveform_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        pulse.read_diff(tmp_path / "none.txt", 1e-9)
    (tmp_path / "g.txt").write_text("time v(slc_p) v(slc_n)\n0 x 0\n")
    with pytest.raises(MeasureError):
        pulse.read_diff(tmp_path / "g.txt", 1e-9)
    with pytest.raises(MeasureError):
        pulse.load_check(None, tmp_path, 1, {"t_max_s": 2e-12}, None)
