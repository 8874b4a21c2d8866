"""Tests of the slicer measurements (kascaderx/slicer_meas.py) on fake slicers with known
answers, and on garbled or missing simulator output."""

import math
import pathlib

import numpy as np
import pytest

from kascaderx import mismatch, slicer_meas as sm
from kascaderx.measure import MeasureError


class FakeSlicer:
    """q_p is high when the input lies above offset(code) = raw + (code - 32) x step."""

    def __init__(self, raw_mv, step_mv):
        self.raw, self.step, self.calls = raw_mv, step_mv, 0

    def offset(self, code):
        return self.raw + (code - 32) * self.step

    def decide(self, v_mv, code=32):
        self.calls += 1
        return v_mv > self.offset(code)


@pytest.mark.parametrize("raw", [7.33, -12.71, 0.04, -44.9])
def test_search_offset_recovers_offset_to_resolution(raw):
    f = FakeSlicer(raw, 1.5)
    got = sm.search_offset(f.decide, -80, 80, 0.1)
    assert abs(got - raw) <= 0.05 + 1e-9


@pytest.mark.parametrize("raw,guess", [(23.4, 0.0), (-31.2, 0.0), (1.26, 1.2), (-0.7, 3.0)])
def test_search_near_widens_and_recovers(raw, guess):
    f = FakeSlicer(raw, 1.5)
    got = sm.search_near(f.decide, guess, 2.0, 0.1, widen=3)
    assert abs(got - raw) <= 0.05 + 1e-9


def test_search_outside_window_raises():
    f = FakeSlicer(95.0, 1.5)
    with pytest.raises(sm.MeasureError):
        sm.search_offset(f.decide, -80, 80, 0.1)
    with pytest.raises(sm.MeasureError):
        sm.search_offset(FakeSlicer(-95.0, 1.5).decide, -80, 80, 0.1)
    with pytest.raises(sm.MeasureError):
        sm.search_near(f.decide, 0.0, 2.0, 0.1, widen=2)      # +-32 mV at most


def cal_rule_decider(f):
    # cal high: the slicer's inputs are shorted, so it sees 0 mV
    return lambda code: f.decide(0.0, code)


def test_calibration_positive_offset_steps_down():
    # raw +8.6 mV, 1.5 mV a code: offset(26) = -0.4 mV is the first below zero
    f = FakeSlicer(8.6, 1.5)
    code, trace = sm.calibrate(cal_rule_decider(f))
    assert code == 26
    assert trace[0] == (32, False) and trace[-1] == (26, True)
    assert abs(f.offset(code)) <= 1.5


def test_calibration_negative_offset_steps_up():
    f = FakeSlicer(-8.6, 1.5)
    code, trace = sm.calibrate(cal_rule_decider(f))
    assert code == 38                     # offset(37) = -1.1, offset(38) = +0.4
    assert trace[0] == (32, True) and trace[-1] == (38, False)


def test_calibration_unequal_steps_both_orders():
    # the same magnitude with a different step: a factor of 2 in the step shows in the code
    assert sm.calibrate(cal_rule_decider(FakeSlicer(8.0, 3.0)))[0] == 29
    assert sm.calibrate(cal_rule_decider(FakeSlicer(-8.0, 3.0)))[0] == 35
    assert sm.calibrate(cal_rule_decider(FakeSlicer(8.0, 1.5)))[0] == 26


def test_calibration_beyond_range_times_out():
    with pytest.raises(sm.CalTimeout) as exc:
        sm.calibrate(cal_rule_decider(FakeSlicer(60.0, 1.5)))
    assert exc.value.last_code == 0
    with pytest.raises(sm.CalTimeout) as exc:
        sm.calibrate(cal_rule_decider(FakeSlicer(-60.0, 1.5)))
    assert exc.value.last_code == 63


def test_calibration_step_limit_times_out():
    # a slicer whose decision never changes and a range with room for more than 8 steps
    with pytest.raises(sm.CalTimeout):
        sm.calibrate(lambda code: True, max_steps=8)


def test_trim_figures_known_sweep():
    off = [(c - 32) * 1.4 + (0.3 if c == 50 else 0.0) for c in range(64)]
    step, reach = sm.trim_figures(off)
    assert step == pytest.approx(1.7)
    assert reach == pytest.approx(31 * 1.4)        # code 63 reaches less than code 0
    # the other end the smaller one
    off2 = [(c - 32) * 1.4 for c in range(64)]
    off2[63] = off2[62] + 5.0
    assert sm.trim_figures(off2)[1] == pytest.approx(32 * 1.4)


def test_trim_figures_bad_input_raises():
    with pytest.raises(sm.MeasureError):
        sm.trim_figures([0.0] * 63)
    bad = [(c - 32) * 1.4 for c in range(64)]
    bad[10] = bad[11] + 0.1                         # not monotonic
    with pytest.raises(sm.MeasureError):
        sm.trim_figures(bad)
    nan = [(c - 32) * 1.4 for c in range(64)]
    nan[5] = float("nan")
    with pytest.raises(sm.MeasureError):
        sm.trim_figures(nan)


def test_worst_abs_both_orders():
    assert sm.worst_abs([3.0, -7.5, 7.0]) == -7.5
    assert sm.worst_abs([7.0, -7.5, 3.0]) == -7.5
    assert sm.worst_abs([-2.0, 9.0]) == 9.0
    with pytest.raises(sm.MeasureError):
        sm.worst_abs([])


NETLIST = """* two cells
.subckt other a b
Nx a b vss vss nmos_lvt l=20n nfin=2
.ends other
.subckt slicer in_p in_n vdd vss
Nin_p d in_p t vss nmos_slvt l=20n nfin=16 aseo=1e-15
Ntr_5n d ib e vss nmos_lvt l=80n nfin=1 m=32 aseo=7.29e-16
R1 a b {1k*rfac}
.ends slicer
"""


SLICER_NET = (pathlib.Path(__file__).resolve().parents[1] / "cells" / "slicer.sp").read_text()


def test_slicer_draws_are_the_die_table_renamed():
    table = {"xsde.nin_p": 1e-3, "xsde.ntr_5n": -2e-3, "xsdo.nin_p": 3e-3, "xsdo.ntr_5n": 4e-3,
             "xfe.xls.ntail_p": 5e-3}
    assert sm.slicer_draws(NETLIST, 1, "de", table) == {"xs.nin_p": 1e-3, "xs.ntr_5n": -2e-3}
    assert sm.slicer_draws(NETLIST, 1, "do", table) == {"xs.nin_p": 3e-3, "xs.ntr_5n": 4e-3}
    with pytest.raises(sm.MeasureError):             # a slicer with no draws
        sm.slicer_draws(NETLIST, 1, "ee", table)
    with pytest.raises(sm.MeasureError):             # not a lane slicer
        sm.slicer_draws(NETLIST, 1, "dx", table)
    with pytest.raises(sm.MeasureError):             # the table lacks a device of the netlist
        sm.slicer_draws(NETLIST.replace("R1 a b", "Nnew a b c vss nmos_lvt l=20n nfin=1\nR1 a b"),
                        1, "de", table)
    with pytest.raises(sm.MeasureError):             # no slicer in the netlist
        sm.slicer_draws(NETLIST.replace("slicer", "nothing"), 1, "de", table)
    with pytest.raises(sm.MeasureError):
        sm.slicer_draws(NETLIST.replace("aseo=1e-15", "delvtrand=1m"), 1, "de", table)


def test_slicer_draws_on_the_cells():
    d1 = sm.slicer_draws(SLICER_NET, 1)
    assert d1 == mismatch.subset(mismatch.draws(1), "xsde.", "xs.")
    assert len(d1) == sum(1 for ln in SLICER_NET.splitlines() if ln[:1] == "N")
    assert sm.slicer_draws(SLICER_NET, 1) == d1                      # the same die repeats
    d2 = sm.slicer_draws(SLICER_NET, 2)
    assert set(d2) == set(d1) and all(d2[k] != d1[k] for k in d1)   # another die differs
    do = sm.slicer_draws(SLICER_NET, 1, "do")
    assert all(do[k] != d1[k] for k in d1)                          # another slicer differs
    with pytest.raises((sm.MeasureError, MeasureError)):
        sm.slicer_draws(SLICER_NET, 0)


class RecordingSession:
    def __init__(self):
        self.cmds = []

    def cmd(self, text):
        self.cmds.append(text)
        return ""


