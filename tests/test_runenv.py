"""The run set-up's wire-load scale: every deck that places the equaliser output and slicer
input nets writes `.param wsens=` from the run, 1 unless a run outside signoff sets it."""

import pytest

from kascaderx import runenv


def test_wsens_param_follows_the_run(tmp_path):
    one = runenv.standalone("tt", tmp_path / "a", cells=["rx_term"])
    two = runenv.standalone("ss", tmp_path / "b", cells=["rx_term"], wsens=2)
    assert runenv.wsens_param(one) == ".param wsens=1"
    assert runenv.wsens_param(two) == ".param wsens=2"
    assert two.wsens == 2.0 and one.wsens == 1.0


@pytest.mark.parametrize("bad", [0, -1, 12, "2", None])
def test_wsens_out_of_range_or_not_a_number_fails(tmp_path, bad):
    with pytest.raises(runenv.SetupError):
        runenv.standalone("tt", tmp_path, cells=["rx_term"], wsens=bad)


def test_lane_deck_carries_the_runs_wsens(tmp_path):
    from kascaderx import lane
    run = runenv.standalone("ff", tmp_path, wsens=2)
    codes = {"boost": 2, "tde": 32, "tdo": 32, "tee": 32, "teo": 32, "pi": 11}
    deck = lane.write_deck(run, tmp_path, codes)[0]
    lines = deck.read_text().splitlines()
    assert ".param wsens=2" in lines and ".param wsens=1" not in lines


def test_bench_run_outside_signoff_needs_a_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(runenv.SetupError):
        runenv.bench_run(None, tmp_path)
    run = runenv.bench_run("ff", tmp_path / "ff", cells=["rx_term"])
    assert run.corner == "ff" and run.folder == (tmp_path / "ff").resolve()


def test_lane_remeasure_needs_codes_and_folder():
    from kascaderx import lane
    with pytest.raises(SystemExit):
        lane.main(["--corner", "tt", "--remeasure"])
    with pytest.raises(SystemExit):
        lane.main(["--corner", "tt", "--remeasure", "--codes", "boost=1,tde=31,tdo=31,tee=31,teo=31,pi=54"])


def test_lane_remeasure_of_a_missing_waveform_fails(tmp_path, monkeypatch):
    from kascaderx import channel_check, lane
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(channel_check, "channel_delay", lambda run, folder: 5.1e-10)
    with pytest.raises(lane.MeasureError):
        lane.main(["--corner", "tt", "--dir", str(tmp_path), "--remeasure",
                   "--codes", "boost=1,tde=31,tdo=31,tee=31,teo=31,pi=54"])
