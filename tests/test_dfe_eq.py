"""The DFE mode's equations (kascaderx/dfe_eq.py) against cursors whose eyes are known by hand:
a factor of 2 in h, a swapped sign of h, unequal cursors in both orders where a worst or a best
is picked, and missing or garbled inputs, which fail in one line."""

import math

import numpy as np
import pytest

from kascaderx import dfe_eq as de
from kascaderx import noise_meas

# precursor 10, main 100, post-cursors 40, 20, 5, -3 (mV): sum of the rest 10 + 20 + 5 + 3 = 38
C = [10.0, 100.0, 40.0, 20.0, 5.0, -3.0]
M = 1


def test_the_dfe_eye_is_the_sections_formula():
    assert de.dfe_eye_mv(C, M, 20.0) == pytest.approx(100 - 38)          # h = p1 / 2: all of p1 gone
    assert de.dfe_eye_mv(C, M, 10.0) == pytest.approx(100 - 38 - 20)     # h half of that
    assert de.dfe_eye_mv(C, M, 40.0) == pytest.approx(100 - 38 - 40)     # h twice it: a factor 2
    assert de.dfe_eye_mv(C, M, 0.0) == pytest.approx(de.off_eye_mv(C, M)) == pytest.approx(22.0)
    # a swapped sign of h: the wrong slicer, the threshold 2 h from the right one
    assert de.dfe_eye_mv(C, M, -20.0) == pytest.approx(100 - 38 - 80)
    rows = np.array([C, [0, 90, 30, 10, 0, 0]])
    assert de.dfe_eye_mv(rows, M, 15.0) == pytest.approx([100 - 38 - 10, 90 - 10])


def test_best_h_is_the_nearest_code_to_half_p1_and_the_lower_on_a_tie():
    table = de.straight_h_table(1.5)
    assert de.best_h(40.0, table) == (13, pytest.approx(19.5))   # 2 h = 39 against 42 (code 14)
    assert de.best_h(-5.0, table) == (0, 0.0)
    assert de.best_h(3.0, [(0, 0.0), (1, 1.0), (2, 2.0)]) == (1, 1.0)   # |3-2| = |3-4|: lower
    assert de.best_h(3.0, [(2, 2.0), (0, 0.0), (1, 1.0)]) == (1, 1.0)   # order of the table
    assert de.best_h(200.0, table) == (63, pytest.approx(94.5))          # the range's end


def test_the_pick_takes_the_best_code_and_phase_in_either_order():
    a = {"taus": [0.0, 1.0, 2.0], "rows": [[0, 60, 20, 0], [0, 100, 40, 10], [0, 80, 10, 0]],
         "main": 1}
    b = {"taus": [0.0, 1.0], "rows": [[0, 95, 0, 0], [5, 70, 0, 0]], "main": 1}
    table = de.straight_h_table(1.0)
    for cands in ({0: a, 1: b}, {1: b, 0: a}):
        got = de.pick(cands, table)
        assert got["boost_code"] == 1 and got["eye_mv"] == pytest.approx(95.0)
        assert got["h_code"] == 0 and got["tau_ps"] == 0.0
        assert got["code_eyes_mv"][0] == pytest.approx(90.0)      # 100 - 10, h = 20
        assert got["code_h"][0] == (20, 20.0) and got["code_tau_ps"][0] == 1.0
    # the same eye at two codes: the lower one
    got = de.pick({2: a, 3: a}, table)
    assert got["boost_code"] == 2
    # no table: h = p1 / 2 exactly, code -1; a coarse table's eye stays below it
    ideal = de.pick({0: a}, None)
    assert ideal["h_code"] == -1 and ideal["h_mv"] == 20.0 and ideal["eye_mv"] == pytest.approx(90.0)
    coarse = de.pick({0: a}, [(0, 0.0), (1, 15.0)])
    assert coarse["h_code"] == 1 and coarse["eye_mv"] == pytest.approx(90.0 - 10.0)


def test_the_net_eye_is_noise_meas_own_budget():
    got = de.net_eye_noise_mv(80.0, 12.0, 2.0)
    assert got == pytest.approx(noise_meas.eye_net_noise_mv(68.0, 2.0)) == pytest.approx(68 - 28.12)
    with pytest.raises(de.DfeModelError):
        de.net_eye_noise_mv(80.0, -1.0, 2.0)
    with pytest.raises(de.DfeModelError):
        de.net_eye_noise_mv(80.0, 1.0, -2.0)


def test_h1_error():
    assert de.h1_error_pct(20.0, 40.0) == 0.0
    assert de.h1_error_pct(10.0, 40.0) == pytest.approx(50.0)
    assert de.h1_error_pct(40.0, 40.0) == pytest.approx(100.0)        # twice: 100 %
    assert de.h1_error_pct(-20.0, 40.0) == pytest.approx(200.0)       # the sign swapped
    with pytest.raises(de.DfeModelError):
        de.h1_error_pct(20.0, 0.0)