def test_apply_draws_text():
    s = RecordingSession()
    sm.apply_draws(s, {"xs.nin_p": 1.5e-3, "xs.nin_n": -7.25e-3})
    assert s.cmds == ["alter @n.xs.nin_p[delvtrand] = 1.500000e-03",
                      "alter @n.xs.nin_n[delvtrand] = -7.250000e-03"]
    with pytest.raises(sm.MeasureError):
        sm.apply_draws(s, {"xs.nin_p": float("inf")})


class FakeDieSim:
    """A slicer whose offset follows the draws altered into its session: a stronger in_p device
    (delvtrand up) decides high at a lower input, offset = (dvt(nin_n) - dvt(nin_p)) x 1000 mV
    x gain + (code - 32) x step."""

    def __init__(self, session, step=1.4, gain=1.0):
        self.s, self.step, self.gain = session, step, gain
        self.code, self.cal, self.trials = None, 0, 0

    def dvt(self, dev):
        for c in self.s.cmds:
            if c.startswith(f"alter @n.xs.{dev}[delvtrand] = "):
                return float(c.split("=")[1])
        raise AssertionError(f"no draw of {dev}")

    def offset(self):
        return ((self.dvt("nin_n") - self.dvt("nin_p")) * 1e3 * self.gain
                + (self.code - 32) * self.step)

    def set_cal(self, cal):
        self.cal = cal

    def set_code(self, code):
        self.code = code

    def decide(self, v_mv):
        self.trials += 1
        return (0.0 if self.cal else v_mv) > self.offset()

    def decide_code(self, code, v_mv=0.0):
        self.set_code(code)
        return self.decide(v_mv)


class FakeDieBench:
    netlist_text = SLICER_NET

    def __init__(self, **kw):
        self.kw, self.opened = kw, []

    def open(self, name, **kw):
        self.opened.append(name)
        s = RecordingSession()
        s.close = lambda: None
        return s, FakeDieSim(s, **self.kw)


@pytest.mark.parametrize("die", [1, 2, 3])
def test_die_job_known_offset_and_code(die):
    d = mismatch.subset(mismatch.draws(die), "xsde.", "xs.")
    want = (d["xs.nin_n"] - d["xs.nin_p"]) * 1e3
    bench = FakeDieBench()
    r = sm.die_job(bench, die, "de")
    assert bench.opened == [f"die{die:02d}_de"]
    assert r["die"] == die and not r["cal_failed"]
    assert abs(r["raw_mv"] - want) <= 0.05 + 1e-9
    # the rule stops at the first code whose decision flips: the residual is within one step
    assert abs(want + (r["code"] - 32) * 1.4) <= 1.4
    assert abs(r["trimmed_mv"] - (want + (r["code"] - 32) * 1.4)) <= 0.05 + 1e-9
    # the edge slicers carry their own draws
    e = mismatch.subset(mismatch.draws(die), "xseo.", "xs.")
    r2 = sm.die_job(FakeDieBench(), die, "eo", trimmed=False)
    assert abs(r2["raw_mv"] - (e["xs.nin_n"] - e["xs.nin_p"]) * 1e3) <= 0.05 + 1e-9
    assert "trimmed_mv" not in r2


def test_die_job_beyond_the_trim_reach_is_counted():
    # gain 40: tens of mV of raw offset, beyond 31 x 0.2 mV of reach
    r = sm.die_job(FakeDieBench(step=0.2, gain=40.0), 1, "de")
    assert r["cal_failed"] and r["code"] in (0, 63)
    assert abs(r["trimmed_mv"] - (r["raw_mv"] + (r["code"] - 32) * 0.2)) <= 0.06


def test_parse_values_and_garbled_output():
    out = "ngspice 3 -> print a b\na = 1.5e-03\nb = -2.000000e+00\n"
    assert sm.parse_values(out, ["a", "b"]) == [1.5e-3, -2.0]
    with pytest.raises(sm.MeasureError):
        sm.parse_values(out, ["a", "c"])                 # missing
    with pytest.raises(sm.MeasureError):
        sm.parse_values("a = 1.5e-0x3\n", ["a"])          # garbled number
    with pytest.raises(sm.MeasureError):
        sm.parse_values("", ["a"])                        # nothing at all
    with pytest.raises(sm.MeasureError):
        sm.check_output("doing analysis\nError: no such vector v(xx)\n")
    with pytest.raises(sm.MeasureError):
        sm.check_output("tran: timestep too small\n")
    sm.check_output("No. of Data Rows : 1\n")


def test_bias_diode_units():
    net = NETLIST.replace("R1 a b", "Nib ib ib e vss nmos_lvt l=80n nfin=1 m=33\nR1 a b")
    assert sm.bias_diode_units(net) == 33
    with pytest.raises(sm.MeasureError):
        sm.bias_diode_units(NETLIST)


class FakeSession:
    """Answers SlicerSim's measures: q_p / q_n at each read time from `levels(t)`; counts the
    transients run and remembers their stop times."""

    def __init__(self, levels):
        self.levels, self.tstops, self.meas = levels, [], {}

    def cmd(self, text):
        if text.startswith("tran "):
            self.tstops.append(float(text.split()[2]))
        elif text.startswith("meas tran"):
            parts = text.split()
            name, node, t = parts[2], parts[4], float(parts[5].split("=")[1])
            qp, qn = self.levels(t)
            self.meas[name] = qp if node == "v(q_p)" else qn
        return ""

    def values(self, names):
        if "tend_" in names:
            return [self.tstops[-1]]
        return [self.meas[n] for n in names]


class FakeRun:
    vdd = 0.7


def test_decide_reads_again_later_when_outputs_settle():
    read = 60e-12 + 125e-12 + 105e-12                    # cycle 2's usual read

    def settling(t):                                     # q_p still rising at the usual read
        return (0.45, 0.02) if t < read + 1e-12 else (0.69, 0.01)

    fs = FakeSession(settling)
    sim = sm.SlicerSim(fs, FakeRun(), 0.5)
    assert sim.decide(0.0) is True
    assert len(fs.tstops) == 2 and fs.tstops[1] == pytest.approx(fs.tstops[0] + sm.LATE_READ)
    assert sim.tstop == pytest.approx(fs.tstops[0])      # the usual length is kept

    fs = FakeSession(lambda t: (0.01, 0.69))             # settled low: one run, False
    sim = sm.SlicerSim(fs, FakeRun(), 0.5)
    assert sim.decide(0.0) is False and len(fs.tstops) == 1

    fs = FakeSession(lambda t: (0.35, 0.30))             # never settles: fails
    with pytest.raises(sm.MeasureError):
        sm.SlicerSim(fs, FakeRun(), 0.5).decide(0.0)


class FakeSweepSim:
    """A no-mismatch slicer for sweep_job: offset(code) = (code - 32) x step + bow x (code - 32)^3."""

    def __init__(self, step, bow=0.0):
        self.step, self.bow, self.code, self.trials = step, bow, None, 0

    def offset(self, code):
        d = code - 32
        return d * self.step + self.bow * d ** 3

    def set_cal(self, cal):
        pass

    def set_code(self, code):
        self.code = code

    def decide(self, v_mv):
        self.trials += 1
        return v_mv > self.offset(self.code)


class FakeBench:
    def __init__(self, sim):
        self.sim = sim

    def open(self, name, **kw):
        class S:
            def close(self):
                pass
        return S(), self.sim


@pytest.mark.parametrize("step", [1.45, 0.72, 2.9])
def test_sweep_job_resolution_and_far_codes(step):
    # adjacent codes, then codes far apart (the guess extrapolates over the gap)
    sim = FakeSweepSim(step, bow=2e-5)
    got = sm.sweep_job(FakeBench(sim), [32, 33, 34, 63], "s", 0.3, 0.01)["offsets"]
    for c, off in got.items():
        assert abs(off - sim.offset(c)) <= 0.005 + 1e-9
    got = sm.sweep_job(FakeBench(FakeSweepSim(step)), [32, 31, 0], "s", 0.3, 0.1)["offsets"]
    assert abs(got[0] - (-32 * step)) <= 0.05 + 1e-9
    # a finer resolution is kept: 0.01 mV resolves a step that 0.1 mV would blur
    a = sm.sweep_job(FakeBench(FakeSweepSim(1.2345)), [32, 33], "s", 0.3, 0.01)["offsets"]
    assert a[33] - a[32] == pytest.approx(1.2345, abs=0.01)
    # the bisection as before (the light run's): the same answers
    b = sm.sweep_job(FakeBench(FakeSweepSim(1.2345)), [32, 33], "s", 0.3, 0.01, placed=False)["offsets"]
    assert b[33] - b[32] == pytest.approx(1.2345, abs=0.01)


