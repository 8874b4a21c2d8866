"""Tests of the four-slicer session and figures (kascaderx/slicer_four.py) on a fake simulator
of four slicers with known, unequal offsets and steps, and on garbled or missing results."""

import math
import re

import numpy as np
import pytest

from kascaderx import slicer_four as sf, slicer_meas as sm
from kascaderx.slicer_meas import MeasureError

PER = 125e-12
VDD = 0.7
VCM = 0.5


class FakeRun:
    vdd = VDD


class FakeSession:
    """Stands for ngspice on a FourBench deck: four slicers, each evaluated on the rising edges
    of its own clock (phase + k x 125 ps); q_p high when the input in effect at that edge lies
    above offset(code) = raw + (code - 32) x step (with cal high the input is 0 mV). An
    evaluation less than `settle_ps` after the slicer's code changed decides the wrong way, so a
    session that reads it gets a wrong answer. so_n - so_p grows linearly after the edge in
    proportion to the input's distance from the offset."""

    def __init__(self, slicers, phases_ps, settle_ps=100.0, garble=None):
        self.sl, self.phase = slicers, {s: p * 1e-12 for s, p in phases_ps.items()}
        self.settle = settle_ps * 1e-12
        self.now, self.stop, self.garble = 0.0, None, garble
        self.hist = {s: [(-1.0, 0.0, 32)] for s in slicers}     # (time, v_mv, code)
        self.cal = [(-1.0, 0)]
        self.meas = {}
        self.edges_read = {s: [] for s in slicers}

    # settings in effect at time t
    def _at(self, s, t):
        h = [x for x in self.hist[s] if x[0] <= t][-1]
        cal = [c for c in self.cal if c[0] <= t][-1][1]
        last_code_change = max((x[0] for x in self.hist[s] if x[0] <= t and x[2] != self._code_before(s, x[0])),
                               default=-1.0)
        return h[1], h[2], cal, last_code_change

    def _code_before(self, s, t):
        prev = [x for x in self.hist[s] if x[0] < t]
        return prev[-1][2] if prev else 32

    def _edge_before(self, s, t):
        k = math.floor((t - self.phase[s]) / PER)
        return self.phase[s] + k * PER

    def _decide(self, s, t, record=True):
        e = self._edge_before(s, t - 30e-12)
        v, code, cal, changed = self._at(s, e)
        raw, step = self.sl[s]
        off = raw + (code - 32) * step
        d = (0.0 if cal else v) > off
        if e - changed < self.settle:
            d = not d
        if record:
            self.edges_read[s].append(round(e * 1e12, 3))
        return d, (0.0 if cal else v) - off, e

    def cmd(self, text):
        t = text.strip()
        m = re.match(r"stop when time > (\S+)", t)
        if m:
            self.stop = float(m.group(1))
            return ""
        if t.startswith("tran") or t == "resume":
            # the first time point past the stop
            self.now = self.stop + 0.3e-12
            return ""
        if t.startswith("let tnow_") or t.startswith("save"):
            return ""
        if t == "status":
            return f"1    save q_de\n2    stop when time > {self.stop:.9e}\n"
        if t.startswith("delete"):
            assert t == "delete 2", t
            return ""
        m = re.match(r"alter v([pn])_(\w\w) dc = (\S+)", t)
        if m:
            side, s, val = m.group(1), m.group(2), float(m.group(3))
            v = (val - VCM) / 0.5e-3 * (1 if side == "p" else -1)
            last = self.hist[s][-1]
            self.hist[s].append((self.now, v, last[2]))
            return ""
        m = re.match(r"alter vt_(\w\w)(\d) dc = (\S+)", t)
        if m:
            s, k, val = m.group(1), int(m.group(2)), float(m.group(3))
            last = self.hist[s][-1]
            code = (last[2] & ~(1 << k)) | ((1 << k) if val > VDD / 2 else 0)
            self.hist[s].append((self.now, last[1], code))
            return ""
        m = re.match(r"alter vcal dc = (\S+)", t)
        if m:
            self.cal.append((self.now, 1 if float(m.group(1)) > VDD / 2 else 0))
            return ""
        m = re.match(r"meas tran ph_(\w\w) when", t)
        if m:
            self.meas[f"ph_{m.group(1)}"] = self._edge_before(m.group(1), self.now)
            return ""
        m = re.match(r"meas tran (q[pn])_ find v\(qn?_(\w\w)\) at=(\S+)", t)
        if m:
            name, s, at = m.group(1), m.group(2), float(m.group(3))
            assert at <= self.now, "a read beyond the simulated time"
            d, _, _ = self._decide(s, at, record=name == "qp")
            high = (name == "qp") == d
            self.meas[f"{name}_"] = VDD if high else 0.0
            return ""
        m = re.match(r"meas tran (w[pn])(\d+) find v\(xs(\w\w)\.so_([pn])\) at=(\S+)", t)
        if m:
            name, j, s, at = m.group(1) + m.group(2), int(m.group(2)), m.group(3), float(m.group(5))
            e = self._edge_before(s, at + 1e-15)
            v, code, cal, _ = self._at(s, e)
            raw, step = self.sl[s]
            x = float(np.clip(2e-3 * ((0.0 if cal else v) - raw - (code - 32) * step)
                              * (at - e) / 10e-12, -0.35, 0.35))
            self.meas[name] = 0.35 - x / 2 if m.group(1) == "wp" else 0.35 + x / 2
            return ""
        raise AssertionError(f"the fake does not know {t!r}")

    def values(self, names):
        if self.garble and any(n.startswith(self.garble) for n in names):
            raise MeasureError(f"not a number: '{self.garble} = nan(ind)'")
        out = []
        for n in names:
            if n == "tnow_":
                out.append(self.now)
            else:
                out.append(self.meas[n])
        return out


