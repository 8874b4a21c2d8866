"""Tests of kascaderx/touchstone.py: the known-answer channel file (tests/cases/channel_bench.s4p,
written by the channel bench from benches/fixtures/channel.sp) read back and fitted to the
bench's loss at 8 GHz and its pulse; the delay and gate on responses known in closed form;
garbled, 2-port, narrow, coarse, non-passive and missing files; the subcircuit pass-through.

The fit itself runs once, through the CLI in a subprocess with its linear algebra on one thread
(the test process's numpy may already run several)."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kascaderx import channel_check as cc  # noqa: E402
from kascaderx import touchstone as ts  # noqa: E402

CASE = ROOT / "tests" / "cases" / "channel_bench.s4p"
FIXTURE = ROOT / "benches" / "fixtures" / "channel.sp"
# the channel bench's own figures for the fixture (its header, and benches/fixtures/channel.sp)
BENCH_LOSS_DB = 15.1501
BENCH_PEAK_MV = 110.997
BENCH_DELAY_PS = 509.842


@pytest.fixture(scope="module")
def case():
    return ts.read(CASE)


def write(net, folder, name):
    net.write_touchstone(str(Path(folder) / name), form="ri")
    return Path(folder) / f"{name}.s{net.nports}p"


# --- the known answer, through the CLI ----------------------------------------------------------

@pytest.fixture(scope="module")
def converted(tmp_path_factory):
    out = tmp_path_factory.mktemp("fit")
    (out / "channel_bench_fit.sp").write_text("* an earlier file of the same name\n")
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1", MKL_NUM_THREADS="1")
    run = subprocess.run([sys.executable, "-m", "kascaderx.touchstone", str(CASE), "--out", str(out)],
                         cwd=ROOT, env=env, capture_output=True, text=True)
    figures = dict(line.split(" = ", 1) for line in run.stdout.splitlines() if " = " in line)
    return run, figures, out


def test_known_file_fits_to_the_bench_loss_and_pulse(converted):
    run, figures, out = converted
    assert run.returncode == 0, run.stderr
    assert float(figures["loss_8g_db_file"]) == pytest.approx(BENCH_LOSS_DB, abs=2e-3)
    assert float(figures["loss_8g_db_fit"]) == pytest.approx(BENCH_LOSS_DB, abs=0.1)
    assert abs(float(figures["loss_8g_diff_db"])) <= 0.02
    assert float(figures["pulse_error_pct"]) < ts.PULSE_ERROR_MAX
    # the fit's own transient against the bench's transient of the fixture
    assert float(figures["pulse_peak_mv"]) == pytest.approx(BENCH_PEAK_MV, abs=1.0)
    assert float(figures["delay_ps"]) == pytest.approx(BENCH_DELAY_PS, abs=3.0)
    # the bench channel: 500 ps of line; its phase delay lies behind the response's front
    assert float(figures["front_ps"]) < float(figures["bulk_delay_ps"])
    assert 500 < float(figures["bulk_delay_ps"]) < 530
    assert 400 < float(figures["line_delay_ps"]) < float(figures["front_ps"])
    assert float(figures["sigma_max_fit"]) <= 1.0


def test_written_subcircuit_replaces_the_old_one_and_says_what_it_is(converted):
    run, figures, out = converted
    path = Path(figures["subcircuit"])
    assert path == out / "channel_bench_fit.sp"
    text = path.read_text()
    assert "an earlier file" not in text
    assert ts.check_subcircuit(path) == path
    head = text.split(".SUBCKT")[0]
    for words in ("generated file", "kascaderx/touchstone.py", str(CASE.resolve()), "complex pole pairs",
                  "rms error", "passiv", "bulk delay", "line delay", "T elements", "reflections"):
        assert words in head, words
    assert f"td={float(figures['line_delay_ps']):.6g}p" in text
    assert sorted(p.name for p in out.iterdir()) == ["channel_bench_fit.sp"]  # no temporary left


def test_cli_error_is_one_line_and_exit_2(tmp_path, case):
    two = write(skrf.Network(frequency=case.frequency, s=case.s[:, :2, :2], z0=50), tmp_path, "two")
    run = subprocess.run([sys.executable, "-m", "kascaderx.touchstone", str(two), "--out", str(tmp_path / "o")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 2
    assert run.stdout == ""
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1 and str(two) in lines[0] and "2-port" in lines[0]
    assert not (tmp_path / "o").exists()


# --- the delay and the gate on known responses --------------------------------------------------

def grid(top=50e9, step=10e6):
    return np.concatenate([np.logspace(0, 7, 71)[:-1], np.arange(10e6, top + 1, step)])


def test_front_of_a_pole_behind_a_delay():
    f = grid()
    tau, fp = 300e-12, 4e9
    s21 = np.exp(-2j * np.pi * f * tau) / (1 + 1j * f / fp)
    front = ts.front_delay(f, s21)
    assert tau - 20e-12 < front < tau + 5e-12
    assert cc.bulk_delay(f, s21) > tau + 20e-12  # the phase delay carries the pole's 40 ps
    late = ts.front_delay(f, s21 * np.exp(-2j * np.pi * f * 100e-12))
    assert late - front == pytest.approx(100e-12, abs=1e-12)


def test_late_part_keeps_what_arrives_after_the_gate():
    f = grid()
    w = 2 * np.pi * f
    slow = 0.5 / (1 + 1j * f / 10e3)  # an AC-coupling-like part, 16 us long
    early, mid, last = 0.2 * np.exp(-1j * w * 50e-12), 0.3 * np.exp(-1j * w * 1e-9), 0.1 * np.exp(-1j * w * 3e-9)
    s = slow + early + mid + last
    band = f <= ts.TAPER_START * f[-1]
    got = ts.late_part(f, s, 2e-9)
    assert np.abs(got - (slow + last))[band].max() < 2e-3
    got = ts.late_part(f, s, 0.5e-9)
    assert np.abs(got - (slow + mid + last))[band].max() < 2e-3
    # nothing before the gate: all of it stays; a gate after everything but the slow part
    assert np.abs(ts.late_part(f, s, -0.5e-9) - s)[band].max() < 2e-3
    assert abs(got[0] - (slow + mid + last)[0]) < 2e-3  # at 1 Hz too: the slow part is kept


def test_delay_free_network_of_the_known_file(case):
    flat, cut = ts.delay_free(case, 420e-12)
    f = case.f
    # the through with its lines back is the file's; the receiver end is untouched
    back = ts.with_lines(f, flat.s, 420e-12)
    assert np.abs(back.s[:, 2:, :2] - case.s[:, 2:, :2]).max() < 1e-12
    assert np.abs(back.s[:, 2:, 2:] - case.s[:, 2:, 2:]).max() < 1e-12
    assert 0.1 < cut < 1
    assert ts.sigma_max(flat.s).max() <= 1 + 1e-6



# --- the fit's pieces on known answers ------------------------------------------------------------

def test_least_distance_known_answers():
    # least norm with y1 + y2 >= 2: (1, 1); a constraint that does not bind changes nothing
    y = ts._least_distance(np.array([[-1.0, -1.0], [1.0, 0.0]]), np.array([-2.0, 5.0]))
    assert y == pytest.approx([1.0, 1.0], abs=1e-9)
    # y1 <= -3 alone: (-3, 0), the sign kept
    assert ts._least_distance(np.array([[1.0, 0.0]]), np.array([-3.0])) == pytest.approx([-3.0, 0.0], abs=1e-9)
    # met already: no change
    assert ts._least_distance(np.array([[1.0, 0.0]]), np.array([2.0])) == pytest.approx([0.0, 0.0], abs=1e-12)
    # y1 <= -1 and y1 >= 1 cannot both hold
    assert ts._least_distance(np.array([[1.0, 0.0], [-1.0, 0.0]]), np.array([-1.0, -1.0])) is None


def test_peaks_are_the_local_maxima_above_the_floor():
    sig = np.array([0.5, 1.2, 0.9, 1.1, 1.3, 1.05, 0.2, 1.01])
    assert list(ts._peaks(sig, 1.0, most=0)) == [1, 4, 7]
    assert list(ts._peaks(sig, 1.0, most=100)) == [1, 3, 4, 5, 7]
    assert len(ts._peaks(sig, 2.0)) == 0


def test_restart_poles_moves_only_the_poles_above_the_band():
    w = 2 * np.pi
    poles = np.array([-w * 3e9, w * (-0.5e9 + 20e9j), w * (-1.42e9 + 122.5e9j), w * (-55e9 + 62e9j)])
    start = ts.restart_poles(poles, 50e9)
    assert start[:2] == pytest.approx(poles[:2])
    # two above the band: to 1/3 and 2/3 of the top frequency, damped 1 %
    assert start[2:] / w == pytest.approx([(-0.01 + 1j) * 50e9 / 3, (-0.01 + 1j) * 100e9 / 3])
    assert np.all(start.real < 0)
    assert ts.restart_poles(poles[:2], 50e9) is None
    assert ts.restart_poles(poles, 130e9) is None  # a wider band holds them all


def model_active_above_the_band():
    """A 4-port model that is passive in its band (to 50 GHz) with a pad reflection (S33, S44) that
    rises to 1.10 at 90 GHz: constant -0.6 and a pair at -8 + 90j GHz; a one-pole through."""
    w = 2 * np.pi
    f = np.linspace(10e6, 50e9, 300)
    freq = skrf.Frequency.from_f(f, unit="Hz")
    vf = ts.VectorFitting(skrf.Network(frequency=freq, s=np.zeros((len(f), 4, 4)), z0=50))
    vf.poles = np.array([-w * 5e9, w * (-8e9 + 90e9j)])
    vf.residues = np.zeros((16, 2), complex)
    vf.constant_coeff = np.zeros(16)  # real: scikit-rf takes the constants as real
    vf.proportional_coeff = np.zeros(16)
    for j, k in ((0, 2), (2, 0), (1, 3), (3, 1)):
        vf.residues[4 * j + k, 0] = 0.5 * w * 5e9
    for j in (2, 3):
        vf.residues[4 * j + j, 1] = -0.5 * w * 8e9
        vf.constant_coeff[4 * j + j] = -0.6
    vf.network = skrf.Network(frequency=freq, s=ts.model_s(vf, f), z0=50)
    return vf, f


def test_enforce_passivity_brings_an_overshoot_above_the_band_to_the_margin():
    vf, f = model_active_above_the_band()
    grid = np.linspace(1e6, 500e9, 5000)
    before = ts.sigma_max(ts.model_s(vf, grid))
    assert before.max() == pytest.approx(1.102, abs=2e-3) and before[grid <= 50e9].max() < 0.9
    assert len(vf.passivity_test()) > 0
    through = ts.model_s(vf, f)[:, 2, 0]
    margin = 1e-4
    assert ts.enforce_passivity(vf, f, margin=margin)
    after = ts.sigma_max(ts.model_s(vf, ts._check_grid(vf, 50e9)))
    # pushed to 1 - margin, not far below it (a step twice the need would leave 0.9)
    assert 1 - 2 * margin < after.max() <= 1 - margin / 10
    assert len(vf.passivity_test()) == 0
    # the change is charged inside the band: small there, and the through is all but untouched
    assert vf.get_rms_error() < 1e-3
    assert np.abs(ts.model_s(vf, f)[:, 2, 0] - through).max() < 1e-4


# --- refused files ------------------------------------------------------------------------------

def refused(path, *words):
    with pytest.raises(ts.TouchstoneError) as info:
        ts.read(path)
    message = str(info.value)
    assert str(path) in message and "\n" not in message
    for word in words:
        assert word in message
    return message


def test_missing_file(tmp_path):
    refused(tmp_path / "none.s4p", "no such file")


@pytest.mark.parametrize("garble", [
    lambda text: "this is not a Touchstone file\n1 2 3\n",
    lambda text: text.replace("# Hz S RI R 50.0", "# Hz S QQ R 50.0"),
    lambda text: "\n".join(text.splitlines()[:200]) + "\n1e9 0.5 0.1\n",
    lambda text: text.replace("e-0", "x-0", 3),
])
def test_garbled_file(tmp_path, garble):
    bad = tmp_path / "bad.s4p"
    bad.write_text(garble(CASE.read_text()))
    refused(bad)


def data_lines(text):
    """The indices of the lines of a Touchstone text that hold data (not comments nor the option line)."""
    return [k for k, line in enumerate(text.splitlines()) if line.strip() and line.lstrip()[0] not in "!#["]


@pytest.mark.parametrize("cut, numbers", [
    ("half of the last line", "35340 numbers,"),   # 1071 points of 33; the last line's 8 numbers: 4 and "-0.73"
    ("inside the last number", "35342 numbers and a cut one"),   # "-0.4912433825426" to "-0.49124338254e"
    ("a line in the middle", "35335 numbers,"),    # 8 numbers of one line gone
    ("the last line", "35335 numbers,"),
])
def test_truncated_file(tmp_path, cut, numbers):
    lines = CASE.read_text().splitlines()
    data = data_lines(CASE.read_text())
    if cut == "half of the last line":
        last = lines[-1].split()
        text = "\n".join(lines[:-1] + [" ".join(last[:4] + [last[6][:5]])])
    elif cut == "inside the last number":
        text = "\n".join(lines[:-1] + [lines[-1][:-3] + "e"])
    else:
        gone = data[len(data) // 2] if cut == "a line in the middle" else data[-1]
        text = "\n".join(lines[:gone] + lines[gone + 1:]) + "\n"
    bad = tmp_path / "cut.s4p"
    bad.write_text(text)
    message = refused(bad, "truncated", numbers, "of 33 numbers", "35343 numbers expected for 1071 points")
    assert "cannot reshape" not in message


def test_points_out_of_order(tmp_path):
    lines = CASE.read_text().splitlines()
    data = data_lines(CASE.read_text())
    # points 101 and 102 (four lines each) swapped: whole in count, the frequencies fall back once
    first, second = data[400:404], data[404:408]
    order = list(range(len(lines)))
    order[first[0]:second[-1] + 1] = second + first
    bad = tmp_path / "swapped.s4p"
    bad.write_text("\n".join(lines[k] for k in order) + "\n")
    refused(bad, "do not rise")


@pytest.mark.parametrize("text, words", [
    ("", "is empty"),
    ("\n  \n", "is empty"),
    ("! a comment\n! and another\n", "holds no data"),
    ("! a comment\n# Hz S RI R 50\n", "holds no data"),
])
def test_empty_file(tmp_path, text, words):
    bad = tmp_path / "empty.s4p"
    bad.write_text(text)
    message = refused(bad, words)
    assert "Ran out of input" not in message


def touchstone_2(net, lower=False, points=None):
    """net (a 4-port) as Touchstone 2 text: full matrix, or its lower half ([Matrix Format] Lower)."""
    rows = ["! written by tests/test_touchstone.py", "[Version] 2.0", "# Hz S RI R 50", "[Number of Ports] 4",
            f"[Number of Frequencies] {points or len(net.f)}", "[Reference] 50 50", "50 50"]
    rows += ["[Matrix Format] Lower"] if lower else []
    rows.append("[Network Data]")
    for f, s in zip(net.f, net.s):
        for i in range(4):
            values = [s[i, j] for j in range(4) if j <= i or not lower]
            rows.append((f"{float(f)!r} " if i == 0 else "") +
                        " ".join(f"{float(v.real)!r} {float(v.imag)!r}" for v in values))
    return "\n".join(rows + ["[End]"]) + "\n"


def test_comments_need_not_be_utf8(tmp_path):
    path = tmp_path / "latin.s4p"
    path.write_bytes("! r\xe9sistance 50 \xb5m\n".encode("latin-1") + CASE.read_bytes())
    assert ts.check_data(path) == 1071


def test_touchstone_2_counts_its_network_data(tmp_path, case):
    for lower in (False, True):
        path = tmp_path / f"v2_{int(lower)}.s4p"
        path.write_text(touchstone_2(case, lower))
        assert ts.check_data(path) == len(case.f)
        assert np.abs(ts.read(path).s - case.s).max() < 1e-9
    short = tmp_path / "short.s4p"
    short.write_text(touchstone_2(case, points=len(case.f) + 1))
    refused(short, "truncated", "[Number of Frequencies]")


@pytest.mark.parametrize("name, words", [
    ("channel.s1p", "1-port Touchstone"), ("channel.s3p", "3-port Touchstone"),
    ("channel.S8P", "8-port Touchstone"), ("channel.s2p", "2-port Touchstone"),
    ("channel.txt", "not a Touchstone file name"), ("channel", "not a Touchstone file name"),
    ("channel.ts", "not a Touchstone file name"),
])
def test_refused_by_name_before_it_is_read(tmp_path, name, words):
    path = tmp_path / name
    path.write_text(CASE.read_text())          # 4-port data: the name alone is refused
    message = refused(path, words, ".s4p")
    with pytest.raises(ts.TouchstoneError, match=words):
        ts.convert(path, tmp_path / "out")     # at once, before any fit
    with pytest.raises(ts.TouchstoneError, match=words):
        ts.fit_file(path, tmp_path / "out")
    assert not (tmp_path / "out").exists()
    if name.lower().endswith("p"):
        assert "SPICE subcircuit" in message


def test_cli_refusals_are_one_line(tmp_path, capsys):
    from kascaderx import errors
    cases = {"x.txt": CASE.read_text(), "empty.s4p": "", "cut.s4p": CASE.read_text()[:100000],
             "two.s2p": "# Hz S RI R 50\n1e7 0 0 1 0 1 0 0 0\n"}
    for name, text in cases.items():
        (tmp_path / name).write_text(text)
        assert errors.run_main("touchstone", ts.main, [str(tmp_path / name), "--out", str(tmp_path / "o")]) == 2
        captured = capsys.readouterr()
        lines = captured.err.strip().splitlines()
        assert captured.out == "" and len(lines) == 1 and lines[0].startswith(f"touchstone: {tmp_path / name}: ")
    assert not (tmp_path / "o").exists()


def test_a_name_with_spaces_is_fitted_through_a_link(tmp_path, monkeypatch):
    folder = tmp_path / "my channels"
    folder.mkdir()
    source = folder / "long cable.s4p"
    source.write_text(CASE.read_text())
    seen = []

    def fake(path, out, transient=True, gate_ns=None, report=None):
        seen.append(Path(path))
        assert " " not in Path(path).name and Path(path).resolve() == source.resolve()
        ts._fail(path, "no fit passes (a stand-in)")
    monkeypatch.setattr(ts, "convert", fake)
    with pytest.raises(ts.TouchstoneError) as info:
        ts.fit_file(source, tmp_path / "out")
    assert str(info.value) == f"{source}: no fit passes (a stand-in)"
    assert seen[0].name == "long_cable.s4p" and not seen[0].exists()  # the link is gone again
    # an output folder with a space is named in quotes (the stand-in sees it); one that no deck
    # can name is refused before any fit, in one line
    with pytest.raises(ts.TouchstoneError, match="a stand-in"):
        ts.fit_file(source, tmp_path / "out dir")
    assert len(seen) == 2
    for bad, shown in (("out$dir", "'$'"), ("out\tdir", "'\\t'")):
        with pytest.raises(ts.TouchstoneError) as info:
            ts.fit_file(source, tmp_path / bad)
        msg = str(info.value)
        assert "\n" not in msg and shown in msg and "cannot name" in msg
    assert len(seen) == 2 and not (tmp_path / "out$dir").exists()
    newline = tmp_path / "line\nbreak.s4p"
    newline.write_text(CASE.read_text())
    with pytest.raises(ts.TouchstoneError, match="line break"):
        ts.fit_file(newline, tmp_path / "out")
    assert len(seen) == 2


def test_two_port_file(tmp_path, case):
    two = write(skrf.Network(frequency=case.frequency, s=case.s[:, :2, :2], z0=50), tmp_path, "two")
    refused(two, "2-port")


def test_non_passive_file(tmp_path, case):
    hot = case.copy()
    hot.s = case.s * 1.2
    path = write(hot, tmp_path, "hot")
    message = refused(path, "not passive")
    assert "1.2" in message


def test_passivity_tolerance_both_sides(tmp_path, case):
    for factor, ok in ((1 + 0.5 * ts.PASSIVITY_TOL, True), (1 + 2 * ts.PASSIVITY_TOL, False)):
        net = case.copy()
        net.s = case.s * factor
        path = write(net, tmp_path, "ok" if ok else "hot")
        if ok:
            ts.read(path)
        else:
            refused(path, "not passive")


def test_narrow_or_coarse_file(tmp_path, case):
    refused(write(case[case.f <= 15e9], tmp_path, "narrow"), "20 GHz")
    refused(write(case[case.f >= 50e6], tmp_path, "late"), "10 MHz")
    coarse = case[np.concatenate([np.flatnonzero(case.f <= 10e6), np.flatnonzero(case.f > 10e6)[::4]])]
    refused(write(coarse, tmp_path, "coarse"), "step")


def test_ports_by_name_in_another_order_and_unnamed(tmp_path, case):
    other = case.copy()
    other.renumber([0, 1, 2, 3], [0, 2, 1, 3])  # in_p, out_p, in_n, out_n
    other.port_names = ["in_p", "out_p", "in_n", "out_n"]
    back = ts.read(write(other, tmp_path, "other"))
    assert np.abs(back.s - case.s).max() < 1e-9
    plain = case.copy()
    plain.port_names = None
    back = ts.read(write(plain, tmp_path, "plain"))
    assert np.abs(back.s - case.s).max() < 1e-9


def test_refusal_leaves_an_earlier_file(tmp_path, case, monkeypatch):
    out = tmp_path / "out"
    out.mkdir()
    earlier = out / "channel_bench_fit.sp"
    earlier.write_text("* earlier\n")
    monkeypatch.setattr(ts, "candidates", lambda flat, tried, best=None: iter(()))  # no rung passes
    with pytest.raises(ts.TouchstoneError, match="no fit passes"):
        ts.convert(CASE, out)
    assert earlier.read_text() == "* earlier\n"
    assert sorted(p.name for p in out.iterdir()) == ["channel_bench_fit.sp"]


# --- either kind of channel ---------------------------------------------------------------------

def test_subcircuit_passed_through_or_refused(tmp_path):
    assert ts.channel_subcircuit(FIXTURE, tmp_path) == FIXTURE.resolve()
    lib = tmp_path / "mine.lib"
    lib.write_text("* mine\n.SUBCKT channel a b c d\nr1 a c 50\nr2 b d 50\n.ends\n")
    assert ts.channel_subcircuit(lib, tmp_path) == lib.resolve()
    cases = {
        "none.sp": None,
        "other.sp": ".subckt chan in_p in_n out_p out_n\n.ends\n",
        "three.cir": ".subckt channel in_p in_n out_p\n.ends\n",
        "twice.sp": ".subckt channel a b c d\n.ends\n.subckt channel a b c d\n.ends\n",
        "channel.txt": ".subckt channel a b c d\n.ends\n",
        "channel.s2p": "# Hz S RI R 50\n",
        "channel.s3p": "# Hz S RI R 50\n",
    }
    for name, text in cases.items():
        path = tmp_path / name
        if text is not None:
            path.write_text(text)
        with pytest.raises(ts.TouchstoneError) as info:
            ts.channel_subcircuit(path, tmp_path)
        assert str(path) in str(info.value)
    assert not list(tmp_path.glob("*_fit.sp"))
    spaced = tmp_path / "my dir" / "my channel.sp"
    spaced.parent.mkdir()
    spaced.write_text(FIXTURE.read_text())
    assert ts.channel_subcircuit(spaced, tmp_path / "work") == spaced.resolve()
    assert not (tmp_path / "work").exists()


def test_module_states_its_bounds():
    for name in ("F_LOW_MAX", "F_HIGH_MIN", "STEP_MAX", "PASSIVITY_TOL", "REL_MAX", "REL_THROUGH_MAX", "REL_RX_MAX",
                 "LOSS_DIFF_MAX", "PULSE_ERROR_MAX"):
        assert math.isfinite(getattr(ts, name)) and getattr(ts, name) > 0
    assert ts.POLE_LADDER == tuple(sorted(ts.POLE_LADDER))