@pytest.mark.parametrize("die", [0, -2, 1.5, "3", True, None])
def test_die_slicers_bad_die(tmp_path, die):
    with pytest.raises(sm.MeasureError):
        sm.die_slicer_offsets(FakeRun(), tmp_path, die)
    with pytest.raises(sm.MeasureError):
        sm.die_job(FakeDieBench(), die, "de")


def test_die_slicer_offsets_each_slicer_its_own_draws(tmp_path, monkeypatch):
    class Bench(FakeDieBench):
        def __init__(self, run, folder, vcm):
            super().__init__()

        def make_nodesets(self):
            pass

        def make_gain(self):
            pass

    class Run:
        corner, vdd = "tt", 0.7

    monkeypatch.setattr(sm, "frontend_cm", lambda run, folder: 0.45)
    monkeypatch.setattr(sm, "Bench", Bench)
    got = sm.die_slicer_offsets(Run(), tmp_path / "d", 4)
    table = mismatch.draws(4)
    assert list(got) == ["de", "do", "ee", "eo"]
    for s, inst in (("de", "xsde"), ("do", "xsdo"), ("ee", "xsee"), ("eo", "xseo")):
        want = (table[f"{inst}.nin_n"] - table[f"{inst}.nin_p"]) * 1e3
        assert abs(got[s] - want) <= 0.05 + 1e-9, s
    assert len(set(round(v, 3) for v in got.values())) == 4
    detail = sm.die_slicers(Run(), tmp_path / "d", 4)
    for s, r in detail.items():
        assert abs(got[s] + (r["code"] - 32) * 1.4) <= 1.4 and not r["cal_failed"]
    # the run's record holds what the call returned, for this die and corner
    import json
    record = json.loads((tmp_path / "d" / "die_slicers.json").read_text())
    assert (record["die"], record["corner"], record["vcm_v"]) == (4, "tt", 0.45)
    assert record["slicers"] == json.loads(json.dumps(detail))


# ------------------------------------------------------------------------------------------
# The search placed by the regeneration's waveform (search_hinted, estimate_offset, read_wave)

GRID = sm.WAVE_GRID_PS


def regen_gain_table(g0=3.3e-3, tau_ps=2.6):
    """dx/dv (V a mV) of a fake StrongARM: nothing before 15 ps, then exponential growth."""
    g = g0 * np.exp((GRID - 19.0) / tau_ps)
    g[GRID < 15.0] = 0.0
    return g


class WaveSlicer:
    """Decisions high above `offset`, and the read cycle's so_n - so_p: tanh-limited at 0.69 V
    of gain x (v - offset) (x (1 + bend |v - offset|): the large-signal compression), or with
    `sign` -1 a waveform of the wrong sign."""

    def __init__(self, offset, bend=0.003, sign=1.0, noise_mv=0.0, seed=0):
        self.offset, self.bend, self.sign, self.noise = offset, bend, sign, noise_mv
        self.gain, self.trials, self.rng = regen_gain_table(), [], np.random.default_rng(seed)

    def trial(self, v):
        dv = v - self.offset
        self.trials.append(v)
        # a decision within noise_mv of the offset is drawn at random (the simulator's own noise)
        d = dv > 0 if abs(dv) > self.noise else bool(self.rng.integers(2))
        x = 0.69 * np.tanh(self.gain * dv * (1 + self.bend * abs(dv)) / 0.69)
        return d, self.sign * x


@pytest.mark.parametrize("off", [7.33, -12.71, 0.04, -44.9, 25.3])
def test_search_hinted_known_offset_few_trials(off):
    f = WaveSlicer(off)
    got, info = sm.search_hinted(f.trial, 0.0, 16.0, 0.1, widen=2, gain=f.gain * 1.1)
    assert abs(got - off) <= 0.05 + 1e-9
    assert info["hi"] - info["lo"] <= 0.1 and info["lo"] < off < info["hi"]
    assert len(f.trials) == info["trials"] <= 7                 # the bisection takes 9 to 20
    # the gain a factor of 2 off, or none: still the answer, in more trials
    for gain in (f.gain * 2, f.gain * 0.5, None):
        g = WaveSlicer(off)
        assert abs(sm.search_hinted(g.trial, 0.0, 16.0, 0.1, widen=2, gain=gain)[0] - off) <= 0.05 + 1e-9


def test_search_hinted_fine_resolution_near_guess():
    counts = []
    for off in (0.013, -0.047, 0.081, 0.0004):
        f = WaveSlicer(off)
        got, info = sm.search_hinted(f.trial, 0.0, 0.3, 0.01, widen=3, gain=f.gain, x_pair=sm.X_LIN)
        assert abs(got - off) <= 0.005 + 1e-9
        counts.append(info["trials"])
    assert max(counts) <= 4                                     # the bisection takes 6


def test_search_hinted_without_waves_or_with_wrong_sign_waves():
    # decisions alone (waves None): the old search's steps
    f = WaveSlicer(-21.4)
    got, info = sm.search_hinted(lambda v: (f.trial(v)[0], None), 0.0, 16.0, 0.1, widen=2)
    assert abs(got + 21.4) <= 0.05 + 1e-9 and info["trials"] <= 16
    # waves of the wrong sign mislead the estimate, never the answer
    f = WaveSlicer(9.87, sign=-1.0)
    got, _ = sm.search_hinted(f.trial, 0.0, 16.0, 0.1, widen=2, gain=f.gain)
    assert abs(got - 9.87) <= 0.05 + 1e-9


def test_search_hinted_noisy_decisions_near_the_offset():
    # decisions at random within 3 uV of the offset: the answer is an interval whose low end
    # decided low and high end high, within the resolution and the noise of the offset
    for seed in range(5):
        f = WaveSlicer(1.2345, noise_mv=0.003, seed=seed)
        got, info = sm.search_hinted(f.trial, 1.2, 0.3, 0.01, widen=3, gain=f.gain)
        assert abs(got - 1.2345) <= 0.005 + 0.003
        assert info["hi"] - info["lo"] <= 0.01


def test_search_hinted_outside_window_and_garbled_waves():
    f = WaveSlicer(300.0)
    with pytest.raises(sm.MeasureError):
        sm.search_hinted(f.trial, 0.0, 16.0, 0.1, widen=2, gain=f.gain)      # +-256 mV at most
    f = WaveSlicer(300.0)
    with pytest.raises(sm.MeasureError):
        sm.search_hinted(lambda v: (f.trial(v)[0], None), 0.0, 16.0, 0.1, widen=2)
    bad = WaveSlicer(3.0)
    with pytest.raises(sm.MeasureError):                       # a waveform with a NaN
        sm.search_hinted(lambda v: (bad.trial(v)[0], np.full(len(GRID), np.nan)), 0.0, 16.0, 0.1)
    with pytest.raises(sm.MeasureError):                       # not on the gain's grid
        sm.search_hinted(lambda v: (bad.trial(v)[0], np.zeros(7)), 0.0, 16.0, 0.1,
                         gain=bad.gain)
    with pytest.raises(sm.MeasureError):
        sm.search_hinted(bad.trial, 0.0, 0.0, 0.1)


def test_estimate_offset_known_answers():
    g = regen_gain_table()
    f = WaveSlicer(2.5, bend=0.0)
    # two trials either side: the root at the latest linear time, to a few uV
    e = sm.estimate_offset([(2.0,) + f.trial(2.0), (3.0,) + f.trial(3.0)])
    assert e == pytest.approx(2.5, abs=0.005)
    # one trial and the gain: exact on a linear fake; a gain twice too large halves the step
    p = (1.0,) + f.trial(1.0)
    assert sm.estimate_offset([p], g) == pytest.approx(2.5, abs=0.01)
    assert sm.estimate_offset([p], 2 * g) == pytest.approx(1.75, abs=0.01)
    # a trial above the offset puts the estimate below it (the sign of the waveform)
    q = (4.0,) + f.trial(4.0)
    assert sm.estimate_offset([q], g) == pytest.approx(2.5, abs=0.01)
    assert sm.estimate_offset([(1.0, False, None)], g) is None
    assert sm.estimate_offset([], g) is None
    # the gain from two trials on the linear fake is the fake's own where both are linear
    gg = sm.regen_gain([(2.4, f.trial(2.4)[1]), (2.6, f.trial(2.6)[1])])
    ok = np.isfinite(gg)
    assert ok.sum() > 10 and np.allclose(gg[ok], g[ok], rtol=0.02)
    assert not np.isfinite(gg[-1])                             # saturated at the grid's end


