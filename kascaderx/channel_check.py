"""The channel's figures from ngspice ac runs and one transient run of the same netlist.

loss_8g_db       -20 log10 |S21dd| at 8 GHz, S21dd in a 100 Ohm differential reference (50 Ohm
                 per side), pad and ESD load included.
pulse_error_pct  the transient's pulse against the pulse that the FFT of S21dd predicts for the
                 same source waveform: largest absolute difference over the response, in % of
                 the transient pulse's peak.
delay_ps         time of the transient pulse's peak less the centre of the source pulse (the
                 midpoint of its two half-height crossings).

The S-parameters. Four ac runs of the channel (the same sweeps each time) make its
single-ended 4-port S-matrix: in run k port k is driven from a 1 V open-circuit source behind
50 Ohm and every other port is terminated in 50 Ohm, so with the incident wave's voltage 1/2 V,
S_jk = 2 V_j for j != k and S_kk = 2 V_k - 1. Single-ended port numbering, 1 to 4 (0 to 3 in
the arrays), is PORTS:

    1 in_p    2 in_n    (transmitter end)
    3 out_p   4 out_n   (receiver end, the pads)

This is the pairing that scikit-rf's Network.se2gmm(p=2) takes: single-ended ports 2l and 2l+1
(0-based) make differential port l, the first of the two counted positive. Its mixed-mode ports
are then d1 (in), d2 (out), c1 (in), c2 (out), with reference impedances 2 x 50 = 100 Ohm
differential and 50 / 2 = 25 Ohm common; S21dd is the mixed-mode S[1, 0] (0-based). A network
whose ports come in another order (for instance in_p, out_p, in_n, out_n, a common order for
measured files) is renumbered by its port names before the conversion, so a network without
these four names is refused rather than converted with a guessed order.

What scikit-rf does here: it holds the 4-port (skrf.Network), renormalises a network with a
reference other than 50 Ohm per side (Network.renormalize), reorders ports by name
(Network.renumber), converts to mixed mode (Network.se2gmm), gives |S21dd| in dB for the loss
(Network.s_db), and writes and reads the Touchstone file (Network.write_touchstone, Network).
What it does not do, and why: the pulse prediction. scikit-rf's time-domain tools
(Network.impulse_response, step_response, with extrapolate_to_dc) give the response to an ideal
impulse or step on their own time grid, from a uniform frequency grid that starts at 0 Hz, with
a window (Hamming by default) over the spectrum; the check's definition applies S21dd to the
transient's own source waveform, takes the bulk delay out before S21dd is interpolated onto
the FFT's grid and puts it back on that grid, with no window. A window would change the figure
it is compared against, and the sweep (a decade part, then 10 MHz steps) is not uniform, so the
prediction stays in numpy (predict, below).

Conventions of the prediction. S21dd = 2 * V(out, differential) / V(source, open-circuit
differential), so a matched thru is 1. The transient file holds the open-circuit differential
source voltage `vin` and the differential output `vout`, hence vout = IFFT(S21 * FFT(vin)) / 2.

The prediction takes the bulk delay out of S21 before it is interpolated onto the FFT's grid
(S21 * exp(+j w tau), tau from a straight-line fit of its phase) and puts it back exactly on that
grid (exp(-j w tau)), so the interpolation only sees a slowly turning phase. The FFT window is
long (1 us by default): with S21(0) = 0 (AC coupling) the prediction's mean over the window is
zero, and a long window keeps that shift far below the figures' resolution.

Files are ngspice `wrdata` output with `set wr_vecnames` and `set wr_singlescale`:
  4-port ac: one file per sweep and driven port k, header `frequency s1k s1k s2k s2k s3k s3k
        s4k s4k` (real and imaginary columns of column k of the S-matrix); the four files of a
        sweep must hold the same frequencies; the sweeps are joined in frequency order, a
        repeated frequency kept once (read_sparams);
  differential ac (check, read_ac): header `frequency s21 s21`, S21dd itself, one or more
        sweeps joined the same way;
  tran: header `time vin vout`.
Anything missing, garbled, non-finite or too short raises ChannelDataError, the project's error
(kascaderx/errors.py) and a ValueError (ChannelFileMissing, also a FileNotFoundError, for a
missing file); so does a Touchstone file that scikit-rf cannot parse or that is not this
channel's 4-port with named ports (read_touchstone).

The module also writes and runs the decks (`measure`, `channel_delay`, at the end), so the
channel bench and the lane run the channel the same way; a failed or short ngspice run raises
ChannelRunError (a stopped-short run) or runenv.SetupError (a failed one).
"""

