"""Channel figures against a single pole behind a pure delay, whose pulse is known in closed form;
the 4-port path (ngspice's drive files, scikit-rf's mixed-mode conversion in both port orders, the
Touchstone file) against 4-ports whose S21dd is known exactly."""

import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kascaderx import channel_check as cc  # noqa: E402

FP = 4e9  # pole
TAU = 300e-12  # pure delay
A = 0.6  # open-circuit differential pulse height
T1, TR, T3 = 100e-12, 25e-12, 162.5e-12  # rise starts, edge time, fall starts (62.5 ps pulse)
TP = 1 / (2 * math.pi * FP)


def s21_model(f, gain=1.0):
    return gain * np.exp(-2j * np.pi * f * TAU) / (1 + 1j * f / FP)


def ac_grid(top=400e9):
    low = np.logspace(0, 7, 71)
    high = np.arange(10e6, top + 1, 20e6)
    return low, high


def ramp_response(s):
    """Response of the pole to a unit-slope ramp starting at s = 0."""
    s = np.asarray(s, float)
    return np.where(s > 0, s - TP * (1 - np.exp(-np.clip(s, 0, None) / TP)), 0.0)


def source(t):
    return np.interp(t, [0, T1, T1 + TR, T3, T3 + TR, 1], [0, 0, A, A, 0, 0])


def exact_output(t):
    """vout = S21 * vin / 2 for the trapezoid, in closed form."""
    s = np.asarray(t) - TAU
    k = A / TR / 2
    return k * (ramp_response(s - T1) - ramp_response(s - T1 - TR) - ramp_response(s - T3) + ramp_response(s - T3 - TR))


def exact_delay():
    a = math.exp(-(T3 - T1 - TR) / TP)
    b = math.exp(-(T3 - T1) / TP)
    u = TP * math.log(1 + a - b)  # the output peaks u after the fall starts
    assert 0 < u < TR
    centre = (T1 + TR / 2 + T3 + TR / 2) / 2
    return TAU + T3 + u - centre


def transient(stop=3e-9, dt=0.5e-12):
    t = np.arange(0, stop + dt / 2, dt)
    return t, source(t), exact_output(t)


def write_ac(path, f, s21):
    rows = "\n".join(f" {a:.12e}  {b.real:.12e}  {b.imag:.12e}" for a, b in zip(f, s21))
    path.write_text(f" frequency  s21  s21\n{rows}\n")
    return path


def write_tran(path, t, vin, vout):
    rows = "\n".join(f" {a:.12e}  {b:.12e}  {c:.12e}" for a, b, c in zip(t, vin, vout))
    path.write_text(f" time  vin  vout\n{rows}\n")
    return path


@pytest.fixture
def files(tmp_path):
    low, high = ac_grid()
    t, vin, vout = transient()
    return (
        [write_ac(tmp_path / "lo.txt", low, s21_model(low)), write_ac(tmp_path / "hi.txt", high, s21_model(high))],
        write_tran(tmp_path / "tran.txt", t, vin, vout),
    )


def test_known_pole_and_delay(files):
    figures = cc.check(*files)
    assert figures["loss_8g_db"] == pytest.approx(10 * math.log10(1 + (8e9 / FP) ** 2), abs=2e-3)
    assert figures["pulse_error_pct"] < 0.1
    assert figures["delay_ps"] == pytest.approx(exact_delay() * 1e12, abs=0.05)
    centre = (T1 + T3 + TR) / 2
    assert figures["peak_v"] == pytest.approx(float(exact_output(exact_delay() + centre)), rel=1e-4)


def test_bulk_delay_is_found():
    low, high = ac_grid()
    f = np.concatenate([low, high])
    # the pole adds TP of group delay at low frequency and less above it
    tau = cc.bulk_delay(f, s21_model(f))
    assert TAU < tau < TAU + TP