def test_read_wave_good_missing_and_garbled(tmp_path):
    edge = 185e-12
    t = np.linspace(0, 310e-12, 400)
    good = tmp_path / "w.wave"
    np.savetxt(good, np.column_stack([t, 1e9 * t]))           # x = t in ns
    w = sm.read_wave(good, edge)
    assert w.shape == GRID.shape
    assert w == pytest.approx((edge + GRID * 1e-12) * 1e9, rel=1e-6)
    with pytest.raises(sm.MeasureError):
        sm.read_wave(tmp_path / "missing.wave", edge)
    bad = tmp_path / "bad.wave"
    bad.write_text("0.0 1.0\nnot numbers here\n")
    with pytest.raises(sm.MeasureError):
        sm.read_wave(bad, edge)
    short = tmp_path / "short.wave"
    np.savetxt(short, np.column_stack([t[:200], t[:200]]))    # ends before the read cycle
    with pytest.raises(sm.MeasureError):
        sm.read_wave(short, edge)
    nan = tmp_path / "nan.wave"
    np.savetxt(nan, np.column_stack([t, np.where(t > 2e-10, np.nan, 0.0)]))
    with pytest.raises(sm.MeasureError):
        sm.read_wave(nan, edge)


class WaveDieSim(FakeDieSim):
    """FakeDieSim with waveforms: so_n - so_p linear in (pins - offset) on the fake gain; with
    cal high the pins see no difference."""

    def trial(self, v_mv):
        d = self.decide(v_mv)
        pins = 0.0 if self.cal else v_mv
        return d, 0.69 * np.tanh(regen_gain_table() * (pins - self.offset()) / 0.69)


class WaveDieBench(FakeDieBench):
    gain = regen_gain_table()

    def open(self, name, **kw):
        self.opened.append(name)
        s = RecordingSession()
        s.close = lambda: None
        self.sim = WaveDieSim(s, **self.kw)
        return s, self.sim


@pytest.mark.parametrize("die", [1, 3, 13])
def test_die_job_with_waves_same_answers_fewer_trials(die):
    plain, waved = sm.die_job(FakeDieBench(), die, "de"), sm.die_job(WaveDieBench(), die, "de")
    assert waved["code"] == plain["code"] and waved["cal_trace"] == plain["cal_trace"]
    assert abs(waved["raw_mv"] - plain["raw_mv"]) <= 0.1
    assert abs(waved["trimmed_mv"] - plain["trimmed_mv"]) <= 0.1
    walk = len(plain["cal_trace"])
    assert waved["trials"] - walk <= 10 and waved["trials"] < plain["trials"]


class CommandLogSession(FakeSession):
    """FakeSession that also keeps every command it was given, on a deck in `folder`."""

    def __init__(self, levels, folder):
        super().__init__(levels)
        self.sent = []
        self.deck = pathlib.Path(folder) / "bench.sp"

    def cmd(self, text):
        self.sent.append(text)
        return super().cmd(text)


def test_transient_ends_just_after_the_last_read():
    # 2 cycles, read on cycle 2: the read at 60 + 125 + 105 = 290 ps, the run to 295 ps (not 310)
    reads = []

    def levels(t):
        reads.append(t)
        return (0.69, 0.01)

    fs = FakeSession(levels)
    sim = sm.SlicerSim(fs, FakeRun(), 0.5)
    assert sim.decide(0.0) is True
    assert reads[-1] == pytest.approx(290e-12)
    assert fs.tstops == [pytest.approx(295e-12)]
    # 3 cycles, the last 2 read: reads at 290 and 415 ps, the run to 420 ps
    reads.clear()
    fs = FakeSession(levels)
    sim = sm.SlicerSim(fs, FakeRun(), 0.5, cycles=3, read=2)
    sim.decide(0.0)
    assert sorted(set(reads)) == [pytest.approx(290e-12), pytest.approx(415e-12)]
    assert fs.tstops == [pytest.approx(420e-12)]
    # a late read still lies inside its longer run
    late = 290e-12 + sm.LATE_READ
    fs = FakeSession(lambda t: (0.45, 0.02) if t < 291e-12 else (0.69, 0.01))
    sm.SlicerSim(fs, FakeRun(), 0.5).decide(0.0)
    assert fs.tstops[1] == pytest.approx(310e-12) and fs.tstops[1] > late


def test_saved_vectors_hold_every_vector_the_sim_reads(tmp_path):
    # every v(...) named in the commands of a decision, a waveform, the clock edges, resolves and
    # the calibration residual is one that the sessions keep
    import re
    fs = CommandLogSession(lambda t: (0.69, 0.01), tmp_path)
    sim = sm.SlicerSim(fs, FakeRun(), 0.5)
    sim.decide(1.0)
    try:
        sim.wave()
    except sm.MeasureError:
        pass                                   # no waveform file from a fake session
    fs.meas.update({f"tck_{k}": 1e-10 * k for k in (1, 2, 3)})
    sim.clock_edges()
    named = {m.group(0) for c in fs.sent for m in re.finditer(r"v\([a-z_.]+\)", c)}
    assert named and named <= set(sm.SAVED), named - set(sm.SAVED)
    assert {"v(q_p)", "v(q_n)", "v(xs.so_p)", "v(xs.so_n)", "v(ck)"} <= named
    # the inputs that misc_job reads (cal_residual, sampling_instant)
    src = pathlib.Path(sm.__file__).read_text()
    used = set(re.findall(r"v\((?:xs\.)?[a-z_]+\)", src[src.index("class SlicerSim"):src.index("def frontend_cm")]))
    assert used <= set(sm.SAVED), used - set(sm.SAVED)


def _bench_run(tmp_path, monkeypatch, session):
    """A stand-in run whose netlist holds the slicer's bias diode and calibration switch (what
    Bench reads), with `session` in place of ngspice's."""
    class Run:
        vdd, wsens = 0.7, 1.0
        header = netlist = tmp_path / "cells.sp"

    Run.netlist.write_text(NETLIST.replace("R1 a b", "Nib ib ib e vss nmos_lvt l=80n nfin=1 m=3\n"
                                           "Ncal_sn in_p cal in_n vss nmos_lvt l=20n nfin=1\n"
                                           "Ncal_sp in_p calb in_n vdd pmos_lvt l=20n nfin=1\nR1 a b"))
    monkeypatch.setattr(sm, "Session", session)
    return Run


def test_bench_sessions_keep_the_read_vectors_and_the_nodeset_session_all(tmp_path, monkeypatch):
    # the trial sessions store only SAVED; the operating point's session prints every node
    sent = {}

    class Sess:
        def __init__(self, deck, run, log):
            self.deck, self.cmds = deck, []
            sent[pathlib.Path(deck).stem] = self.cmds

        def cmd(self, text):
            self.cmds.append(text)
            return "v(a) = 0.1\n" * 30 if text == "print all" else ""

        def close(self):
            pass

    Run = _bench_run(tmp_path, monkeypatch, Sess)
    bench = sm.Bench(Run(), tmp_path / "b", 0.5)
    bench.make_nodesets(clocked=0)
    bench.open("trial")
    assert not any(c.startswith("save") for c in sent["nodeset"])
    assert sent["trial"] == ["save " + " ".join(sm.SAVED)]