import math
from pathlib import Path

import numpy as np
import skrf

from kascaderx import runenv
from kascaderx.errors import KascaderxError

F_LOSS = 8e9
PORTS = ("in_p", "in_n", "out_p", "out_n")  # single-ended ports 1 to 4; see the module's text
Z0 = 50.0  # reference impedance of each single-ended port (100 Ohm differential)
DB_FLOOR = 20 * math.log10(np.finfo(float).tiny)  # stands in for the dB of an exact zero


class ChannelDataError(KascaderxError, ValueError):
    """Channel data that cannot be used (a wrdata or Touchstone file, S-parameters, a pulse): one
    line naming what is wrong. A ValueError too, for the callers that catch one."""


class ChannelFileMissing(KascaderxError, FileNotFoundError):
    """A channel file (wrdata or Touchstone) that is not there: one line naming it."""


def _read_columns(path, names):
    path = Path(path)
    if not path.is_file():
        raise ChannelFileMissing(f"no such file {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise ChannelDataError(f"{path}: cannot read ({type(exc).__name__}: {exc})") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise ChannelDataError(f"{path}: empty")
    header = lines[0].split()
    if header != list(names):
        raise ChannelDataError(f"{path}: header {header} is not {list(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise ChannelDataError(f"{path}: line {number} has {len(words)} columns, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ChannelDataError(f"{path}: line {number} is not numbers: {line.strip()[:60]}") from None
    data = np.array(rows, dtype=float)
    if len(data) < 3:
        raise ChannelDataError(f"{path}: only {len(data)} data rows")
    if not np.all(np.isfinite(data)):
        raise ChannelDataError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ChannelDataError(f"{path}: its {names[0]} column does not rise strictly")
    return data


def read_ac(*paths):
    """(f, s21) from one or more ac wrdata files, joined; a repeated frequency is kept once."""
    if not paths:
        raise ChannelDataError("no ac file given")
    parts = [_read_columns(path, ["frequency", "s21", "s21"]) for path in paths]
    data = np.concatenate(parts)
    data = data[np.argsort(data[:, 0], kind="stable")]
    keep = np.concatenate([[True], np.diff(data[:, 0]) > 0])
    data = data[keep]
    f, s21 = data[:, 0], data[:, 1] + 1j * data[:, 2]
    if f[0] < 0:
        raise ChannelDataError("negative frequency in the ac data")
    return f, s21


def read_tran(path):
    """(t, vin, vout) from a transient wrdata file."""
    data = _read_columns(path, ["time", "vin", "vout"])
    return data[:, 0], data[:, 1], data[:, 2]


def _loss_from_db(f, db, f0):
    """-db at f0, interpolated in dB between the two nearest points."""
    f, db = np.asarray(f, float), np.asarray(db, float)
    if not f[0] <= f0 <= f[-1]:
        raise ChannelDataError(f"the ac sweep ({f[0]:.3g} to {f[-1]:.3g} Hz) does not reach {f0:.3g} Hz")
    return float(-np.interp(f0, f, np.maximum(db, DB_FLOOR)))


def loss_db(f, s21, f0=F_LOSS):
    """-20 log10 |S21| at f0, interpolated in dB between the two nearest points."""
    mag = np.abs(np.asarray(s21, complex))
    with np.errstate(divide="ignore"):
        return _loss_from_db(f, 20 * np.log10(mag), f0)


# --- the 4-port ----------------------------------------------------------------------------------

def read_drive(path, k):
    """(f, column k of the S-matrix, shape (n, 4)) from the wrdata file of the run that drove
    port k (1 to 4)."""
    names = ["frequency"] + [name for j in range(1, 5) for name in (f"s{j}{k}",) * 2]
    data = _read_columns(path, names)
    return data[:, 0], data[:, 1::2] + 1j * data[:, 2::2]


def read_sparams(*sweeps):
    """The channel's 4-port (skrf.Network) from ngspice's files: each sweep is a sequence of
    four paths, the runs that drove ports 1, 2, 3 and 4. The four runs of a sweep must hold the
    same frequencies; the sweeps are joined in frequency order, a repeated frequency kept once
    (the first sweep's)."""
    if not sweeps:
        raise ChannelDataError("no ac sweep given")
    fs, ss = [], []
    for paths in sweeps:
        paths = list(paths)
        if len(paths) != 4:
            raise ChannelDataError(f"a sweep needs the files of 4 driven ports, not {len(paths)}")
        columns = [read_drive(path, k) for k, path in enumerate(paths, start=1)]
        f = columns[0][0]
        for path, (fk, _) in zip(paths[1:], columns[1:]):
            if len(fk) != len(f) or np.any(fk != f):
                raise ChannelDataError(f"{path}: its frequencies are not those of {paths[0]}")
        fs.append(f)
        ss.append(np.stack([col for _, col in columns], axis=2))  # s[:, j, k]: port k driven
    f, s = np.concatenate(fs), np.concatenate(ss)
    order = np.argsort(f, kind="stable")
    f, s = f[order], s[order]
    keep = np.concatenate([[True], np.diff(f) > 0])
    return network(f[keep], s[keep])


def network(f, s, name="channel"):
    """An skrf.Network of the single-ended 4-port s (shape (n, 4, 4), s[:, j, k] = S_(j+1)(k+1))
    at the frequencies f (Hz), 50 Ohm per port, ports named PORTS."""
    f, s = np.asarray(f, float), np.asarray(s, complex)
    if s.ndim != 3 or s.shape[1:] != (4, 4) or len(f) != len(s):
        raise ChannelDataError(f"S-parameters of shape {s.shape} for {len(f)} frequencies are not a 4-port's")
    if len(f) < 3:
        raise ChannelDataError(f"only {len(f)} frequencies")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise ChannelDataError("the S-parameters hold a value that is not finite")
    if f[0] < 0 or np.any(np.diff(f) <= 0):
        raise ChannelDataError("the frequencies are negative or do not rise strictly")
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=Z0, name=name,
                        port_names=list(PORTS))


def _in_port_order(net):
    """A copy of net with its ports in the order PORTS and 50 Ohm per port, after checking that
    it is a 4-port named with PORTS whose data are finite and whose frequencies rise."""
    if not isinstance(net, skrf.Network):
        raise ChannelDataError(f"not an skrf.Network: {type(net).__name__}")
    if net.nports != 4:
        raise ChannelDataError(f"the network has {net.nports} ports, not 4")
    names = list(net.port_names or [])
    if sorted(names) != sorted(PORTS):
        raise ChannelDataError(f"the network's ports are named {names or 'nothing'}, not {list(PORTS)} in some order")
    if len(net.f) < 3:
        raise ChannelDataError(f"the network has only {len(net.f)} frequencies")
    if not (np.all(np.isfinite(net.f)) and np.all(np.isfinite(net.s)) and np.all(np.isfinite(net.z0))):
        raise ChannelDataError("the network holds a value that is not finite")
    if net.f[0] < 0 or np.any(np.diff(net.f) <= 0):
        raise ChannelDataError("the network's frequencies are negative or do not rise strictly")
    net = net.copy()
    if names != list(PORTS):
        net.renumber(list(PORTS), list(range(4)))
    if np.any(net.z0 != Z0):
        net.renormalize(Z0)
    return net


def mixed_mode(net):
    """The mixed-mode 4-port of net (scikit-rf's se2gmm, p = 2): ports d(in), d(out), c(in),
    c(out), 100 Ohm differential and 25 Ohm common reference."""
    mm = _in_port_order(net)
    mm.se2gmm(p=2)
    return mm


def differential_s21(net):
    """(f, S21dd) of the 4-port net."""
    mm = mixed_mode(net)
    return mm.f.copy(), mm.s[:, 1, 0].copy()


def write_touchstone(net, folder, name="channel", source=runenv.FIXTURE_CHANNEL):
    """Write net (in port order PORTS) as the Touchstone file folder/name.s4p, frequency in Hz,
    real and imaginary parts, 50 Ohm reference, the ports named in its `! Port[n] =` comments
    and the channel file it was simulated from (`source`) in its first; return its path."""
    net = _in_port_order(net)
    net.comments = (f"kascaderx channel ({source}), single-ended 4-port from ngspice ac runs\n"
                    "ports: 1 in_p, 2 in_n (transmitter end), 3 out_p, 4 out_n (receiver end, pads)\n"
                    "reference 50 Ohm per port; differential pairs (1,2) in and (3,4) out, 100 Ohm differential in mixed mode")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.s4p"
    net.write_touchstone(str(folder / name), form="ri")
    return path


def read_touchstone(path):
    """The 4-port from a Touchstone file, checked as _in_port_order checks it (ports named
    PORTS in some order); ChannelFileMissing for a missing file, ChannelDataError for one that
    scikit-rf cannot parse or that is not such a 4-port."""
    path = Path(path)
    if not path.is_file():
        raise ChannelFileMissing(f"no Touchstone file {path}")
    try:
        net = skrf.Network(str(path))
    except Exception as error:  # the parser's own errors are of many kinds
        raise ChannelDataError(f"{path}: not a Touchstone file that scikit-rf can read ({type(error).__name__}: {error})") from None
    _in_port_order(net)
    return net


def bulk_delay(f, s21, fmax=F_LOSS):
    """A delay (s) for taking the bulk of the phase out: slope of the unwrapped phase to fmax."""
    f, s21 = np.asarray(f, float), np.asarray(s21, complex)
    phase = np.unwrap(np.angle(s21))
    band = (f > 0) & (f <= fmax)
    if band.sum() < 3:
        raise ChannelDataError("too few ac points below the delay fit's top frequency")
    w = 2 * np.pi * f[band]
    slope = np.polyfit(w, phase[band], 1)[0]
    return max(0.0, -float(slope))


def predict(f, s21, t, vin, dt=1e-12, window=1e-6, tau=None):
    """The output that S21 predicts for the source vin(t), sampled at the times t.

    vin is resampled onto a grid of dt, padded with its first value to at least `window`, and
    transformed; S21 (bulk delay tau out, interpolated, delay back) multiplies it, and half the
    inverse transform is the prediction (vout = S21 * vin / 2 for an open-circuit source vin).
    """
    f, s21 = np.asarray(f, float), np.asarray(s21, complex)
    t, vin = np.asarray(t, float), np.asarray(vin, float)
    if tau is None:
        tau = bulk_delay(f, s21)
    grid = np.arange(t[0], t[-1] + dt / 2, dt)
    n = 1 << max(10, math.ceil(math.log2(max(len(grid), window / dt))))
    x = np.full(n, vin[0])
    x[: len(grid)] = np.interp(grid, t, vin)
    fk = np.fft.rfftfreq(n, dt)
    if fk[-1] < f[-1]:
        raise ChannelDataError(f"dt {dt:g} s is too coarse for the ac data up to {f[-1]:.3g} Hz")
    flat = s21 * np.exp(2j * np.pi * f * tau)
    inside = fk <= f[-1]
    h = np.zeros(len(fk), complex)
    h[inside] = np.interp(fk[inside], f, flat.real) + 1j * np.interp(fk[inside], f, flat.imag)
    h *= np.exp(-2j * np.pi * fk * tau)
    spectrum = np.fft.rfft(x)
    # The ac data must reach frequencies where the product has died away.
    product = np.abs(h * spectrum)
    top = inside & (fk >= 0.9 * f[-1])
    if product.max() == 0 or product[top].max() > 1e-3 * product.max():
        raise ChannelDataError(f"the ac sweep stops at {f[-1]:.3g} Hz, before S21 times the source spectrum has died away")
    y = np.fft.irfft(h * spectrum, n) / 2
    return np.interp(t, grid, y[: len(grid)])


def half_height_centre(t, v):
    """Midpoint (s) of the rising and falling half-height crossings of one positive pulse."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    base = v[0]
    height = v.max() - base
    if height <= 0 or height < base - v.min():
        raise ChannelDataError("the source holds no positive pulse")
    half = base + height / 2
    above = v > half
    edges = np.flatnonzero(np.diff(above.astype(int)))
    if len(edges) != 2:
        raise ChannelDataError(f"the source crosses half its height {len(edges)} times, not twice (one pulse)")

    def cross(k):
        return t[k] + (half - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])

    return (cross(edges[0]) + cross(edges[1])) / 2


def peak_time(t, v):
    """Time (s) of the largest value of v, refined by a parabola through its neighbours."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    k = int(np.argmax(v))
    if k == 0 or k == len(v) - 1:
        raise ChannelDataError("the pulse peaks at the end of the record")
    t0, t1, t2 = t[k - 1 : k + 2]
    v0, v1, v2 = v[k - 1 : k + 2]
    # Newton form p(t) = v0 + d1 (t - t0) + c (t - t0)(t - t1); its vertex is where p' = 0
    d1, d2 = (v1 - v0) / (t1 - t0), (v2 - v1) / (t2 - t1)
    c = (d2 - d1) / (t2 - t0)
    if c >= 0:
        return float(t1)
    return float((t0 + t1) / 2 - d1 / (2 * c))


def pulse_error_pct(vout, vpred):
    """Largest |vout - vpred| over the record, in % of the peak of vout."""
    vout, vpred = np.asarray(vout, float), np.asarray(vpred, float)
    peak = vout.max()
    if peak <= 0:
        raise ChannelDataError("the transient pulse has no positive peak")
    return float(np.max(np.abs(vout - vpred)) / peak * 100)


SOURCE_CENTRE = 143.75e-12  # the source pulse's half-height centre (PULSE)
TAIL_AFTER_PEAK = 3.3e-9    # the transient runs this long past the pulse's peak (T_STOP for the fixture)


def source_pulse(t):
    """The bench's one-bit source (PULSE, both sides), open-circuit differential volts at t (s)."""
    corners = [float(x.rstrip("p")) * 1e-12 if x != "0" else 0.0 for x in PULSE.split()[0::2]]
    return np.interp(np.asarray(t, float), corners, [0.0, 0.0, 0.6, 0.6, 0.0])


def flight_delay(f, s21):
    """The delay (s) of a channel from its S21dd alone, before any transient: the peak of the
    pulse that predict makes for the bench's one-bit source (source_pulse) less the source's
    centre, as delay_ps is read from the transient. The record is half the inverse of the
    sweep's smallest step above 10 MHz (the longest delay the sweep resolves; at least 4 ns,
    at most 400 ns), on a 0.5 ps grid."""
    try:
        f, s21 = np.asarray(f, float), np.asarray(s21, complex)
    except (TypeError, ValueError):
        raise ChannelDataError("the channel's delay: f and S21 must be arrays of numbers") from None
    if f.ndim != 1 or f.shape != s21.shape:
        raise ChannelDataError(f"the channel's delay: f of shape {f.shape} and S21 of shape {s21.shape} "
                               "are not one sweep")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s21))):
        raise ChannelDataError("the channel's delay: the sweep holds a value that is not finite")
    if np.any(np.diff(f) <= 0):
        raise ChannelDataError("the channel's delay: the frequencies do not rise strictly")
    upper = f[f >= 10e6]
    if len(upper) < 3:
        raise ChannelDataError("too few frequencies above 10 MHz for the channel's delay")
    span = min(max(0.5 / float(np.diff(upper).min()), 4e-9), 400e-9)
    dt = 0.5e-12
    t = np.arange(0.0, span, dt)
    vin = source_pulse(t)
    vout = predict(f, s21, t, vin, dt=dt, window=max(1e-6, 4 * span))
    if vout.max() <= 0 or vout.max() < abs(vout.min()):
        raise ChannelDataError("the predicted pulse is not a positive pulse (inverted or missing)")
    return peak_time(t, vout) - half_height_centre(t, vin)


