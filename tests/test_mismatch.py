"""The draw table (kascaderx/mismatch.py): paths, sigmas, draws, subset, alter lines, errors."""

import math
import pathlib
import shutil
import zlib

import numpy as np
import pytest

from kascaderx import mismatch as mm
from kascaderx.measure import MeasureError

CASE = pathlib.Path(__file__).parent / "cases" / "mismatch_small"

# Hand-computed: 30 mV x sqrt(20 nm / L) / sqrt(nfin x m)
EXPECTED = {
    "xa.nin_p": 30e-3 * math.sqrt(0.5) / math.sqrt(8),      # l=40n nfin=8 (continuation line): 7.5 mV
    "xa.nin_n": 30e-3 * 0.5 / math.sqrt(2),                 # l=80n nfin=1 m=2: 10.607 mV
    "xb.xi1.np": 30e-3 / math.sqrt(2),                      # l=20n nfin=2: 21.213 mV
    "xb.xi1.nn": 15e-3,                                     # l=20n nfin=1 m=4
    "xb.xi2.np": 30e-3 / math.sqrt(2),
    "xb.xi2.nn": 15e-3,
    "nt": 10e-3,                                            # l=20n nfin=9
}


def copy_case(tmp_path):
    dst = tmp_path / "case"
    shutil.copytree(CASE, dst)
    return dst


def write_lane(root, body, extra_cells=""):
    (root / "cells").mkdir(parents=True, exist_ok=True)
    (root / "levels").mkdir(parents=True, exist_ok=True)
    (root / "cells" / "x.sp").write_text(extra_cells)
    (root / "levels" / "rx_lane.sp").write_text(".subckt rx_lane a y vdd vss\n" + body + "\n.ends rx_lane\n")
    return root


def test_paths_and_sigmas():
    devs = mm.instances(CASE)
    assert [d.path for d in devs] == list(EXPECTED)
    for d in devs:
        assert d.sigma == pytest.approx(EXPECTED[d.path], rel=1e-12), d.path
    by = {d.path: d for d in devs}
    assert by["xa.nin_p"].l == pytest.approx(40e-9) and by["xa.nin_p"].nfin == 8
    assert by["xb.xi1.nn"].m == 4 and by["xb.xi1.nn"].model == "nmos_lvt"
    assert by["nt"].model == "pmos_rvt"
    assert mm.sigma(20e-9, 1) == pytest.approx(30e-3)


def test_draw_definition_and_repeat():
    d1 = mm.draws(1, CASE)
    for p, v in d1.items():
        want = np.random.default_rng([1, zlib.crc32(p.encode())]).normal(0.0, EXPECTED[p])
        assert v == want
    assert mm.draws(1, CASE) == d1
    d2 = mm.draws(2, CASE)
    assert all(d1[p] != d2[p] for p in d1)
    # the same stream scaled by sigma: the sigma reaches the draw once, not squared
    assert mm.draw(3, "xa.nin_p", 2e-3) == pytest.approx(2 * mm.draw(3, "xa.nin_p", 1e-3), rel=1e-12)


def test_draw_unchanged_when_a_device_is_added(tmp_path):
    root = copy_case(tmp_path)
    before = mm.draws(5, root)
    inv = root / "cells" / "inv.sp"
    inv.write_text(inv.read_text().replace(".ends inv", "Nextra y a vss vss nmos_lvt l=20n nfin=3\n.ends inv"))
    after = mm.draws(5, root)
    assert len(after) == len(before) + 2             # one more in each of the two inverters
    assert "xb.xi1.nextra" in after and "xb.xi2.nextra" in after
    for p, v in before.items():
        assert after[p] == v