def test_clocked_initial_conditions_are_the_last_point_of_the_clocked_run(tmp_path, monkeypatch):
    # the operating point's nodes, then each one's value at the end of the clocked transient (the
    # last row of wrdata's columns: time, value for each vector); a garbled file fails
    rows = {"good": True}

    class Sess:
        def __init__(self, deck, run, log):
            self.deck = pathlib.Path(deck)

        def cmd(self, text):
            if text == "print all":
                return "v(a) = 0.1\nv(xs.b) = 0.2\n" + "".join(f"v(n{k}) = 0.3\n" for k in range(30))
            if text.startswith("wrdata"):
                parts = text.split()
                path, vecs = pathlib.Path(parts[1]), parts[2:]
                t = sm.CLOCKED_PERIODS * sm.PERIOD + sm.CLOCKED_PHASE_PS * 1e-12
                if rows["good"]:
                    lines = [" ".join(f"{t - 1e-12:.9e} 9.9" for _ in vecs),
                             " ".join(f"{t:.9e} {0.5 + 0.01 * i:.6f}" for i, _ in enumerate(vecs))]
                else:
                    lines = ["garbled"]
                path.write_text("\n".join(lines) + "\n")
            return ""

        def close(self):
            pass

    Run = _bench_run(tmp_path, monkeypatch, Sess)
    bench = sm.Bench(Run(), tmp_path / "b", 0.5)
    ics = bench.make_nodesets()
    assert ics[0] == ".ic v(a)=0.5" and ics[1] == ".ic v(xs.b)=0.51" and len(ics) == 32
    assert ics[-1] == ".ic v(n29)=0.81"
    rows["good"] = False
    with pytest.raises(sm.MeasureError):
        sm.Bench(Run(), tmp_path / "c", 0.5).make_nodesets()
class TableDieSim(FakeDieSim):
    """FakeDieSim whose trim follows a table of steps a code (mV) from code 32, a weak bit's
    backward step in it, in place of one equal step."""

    def __init__(self, session, steps=None, **kw):
        super().__init__(session, **kw)
        self.steps = steps

    def offset(self):
        base = (self.dvt("nin_n") - self.dvt("nin_p")) * 1e3 * self.gain
        c = self.code
        lo, hi = sorted((32, c))
        return base + (1 if c >= 32 else -1) * sum(self.steps[k] for k in range(lo, hi))


class TableDieBench(FakeDieBench):
    def open(self, name, **kw):
        self.opened.append(name)
        s = RecordingSession()
        s.close = lambda: None
        return s, TableDieSim(s, **self.kw)


def test_die_job_carries_a_step_against_the_code():
    """A slicer whose step beyond the rule's code runs against the code (-0.08 mV from the
    code found to the next): the step is carried as measured, not refused; the table made of it
    stops the rule where the slicer's own rule stopped."""
    d = mismatch.subset(mismatch.draws(2), "xsde.", "xs.")
    raw = (d["xs.nin_n"] - d["xs.nin_p"]) * 1e3
    steps = [1.4] * 64
    # the code the rule finds with equal steps, then the step beyond it made backward
    code = 32 + int(math.floor(-raw / 1.4)) + 1 if raw < 0 else 32 - int(math.floor(raw / 1.4))
    k = code if raw < 0 else code - 1           # the step from the code found, away from 32
    steps[k] = -0.08
    r = sm.die_job(TableDieBench(steps=steps), 2, "de", trimmed=True, step=True)
    assert r["code"] == code and r["lsb_step_mv"] == pytest.approx(-0.08, abs=0.1)
    assert r["lsb_step_mv"] < 0.1 and r["step_mv"] == pytest.approx(1.4, abs=0.1)
    t = sm.die_trim_table({32: r["raw_mv"], r["code"]: r["trimmed_mv"],
                           r["step_code"]: r["step_code_mv"], r["lsb_code"]: r["lsb_code_mv"]},
                          r["lsb_step_mv"])
    assert sm.rule_code(t) == r["code"]


@pytest.mark.parametrize("die", [1, 2, 3])
def test_die_job_step_known(die):
    """With step, the offset at the code the rule read before its last: the step between them
    a code, the fake's 1.4 mV (or 0.9), to the search's resolution over the codes apart."""
    for step in (1.4, 0.9):
        r = sm.die_job(FakeDieBench(step=step), die, "do", trimmed=True, step=True)
        assert abs(r["step_code"] - r["code"]) == 1
        assert abs(r["step_code_mv"] - (r["trimmed_mv"] - (r["code"] - r["step_code"]) * step)) <= 0.1 + 1e-9
        assert r["step_mv"] == pytest.approx(step, abs=0.1)
        # the step on the far side of the code found, away from the flip
        assert r["lsb_code"] - r["code"] == r["code"] - r["step_code"]
        assert r["lsb_step_mv"] == pytest.approx(step, abs=0.1)


def test_die_slicer_offsets_at_the_codes_given(tmp_path, monkeypatch):
    class Bench(FakeDieBench):
        def __init__(self, run, folder, vcm):
            super().__init__()

        def make_nodesets(self):
            pass

        def make_gain(self):
            pass

    class Run:
        corner, vdd = "tt", 0.7

    monkeypatch.setattr(sm, "frontend_cm", lambda run, folder: 0.45)
    monkeypatch.setattr(sm, "Bench", Bench)
    table = mismatch.draws(2)
    got = sm.die_slicer_offsets_at(Run(), tmp_path / "t", 2, {"de": 28, "do": 35})
    assert list(got) == ["de", "do"]
    for s, inst, code in (("de", "xsde", 28), ("do", "xsdo", 35)):
        want = (table[f"{inst}.nin_n"] - table[f"{inst}.nin_p"]) * 1e3 + (code - 32) * 1.4
        assert abs(got[s] - want) <= 0.05 + 1e-9, s
    for bad in ({}, {"dx": 30}, {"de": 64}, {"de": -1}, {"de": True}):
        with pytest.raises(sm.MeasureError):
            sm.die_slicer_offsets_at(Run(), tmp_path / "t", 2, bad)


def light_slicers(over=None):
    out = {s: {"step_mv": (8.5, 1.5, 3.4, 1.3)[k], "lsb_step_mv": 1.4 + 0.01 * k,
               "trimmed_mv": (0.3, -0.6, 0.9, -1.2)[k], "code": 30 + k}
           for k, s in enumerate(("de", "do", "ee", "eo"))}
    out["de"]["misc"] = {"sensitivity_mv": 0.02, "aperture_ps": 3.6, "cal_residual_pct": 0.1}
    out["do"]["misc"] = {"sensitivity_mv": 0.05, "aperture_ps": 3.9, "cal_residual_pct": 0.2}
    for (s, k), v in (over or {}).items():
        if k.startswith("misc."):
            out[s]["misc"][k[5:]] = v
        else:
            out[s][k] = v
    return out


def test_die_light_known_and_refused():
    got = sm.die_light(light_slicers())
    # the largest step of the four, the data slicers' larger trimmed offset (|-0.6|, not the
    # edge slicers' 1.2) and sensitivity, de's aperture with do's beside it
    # the equal steps' size away from the flips (not de's carry of 8.5 mV), the flips' largest
    assert got["trim_step_mv"] == pytest.approx(1.43)
    assert got["flip_step_mv"] == pytest.approx(8.5)
    assert got["residual_offset_mv"] == pytest.approx(0.6)
    assert got["sensitivity_mv"] == pytest.approx(0.05)
    assert got["aperture_ps"] == 3.6 and got["aperture_do_ps"] == 3.9
    assert got["codes"] == {"de": 30, "do": 31, "ee": 32, "eo": 33}
    # in the other order the other one is the worst
    swapped = sm.die_light(light_slicers({("de", "trimmed_mv"): -0.7, ("do", "trimmed_mv"): 0.2,
                                          ("de", "misc.sensitivity_mv"): 0.08}))
    assert swapped["residual_offset_mv"] == pytest.approx(0.7) and swapped["sensitivity_mv"] == 0.08
    # a slicer's step against the code (die 5's de at ff beyond its code) is carried; the
    # lane's trim step is still the largest of the four
    back = sm.die_light(light_slicers({("de", "lsb_step_mv"): -0.079, ("do", "step_mv"): -0.32}))
    assert back["steps_mv"]["de"] == pytest.approx(-0.079)
    assert back["trim_step_mv"] == pytest.approx(1.43) and back["flip_step_mv"] == pytest.approx(8.5)
    no_up = {(s, "lsb_step_mv"): -0.1 for s in ("de", "do", "ee", "eo")}
    for over in ({("ee", "step_mv"): None}, {("eo", "lsb_step_mv"): None},
                 {("do", "misc.aperture_ps"): float("nan")}, no_up,
                 {("do", "misc.sensitivity_mv"): 0.0}):
        with pytest.raises(sm.MeasureError):
            sm.die_light(light_slicers(over))
    bad = light_slicers()
    del bad["do"]["misc"]
    with pytest.raises(sm.MeasureError):
        sm.die_light(bad)


