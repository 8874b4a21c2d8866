"""Tests of the constraints bench's read-back (flow/sdc.py): each clock's period and port from the
timer's output, the set-up check, and the figures in ns. The inputs are typed-in read-back text in
the form flow/sdc_readback.tcl writes it (the timer's periods in ps)."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sdc_bench", ROOT / "flow" / "sdc.py")
sdc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sdc)


def text(clocks=("ck2g 500.000000 ck2g", "ck500m 2000.000000 ck500m"), check=(), done=True):
    lines = [f"sdc_clock {c}" for c in clocks]
    lines += ["sdc_check_setup_begin", *check, "sdc_check_setup_end"]
    lines += ["sdc_readback done"] if done else []
    return "OpenROAD 26Q2\n[INFO ORD-0030] Using 1 thread(s).\n" + "\n".join(lines) + "\n"


def test_known_periods_in_ns():
    got = sdc.figures(*sdc.parse(text()))
    assert got == {"stream_clock_period_ns": 0.5, "word_clock_period_ns": 2.0, "clocks": 2}


def test_clocks_are_told_apart_by_name_in_either_order():
    # the two periods unequal and the lines in both orders: each figure follows its own clock
    for clocks in (("ck2g 400 ck2g", "ck500m 2100 ck500m"), ("ck500m 2100 ck500m", "ck2g 400 ck2g")):
        got = sdc.figures(*sdc.parse(text(clocks)))
        assert got["stream_clock_period_ns"] == pytest.approx(0.4)
        assert got["word_clock_period_ns"] == pytest.approx(2.1)


def test_the_planted_slip_reads_as_the_word_period():
    # the stream clock's line copied from the word clock's (tests/faults/flow_stream_period.patch)
    got = sdc.figures(*sdc.parse(text(("ck2g 2000.000000 ck2g", "ck500m 2000.000000 ck500m"))))
    assert got["stream_clock_period_ns"] == 2.0


@pytest.mark.parametrize("clocks, why", [
    (("ck500m 2000 ck500m",), "no clock ck2g"),
    (("ck2g 500 ck500m", "ck500m 2000 ck500m"), "not on port ck2g"),
    (("ck2g 500", "ck500m 2000 ck500m"), "not on port ck2g"),
    (("ck2g 500 ck2g", "ck500m 2000 ck500m", "vclk 1000"), "clocks the logic does not have"),
    (("ck2g 0 ck2g", "ck500m 2000 ck500m"), "not positive"),
])
def test_a_wrong_clock_fails(clocks, why):
    with pytest.raises(sdc.SdcError, match=why):
        sdc.figures(*sdc.parse(text(clocks)))


@pytest.mark.parametrize("bad, why", [
    (text(done=False), "did not finish"),
    (text(("ck2g fast ck2g", "ck500m 2000 ck500m")), "not a number"),
    (text(("ck2g",)), "unreadable clock line"),
    (text(("ck2g 500 ck2g", "ck2g 500 ck2g", "ck500m 2000 ck500m")), "given twice"),
    ("sdc_clock ck2g 500 ck2g\nsdc_readback done\n", "no check_setup section"),
    ("", "did not finish"),
])
def test_garbled_or_missing_read_back_fails(bad, why):
    with pytest.raises(sdc.SdcError, match=why):
        sdc.figures(*sdc.parse(bad))


def test_a_set_up_warning_fails():
    with pytest.raises(sdc.SdcError, match="check_setup reports"):
        sdc.figures(*sdc.parse(text(check=("Warning: There are 2 unconstrained endpoints.",))))