def test_statistics_near_normal(tmp_path):
    body = "\n".join(f"Nd{k} y a vss vss nmos_lvt l=20n nfin=4" for k in range(4000))
    root = write_lane(tmp_path / "many", body)
    devs = mm.instances(root)
    assert len(devs) == 4000 and all(d.sigma == pytest.approx(15e-3) for d in devs)
    x = np.array(list(mm.draws(7, root, devices=devs).values())) / 15e-3
    assert abs(x.mean()) < 0.06                      # 4 standard errors
    assert 0.95 < x.std() < 1.05
    assert 0.02 < np.mean(np.abs(x) > 2) < 0.07      # normal: 4.6 % beyond 2 sigma
    # one device over many dies too
    y = np.array([mm.draw(k, "xsde.nin_p", 1.0) for k in range(1, 4001)])
    assert abs(y.mean()) < 0.06 and 0.95 < y.std() < 1.05


def test_subset_renames():
    d = {"xsde.nin_p": 1e-3, "xsde.nin_n": -2e-3, "xsdo.nin_p": 3e-3, "xfe.xls.ntail_p": 4e-3}
    assert mm.subset(d, "xsde.", "xs.") == {"xs.nin_p": 1e-3, "xs.nin_n": -2e-3}
    assert mm.subset(d, "xsdo.") == {"nin_p": 3e-3}
    assert mm.subset(d, "xfe.", "xdut.") == {"xdut.xls.ntail_p": 4e-3}
    with pytest.raises(MeasureError):
        mm.subset(d, "xsee.", "xs.")


def test_alter_lines_text():
    d = {"xs.nin_p": 1.5e-3, "xs.ntr_0p": -2.25e-4}
    assert mm.alter_lines(d) == ["alter @n.xs.nin_p[delvtrand] = 1.500000e-03",
                                 "alter @n.xs.ntr_0p[delvtrand] = -2.250000e-04"]
    assert mm.alter_lines({"xfe.xls.ntail_p": 0.01}, top="xlane") == [
        "alter @n.xlane.xfe.xls.ntail_p[delvtrand] = 1.000000e-02"]
    assert mm.alter_lines({"nin_p": 1e-3}) == ["alter @nin_p[delvtrand] = 1.000000e-03"]
    with pytest.raises(MeasureError):
        mm.alter_lines({"xs.nin_p": float("nan")})
    with pytest.raises(MeasureError):
        mm.alter_lines({"xs.rload": 1e-3})


@pytest.mark.parametrize("die", [0, -1, 1.5, "1", True, None])
def test_bad_die(die):
    with pytest.raises(MeasureError):
        mm.draws(die, CASE)


def test_missing_subcircuit(tmp_path):
    root = write_lane(tmp_path / "r", "Xa a y vdd vss nowhere")
    with pytest.raises(MeasureError, match="nowhere"):
        mm.instances(root)


def test_instance_loop(tmp_path):
    cells = ".subckt c1 a y vdd vss\nXl a y vdd vss c2\n.ends\n.subckt c2 a y vdd vss\nXm a y vdd vss c1\n.ends\n"
    root = write_lane(tmp_path / "r", "Xa a y vdd vss c1", cells)
    with pytest.raises(MeasureError, match="loop"):
        mm.instances(root)


@pytest.mark.parametrize("line, word", [
    ("Nd y a vss vss nmos_lvt nfin=2", "without l or nfin"),
    ("Nd y a vss vss nmos_lvt l=20n", "without l or nfin"),
    ("Nd y a vss vss nmos_lvt l=20n nfin=2 delvtrand=1m", "delvtrand"),
    ("Nd y a vss vss nmos_lvt l=20x nfin=2", "number"),
    ("Nd y a vss vss nmos_lvt l=20n nfin=0", "non-positive"),
    ("Nd y a vss nmos_lvt l=20n nfin=2", "ASAP7"),
    ("Nd y a vss vss nmos_lvt l=20n nfin=2 m", "key=value"),
    ("Md y a vss vss nmos_lvt l=20n nfin=2", "not an N line"),
    ("+ l=20n nfin=2", "continuation"),
])
def test_garbled_device_lines(tmp_path, line, word):
    if line.startswith("+"):
        root = tmp_path / "r"
        (root / "cells").mkdir(parents=True)
        (root / "levels").mkdir()
        (root / "levels" / "rx_lane.sp").write_text("* top\n" + line + "\n.subckt rx_lane a\n.ends\n")
    else:
        root = write_lane(tmp_path / "r", line)
    with pytest.raises(MeasureError, match=word):
        mm.instances(root)