def tran_stop(delay_s):
    """The pulse transient's length for a channel of delay delay_s: T_STOP, or, where the pulse
    would come later, TAIL_AFTER_PEAK past its peak, rounded up to 0.5 ns."""
    need = SOURCE_CENTRE + delay_s + TAIL_AFTER_PEAK
    return max(T_STOP, math.ceil(need / 0.5e-9 - 1e-9) * 0.5e-9)


def _figures(f, s21, loss, t, vin, vout, settle):
    t, vin, vout = (np.asarray(a, float) for a in (t, vin, vout))
    peak = vout.max()
    if peak <= 0 or peak < abs(vout.min()):
        raise ChannelDataError("the transient pulse is not a positive pulse (inverted or missing)")
    tail = t >= t[-1] - settle * (t[-1] - t[0])
    if np.max(np.abs(vout[tail])) > 0.05 * peak:
        raise ChannelDataError("the transient ends before the pulse has died away to 5 % of its peak")
    vpred = predict(f, s21, t, vin)
    return {
        "loss_8g_db": loss,
        "pulse_error_pct": pulse_error_pct(vout, vpred),
        "delay_ps": (peak_time(t, vout) - half_height_centre(t, vin)) * 1e12,
        "peak_v": float(peak),
        "predicted": vpred,
    }