def test_factor_of_two_in_s21_moves_the_loss_by_6_db():
    low, high = ac_grid()
    f = np.concatenate([low, high])
    assert cc.loss_db(f, s21_model(f, 0.5)) - cc.loss_db(f, s21_model(f)) == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_wrong_gain_sign_or_timing_is_caught():
    low, high = ac_grid()
    f = np.concatenate([low, high])
    t, vin, vout = transient()
    assert cc.check_arrays(f, s21_model(f), t, vin, 2 * vout)["pulse_error_pct"] == pytest.approx(50, abs=0.1)
    assert cc.check_arrays(f, s21_model(f, 2.0), t, vin, vout)["pulse_error_pct"] == pytest.approx(100, abs=0.1)
    assert cc.check_arrays(f, -s21_model(f), t, vin, vout)["pulse_error_pct"] == pytest.approx(200, abs=0.1)
    late = exact_output(t - TR)  # the transient one edge time late
    figures = cc.check_arrays(f, s21_model(f), t, vin, late)
    assert figures["pulse_error_pct"] > 20
    assert figures["delay_ps"] == pytest.approx((exact_delay() + TR) * 1e12, abs=0.05)
    with pytest.raises(ValueError, match="inverted"):
        cc.check_arrays(f, s21_model(f), t, vin, -vout)


def test_largest_difference_either_sign_either_order():
    base = np.array([0.0, 0.2, 1.0, 0.5, 0.2, 0.0])
    for bumps in ([(1, +0.02), (4, -0.03)], [(1, -0.02), (4, +0.03)], [(1, +0.03), (4, -0.02)], [(1, -0.03), (4, +0.02)]):
        pred = base.copy()
        for k, d in bumps:
            pred[k] += d
        assert cc.pulse_error_pct(base, pred) == pytest.approx(3.0)


def test_peak_time_on_uneven_grid():
    t = np.array([0.0, 1.0, 2.5, 3.0, 4.5, 6.0])
    v = -(t - 2.8) ** 2 + 5
    assert cc.peak_time(t, v) == pytest.approx(2.8)
    with pytest.raises(ValueError):
        cc.peak_time(t, t)  # rising to the end: no peak inside the record


def test_half_height_centre_of_an_uneven_pulse():
    t = np.linspace(0, 400e-12, 4001)
    v = np.interp(t, [0, 100e-12, 110e-12, 150e-12, 190e-12, 1], [0, 0, 1, 1, 0, 0])
    assert cc.half_height_centre(t, v) == pytest.approx((105e-12 + 170e-12) / 2, abs=1e-15)
    with pytest.raises(ValueError):
        cc.half_height_centre(t, -v)
    with pytest.raises(ValueError):
        cc.half_height_centre(t, v + np.interp(t, [0, 250e-12, 260e-12, 300e-12, 310e-12, 1], [0, 0, 1, 1, 0, 0]))


def test_short_ac_sweep_or_short_transient_raises():
    low, high = ac_grid(top=20e9)
    f = np.concatenate([low, high])
    t, vin, vout = transient()
    with pytest.raises(ValueError, match="died away"):
        cc.check_arrays(f, s21_model(f), t, vin, vout)
    low, high = ac_grid()
    f = np.concatenate([low, high])
    t, vin, vout = transient(stop=0.5e-9)
    with pytest.raises(ValueError, match="ends before"):
        cc.check_arrays(f, s21_model(f), t, vin, vout)
    with pytest.raises(ValueError, match="does not reach"):
        cc.loss_db(low, s21_model(low))


def test_missing_file_raises(tmp_path, files):
    with pytest.raises(FileNotFoundError):
        cc.check([tmp_path / "nothing.txt"], files[1])
    with pytest.raises(FileNotFoundError):
        cc.check(files[0], tmp_path / "nothing.txt")


@pytest.mark.parametrize("garble", [
    lambda s: s.replace("frequency", "freq", 1),  # wrong header
    lambda s: s.replace("e+00", "e+O0", 1) if "e+00" in s else s[:40] + "x" + s[41:],  # not a number
    lambda s: s.replace("\n", "\n nan  0  0\n", 3).replace(" nan  0  0\n", "", 1),  # not finite
    lambda s: "\n".join(s.split("\n")[:60]) + "\n 1e9 0.5\n",  # a short row
    lambda s: "",  # empty
    lambda s: s.split("\n")[0] + "\n",  # header only
])
def test_garbled_ac_raises(tmp_path, files, garble):
    bad = tmp_path / "bad.txt"
    bad.write_text(garble(files[0][0].read_text()))
    with pytest.raises(ValueError):
        cc.check([bad, files[0][1]], files[1])