def test_unended_and_twice_defined(tmp_path):
    root = write_lane(tmp_path / "r", "Xa a y vdd vss c1", ".subckt c1 a y vdd vss\nNd y a vss vss nmos_lvt l=20n nfin=1\n")
    with pytest.raises(MeasureError, match="not ended"):
        mm.instances(root)
    root = write_lane(tmp_path / "s", "Xa a y vdd vss c1",
                      ".subckt c1 a y\n.ends\n.subckt C1 a y\n.ends\n")
    with pytest.raises(MeasureError, match="twice"):
        mm.instances(root)
    with pytest.raises(MeasureError):
        mm.instances(tmp_path / "empty")


def test_real_lane():
    devs = mm.instances()
    # 1743, 1776 with the front end's trim, 1590 with the lean demultiplexers, 1386 with the
    # interpolator code decoded in the logic (each slice 101 devices, no decoder), 1434 with the
    # skew trim's clk_trim on the four clock nets (16 devices each, clk_buf's 4); then the DFE
    # mode's three slicers, two dfe_sel, the error slicer's demux_1to4 and dfe_bias
    assert 1800 <= len(devs) <= 2800
    assert sum(p.startswith("xck.xpid.") for p in (d.path for d in devs)) == 101
    by = {d.path: d for d in devs}
    # the level shifter's tail as its cell states it (read here from the line itself)
    line = next(ln for ln in (mm.ROOT / "cells" / "lvl_shift.sp").read_text().splitlines()
                if ln.startswith("Ntail_p "))
    tail = by["xfe.xls.ntail_p"]
    assert tail.sigma == pytest.approx(mm.device_sigma(line))
    assert f"l={tail.l * 1e9:.0f}n" in line and f"nfin={tail.nfin:.0f}" in line
    assert by["xsde.nin_p"].sigma == pytest.approx(7.5e-3)          # nmos_slvt l=20n nfin=16
    assert by["xsdo.nin_n"].model == "nmos_slvt"
    assert by["xbias.npfe"].model == "pmos_lvt"
    assert any(p.startswith("xck.xpid.") for p in by) and any(p.startswith("xdde.xs0.") for p in by)
    # the DFE mode's instances carry draws by their own paths, as the first mode's do
    for inst in ("xsne.", "xsno.", "xsxe."):
        assert by[inst + "nin_p"].sigma == pytest.approx(7.5e-3)
    assert sum(p.startswith("xsle.") for p in by) == 16 and sum(p.startswith("xslo.") for p in by) == 16
    assert any(p.startswith("xdxe.xs0.") for p in by) and "xdbias.ncp" in by
    assert by["xdbias.ncp"].m == 32 and by["xdbias.ncd"].m == 32
    slicers = [sum(p.startswith(s) for p in by) for s in ("xsde.", "xsdo.", "xsee.", "xseo.")]
    assert len(set(slicers)) == 1 and slicers[0] > 50
    assert len(mm.draws(1)) == len(devs)


def test_command(capsys):
    assert mm.main(["--die", "1", "--under", "xa.", "--root", str(CASE)]) == 0
    out = capsys.readouterr().out.splitlines()
    rows = [ln.split() for ln in out[2:]]
    assert [r[0] for r in rows] == ["xa.nin_p", "xa.nin_n"]
    assert float(rows[0][5]) == pytest.approx(7.5, abs=1e-3)
    assert float(rows[0][6]) == pytest.approx(mm.draws(1, CASE)["xa.nin_p"] * 1e3, abs=1e-3)
    # no transistor under the prefix: the project's error (one line and exit 2 at the entry point)
    with pytest.raises(mm.MeasureError, match="no transistor under"):
        mm.main(["--die", "1", "--under", "xq.", "--root", str(CASE)])