def check_arrays(f, s21, t, vin, vout, f0=F_LOSS, settle=0.05):
    """The three figures (and the prediction) from arrays, s21 being S21dd; see the module's text."""
    return _figures(f, s21, loss_db(f, s21, f0), t, vin, vout, settle)


def check_network(net, t, vin, vout, f0=F_LOSS, settle=0.05):
    """The same from the single-ended 4-port net (skrf.Network, ports named PORTS): S21dd from
    scikit-rf's mixed-mode conversion, the loss from its |S21dd| in dB; the dict also holds
    f and s21 (S21dd)."""
    mm = mixed_mode(net)
    f, s21 = mm.f.copy(), mm.s[:, 1, 0].copy()
    with np.errstate(divide="ignore"):
        loss = _loss_from_db(f, mm.s_db[:, 1, 0], f0)
    figures = _figures(f, s21, loss, t, vin, vout, settle)
    figures.update(f=f, s21=s21)
    return figures


def check(ac_paths, tran_path, f0=F_LOSS):
    """The figures from files: ac_paths (one path or a list) of differential S21dd in read_ac's
    form, and the transient."""
    if isinstance(ac_paths, (str, Path)):
        ac_paths = [ac_paths]
    f, s21 = read_ac(*ac_paths)
    t, vin, vout = read_tran(tran_path)
    return check_arrays(f, s21, t, vin, vout, f0)


