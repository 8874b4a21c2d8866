"""A bad input to the functions the entry points call raises the project's error (a subclass of
errors.KascaderxError, which errors.run_main prints as one line and exit 2), not a bare ValueError."""

import numpy as np
import pytest

from kascaderx import behav_lane, channel_check as cc, model, prbs, touchstone
from kascaderx.errors import KascaderxError, run_main


def one_line(capsys, fn):
    assert run_main("kx", fn) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("kx: ")
    return err[0]


def test_channel_files_missing_or_garbled(tmp_path, capsys):
    with pytest.raises(cc.ChannelFileMissing):              # also a FileNotFoundError
        cc.read_ac(tmp_path / "nothing.txt")
    assert "nothing.txt" in one_line(capsys, lambda: cc.read_tran(tmp_path / "nothing.txt"))
    bad = tmp_path / "bad.txt"
    bad.write_text(" frequency  s21  s21\n 1 0.5 x\n 2 0.5 0\n 3 0.5 0\n")
    with pytest.raises(cc.ChannelDataError, match="not numbers"):
        cc.read_ac(bad)
    bad.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(cc.ChannelDataError):
        cc.read_ac(bad)
    with pytest.raises(cc.ChannelFileMissing):
        cc.read_touchstone(tmp_path / "nothing.s4p")
    (tmp_path / "bad.s4p").write_text("# GHz S RI R 50\nnot numbers\n")
    with pytest.raises(cc.ChannelDataError):
        cc.read_touchstone(tmp_path / "bad.s4p")
    with pytest.raises(KascaderxError):
        cc.network(np.array([1e9, 2e9]), np.zeros((2, 4, 4)))


def test_touchstone_helpers():
    f = np.arange(10e6, 20e9, 10e6)
    with pytest.raises(touchstone.TouchstoneError, match="through is zero"):
        touchstone.front_delay(f, np.zeros_like(f, complex))
    with pytest.raises(touchstone.TouchstoneError, match="response is zero"):
        touchstone.rel_error(np.ones((3, 4, 4)), np.zeros((3, 4, 4)))
    with pytest.raises(touchstone.TouchstoneError, match="too few"):
        touchstone.after_part(f[:4], np.zeros((4, 4, 4), complex), 1e-9)
    with pytest.raises(touchstone.TouchstoneError, match="too near the end"):
        touchstone.after_part(f, np.zeros((len(f), 4, 4), complex), 49e-9)


def test_prbs_and_transmitter_arguments(tmp_path, capsys):
    for bad in (lambda: prbs.prbs7(-1), lambda: prbs.prbs7(8, seed=0), lambda: prbs.prbs7(1.5)):
        with pytest.raises(prbs.PrbsError):
            bad()
    assert "seed" in one_line(capsys, lambda: prbs.prbs7(8, seed=200))
    with pytest.raises(prbs.PrbsError):
        prbs.write_tx(tmp_path / "tx.sp", [0, 1, 2])


def test_behavioural_lane_arguments():
    t = np.linspace(0, 1e-9, 64)
    v = np.exp(-((t - 3e-10) / 5e-11) ** 2) * 0.1
    ph = np.arange(64) * 125 / 64
    with pytest.raises(behav_lane.BehavLaneError):
        behav_lane.BehavLane(t[::-1], v, ph, ph, 5.0)
    with pytest.raises(behav_lane.BehavLaneError):
        behav_lane.BehavLane(t, v, ph, ph, 5.0, rj_ps=-1)
    with pytest.raises(behav_lane.BehavLaneError):
        behav_lane.linear_fe_table(1.0, 0.0)


def test_calibrate_vote_words():
    with pytest.raises(model.ModelError, match="vote_words"):
        model.calibrate(None, vote_words=1)