def test_the_residual_isi_distribution_known_answers():
    # no ISI: a Gaussian tail
    assert de.isi_exceed([], 10.0, 5.0) == pytest.approx(0.5 * math.erfc(2 / math.sqrt(2)))
    # one cursor of 20 mV: +-10 mV with 1/2 each, no noise: below -5 mV half the time
    assert de.isi_exceed([20.0], 5.0, 0.0) == pytest.approx(0.5)
    assert de.isi_exceed([20.0], 15.0, 0.0) == pytest.approx(0.0)
    # with noise: 1/2 Q((m - 10) / s) + 1/2 Q((m + 10) / s)
    want = 0.25 * (math.erfc(2 / math.sqrt(2)) + math.erfc(6 / math.sqrt(2)))
    assert de.isi_exceed([20.0], 20.0, 5.0) == pytest.approx(want, rel=1e-3)
    assert de.isi_exceed([-20.0], 20.0, 5.0) == pytest.approx(want, rel=1e-3)   # the sign alike
    # two cursors 6 and 2: -4, -2, 2, 4 a quarter each
    assert de.isi_exceed([6.0, 2.0], 3.0, 0.0) == pytest.approx(0.25)
    assert de.isi_exceed([2.0, 6.0], 1.0, 0.0) == pytest.approx(0.5)
    # a tail of small cursors as their Gaussian: 400 of 0.04 mV, sigma 0.4 mV
    tail = [0.04] * 400
    assert de.isi_exceed(tail, 0.8, 0.0) == pytest.approx(0.5 * math.erfc(2 / math.sqrt(2)), rel=1e-6)


def test_error_propagation():
    got = de.error_propagation(C, M, 20.0, 0.0, 0.0)
    assert got["eye_after_error_mv"] == pytest.approx(100 - 38 - 80)
    assert got["margin_after_error_mv"] == pytest.approx(50 - 40)
    # the residual ISI 10, 20, 5, -3 reaches -19 mV: below -10 mV when both 20 and 10 pull down,
    # a quarter of the patterns (-19, -13 and -16, -14...): counted exactly
    pats = [(s1 * 5 + s2 * 10 + s3 * 2.5 + s4 * 1.5) for s1 in (-1, 1) for s2 in (-1, 1)
            for s3 in (-1, 1) for s4 in (-1, 1)]
    want = sum(p < -10 for p in pats) / 16
    assert got["p_second_error"] == pytest.approx(0.5 * want)
    assert got["p_error"] == pytest.approx(0.0)                    # right slicer: margin 31 mV
    assert got["burst_mean_bits"] == pytest.approx(1 / (1 - 0.5 * want))
    # the budget takes half its total from the margin, and a larger h makes it worse
    assert de.error_propagation(C, M, 20.0, 0.0, 4.0)["margin_after_error_mv"] == pytest.approx(8.0)
    assert (de.error_propagation(C, M, 30.0, 0.0, 0.0)["margin_after_error_mv"]
            < de.error_propagation(C, M, 20.0, 0.0, 0.0)["margin_after_error_mv"])


def test_cursor_figures():
    got = de.cursor_figures(C, M)
    assert (got["p0_mv"], got["p1_mv"], got["h2_mv"], got["h3_mv"], got["pre1_mv"]) == (100, 40, 20, 5, 10)
    assert got["isi_rest_mv"] == pytest.approx(38) and got["isi_pre_mv"] == 10 and got["isi_tail_mv"] == 3


@pytest.mark.parametrize("call", [
    lambda: de.dfe_eye_mv(None, 1, 1.0),
    lambda: de.dfe_eye_mv([1.0, "x", 2.0], 1, 1.0),
    lambda: de.dfe_eye_mv([1.0, float("nan"), 2.0], 1, 1.0),
    lambda: de.dfe_eye_mv(C, 5, 1.0),             # no first post-cursor
    lambda: de.dfe_eye_mv(C, 1.0, 1.0),           # index not whole
    lambda: de.dfe_eye_mv(C, M, None),
    lambda: de.dfe_eye_mv(C, M, float("inf")),
    lambda: de.check_h_table(None),
    lambda: de.check_h_table([(0, 0.0)]),
    lambda: de.check_h_table([(0, 0.0), (1, "a")]),
    lambda: de.check_h_table([(0, 0.0), (64, 1.0)]),
    lambda: de.check_h_table([(0, 0.0), (1, 1.0), (1, 2.0)]),
    lambda: de.check_h_table([(0, 0.5), (1, 1.0)]),
    lambda: de.check_h_table([(1, 1.0), (2, 2.0)]),
    lambda: de.check_h_table([(0, 0.0), (1.5, 1.0)]),
    lambda: de.check_h_table([(0, 0.0), 3]),
    lambda: de.straight_h_table(0.0),
    lambda: de.pick({}, de.straight_h_table(1.5)),
    lambda: de.pick({0: {"taus": [0.0], "rows": [[1, 2, 3]]}}, de.straight_h_table(1.5)),
    lambda: de.pick({0: {"taus": [0.0, 1.0], "rows": [[1, 2, 3]], "main": 1}}, de.straight_h_table(1.5)),
    lambda: de.error_propagation(C, M, 20.0, -1.0, 0.0),
    lambda: de.isi_exceed([1.0, float("nan")], 1.0, 1.0),
    lambda: de.cursor_figures([1.0, 2.0, 3.0], 1),
])
def test_garbled_input_fails_in_one_line(call):
    with pytest.raises(de.DfeModelError) as err:
        call()
    assert "\n" not in str(err.value) and str(err.value)