# --- the runs -------------------------------------------------------------------------------------
# Both decks include the run's header and netlist (the netlist's cells are not instantiated: the
# channel is off chip and the same at every corner) and the run's channel file (run.channel: the
# bench fixture benches/fixtures/channel.sp unless a run outside signoff names another), and put
# 50 Ohm on each of its four ports.
#   ac:   1 Hz to 10 MHz (10 a decade), then 10 MHz to 50 GHz in 10 MHz steps, four times: each
#         port's 50 Ohm in turn goes to a 1 V ac source (`alter` of its acmag), the others' to
#         0 V, and the sweep writes column k of the S-matrix (S_kk = 2 V_k - 1, S_jk = 2 V_j).
#   tran: the transmitter's one-bit pulse, 0.6 V open-circuit differential (each side +-0.3 V),
#         62.5 ps from the middle of its rising edge to the middle of its falling edge, 25 ps
#         linear edges, starting at 100 ps; 4 ns at a time step of at most 0.5 ps.

ROOT = Path(__file__).resolve().parents[1]
AC_SWEEPS = (("channel_ac_low", "ac dec 10 1 10meg"), ("channel_ac_high", "ac lin 5000 10meg 50g"))
F_TOP = 50e9
T_STOP = 4e-9
PULSE = "0 0 100p 0 125p {a} 162.5p {a} 187.5p 0"  # one side; the other side is its negative