def test_die_trim_table_known_and_refused():
    # de of die 1 at ss: +4.20 at 32, -3.77 at 31 (a carry's 7.97 mV), -4.82 at 30, 1.05 beyond
    t = sm.die_trim_table({32: 4.20, 31: -3.77, 30: -4.82}, 1.05)
    assert len(t) == 64
    assert t[32] == pytest.approx(4.20) and t[31] == pytest.approx(-3.77) and t[30] == pytest.approx(-4.82)
    assert t[29] == pytest.approx(-5.87) and t[0] == pytest.approx(-4.82 - 30 * 1.05)
    assert t[33] == pytest.approx(5.25) and t[63] == pytest.approx(4.20 + 31 * 1.05)
    # straight between measured codes far apart: ee, 15.09 at 32 and 2.94 at 24
    e = sm.die_trim_table({32: 15.09, 24: 2.94, 23: -0.44, 22: -1.80}, 1.36)
    assert e[28] == pytest.approx((15.09 + 2.94) / 2)
    # the rule on the table stops where the transistors' rule did
    code, _ = sm.calibrate(lambda c: t[c] < 0)
    assert code == 31
    for bad in ({32: 1.0}, {32: 1.0, 64: 2.0}, {32: float("nan"), 31: -1.0}, {32: "x", 31: 1.0},
                {"code": 1.0, 31: 1.0}, [32, 31], None):
        with pytest.raises(sm.MeasureError):
            sm.die_trim_table(bad, 1.4)
    # no step up to extend on: the step given is not one and the offsets fall across the codes
    with pytest.raises(sm.MeasureError, match="no step"):
        sm.die_trim_table({32: 1.0, 31: 2.0}, 0.0)
    # a step that is not one: extended on the measured codes' mean step
    m = sm.die_trim_table({32: 1.0, 31: -1.0}, 0.0)
    assert m[33] == pytest.approx(3.0) and m[29] == pytest.approx(-5.0)


def test_die_trim_table_carries_a_step_against_the_code():
    """Die 5's de at ff (schematic, the slicer bench with the die's draws, model.measure_and_model
    with die 5 at ff on commit 0d98b8b): -13.55 mV at 32, the rule's code 43 at +0.517 mV after
    -0.633 mV at 42, and +0.451 mV at 44 (its bit 2 weak: a step of -0.066 mV a code). The table
    holds the backward step as measured, the rule on it finds 43 as the transistors' rule did,
    and the table goes on beyond 44 on the measured codes' mean step, not down."""
    pts = {32: -13.55, 43: 0.517, 42: -0.633, 44: 0.451}
    t = sm.die_trim_table(pts, 0.451 - 0.517)
    for c, v in pts.items():
        assert t[c] == pytest.approx(v)
    assert t[44] - t[43] == pytest.approx(-0.066)
    mean = (0.451 + 13.55) / 12
    assert t[45] == pytest.approx(0.451 + mean) and t[63] == pytest.approx(0.451 + 19 * mean)
    assert t[37] == pytest.approx(-13.55 + 5 * (13.55 - 0.633) / 10)
    assert sm.rule_code(t) == 43
    # the rule read on the table the way the logic's rule reads it (calibrate)
    code, trace = sm.calibrate(lambda c: t[c] < 0)
    assert code == 43 and trace[0] == (32, True) and trace[-2] == (42, True)
    # a backward step on the rule's way: the rule stops at the first code whose decision
    # differs, not where the table first rises through zero for good. Offsets -1.0 at 32,
    # +0.2 at 33, -0.3 at 34 (a weak bit), +1.5 at 35: the rule's code is 33, from either side
    b = sm.die_trim_table({32: -1.0, 33: 0.2, 34: -0.3, 35: 1.5}, 1.4)
    assert b[34] == pytest.approx(-0.3) and sm.rule_code(b) == 33
    # and coming down from above: +0.6 at 32, -0.2 at 31, +0.1 at 30: the rule stops at 31
    d = sm.die_trim_table({32: 0.6, 31: -0.2, 30: 0.1}, 1.4)
    assert sm.rule_code(d) == 31


def test_die_trim_table_refuses_what_the_rule_cannot_trim():
    # a raw offset of +60 mV on 1.4 mV a code: code 0 still +15 mV above zero
    with pytest.raises(sm.MeasureError, match="never crosses zero"):
        sm.die_trim_table({32: 60.0, 31: 58.6, 30: 57.2}, 1.4)
    # -60 mV the other way
    with pytest.raises(sm.MeasureError, match="never crosses zero"):
        sm.die_trim_table({32: -60.0, 33: -58.6, 34: -57.2}, 1.4)
    # crossing zero, but only on the side the rule does not go (below 0 at 32, rising towards
    # 0 and falling again: the table crosses zero below code 32 only)
    with pytest.raises(sm.MeasureError, match="cannot trim"):
        sm.rule_code([5.0 - 0.5 * c if c < 20 else -5.0 - 0.01 * c for c in range(64)])
    for bad in ([0.0] * 63, [float("nan")] * 64, {"a": 1}, "table"):
        with pytest.raises(sm.MeasureError):
            sm.rule_code(bad)
    slicers = {s: {"raw_mv": 1.0, "code": 31, "trimmed_mv": -0.4, "step_code": 32,
                   "step_code_mv": 1.0, "lsb_code": 30, "lsb_code_mv": -1.8, "lsb_step_mv": 1.4}
               for s in ("de", "do", "ee", "eo")}
    assert len(sm.die_trim_tables(slicers)) == 4
    del slicers["eo"]["lsb_code"]
    with pytest.raises(sm.MeasureError, match="slicer eo"):
        sm.die_trim_tables(slicers)
    for bad in (None, [1, 2], {"de": "garbled"}):
        with pytest.raises(sm.MeasureError):
            sm.die_trim_tables(bad)
    # one slicer whose table the rule cannot trim names itself
    far = {s: {"raw_mv": 1.0, "code": 31, "trimmed_mv": -0.4, "step_code": 32,
               "step_code_mv": 1.0, "lsb_code": 30, "lsb_code_mv": -1.8, "lsb_step_mv": 1.4}
           for s in ("de", "do", "ee", "eo")}
    far["do"].update(raw_mv=70.0, code=0, trimmed_mv=26.6, step_code=1, step_code_mv=28.0,
                     lsb_code=2, lsb_code_mv=29.4)
    with pytest.raises(sm.MeasureError, match="slicer do: .*cannot trim"):
        sm.die_trim_tables(far)


def die2_eo():
    """Die 2's eo at ff (schematic, the slicer bench with the die's draws,
    model.measure_and_model with die 2 at ff on commit 0d98b8b): raw -18.91 mV, the rule's code 49
    read low, 48 read high, offsets with cal low +1.51 mV at 48 and +2.82 mV at 49, +4.59 at 50."""
    trace = [(c, True) for c in range(32, 49)] + [(49, False)]
    return {"raw_mv": -18.91, "code": 49, "trimmed_mv": 2.82, "step_code": 48,
            "step_code_mv": 1.51, "lsb_code": 50, "lsb_code_mv": 4.59, "lsb_step_mv": 1.77,
            "cal_trace": trace}


def test_cal_shift_known_and_refused():
    r = die2_eo()
    # the rule read high at 48 (+1.51 mV with cal low) and low at 49 (+2.82): the threshold with
    # cal high lies 1.51 to 2.82 mV below the measured offsets; the middle
    assert sm.cal_shift_mv(r) == pytest.approx(-(1.51 + 2.82) / 2)
    # the other way round (an offset above zero at 32, the rule walking down): +
    down = {"raw_mv": 18.91, "code": 15, "trimmed_mv": -2.82, "step_code": 16,
            "step_code_mv": -1.51, "cal_trace": [(c, False) for c in range(32, 15, -1)] + [(15, True)]}
    assert sm.cal_shift_mv(down) == pytest.approx((1.51 + 2.82) / 2)
    # offsets that already have the decisions' signs: no shift
    ok = {**r, "step_code_mv": -0.7, "trimmed_mv": 0.6}
    assert sm.cal_shift_mv(ok) == 0.0
    # no trace, or decisions no constant shift gives: None
    assert sm.cal_shift_mv({**r, "cal_trace": None}) is None
    assert sm.cal_shift_mv({**r, "trimmed_mv": 1.0}) is None      # high at +1.51, low at +1.0
    for bad in ({**r, "raw_mv": "x"}, {k: v for k, v in r.items() if k != "step_code"}, None,
                {**r, "cal_trace": [(32,)]}):
        with pytest.raises(sm.MeasureError):
            sm.cal_shift_mv(bad)


