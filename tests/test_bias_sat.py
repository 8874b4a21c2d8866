"""Known-answer tests of the bias_gen saturation check (benches/design/bias_sat.py): its device
list from cells/bias_gen.sp and its margin arithmetic from ngspice's printed values."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("bias_sat", ROOT / "benches" / "design" / "bias_sat.py")
bs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bs)


def test_devices_of_bias_gen():
    devs = {d[0]: d for d in bs.bias_devices()}
    # name -> (name, kind, drain, gate, source, held, m)
    assert devs["nppid"][1:6] == ("p", "ib_pid", "xbias.pgi", "vdd", True)
    assert devs["npls"][6] == 8.0 and devs["npls"][5]
    assert devs["nsrep"][5] is False                  # gate at vdd: reported, not held
    assert "nref" not in devs and "npdii" not in devs  # diodes are not mirror outputs


PRINTS = """v(ib_pid) = 4.000000e-01
v(vdd) = 7.000000e-01
v(xbias.pg) = 3.000000e-01
@n.xbias.nppid[vdssat] = -1.500000e-01
@n.xbias.nppid[ids] = -2.000000e-05
@n.xbias.nmir[vdssat] = 1.200000e-01
@n.xbias.nmir[ids] = 2.000000e-05
"""
DEVS = [("nppid", "p", "ib_pid", "xbias.pgi", "vdd", True, 1.0),
        ("nmir", "n", "xbias.pg", "iref", "0", True, 2.0)]


def test_margins_known_answer():
    m = bs.margins(PRINTS, DEVS)
    # pmos: |vds| = 0.7 - 0.4 = 0.3 V, |vdsat| 0.15 V: +150 mV; nmos: 0.3 - 0.12 = +180 mV
    assert m["nppid"][0] == pytest.approx(150.0, abs=1e-6)
    assert m["nmir"][0] == pytest.approx(180.0, abs=1e-6)
    assert m["nmir"][3] == pytest.approx(40e-6)      # both units' current
    # the unequal pair in the other order gives the same per-device answers
    m2 = bs.margins(PRINTS, DEVS[::-1])
    assert m2 == m


def test_margins_missing_value_fails():
    with pytest.raises(SystemExit):
        bs.margins(PRINTS.replace("@n.xbias.nppid[vdssat] = -1.500000e-01\n", ""), DEVS)
    with pytest.raises(SystemExit):
        bs.margins("", DEVS)