class ChannelRunError(KascaderxError, RuntimeError):
    """An ngspice run of the channel that failed or stopped short."""


# The channel delays (channel_delay: the pulse peak less the source pulse's centre) that the
# benches built around the channel support, in UI of 62.5 ps: 2 to 10 UI (125 to 625 ps; the
# bench fixture's is 8.16 UI). What sets the bounds:
#   pulse.py   places the run of zeros' reference window (4 clock periods) on the clock's grid,
#              ending at the even number of UI at least 2 UI before the delay (pulse.ref_end_ui),
#              and starts the slicers' clocks 8 periods before it. Below 2 UI the window would
#              end before the single one's launch, a geometry the run was never built for.
#   model.py   measures the pulse to 32 UI after the launch and fits the channel's tail to it
#              from 16 UI (model.TAIL_FIT_UI): up to 10 UI of delay, the pulse's peak (0.5 UI
#              after the delay at the pads, a little later at the slicers) stays 5 UI or more
#              before the fit begins, and 21 UI or more of its tail are measured.
#   lane.py    sends until its run stops (RUN_UI): the bits that the delay and the lane's own
#              pipeline hold at the end are sent and not compared, so the delay only moves which
#              sent bits are compared; the settling is skipped by time (SETTLE_UI, the first
#              compared bit at the pads at about 44 to 46 UI), so up to 10 UI of delay that bit
#              still has 24 UI or more of data before it (docs/notes/lane-settle-tail.md).
#   this file  runs the lane's channel-delay transient for T_STOP (4 ns) from a pulse at 100 ps
#              and asks its last 5 % to be below 5 % of the peak (_figures); the channel bench's
#              own transient is as long as the delay its ac run predicts (tran_stop).
# A run whose channel lies outside the range is refused (check_delay) rather than measured wrongly;
# a user's channel of any delay is brought into it first by taking its bulk delay out
# (kascaderx.touchstone.run_lines, lane.long_subcircuit), its own delay printed apart.
DELAY_RANGE_UI = (2.0, 10.0)
UI_S = 62.5e-12