def test_garbled_or_unsorted_transient_raises(tmp_path, files):
    lines = files[1].read_text().split("\n")
    bad = tmp_path / "bad.txt"
    bad.write_text("\n".join([" time  vout  vin"] + lines[1:]))
    with pytest.raises(ValueError):
        cc.check(files[0], bad)
    bad.write_text("\n".join(lines[:100] + [lines[50]] + lines[100:]))
    with pytest.raises(ValueError):
        cc.check(files[0], bad)


# --- the 4-port and scikit-rf's mixed-mode conversion ------------------------------------------

F4 = np.array([1e6, 1e9, 4e9, 8e9, 12e9])
OTHER_ORDER = ("in_p", "out_p", "in_n", "out_n")  # pairs (1, 3) and (2, 4), as many tools number them


def thru(fwd_p, fwd_n, rev_p, rev_n, f=F4):
    """A matched 4-port in the order PORTS: the p side passes fwd_p forwards and rev_p backwards,
    the n side fwd_n and rev_n; nothing is reflected or coupled."""
    s = np.zeros((len(f), 4, 4), complex)
    s[:, 2, 0], s[:, 3, 1], s[:, 0, 2], s[:, 1, 3] = fwd_p, fwd_n, rev_p, rev_n
    return s


def reorder(s, names):
    """s (in the order PORTS) with its ports put in the order names."""
    index = [cc.PORTS.index(name) for name in names]
    return s[:, index][:, :, index]


def as_network(s, names, f=F4):
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=50, port_names=list(names))


def test_unequal_sides_and_directions_in_both_port_orders():
    delay = np.exp(-2j * np.pi * F4 * 100e-12)
    s = thru(0.5 * delay, 0.3 * delay, 0.9, 0.7)
    for names in (cc.PORTS, OTHER_ORDER):
        net = as_network(reorder(s, names), names)
        f, s21 = cc.differential_s21(net)
        assert np.array_equal(f, F4)
        np.testing.assert_allclose(s21, 0.4 * delay, rtol=0, atol=1e-12)  # not 0.8 (S12dd), not 0.5 or 0.3
        mm = cc.mixed_mode(net)
        np.testing.assert_allclose(mm.s[:, 0, 1], 0.8, atol=1e-12)  # S12dd
        np.testing.assert_allclose(mm.s[:, 3, 0], 0.1 * delay, atol=1e-12)  # Scd21 = (p - n) / 2
        np.testing.assert_allclose(mm.z0[0], [100, 100, 25, 25])
    # the data of the other order under the names of PORTS pair the wrong ports: S21dd vanishes
    wrong = as_network(reorder(s, OTHER_ORDER), cc.PORTS)
    assert np.max(np.abs(cc.differential_s21(wrong)[1])) < 1e-12


def test_crossed_thru_is_inverted():
    s = thru(0, 0, 0, 0)
    s[:, 3, 0] = s[:, 2, 1] = s[:, 0, 3] = s[:, 1, 2] = 1  # in_p to out_n, in_n to out_p
    np.testing.assert_allclose(cc.differential_s21(as_network(s, cc.PORTS))[1], -1, atol=1e-12)


def test_attenuators_built_in_skrf_in_both_orders():
    media = skrf.media.DefinedGammaZ0(skrf.Frequency.from_f(F4, unit="Hz"), z0=50)
    p_side, n_side = media.attenuator(-6.0), media.attenuator(-10.0)  # matched, 6 dB and 10 dB
    want = (10 ** (-6 / 20) + 10 ** (-10 / 20)) / 2
    for order, names in (("second", cc.PORTS), ("first", OTHER_ORDER)):
        net = skrf.network.concat_ports([p_side, n_side], port_order=order)
        net.port_names = list(names)
        np.testing.assert_allclose(cc.differential_s21(net)[1], want, atol=1e-12)
    both = skrf.network.concat_ports([p_side, p_side], port_order="second")
    both.port_names = list(cc.PORTS)
    f, s21 = cc.differential_s21(both)  # a 6 dB thru
    assert cc.loss_db(f, s21) == pytest.approx(6.0, abs=1e-9)


def series_r(r_p, r_n, z_in, z_out, f=F4):
    """The 4-port of a series resistor on each side (r_p from in_p to out_p, r_n from in_n to
    out_n, nothing coupled), in the order PORTS, at real references z_in on ports 1 and 2 and
    z_out on ports 3 and 4, in closed form: S11 = (R + Zo - Zi) / (R + Zi + Zo), S33 = (R + Zi -
    Zo) / (R + Zi + Zo), S31 = S13 = 2 sqrt(Zi Zo) / (R + Zi + Zo)."""
    s = np.zeros((len(f), 4, 4), complex)
    for a, b, r in ((0, 2, r_p), (1, 3, r_n)):
        d = r + z_in + z_out
        s[:, a, a] = (r + z_out - z_in) / d
        s[:, b, b] = (r + z_in - z_out) / d
        s[:, b, a] = s[:, a, b] = 2 * np.sqrt(z_in * z_out) / d
    return s


