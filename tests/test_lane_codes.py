"""The lane's own small measurements: the model-against-transistor eye error and the parsing of
a design run's codes."""
import math

import pytest

from kascaderx import lane, runenv
from kascaderx.measure import MeasureError


def test_pd_eye_error_known_answer():
    # 150 mV from the model against 200 mV on transistors is 25 % off; 100 mV would be 50 %.
    assert lane.pd_eye_error_pct(150.0, 200.0) == pytest.approx(25.0)
    assert lane.pd_eye_error_pct(100.0, 200.0) == pytest.approx(50.0)


def test_pd_eye_error_both_orders_and_reference():
    # The transistor eye is the reference: swapping the two gives a different answer.
    assert lane.pd_eye_error_pct(250.0, 200.0) == pytest.approx(25.0)
    assert lane.pd_eye_error_pct(200.0, 250.0) == pytest.approx(20.0)


@pytest.mark.parametrize("model_mv, lane_mv", [(100.0, 0.0), (100.0, -5.0), (math.nan, 100.0),
                                                (100.0, math.inf)])
def test_pd_eye_error_refuses_no_eye(model_mv, lane_mv):
    with pytest.raises(MeasureError):
        lane.pd_eye_error_pct(model_mv, lane_mv)


def test_parse_codes():
    c = lane.parse_codes("boost=1,tde=30,tdo=33,tee=32,teo=31,pi=11")
    assert c == {"boost": 1, "tde": 30, "tdo": 33, "tee": 32, "teo": 31, "tfe": 32, "tsk": 8,
                 "pi": 11}
    c = lane.parse_codes("boost=1,tde=30,tdo=33,tee=32,teo=31,tfe=20,pi=11")
    assert c["tfe"] == 20
    # the skew trim: its reset code 8 where left out, any of 0 .. 15 where given
    c = lane.parse_codes("boost=1,tde=30,tdo=33,tee=32,teo=31,tsk=15,pi=11")
    assert c["tsk"] == 15 and c["tfe"] == 32
    assert lane.parse_codes("boost=1,tde=30,tdo=33,tee=32,teo=31,tsk=0,pi=11")["tsk"] == 0


@pytest.mark.parametrize("text", ["boost=1,tde=30,tdo=33,tee=32,teo=31",          # pi missing
                                  "boost=4,tde=30,tdo=33,tee=32,teo=31,pi=11",    # boost > 3
                                  "boost=1,tde=64,tdo=33,tee=32,teo=31,pi=11",    # trim > 63
                                  "boost=1,tde=x,tdo=33,tee=32,teo=31,pi=11",     # garbled
                                  "boost=1,tde=30,tdo=33,tee=32,teo=31,tfe=64,pi=11",  # tfe > 63
                                  "boost=1,tde=30,tdo=33,tee=32,teo=31,tsk=16,pi=11",  # tsk > 15
                                  "boost=1,tde=30,tdo=33,tee=32,teo=31,tsk=-1,pi=11",  # tsk < 0
                                  ""])
def test_parse_codes_refuses(text):
    with pytest.raises(runenv.SetupError):
        lane.parse_codes(text)


OP_TEXT = "\n".join([f"v(xlane.n{k}) = {0.001 * k:.6e}" for k in range(120)])
DIE_CODES = {"boost": 2, "tde": 49, "tdo": 12, "tee": 15, "teo": 29, "tfe": 33, "pi": 59}


def _fake_op(monkeypatch, tmp_path, fails):
    """lane.matched_ic with its deck writer replaced and an ngspice that fails on the decks whose
    slicer trims are in `fails` (a list of code tuples); returns (call log, the ngspice)."""
    seen = []

    def write_deck(run, folder, codes, op_only=False, op_name="lane_op.sp", **kw):
        assert op_only
        deck = tmp_path / op_name
        deck.write_text(repr(codes))
        seen.append((op_name, dict(codes)))
        return deck, None, None, None, None

    def ngspice(deck, run, log):
        codes = eval(deck.read_text())
        if tuple(codes[s] for s in lane.SLICERS) in fails:
            raise runenv.SetupError(f"ngspice failed on {deck.name}: timestep too small")
        return OP_TEXT

    monkeypatch.setattr(lane, "write_deck", write_deck)
    return seen, ngspice


def test_matched_ic_on_the_die_codes_first(monkeypatch, tmp_path):
    seen, ng = _fake_op(monkeypatch, tmp_path, fails=[])
    ic, used = lane.matched_ic(None, tmp_path, DIE_CODES, ngspice=ng)
    assert used == DIE_CODES and len(seen) == 1 and ic["xlane.n5"] == pytest.approx(0.005)


def test_matched_ic_falls_back_to_zero_trims_only(monkeypatch, tmp_path):
    # the die's own codes fail; the second try changes the four slicer trims and nothing else
    seen, ng = _fake_op(monkeypatch, tmp_path, fails=[(49, 12, 15, 29)])
    ic, used = lane.matched_ic(None, tmp_path, DIE_CODES, ngspice=ng)
    assert [name for name, _ in seen] == ["lane_op.sp", "lane_op_zero_trims.sp"]
    assert used == {**DIE_CODES, "tde": 32, "tdo": 32, "tee": 32, "teo": 32}
    assert used["tfe"] == 33 and used["pi"] == 59 and used["boost"] == 2
    assert used != DIE_CODES and len(ic) == 120


def test_matched_ic_fails_when_both_fail(monkeypatch, tmp_path):
    seen, ng = _fake_op(monkeypatch, tmp_path, fails=[(49, 12, 15, 29), (32, 32, 32, 32)])
    with pytest.raises(runenv.SetupError, match="nor with the slicer trims at zero"):
        lane.matched_ic(None, tmp_path, DIE_CODES, ngspice=ng)
    assert len(seen) == 2


def test_matched_ic_does_not_retry_the_same_codes(monkeypatch, tmp_path):
    # codes already at zero trims: the one failure is the answer, no second identical run
    zero = {**DIE_CODES, "tde": 32, "tdo": 32, "tee": 32, "teo": 32}
    seen, ng = _fake_op(monkeypatch, tmp_path, fails=[(32, 32, 32, 32)])
    with pytest.raises(runenv.SetupError):
        lane.matched_ic(None, tmp_path, zero, ngspice=ng)
    assert len(seen) == 1