def check_delay(delay_s, source="the channel"):
    """delay_s (seconds), after checking that it lies in DELAY_RANGE_UI; runenv.SetupError
    otherwise (one line naming `source`)."""
    lo, hi = DELAY_RANGE_UI
    if not (math.isfinite(delay_s) and lo <= delay_s / UI_S <= hi):
        raise runenv.SetupError(f"{source}: delay {delay_s * 1e12:.1f} ps ({delay_s / UI_S:.2f} UI) "
                                f"is outside the {lo:g} to {hi:g} UI that the benches support "
                                "(kascaderx/channel_check.py DELAY_RANGE_UI)")
    return delay_s


def _deck_head(title, header, netlist, channel):
    return [
        title,
        runenv.include(header),
        runenv.include(netlist),
        runenv.include(channel),
        "xch in_p in_n out_p out_n channel",
    ]


def ac_files(folder):
    """The paths of the ac deck's files: one list of four (ports 1 to 4 driven) a sweep."""
    return [[Path(folder) / f"{stem}_d{k}.txt" for k in range(1, 5)] for stem, _ in AC_SWEEPS]


def ac_deck(header, netlist, channel=runenv.FIXTURE_CHANNEL):
    lines = _deck_head("* kascaderx channel: ac, single-ended 4-port, 50 Ohm per port", header, netlist,
                       channel)
    for k, port in enumerate(PORTS, start=1):
        lines += [f"r{k} {port} s{k} 50", f"v{k} s{k} 0 dc 0 ac 0"]
    lines += [".control", "set wr_vecnames", "set wr_singlescale", "option numdgt=12"]
    for k in range(1, 5):
        lines += [f"alter @v{j}[acmag] = {int(j == k)}" for j in range(1, 5)]
        for stem, sweep in AC_SWEEPS:
            lines.append(sweep)
            for j, port in enumerate(PORTS, start=1):
                lines.append(f"let s{j}{k} = 2*v({port})" + (" - 1" if j == k else ""))
            lines.append(f"wrdata {stem}_d{k}.txt " + " ".join(f"s{j}{k}" for j in range(1, 5)))
    return "\n".join(lines + [".endc", ".end", ""])