def test_other_reference_impedance_is_renormalised():
    """A file at other references (75 Ohm at the transmitter end, 60 Ohm at the receiver's) is
    taken to the 50 Ohm the rest of the code assumes: the series resistors of 50 and 100 Ohm give
    S21dd = (100/150 + 100/200) / 2 = 0.58333 and Sdd11 = (50/150 + 100/200) / 2 = 0.41667 at
    50 Ohm (at the file's own references they read 0.64806 and 0.27545; scikit-rf's renormalisation
    holds them to about 1e-8)."""
    net = skrf.Network(frequency=skrf.Frequency.from_f(F4, unit="Hz"), s=series_r(50.0, 100.0, 75.0, 60.0),
                       z0=[75.0, 75.0, 60.0, 60.0], port_names=list(cc.PORTS))
    np.testing.assert_allclose(cc.differential_s21(net)[1], (100 / 150 + 100 / 200) / 2, rtol=0, atol=1e-7)
    mm = cc.mixed_mode(net)
    np.testing.assert_allclose(mm.s[:, 0, 0], (50 / 150 + 100 / 200) / 2, rtol=0, atol=1e-7)
    np.testing.assert_allclose(mm.z0[0], [100, 100, 25, 25])
    # only the receiver end at another reference (50 Ohm in, 75 Ohm out): the same answer
    half = skrf.Network(frequency=skrf.Frequency.from_f(F4, unit="Hz"), s=series_r(50.0, 100.0, 50.0, 75.0),
                        z0=[50.0, 50.0, 75.0, 75.0], port_names=list(cc.PORTS))
    np.testing.assert_allclose(cc.differential_s21(half)[1], 0.583333333333, rtol=0, atol=1e-7)
    # the same resistors at 50 Ohm from the start, in the other port order: the same answer
    at50 = as_network(reorder(series_r(50.0, 100.0, 50.0, 50.0), OTHER_ORDER), OTHER_ORDER)
    np.testing.assert_allclose(cc.differential_s21(at50)[1], 0.583333333333, rtol=0, atol=1e-9)
    # and the file's own numbers are not the answer: the check is not passed by leaving them
    own = series_r(50.0, 100.0, 75.0, 60.0)
    assert abs((own[0, 2, 0] + own[0, 3, 1]) / 2 - 0.58333) > 0.03


def test_pole_and_delay_through_the_4port():
    low, high = ac_grid()
    f = np.concatenate([low, high[1:]])
    net = cc.network(f, thru(s21_model(f), s21_model(f), s21_model(f), s21_model(f), f))
    t, vin, vout = transient()
    figures = cc.check_network(net, t, vin, vout)
    assert figures["loss_8g_db"] == pytest.approx(10 * math.log10(1 + (8e9 / FP) ** 2), abs=2e-3)
    assert figures["pulse_error_pct"] < 0.1
    assert figures["delay_ps"] == pytest.approx(exact_delay() * 1e12, abs=0.05)
    flat = cc.check_arrays(f, s21_model(f), t, vin, vout)
    for name in ("loss_8g_db", "pulse_error_pct", "delay_ps", "peak_v"):
        assert figures[name] == pytest.approx(flat[name], rel=1e-9, abs=1e-12)
    half = cc.network(f, thru(s21_model(f, 0.5), s21_model(f, 0.5), 0, 0, f))
    assert cc.check_network(half, t, vin, vout)["pulse_error_pct"] == pytest.approx(50, abs=0.1)
    flipped = cc.network(f, thru(-s21_model(f), -s21_model(f), 0, 0, f))
    assert cc.check_network(flipped, t, vin, vout)["pulse_error_pct"] == pytest.approx(200, abs=0.1)