SLICERS = {"de": (7.33, 1.41), "do": (-12.06, 1.48), "ee": (0.37, 1.33), "eo": (-25.61, 1.45)}
PHASES = {"de": 40.0, "ee": 71.25, "do": 102.5, "eo": 133.75}


def fake_sim(settle_ps=100.0, garble=None, slicers=SLICERS):
    s = FakeSession(slicers, PHASES, settle_ps, garble)
    sim = sf.FourSim(s, FakeRun(), VCM)
    sim.start()
    return s, sim


def expected_code(raw, step):
    code, _ = sm.calibrate(lambda c: 0.0 > raw + (c - 32) * step)
    return code


def at32():
    return {s: 32 for s in sf.SLICERS}


def test_raw_search_finds_each_slicers_own_offset():
    _, sim = fake_sim()
    got = sim.run_phase({s: sf.search_job(0.0, 16.0, 0.1, None, widen=2) for s in sf.SLICERS},
                        cal=0, codes=at32())
    for s, (raw, _) in SLICERS.items():
        assert abs(got[s][0] - raw) <= 0.05 + 1e-9, s


def test_calibration_walks_each_slicer_to_the_rules_code():
    fs, sim = fake_sim()
    got = sf.walk(sim)
    for s, (raw, step) in SLICERS.items():
        assert not got[s]["cal_failed"], s
        assert got[s]["code"] == expected_code(raw, step), s
        assert got[s]["cal_trace"][0] == (32, raw < 0), s
    # de steps down (its offset is positive), eo up: a swapped sign or slicer gives other codes
    assert got["de"]["code"] < 32 < got["eo"]["code"]