def test_die_lane_slicers_meet_the_transistors_rule():
    """The lane's table for die 2's eo: the measured table alone stops the rule at 47 (its
    offset +1.51 mV at 48, where the transistors' rule with cal high read high); shifted by the
    cal-high shift it stops at 49, as the transistors' did, and in operation (the shift taken
    back as the offset the calibration does not see) the threshold is the measured table."""
    plain = {"raw_mv": 1.0, "code": 31, "trimmed_mv": -0.4, "step_code": 32, "step_code_mv": 1.0,
             "lsb_code": 30, "lsb_code_mv": -1.8, "lsb_step_mv": 1.4,
             "cal_trace": [(32, False), (31, True)]}
    slicers = {"de": dict(plain), "do": dict(plain), "ee": dict(plain), "eo": die2_eo()}
    measured = sm.die_trim_tables(slicers)
    assert sm.rule_code(measured[3]) == 47
    got = sm.die_lane_slicers(slicers)
    assert got["rule_codes"] == {"de": 31, "do": 31, "ee": 31, "eo": 49} == got["codes"]
    d = -(1.51 + 2.82) / 2
    assert got["shift_mv"]["eo"] == pytest.approx(d) and got["shift_mv"]["de"] == 0.0
    assert got["uncal_offsets_mv"] == pytest.approx([0.0, 0.0, 0.0, -d])
    for k in range(4):
        # with cal low (operation) the lane's threshold is the measured table
        assert np.allclose(np.array(got["tables_mv"][k]) + got["uncal_offsets_mv"][k], measured[k])
    assert got["tables_mv"][3][49] == pytest.approx(2.82 + d)
    # the lane itself: its rule with cal high (no noise) stops at 49
    from kascaderx.behav_lane import BehavLane
    t = np.arange(0, 40 * 62.5, 0.5) * 1e-12
    p = 0.2 * np.exp(-((t * 1e12 - 100.0) / 20.0) ** 2)
    ph = [(c * 125.0 / 64) % 125.0 for c in range(64)]
    lane = BehavLane(t, p, ph, [(x + 31.25) % 125.0 for x in ph], 5.0, rj_ps=0.0,
                     slicer_tables_mv=got["tables_mv"], uncal_offsets_mv=got["uncal_offsets_mv"])
    code = 32
    trims = [32, 32, 32, 32]
    for _ in range(40):
        trims[3] = code
        lane.step(0, trim_codes=trims, cal=True)
        d_w, e_w = lane.step(0, trim_codes=trims, cal=True)
        q = sum(e_w[1::2]) > len(e_w[1::2]) / 2           # eo's decisions: the odd edge bits
        if code != 32 and q != prev:
            break
        prev = q
        code += 1 if q else -1
    assert code == 49


# ------------------------------------------------------------------------------------------
# The threshold DAC's table (h_shifts, h_figures, h_job, h_table)

class FakeHSim:
    """A slicer whose threshold moves with its threshold code: offset = the draws' input pair
    term (as FakeDieSim) + sign x H(code), H(c) = step x c + curve x c^2, sign +1 with hs high;
    the trim code must stay at 32 while the threshold code moves."""

    def __init__(self, session, step=1.5, curve=0.004):
        self.s, self.step, self.curve = session, step, curve
        self.code, self.h, self.hs, self.trials = None, 0, True, 0

    def draw_term(self):
        got = {}
        for c in self.s.cmds:
            for dev in ("nin_p", "nin_n"):
                if c.startswith(f"alter @n.xs.{dev}[delvtrand] = "):
                    got[dev] = float(c.split("=")[1])
        return (got.get("nin_n", 0.0) - got.get("nin_p", 0.0)) * 1e3

    def H(self, c):
        return self.step * c + self.curve * c * c

    def offset(self):
        assert self.code == 32
        return self.draw_term() + (1 if self.hs else -1) * self.H(self.h)

    def set_cal(self, cal):
        assert not cal

    def set_code(self, code):
        self.code = code

    def set_h(self, code, hs=None):
        self.h = code
        if hs is not None:
            self.hs = bool(hs)

    def decide(self, v_mv):
        self.trials += 1
        return v_mv > self.offset()


class FakeHBench:
    netlist_text = SLICER_NET

    def __init__(self, **kw):
        self.kw, self.opened, self.sims = kw, [], []

    def open(self, name, **kw):
        self.opened.append(name)
        s = RecordingSession()
        s.close = lambda: None
        sim = FakeHSim(s, **self.kw)
        self.sims.append(sim)
        return s, sim


@pytest.mark.parametrize("slicer,sign", [("de", 1), ("ne", -1), ("xe", 1), ("no", -1)])
def test_h_job_known_table_signed_as_wired(slicer, sign):
    bench = FakeHBench()
    got = sm.h_job(bench, slicer)
    sim = bench.sims[0]
    assert [c for c, _ in got["table"]] == list(range(64))
    for c, v in got["table"]:
        assert abs(v - sign * sim.H(c)) <= 0.01, (c, v)
    assert got["table"][0] == (0, 0.0)
    # a 0.01 mV search: each step is the model's to 0.02 mV (a factor of 2 or a swapped sign
    # would be far off)
    steps = np.diff([v for _, v in got["table"]])
    assert np.allclose(steps, sign * np.diff([sim.H(c) for c in range(64)]), atol=0.02)


def test_h_job_subset_measures_code_0_and_returns_what_was_asked():
    bench = FakeHBench(step=1.2, curve=0.0)
    got = sm.h_job(bench, "de", codes=[63, 8])
    assert [c for c, _ in got["table"]] == [8, 63]
    assert sorted(got["offsets"]) == [0, 8, 63]
    assert got["table"][0][1] == pytest.approx(9.6, abs=0.01)
    assert got["table"][1][1] == pytest.approx(75.6, abs=0.01)


@pytest.mark.parametrize("die", [1, 4])
def test_h_job_with_a_die_carries_its_draws_and_its_own_zero(die):
    d = mismatch.subset(mismatch.draws(die), "xsde.", "xs.")
    raw = (d["xs.nin_n"] - d["xs.nin_p"]) * 1e3
    bench = FakeHBench()
    got = sm.h_job(bench, "de", codes=[0, 1, 40], die=die)
    assert bench.opened == [f"h_de_die{die:02d}"]
    assert got["offsets"][0] == pytest.approx(raw, abs=0.01)
    # the shift is against the die's own code 0, so the raw offset drops out
    assert got["table"][2][1] == pytest.approx(bench.sims[0].H(40), abs=0.01)
    cmds = bench.sims[0].s.cmds
    assert f"alter @n.xs.nin_p[delvtrand] = {d['xs.nin_p']:.6e}" in cmds
    # the lane's -h slicer ne carries its own draws (levels/rx_lane.sp's Xsne), unlike de's
    dn = mismatch.subset(mismatch.draws(die), "xsne.", "xs.")
    bench_ne = FakeHBench()
    sm.h_job(bench_ne, "ne", codes=[0, 1], die=die)
    assert f"alter @n.xs.nin_p[delvtrand] = {dn['xs.nin_p']:.6e}" in bench_ne.sims[0].s.cmds
    assert dn["xs.nin_p"] != d["xs.nin_p"]
    # a slicer the lane does not hold: its draws cannot be had, in one line
    with pytest.raises(sm.MeasureError):
        sm.h_job(FakeHBench(), "zz", codes=[0, 1], die=die)


@pytest.mark.parametrize("codes", [[64], [-1, 3], [True, 2], ["3"], [1.5], [], None])
def test_h_job_bad_codes(codes):
    with pytest.raises(sm.MeasureError):
        sm.h_job(FakeHBench(), "de", codes=codes)


def test_h_job_bad_slicer_and_die():
    with pytest.raises(sm.MeasureError):
        sm.h_job(FakeHBench(), "dx")
    with pytest.raises(sm.MeasureError):
        sm.h_job(FakeHBench(), "de", codes=[0, 1], die=0)