def test_not_a_4port_or_unnamed_ports_raise():
    s = thru(0.5, 0.5, 0.5, 0.5)
    with pytest.raises(ValueError, match="named"):
        cc.differential_s21(skrf.Network(frequency=skrf.Frequency.from_f(F4, unit="Hz"), s=s, z0=50))
    with pytest.raises(ValueError, match="named"):
        cc.differential_s21(as_network(s, ("in_p", "in_n", "out_p", "out_p")))
    with pytest.raises(ValueError, match="4"):
        cc.differential_s21(as_network(s[:, :2, :2], ("in_p", "out_p")))
    bad = s.copy()
    bad[2, 2, 0] = np.nan
    with pytest.raises(ValueError, match="finite"):
        cc.differential_s21(as_network(bad, cc.PORTS))
    with pytest.raises(ValueError, match="not finite"):
        cc.network(F4, bad)
    with pytest.raises(ValueError, match="shape"):
        cc.network(F4, s[:, :3, :3])
    with pytest.raises(ValueError, match="rise"):
        cc.network(F4[::-1], s)
    with pytest.raises(ValueError):
        cc.differential_s21(s)  # an array is not a network


# ngspice's files of the four drives

def write_drives(folder, stem, f, s):
    paths = []
    for k in range(1, 5):
        names = " ".join(f"s{j}{k}  s{j}{k}" for j in range(1, 5))
        rows = "\n".join(f" {a:.12e}" + "".join(f"  {v.real:.12e}  {v.imag:.12e}" for v in s[i, :, k - 1])
                         for i, a in enumerate(f))
        path = Path(folder) / f"{stem}_d{k}.txt"
        path.write_text(f" frequency  {names}\n{rows}\n")
        paths.append(path)
    return paths


@pytest.fixture
def drive_files(tmp_path):
    low, high = ac_grid(top=20e9)
    rng = np.random.default_rng(1)

    def data(f):  # every entry different, so a swapped row or column shows
        return (rng.normal(size=(len(f), 4, 4)) + 1j * rng.normal(size=(len(f), 4, 4))) * 0.25

    s_low, s_high = data(low), data(high)
    s_high[0] = s_low[-1]  # both sweeps hold 10 MHz, with the same data as ngspice's would
    return (write_drives(tmp_path, "lo", low, s_low), write_drives(tmp_path, "hi", high, s_high),
            np.concatenate([low, high[1:]]), np.concatenate([s_low, s_high[1:]]))


def test_drive_files_make_the_4port(drive_files):
    lo, hi, f, s = drive_files
    for sweeps in ((lo, hi), (hi, lo)):
        net = cc.read_sparams(*sweeps)
        assert net.port_names == list(cc.PORTS)
        np.testing.assert_allclose(net.f, f, rtol=1e-12, atol=0)  # the files hold 13 digits
        np.testing.assert_allclose(net.s, s, rtol=1e-11, atol=1e-13)
        assert net.s[5, 2, 0] != net.s[5, 0, 2]  # S31 is column 1's third entry, not S13


def test_garbled_or_mismatched_drive_files_raise(tmp_path, drive_files):
    lo, hi, _, _ = drive_files
    with pytest.raises(ValueError, match="4 driven ports"):
        cc.read_sparams(lo[:3], hi)
    with pytest.raises(ValueError):
        cc.read_sparams([lo[1], lo[0], lo[2], lo[3]], hi)  # drive 2's file as drive 1's: its header says s12
    with pytest.raises(FileNotFoundError):
        cc.read_sparams(lo[:3] + [tmp_path / "nothing.txt"], hi)
    shifted = tmp_path / "shifted_d3.txt"
    shifted.write_text(lo[2].read_text().replace(" 1.000000000000e+00 ", " 1.100000000000e+00 ", 1))
    with pytest.raises(ValueError, match="frequencies"):
        cc.read_sparams(lo[:2] + [shifted, lo[3]], hi)
    lines = lo[0].read_text().split("\n")
    garbled = tmp_path / "garbled_d1.txt"
    for text in ("\n".join(lines[:10] + [" ".join(lines[10].split()[:-1])] + lines[11:]),  # a short row
                 "\n".join(lines[:10] + [lines[10].replace("e", "q", 1)] + lines[11:]),  # not a number
                 "\n".join(lines[:10] + [" ".join(lines[10].split()[:1] + ["nan"] * 8)] + lines[11:]),  # not finite
                 lines[0] + "\n"):  # header only
        garbled.write_text(text)
        with pytest.raises(ValueError):
            cc.read_sparams([garbled] + lo[1:], hi)
    with pytest.raises(ValueError):
        cc.read_sparams()


