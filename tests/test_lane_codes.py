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
    assert c == {"boost": 1, "tde": 30, "tdo": 33, "tee": 32, "teo": 31, "tfe": 32, "pi": 11}
    c = lane.parse_codes("boost=1,tde=30,tdo=33,tee=32,teo=31,tfe=20,pi=11")
    assert c["tfe"] == 20


@pytest.mark.parametrize("text", ["boost=1,tde=30,tdo=33,tee=32,teo=31",          # pi missing
                                  "boost=4,tde=30,tdo=33,tee=32,teo=31,pi=11",    # boost > 3
                                  "boost=1,tde=64,tdo=33,tee=32,teo=31,pi=11",    # trim > 63
                                  "boost=1,tde=x,tdo=33,tee=32,teo=31,pi=11",     # garbled
                                  "boost=1,tde=30,tdo=33,tee=32,teo=31,tfe=64,pi=11",  # tfe > 63
                                  ""])
def test_parse_codes_refuses(text):
    with pytest.raises(runenv.SetupError):
        lane.parse_codes(text)
