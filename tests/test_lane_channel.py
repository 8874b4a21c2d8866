"""The lane's --channel: a subcircuit passes through, a Touchstone file it cannot hold is a
one-line refusal naming the file (kascaderx.lane.user_channel, with kascaderx.touchstone's CLI)."""

import pathlib

import pytest

from kascaderx import lane
from kascaderx.measure import MeasureError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_subcircuit_passes_through(tmp_path):
    path = CASES / "channel_10db.sp"
    assert lane.user_channel(path, tmp_path / "fit") == path.resolve()
    assert not (tmp_path / "fit").exists()


def test_garbled_touchstone_refused(tmp_path):
    bad = tmp_path / "garbled.s4p"
    bad.write_text("# Hz S RI R 50\n1e9 0.1 0.2 not a number\n")
    with pytest.raises(MeasureError) as err:
        lane.user_channel(bad, tmp_path / "fit")
    msg = str(err.value)
    assert "garbled.s4p" in msg and "\n" not in msg
    assert not list(tmp_path.glob("fit/*_fit.sp"))


def test_two_port_refused(tmp_path):
    two = tmp_path / "two.s2p"
    two.write_text("# Hz S RI R 50\n1e7 0 0 1 0 1 0 0 0\n2e10 0 0 0.5 0 0.5 0 0 0\n")
    four = tmp_path / "two.s4p"
    four.write_text(two.read_text())
    with pytest.raises(MeasureError) as err:
        lane.user_channel(four, tmp_path / "fit")
    assert "two.s4p" in str(err.value)


def test_missing_touchstone_refused(tmp_path):
    with pytest.raises(MeasureError) as err:
        lane.user_channel(tmp_path / "none.s4p", tmp_path / "fit")
    assert "none.s4p" in str(err.value)