# the Touchstone file

def test_touchstone_round_trip_in_port_order(tmp_path, drive_files):
    net = cc.read_sparams(*drive_files[:2])
    path = cc.write_touchstone(net, tmp_path / "run")
    assert path == tmp_path / "run" / "channel.s4p" and path.is_file()
    text = path.read_text()
    assert "# Hz S RI R 50" in text and "! Port[3] = out_p" in text
    back = cc.read_touchstone(path)
    assert back.port_names == list(cc.PORTS)
    assert np.array_equal(back.f, net.f)
    np.testing.assert_allclose(back.s, net.s, rtol=1e-15, atol=0)
    np.testing.assert_allclose(back.z0, 50)
    np.testing.assert_allclose(cc.differential_s21(back)[1], cc.differential_s21(net)[1], rtol=1e-15)
    # a network in the other order is written in the order PORTS
    s = thru(0.5, 0.3, 0.9, 0.7)
    other = as_network(reorder(s, OTHER_ORDER), OTHER_ORDER)
    back = cc.read_touchstone(cc.write_touchstone(other, tmp_path, name="other"))
    assert back.port_names == list(cc.PORTS)
    np.testing.assert_allclose(back.s, s, atol=1e-15)


def test_missing_or_garbled_touchstone_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        cc.read_touchstone(tmp_path / "nothing.s4p")
    good = cc.write_touchstone(as_network(thru(0.5, 0.3, 0.9, 0.7), cc.PORTS), tmp_path, name="good").read_text()
    lines = good.split("\n")
    data = [k for k, line in enumerate(lines) if line and line[0] not in "!#"]
    garbles = {
        "cut": "\n".join(lines[: data[-1]] + [" ".join(lines[data[-1]].split()[:3])]),  # last row cut short
        "word": good.replace(lines[data[2]].split()[1], "x1", 1),  # not a number
        "nan": good.replace(lines[data[2]].split()[1], "nan", 1),  # not finite
        "unnamed": "\n".join(line for line in lines if not line.startswith("! Port[")),  # port order unknown
        "empty": "",
    }
    for name, text in garbles.items():
        path = tmp_path / f"{name}.s4p"
        path.write_text(text)
        with pytest.raises(ValueError):
            cc.read_touchstone(path)
    two = tmp_path / "two.s2p"
    two.write_text("# Hz S RI R 50\n1e9 0 0 1 0 1 0 0 0\n2e9 0 0 1 0 1 0 0 0\n3e9 0 0 1 0 1 0 0 0\n")
    with pytest.raises(ValueError, match="4"):
        cc.read_touchstone(two)


# the ac deck itself, on a resistive 4-port whose S-matrix is known

KNOWN = """* a series 50 Ohm on the p side and 100 Ohm on the n side, nothing across
.subckt channel in_p in_n out_p out_n
rp in_p out_p 50
rn in_n out_n 100
.ends channel
"""


def test_ac_deck_on_a_known_resistive_4port(tmp_path, monkeypatch):
    # ngspice is one of the tools the project needs: without it this test fails, never skips
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    from kascaderx import runenv

    (tmp_path / "known.sp").write_text(KNOWN)
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setattr(cc, "AC_SWEEPS", (("lo", "ac lin 3 1k 3k"), ("hi", "ac lin 3 3k 5k")))
    monkeypatch.setattr(cc, "F_TOP", 5e3)
    run = runenv.Run("tt", 0.7, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path,
                     dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)),
                     channel=runenv.check_channel(tmp_path / "known.sp"))
    net = cc.simulate_ac(run, tmp_path / "run")
    np.testing.assert_allclose(net.f, [1e3, 2e3, 3e3, 4e3, 5e3])
    # series Z between two 50 Ohm ports: S21 = 100 / (100 + Z), S11 = Z / (100 + Z)
    want = np.zeros((4, 4))
    want[0, 0] = want[2, 2] = 1 / 3
    want[2, 0] = want[0, 2] = 2 / 3
    want[1, 1] = want[3, 3] = want[3, 1] = want[1, 3] = 1 / 2
    np.testing.assert_allclose(net.s, np.broadcast_to(want, net.s.shape), atol=1e-11)
    np.testing.assert_allclose(cc.differential_s21(net)[1], 7 / 12, atol=1e-11)