def tran_deck(header, netlist, channel=runenv.FIXTURE_CHANNEL, t_stop=T_STOP):
    lines = _deck_head("* kascaderx channel: one-bit pulse, 50 Ohm per side into 50 Ohm per side", header, netlist,
                       channel)
    lines += ["rsp sp in_p 50", "rsn sn in_n 50", "rlp out_p 0 50", "rln out_n 0 50"]
    lines += [f"vsp sp 0 pwl({PULSE.format(a=0.3)})", f"vsn sn 0 pwl({PULSE.format(a=-0.3)})", ".control",
              "set wr_vecnames", "set wr_singlescale", "option numdgt=12", "option noinit",
              f"tran 0.5p {t_stop:g} 0 0.5p", "let vin = v(sp)-v(sn)", "let vout = v(out_p)-v(out_n)",
              "wrdata channel_tran.txt vin vout"]
    return "\n".join(lines + [".endc", ".end", ""])


def run_deck(run, folder, name, text):
    """Write deck `name`.sp into folder and run it there with runenv.ngspice (which raises
    runenv.SetupError on a non-zero exit or an error in the log)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    runenv.ngspice(deck, run, folder / f"{name}.log")


def simulate_tran(run, folder, t_stop=T_STOP):
    """Run the pulse transient for t_stop; (t, vin, vout) after checking that it reached its end."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "channel_tran.txt").unlink(missing_ok=True)  # never read an earlier run's file
    run_deck(run, folder, "channel_tran", tran_deck(run.header, run.netlist, run.channel, t_stop))
    t, vin, vout = read_tran(folder / "channel_tran.txt")
    if t[-1] < t_stop * (1 - 1e-9):
        raise ChannelRunError(f"the transient stopped at {t[-1]:.6g} s, not {t_stop:.6g} s")
    return t, vin, vout


def simulate_ac(run, folder):
    """Run the four ac drives; the 4-port (skrf.Network) after checking that the sweeps reached
    the top frequency."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = ac_files(folder)
    for path in (p for sweep in files for p in sweep):
        path.unlink(missing_ok=True)  # never read an earlier run's file
    run_deck(run, folder, "channel_ac", ac_deck(run.header, run.netlist, run.channel))
    net = read_sparams(*files)
    if abs(net.f[-1] - F_TOP) > 1e-6 * F_TOP:
        raise ChannelRunError(f"the ac run stopped at {net.f[-1]:.6g} Hz, not {F_TOP:.6g} Hz")
    return net


def measure(run, folder):
    """Both runs and the figures (the dict of check_network, with the 4-port under network, and
    the delay that the ac run predicts before the transient, predicted_delay_ps). The ac run
    comes first: the transient runs for tran_stop of the delay it predicts, so a channel of any
    delay is measured whole."""
    net = simulate_ac(run, folder)
    fd, s21 = differential_s21(net)
    ahead = flight_delay(fd, s21)
    t, vin, vout = simulate_tran(run, folder, tran_stop(ahead))
    figures = check_network(net, t, vin, vout)
    figures["network"] = net
    figures["predicted_delay_ps"] = ahead * 1e12
    return figures


def channel_delay(run, folder):
    """The channel's delay at its pulse peak, in seconds, from a transient of this run (a
    runenv.Run); runenv.SetupError where it lies outside DELAY_RANGE_UI (check_delay)."""
    t, vin, vout = simulate_tran(run, Path(folder) / "channel")
    peak = vout.max()
    if peak <= 0 or peak < abs(vout.min()):
        raise ChannelDataError("the transient pulse is not a positive pulse (inverted or missing)")
    return check_delay(peak_time(t, vout) - half_height_centre(t, vin), f"channel {run.channel}")