def test_an_unsettled_evaluation_is_never_read():
    # the fake decides the wrong way within 100 ps of a code change: the walk leaves one
    # evaluation unread after every change and gets the rule's codes
    fs, sim = fake_sim(settle_ps=100.0)
    got = sf.walk(sim)
    assert all(got[s]["code"] == expected_code(*SLICERS[s]) for s in sf.SLICERS)
    # and a phase at a new code reads nothing within 100 ps of the change either
    fs, sim = fake_sim(settle_ps=100.0)
    codes = {"de": 27, "do": 40, "ee": 31, "eo": 50}
    got = sim.run_phase({s: sf.search_job(SLICERS[s][0] + (codes[s] - 32) * SLICERS[s][1], 2.0,
                                          0.1, None) for s in sf.SLICERS}, cal=0, codes=codes)
    for s, (raw, step) in SLICERS.items():
        assert abs(got[s][0] - (raw + (codes[s] - 32) * step)) <= 0.05 + 1e-9, s


def test_each_decision_is_read_on_its_own_slicers_edge():
    fs, sim = fake_sim(settle_ps=0.0)
    sim.run_phase({s: sf.search_job(0.0, 16.0, 0.1, None, widen=2) for s in sf.SLICERS}, cal=0,
                  codes=at32())
    sf.walk(sim)
    for s, edges in fs.edges_read.items():
        ph = PHASES[s] % 125.0
        assert edges and all(abs((e - ph) % 125.0) < 1e-6 or abs((e - ph) % 125.0 - 125.0) < 1e-6
                             for e in edges), s
        assert len(set(edges)) == len(edges), f"{s}: an edge read twice"


def test_trimmed_offset_at_the_rules_code():
    _, sim = fake_sim()
    cal = sf.walk(sim)
    tr = sim.run_phase({s: sf.search_job(0.0, 2.0, 0.1, None) for s in sf.SLICERS}, cal=0,
                       codes={s: cal[s]["code"] for s in sf.SLICERS})
    for s, (raw, step) in SLICERS.items():
        want = raw + (cal[s]["code"] - 32) * step
        assert abs(tr[s][0] - want) <= 0.05 + 1e-9, s
        assert abs(tr[s][0]) <= step


def test_calibration_beyond_the_reach_times_out_and_keeps_its_end_code():
    far = dict(SLICERS, do=(-52.0, 1.4))         # beyond 31 codes up
    _, sim = fake_sim(slicers=far)
    got = sf.walk(sim)
    assert got["do"]["cal_failed"] and got["do"]["code"] == 63
    assert not got["de"]["cal_failed"] and got["de"]["code"] == expected_code(*SLICERS["de"])


def test_a_garbled_read_fails():
    _, sim = fake_sim(garble="qp_")
    with pytest.raises(MeasureError):
        sim.run_phase({s: sf.search_job(0.0, 16.0, 0.1, None) for s in sf.SLICERS}, cal=0)
    _, sim = fake_sim(garble="qp_")
    with pytest.raises(MeasureError):
        sf.walk(sim)


def test_a_job_that_fails_fails_the_phase():
    _, sim = fake_sim()

    def broken(trial):
        trial(0.0)
        raise MeasureError("broken job")
    jobs = {s: sf.search_job(0.0, 16.0, 0.1, None) for s in sf.SLICERS}
    jobs["ee"] = broken
    with pytest.raises(MeasureError, match="slicer ee"):
        sim.run_phase(jobs, cal=0)


def test_a_code_change_within_a_phase_or_outside_the_range_fails():
    _, sim = fake_sim()
    with pytest.raises(MeasureError, match="within a phase"):
        sim.run_phase({"de": lambda trial: trial(0.0, 40)}, cal=0, codes={"de": 32})
    _, sim = fake_sim()
    with pytest.raises(MeasureError):
        sim.run_phase({"de": lambda trial: trial(0.0)}, cal=0, codes={"de": 64})


# ---------------------------------------------------------------------------------- figures

def ends_of(reach):
    """A sweep of codes 32, 0 and 63 per slicer: reach {slicer: (down, up)} in mV from code 32."""
    return {"offsets": {s: {32: 0.02, 0: 0.02 - lo, 63: 0.02 + hi} for s, (lo, hi) in reach.items()}}