def test_h_table_run_and_corner(tmp_path, monkeypatch):
    class Run:
        corner, vdd = "ss", 0.665
    monkeypatch.setattr(sm, "_h_bench", lambda run, folder: FakeHBench(step=1.4, curve=0.0))
    got = sm.h_table(Run(), tmp_path, "do", codes=[0, 2, 63], corner="ss")
    assert got == [(0, 0.0), (2, pytest.approx(2.8, abs=0.01)), (63, pytest.approx(88.2, abs=0.01))]
    with pytest.raises(sm.MeasureError):
        sm.h_table(Run(), tmp_path, "do", corner="tt")
    with pytest.raises(sm.MeasureError):
        sm.h_table(None, tmp_path, "do")


def test_h_shifts_known_and_refused():
    assert sm.h_shifts({0: 2.0, 1: 3.5, 3: 6.5}, True) == [(0, 0.0), (1, 1.5), (3, 4.5)]
    assert sm.h_shifts({3: -4.0, 0: 0.5}, False) == [(0, 0.0), (3, -4.5)]
    for bad, sign in (({0: 0.0, 1: -1.0}, True),        # wired the other way
                      ({0: 0.0, 1: 1.0}, False),
                      ({1: 1.0, 2: 2.0}, True),         # no code 0
                      ({0: 0.0, 64: 1.0}, True),
                      ({0: 0.0, 1: float("nan")}, True),
                      ({0: 0.0, 1: "x"}, True), ("garbled", True)):
        with pytest.raises(sm.MeasureError):
            sm.h_shifts(bad, sign)


def test_h_figures_known_both_orders_and_refused():
    # the largest step at the top, then at the bottom; the range is the shift at 63
    up = [(c, 1.4 * c + (0.5 if c == 63 else 0.0)) for c in range(64)]
    assert sm.h_figures(up) == (pytest.approx(1.9), pytest.approx(88.7))
    low = [(c, 1.4 * c + (0.5 if c >= 1 else 0.0)) for c in range(64)]
    assert sm.h_figures(low) == (pytest.approx(1.9), pytest.approx(88.7))
    # hs low: magnitudes
    assert sm.h_figures([(c, -v) for c, v in up]) == (pytest.approx(1.9), pytest.approx(88.7))
    with pytest.raises(sm.MeasureError):
        sm.h_figures(up[:63])
    with pytest.raises(sm.MeasureError):
        sm.h_figures([(c, 1.0 if c == 10 else 1.4 * c) for c in range(64)])   # a step back
    with pytest.raises(sm.MeasureError):
        sm.h_figures([(c, float("inf")) for c in range(64)])


def test_h_job_on_the_lane_subset():
    assert sm.LANE_H_CODES[0] == 0 and sm.LANE_H_CODES[-1] == 63 and len(sm.LANE_H_CODES) == 17
    bench = FakeHBench(step=1.3, curve=0.01)
    got = sm.h_job(bench, "no", codes=sm.LANE_H_CODES)
    sim = bench.sims[0]
    assert [c for c, _ in got["table"]] == list(sm.LANE_H_CODES)
    for c, v in got["table"]:
        assert abs(v + sim.H(c)) <= 0.01


# ------------------------------------------------------------------------------------------
# The threshold sweep's cheaper searches (h_guess, estimate_offset's nearest)

def binary_dac(c, w=(1.0, 2.1, 3.9, 8.3, 15.8, 33.0), bend=0.002):
    """A DAC of unequal binary weights with a bow: its step into a code depends on the bits the
    step turns on, as the threshold DAC's does."""
    return sum(wk for k, wk in enumerate(w) if c >> k & 1) + bend * c * c


@pytest.mark.parametrize("stride", [1, 4])
def test_h_guess_known_answer_on_a_binary_dac(stride):
    codes = list(range(0, 64, stride))
    for bend in (0.0, 0.002):
        got, lin_err = 0, []
        for i, c in enumerate(codes[1:], 1):
            known = {k: binary_dac(k, bend=bend) for k in codes[:i]}
            g = sm.h_guess(known, c)
            if g is None:
                continue
            got += 1
            p = stride * 2 ** (sm._trailing_zeros(c // stride) + 1)
            if bend == 0.0 or c - 2 * p >= 2 * stride:
                # two steps of its kind behind it: the bow is carried on too
                assert g == pytest.approx(binary_dac(c, bend=bend), abs=1e-9), c
            else:
                # one: off by the bow's change over p codes only
                assert g == pytest.approx(binary_dac(c, bend=bend), abs=2.01 * bend * p * p), c
            lin_err.append(abs(2 * known[codes[i - 1]] - known[codes[i - 2]] - binary_dac(c, bend=bend)))
        # every code from the second of its kind on is guessed; a straight line misses the carries
        # codes 3, 5, 6, 7, 9.. of the full sweep (all but 0..4 and the powers of 2); on the
        # stride-4 grid 20, 24, 28, 36..60
        assert got == (56 if stride == 1 else 10)
        assert max(lin_err) > 0.5


def test_h_guess_refuses_and_declines():
    assert sm.h_guess({}, 5) is None
    assert sm.h_guess({0: 0.0, 1: 1.0}, 2) is None            # only the turn-on step behind it
    assert sm.h_guess({0: 0.0, 4: 4.0, 8: 8.1}, 63) is None    # 63 is not on the stride-4 grid
    with pytest.raises(sm.MeasureError):
        sm.h_guess({0: 0.0, 1: 1.0, 2: float("nan"), 3: 3.0}, 4)


@pytest.mark.parametrize("far", [-0.9, 1.4])
def test_estimate_offset_nearest_reads_the_near_trial(far):
    off = 0.3
    f = WaveSlicer(off)
    near = off + (0.004 if far < off else -0.004)          # the near trial on the other side
    pts = [(v,) + tuple(f.trial(v)) for v in (far, near)]
    e = sm.estimate_offset(pts, f.gain, sm.X_LIN, nearest=True)
    assert abs(e - off) <= 0.0005
    # in both orders of the trials, and the far trial alone is a worse estimate
    assert sm.estimate_offset(pts[::-1], f.gain, sm.X_LIN, nearest=True) == e
    lone = sm.estimate_offset(pts[:1], f.gain, sm.X_LIN, nearest=True)
    assert lone is None or abs(lone - off) > abs(e - off)
    # no gain: the two-sided estimate as before
    assert sm.estimate_offset(pts, None, sm.X_LIN, nearest=True) == sm.estimate_offset(pts, None, sm.X_LIN)


def test_estimate_offset_nearest_garbled_gain_fails():
    f = WaveSlicer(0.3)
    pts = [(0.29,) + tuple(f.trial(0.29))]
    with pytest.raises(sm.MeasureError):
        sm.estimate_offset(pts, f.gain[:-3], sm.X_LIN, nearest=True)


class FakeHWaveSim(FakeHSim):
    """FakeHSim on binary_dac, with the read cycle's regeneration waveform (WaveSlicer's)."""

    def __init__(self, session, **kw):
        super().__init__(session, **kw)
        self.gain_table = regen_gain_table()

    def H(self, c):
        return binary_dac(c)

    def trial(self, v):
        d = self.decide(v)
        dv = v - self.offset()
        return d, 0.69 * np.tanh(self.gain_table * dv * (1 + 0.003 * abs(dv)) / 0.69)


class FakeHWaveBench(FakeHBench):
    def __init__(self):
        super().__init__()
        self.gain = regen_gain_table() * 1.05

    def open(self, name, **kw):
        s = RecordingSession()
        s.close = lambda: None
        sim = FakeHWaveSim(s)
        self.sims.append(sim)
        return s, sim


@pytest.mark.parametrize("slicer,sign", [("de", 1), ("no", -1)])
def test_h_job_placed_sweep_known_table_few_trials(slicer, sign):
    bench = FakeHWaveBench()
    got = sm.h_job(bench, slicer)
    sim = bench.sims[0]
    for c, v in got["table"]:
        assert abs(v - sign * binary_dac(c)) <= 0.01, (c, v)
    steps = np.diff([v for _, v in got["table"]])
    assert np.allclose(steps, sign * np.diff([binary_dac(c) for c in range(64)]), atol=0.01)
    # most codes close in two or three decisions
    assert got["trials"] == sim.trials <= 3 * 64
    sub = sm.h_job(FakeHWaveBench(), slicer, codes=sm.LANE_H_CODES)
    for c, v in sub["table"]:
        assert abs(v - sign * binary_dac(c)) <= 0.01, (c, v)