def die(raw, trimmed, failed=()):
    return {s: {"raw_mv": raw[i], "trimmed_mv": trimmed[i], "cal_failed": s in failed}
            for i, s in enumerate(sf.SLICERS)}


REACH = {"de": (44.1, 42.7), "do": (43.2, 41.9), "ee": (41.3, 42.4), "eo": (43.0, 41.7)}


def test_reach_the_smallest_over_the_four_and_either_end():
    per, least = sf.reach_figures(ends_of(REACH))
    assert least == pytest.approx(41.3)                       # ee's, down to code 0
    assert per["de"]["reach_mv"] == pytest.approx(42.7)       # de's, up to code 63
    assert per["do"]["mean_step_mv"] == pytest.approx((43.2 + 41.9) / 63)
    # the same with the ends swapped: the worst on the other side
    swapped = {s: (hi, lo) for s, (lo, hi) in REACH.items()}
    assert sf.reach_figures(ends_of(swapped))[1] == pytest.approx(41.3)


def test_reach_refuses_missing_or_backward_ends():
    e = ends_of(REACH)
    del e["offsets"]["eo"][63]
    with pytest.raises(MeasureError, match="eo"):
        sf.reach_figures(e)
    e = ends_of(REACH)
    del e["offsets"]["ee"]
    with pytest.raises(MeasureError, match="ee"):
        sf.reach_figures(e)
    e = ends_of(REACH)
    e["offsets"]["do"][0], e["offsets"]["do"][63] = e["offsets"]["do"][63], e["offsets"]["do"][0]
    with pytest.raises(MeasureError, match="against the code"):
        sf.reach_figures(e)
    e = ends_of(REACH)
    e["offsets"]["de"][32] = float("nan")
    with pytest.raises(MeasureError):
        sf.reach_figures(e)


def test_die_figures_worst_over_the_slicers_in_both_orders():
    dies = [die([3.0, -27.5, 8.0, 1.0], [0.4, -0.6, 1.2, -0.3]),
            die([-4.0, 12.0, 26.0, -9.0], [-0.9, 0.2, -1.3, 0.5], failed=("eo",))]
    fig = sf.die_figures(dies)
    assert fig["offset_raw_mv"] == pytest.approx(27.5)
    assert fig["offset_trimmed_mv"] == pytest.approx(1.3)
    assert fig["cal_failures"] == 1
    assert fig["offset_raw_sigma_mv"] == pytest.approx(float(np.std(
        [3.0, -27.5, 8.0, 1.0, -4.0, 12.0, 26.0, -9.0], ddof=1)))
    assert sf.die_figures(dies[::-1]) == fig
    flip = [die([-3.0, 27.5, -8.0, -1.0], [-0.4, 0.6, -1.2, 0.3]),
            die([4.0, -12.0, -26.0, 9.0], [0.9, -0.2, 1.3, -0.5])]
    fig3 = sf.die_figures(flip)
    assert fig3["offset_raw_mv"] == pytest.approx(27.5) and fig3["offset_trimmed_mv"] == pytest.approx(1.3)
    assert fig3["cal_failures"] == 0


def test_cal_failures_count_dies_not_slicers():
    dies = [die([1, 2, 3, 4], [0.1] * 4, failed=("de", "do", "eo")),
            die([1, 2, 3, 4], [0.1] * 4), die([1, 2, 3, 4], [0.1] * 4, failed=("ee",))]
    assert sf.die_figures(dies)["cal_failures"] == 2


def test_die_figures_refuse_missing_or_garbled_runs():
    good = die([1.0, 2.0, 3.0, 4.0], [0.1, 0.2, 0.3, 0.4])
    with pytest.raises(MeasureError):
        sf.die_figures([])
    with pytest.raises(MeasureError, match="incomplete"):
        sf.die_figures([{s: v for s, v in good.items() if s != "do"}])
    with pytest.raises(MeasureError):
        sf.die_figures([die([1.0, float("nan"), 3.0, 4.0], [0.1, 0.2, 0.3, 0.4])])
