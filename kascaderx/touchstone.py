"""A user's channel for the lane: a 4-port Touchstone file fitted into a passive SPICE subcircuit,
or a SPICE subcircuit passed through (channel_subcircuit).

The file. Single-ended 4-port, ports as the channel bench writes them (channel_check.PORTS):
1 in_p, 2 in_n (transmitter end), 3 out_p, 4 out_n (receiver end, the pads). A file whose
`! Port[n] =` comments name its ports may have them in another order (they are renumbered by
name, as channel_check does); a file without names is taken in the order above. Any real reference
impedance is renormalised to 50 Ohm per port. It is refused (TouchstoneError, one line naming the
file) when it is missing, unreadable or garbled, not a 4-port, too narrow or too coarse for a
16 Gb/s lane (lowest frequency above F_LOW_MAX = 10 MHz, highest below F_HIGH_MIN = 20 GHz, or a
step above STEP_MAX = 100 MHz anywhere up to 20 GHz), or not passive (largest singular value of
S above 1 + PASSIVITY_TOL = 1 + 1e-3 at any frequency).

The delay. First, before any fit or run, the channel's delay as the benches read it
(channel_delay_ps: the peak of the pulse that the file's S21dd predicts for the bench's one-bit
source, channel_check.flight_delay, less the source's centre): a file is never refused for it.
A file whose frequency step cannot hold that delay is refused (its record, half the inverse of
its largest step, must be at least RECORD_MARGIN = 1.25 times the delay).
The through of a channel is some hundred ps to many ns of delay on a lossy response, which a
rational fit over tens of GHz cannot hold: it is taken out and put back as two lossless 50 Ohm
lines (ngspice T elements), one on each transmitter-end port, so that the fitted network keeps
the receiver end as the file has it. Two more delays are stated:
  bulk_delay_ps   the slope of the differential through's unwrapped phase to 8 GHz
                  (channel_check.bulk_delay): the delay at the middle of the pulse.
  line_delay_ps   the delay in the lines: the front of the differential through's impulse
                  response (the first time it reaches FRONT_FRACTION = 1 % of its peak, the
                  impulse from the file's S21dd over its band under a half-Hann taper) less one
                  period of the file's top frequency, and never more than bulk_delay_ps.
The line delay is the smaller of the two because what is left must be causal: on a lossy line the
phase delay lies behind the response's front (the bench channel: 510 ps against a front near
440 ps), and taking the phase delay out leaves a response that starts before t = 0, which no
rational model with stable poles follows (its vector fit misses by 0.2 in |S21dd|).

Two subcircuits. <stem>_fit.sp is the channel with the file's own lines. The lane's runs are
built for a delay of channel_check.DELAY_RANGE_UI (2 to 10 UI: the pulse runs' reference
window, the transients' lengths); for a channel whose delay lies outside it, <stem>_run.sp has
the same fitted network behind lines that put the delay at RUN_DELAY_UI = 8 UI (run_lines:
delay_out_ps shorter, or longer for a channel of under 2 UI), and the lane runs that one and
states the channel's own delay apart: the flight time is not the receiver's latency. A lossless
matched line at a matched source is a pure delay of what is received, so what the receiver sees
is the file's, earlier by delay_out_ps. Within the range the lane runs <stem>_fit.sp itself.

The AC coupling. A file that starts above COUPLING_F_MIN = 1 MHz (a network analyser's, from
10 MHz) says nothing of the channel where a coupling acts, and a fit of it alone holds its lowest
point to 0 Hz: a DC-coupled channel, through which the transmitter's common mode (0.35 V) pulls
the receiver's pads off the 0.55 V that rx_term sets behind the coupling the link has (on
tests/cases/channel_long.s4p the model's tail check then missed by 1.1 mV at tt:
docs/notes/fit-dc-coupling.md). The network fitted is then the file's held at its lowest point down to 1 Hz
(10 points a decade, as the channel bench's ac run) with the bench channel's coupling,
COUPLING_C = 100 nF, in series at in_p and in_n (with_coupling; 0.16 Ohm at 10 MHz, so nothing of
it shows at the file's frequencies), and the written files say so (coupling_added). Series
capacitors put into the written subcircuit instead, between the source and the lines or the lines
and the fitted network, made each of the model's pulse runs ten times slower in ngspice (over
15 minutes against 1.5). A file with points below 1 MHz is used as it is, its coupling its own.

The reflections. Taking the lines off the transmitter-end ports makes the transmitter-end
reflections (the block of in_p and in_n among themselves) arrive 2 line delays early, and the part
of them that arrives before 2 line delays (the transmitter end's own discontinuities and the line
up to about its far end) would land before t = 0. That part is cut off before the fit (a time
gate at 2 line delays on each response of that block, late_part, under a taper from
TAPER_START = 0.8 of the top frequency to zero at it, without which what arrives near t = 0 rings
at the top frequency past the gate), so the model's transmitter-end reflections are the file's
from 2 line delays on, and nothing earlier. The through and the receiver-end block are the
file's. The bench and the lane drive the channel from a matched 50 Ohm-per-side source, which
absorbs what returns to the transmitter end, so the received waveform does not depend on the part
that was cut; `tx_reflection_cut` states its size (largest change in |S| of that block).

The gate, where the user asks for it (--gate-ns T, make lane GATE_NS=T). A long channel's
far-end reflections (the receiver end's echo off the transmitter end, the through's echo of its
two ends) arrive two flights after what they echo: a delay of many ns inside the delay-free
network, which no rational fit of it holds (the test file tests/cases/channel_long.s4p: 3.9 % of
the receiver end's largest |S| and 1.2 % of the through, two flights of 8 ns on). The gate cuts
every response of the delay-free network from T on (gated, after_part: on the file's own
frequency grid, so that nothing of a response many ns long is lost to interpolation) and states
the largest change (gate_cut); the channel the lane then sees is the file's without those
reflections. Without a gate nothing is cut, and a refusal names the far-end reflections when a
flight of more than FLIGHT_HINT_MIN holds more than LATE_HINT of a block's largest |S| after it.

The fit. scikit-rf's VectorFitting on the delay-free network (made reciprocal: the mean of S and
its transpose), on FIT_POINTS of the file's frequencies (every point below 10 MHz, the rest evenly
by index), REAL_POLES real poles and, in turn by POLE_LADDER, 10, 20, 30, 40 then 60 complex
pole pairs (linear initial spacing); a rung whose fit fails and has complex poles above the
file's top frequency is fitted once more from its own poles with those moved into the band
(restart_poles). The constants are then set (refit_constants: zero in the through and at the
transmitter end, the receiver end's clipped to D_MAX = 0.98) and the residues solved again.
Error bounds, against the network it was fitted to over all its frequencies, relative to the
response (rel_error: the summed squared error over the summed squared response, its root), so
that a small reflection is held as tightly as the through and a measured file's noise, much the
same at every point, counts against the response and not against 1: REL_MAX = 5 % over the 16
responses, REL_THROUGH_MAX = 0.5 % over the through (about 0.04 dB rms) and REL_RX_MAX = 2 % over
the receiver-end block; scikit-rf's absolute rms error is stated beside them. Passivity:
passivity_test (and the largest singular value on a grid, logarithmic to 1 GHz and linear to
10 x the top frequency); a model with violation bands goes to scikit-rf's passivity_enforce, and
when that does not give a passive model within the bounds (its linear grid from 0 Hz does not see
the AC coupling's kHz poles: on the bench channel it left a singular value of 6e3 near 1 Hz), to
enforce_passivity, a residue perturbation on that grid with poles added above the band whose
constraint points accumulate from round to round; the note written says which. The first fit
that is within the bounds, passive, and passes the checks below is written; when none does, the
file is refused with what each rung failed on and the best try (the fit nearest its bounds).

Which poles the relocation ends on depends on the last bits of the linear algebra (its systems
have condition numbers near 2e10), so the same file can give a different fit on another machine
or library build; the restart and the accumulating enforcement are there so that some rung passes
whichever pole set comes out (docs/notes/touchstone-fit-machine.md).

The check, against the file, on the run's subcircuit. The differential insertion loss at 8 GHz
(channel_check's definition, from scikit-rf's mixed-mode S21dd) of the fitted 4-port with its
lines against the file's, at most LOSS_DIFF_MAX = 0.1 dB apart; the fit's pulse, an ngspice
transient of the run's subcircuit between the channel bench's source (50 Ohm a side, the one-bit
pulse of channel_check.PULSE) and 50 Ohm loads, against the pulse that channel_check.predict
makes from the file's own S21dd (its delay moved as the run's lines are) for the same source, at
most PULSE_ERROR_MAX = 1 % of the transient's peak apart (largest difference over the record,
channel_check.pulse_error_pct); and the same into R_MISMATCHED = 75 Ohm loads against the file's
transfer into them (loaded_s21), a receiver that reflects 20 %, so that the receiver-end block
counts as the lane's receiver sees it.

The netlist is scikit-rf's write_spice_subcircuit_s with its resistors written as conductances
(G elements): its states sit on 1 F, so a pole of more than 160 GHz of real part gets a resistor
below 1e-12 Ohm, which ngspice silently raises to 1e-12 Ohm (on the bench channel a 1.7 % error in
the through at every frequency, a 2 to 5 % pulse error).

Nothing already written is lost: each subcircuit is written under a temporary name beside its
final one and renamed only when every check has passed (the transient's deck and log go into a
temporary folder beside it, removed on success and kept, and named, on a failed run).

CLI: `python -m kascaderx.touchstone FILE --out DIR [--gate-ns T]` prints the channel's delay
first (`channel_delay_ps = X`, before the fit), then the figures as `name = value` lines, the
path of the channel as the file has it (`subcircuit = PATH`) and of the one the lane runs
(`run_subcircuit = PATH`); an error is one line on stderr and exit status 2.
"""

import os

# The fit's linear algebra on one thread: the lane's runs share the machine's cores (an
# environment that sets these keeps its own; it matters only before numpy is first imported).
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import argparse  # noqa: E402
import copy  # noqa: E402
import hashlib  # noqa: E402
import math  # noqa: E402
import re  # noqa: E402
import shutil  # noqa: E402
import sys  # noqa: E402
import tempfile  # noqa: E402
import textwrap  # noqa: E402
import types  # noqa: E402
import warnings  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402
import scipy.optimize  # noqa: E402
import skrf  # noqa: E402
from skrf.vectorFitting import VectorFitting  # noqa: E402

from kascaderx import channel_check as cc  # noqa: E402
from kascaderx.errors import KascaderxError  # noqa: E402
from kascaderx import runenv  # noqa: E402

F_LOW_MAX = 10e6        # the file must start at or below this (the lane's baseline and AC coupling)
F_HIGH_MIN = 20e9       # and reach at least this (1.25 x the bit rate, 2.5 x its Nyquist frequency)
STEP_MAX = 100e6        # largest frequency step up to F_HIGH_MIN: resolves up to 5 ns of delay
PASSIVITY_TOL = 1e-3    # largest singular value of the file's S allowed above 1
FRONT_FRACTION = 0.01   # the impulse's front: first reaches this fraction of its peak
COUPLING_F_MIN = 1e6     # a file that starts above this says nothing of an AC coupling: one is added
COUPLING_C = 100e-9      # the coupling added, a side (the bench channel's)
TAPER_START = 0.8       # the transmitter-end gate's taper: from this fraction of the top frequency
FIT_POINTS = 500        # frequencies handed to the fit above 10 MHz (the error is taken on all)
REAL_POLES = 2
FIT_CONSTANT = True     # the fit has constants (refit_constants then sets them)
POLE_LADDER = (10, 20, 30, 40, 60)  # complex pole pairs tried in turn
REL_MAX = 0.05          # the fit's error over the 16 responses, relative to their own size (rel_error)
REL_THROUGH_MAX = 0.005 # over the through (S31, S32, S41, S42 and their transposes)
REL_RX_MAX = 0.02       # over the receiver-end block (S33, S34, S43, S44)
R_MISMATCHED = 75.0     # Ohm a side: the second pulse check's loads, a receiver 20 % off 50 Ohm
RUN_DELAY_UI = 8.0      # the delay the lane's runs see of a channel outside DELAY_RANGE_UI (the
                        # bench fixture's is 8.16 UI); within the range a channel runs as it is
LOSS_DIFF_MAX = 0.1     # dB, fit against file at 8 GHz
PULSE_ERROR_MAX = 1.0   # % of the transient pulse's peak
SUBCKT_SUFFIXES = (".sp", ".cir", ".lib")
TOUCHSTONE_SUFFIX = ".s4p"
FIT_NAME = "kx_channel_vf"  # the fitted network's own subcircuit inside the written file


class TouchstoneError(KascaderxError, ValueError):
    """A channel file that is refused: missing, garbled, not this channel's kind, or a fit that
    does not hold it. The message is one line and names the file."""


def _fail(path, message):
    raise TouchstoneError(f"{path}: {message}")


# --- reading and the file's own checks -------------------------------------------------------------

def read(path):
    """The file's 4-port (skrf.Network), ports in the order channel_check.PORTS, 50 Ohm per port,
    after the checks of the module's text (TouchstoneError on any of them)."""
    path = Path(path)
    if not path.is_file():
        _fail(path, "no such file")
    check_name(path)
    check_data(path)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            net = skrf.Network(str(path))
    except Exception as error:  # the parser's errors are of many kinds
        first = str(error).strip().splitlines()[0][:120] if str(error).strip() else ""
        _fail(path, f"not a Touchstone file that scikit-rf can read ({type(error).__name__}: {first})")
    if net.nports != 4:
        _fail(path, f"a {net.nports}-port, not the 4-port in_p, in_n, out_p, out_n")
    if not net.port_names or not any(net.port_names):
        net.port_names = list(cc.PORTS)
    if np.any(np.abs(np.imag(net.z0)) > 0) or np.any(np.real(net.z0) <= 0):
        _fail(path, "its reference impedance is not a positive real one")
    try:
        net = cc._in_port_order(net)
    except ValueError as error:
        _fail(path, str(error))
    f = net.f
    if f[0] > F_LOW_MAX or f[-1] < F_HIGH_MIN:
        _fail(path, f"covers {f[0] / 1e6:.4g} MHz to {f[-1] / 1e9:.4g} GHz; a 16 Gb/s lane needs "
                    f"from at most {F_LOW_MAX / 1e6:g} MHz to at least {F_HIGH_MIN / 1e9:g} GHz")
    band = f <= F_HIGH_MIN
    band[np.argmax(f > F_HIGH_MIN)] = True  # the step that crosses F_HIGH_MIN counts too
    step = np.diff(f[band]).max()
    if step > STEP_MAX:
        _fail(path, f"a frequency step of {step / 1e6:.4g} MHz below {F_HIGH_MIN / 1e9:g} GHz; at most "
                    f"{STEP_MAX / 1e6:g} MHz (the through's phase must not turn by half a cycle a step)")
    sigma = sigma_max(net.s)
    worst = int(np.argmax(sigma))
    if sigma[worst] > 1 + PASSIVITY_TOL:
        _fail(path, f"not passive: largest singular value of S is {sigma[worst]:.6g} at "
                    f"{f[worst] / 1e9:.6g} GHz, above 1 + {PASSIVITY_TOL:g}")
    return net


TOUCHSTONE_NAME = re.compile(r"\.s(\d+)p$", re.IGNORECASE)  # a Touchstone 1 file's name: .sNp, N ports


def named_ports(path):
    """The port count that a Touchstone file's name states (N of .sNp), or None for any other name."""
    m = TOUCHSTONE_NAME.search(Path(path).name)
    return int(m.group(1)) if m else None


def check_name(path):
    """Refuse (TouchstoneError) a name that is not a 4-port Touchstone file's (.s4p), before reading."""
    path = Path(path)
    ports = named_ports(path)
    if ports is None:
        kind = ("a Touchstone 2 name, which does not say the port count" if path.suffix.lower() == ".ts" else
                f"it ends in {path.suffix!r}" if path.suffix else "it has no suffix")
        _fail(path, f"not a Touchstone file name ({kind}): the channel's 4-port Touchstone file is named "
                    f"{TOUCHSTONE_SUFFIX}")
    if ports != 4:
        _fail(path, f"a {ports}-port Touchstone file (by its name, {path.suffix}), not the 4-port in_p, in_n, "
                    f"out_p, out_n: the lane takes a 4-port Touchstone file ({TOUCHSTONE_SUFFIX}) or a SPICE "
                    f"subcircuit ({', '.join(SUBCKT_SUFFIXES)}: .subckt channel in_p in_n out_p out_n)")


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def check_data(path, ports=4):
    """Refuse (TouchstoneError) a Touchstone file whose data cannot be a whole `ports`-port network,
    before scikit-rf parses it: empty, with no data, with a word where a number belongs, or with a
    count of numbers that does not fill whole points (a frequency and ports**2 complex values, or
    the half matrix that Touchstone 2's [Matrix Format] Lower or Upper holds; Touchstone 1 rows
    of 4 ports and more wrap over several lines, so numbers are counted, not lines). In a
    Touchstone 2 file ([Version]) the numbers are those of [Network Data], and a [Number of
    Frequencies] must match. Returns the number of points."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")  # (a comment need not be UTF-8)
    except OSError as error:
        _fail(path, f"cannot be read ({error.strerror or type(error).__name__})")
    if not text.strip():
        _fail(path, "is empty (no option line, no data)")
    lines = text.splitlines()
    version2 = any(line.strip().lower().startswith("[version]") for line in lines)
    per = 1 + 2 * ports * ports
    declared = None
    in_data = not version2
    tokens = []  # (line number, token)
    for number, raw in enumerate(lines, 1):
        line = raw.partition("!")[0].strip()
        if not line or line.startswith("#"):
            continue
        if line.startswith("["):
            key, _, rest = line.lower().partition("]")
            key += "]"
            in_data = key == "[network data]"
            if key == "[matrix format]" and rest.split()[:1] in (["lower"], ["upper"]):
                per = 1 + ports * (ports + 1)
            if key == "[number of frequencies]" and rest.split()[:1] and rest.split()[0].isdigit():
                declared = int(rest.split()[0])
            continue
        if in_data:
            tokens.extend((number, token) for token in line.split())
    if not tokens:
        _fail(path, "holds no data (comments, an option line or keywords alone)")
    words = [k for k, (_, token) in enumerate(tokens) if not _is_number(token)]
    cut = False
    if words == [len(tokens) - 1] and not text.endswith("\n"):
        tokens, cut = tokens[:-1], True  # its last number cut short: counted as missing
    elif words:
        number, token = tokens[words[0]]
        _fail(path, f"line {number} holds {token!r}, which is not a number (data lines hold numbers alone)")
    count = len(tokens)
    points, over = divmod(count, per)
    if over or cut:
        _fail(path, f"truncated: its data are {count} numbers{' and a cut one' if cut else ''}, not whole "
                    f"{ports}-port points of {per} numbers each (a frequency and the S-parameters' "
                    f"{(per - 1) // 2} complex values): {points} whole points and {over} numbers over, "
                    f"{(points + 1) * per} numbers expected for {points + 1} points")
    if declared is not None and declared != points:
        _fail(path, f"truncated: its data are {points} points ({count} numbers), its [Number of Frequencies] "
                    f"says {declared} ({declared * per} numbers expected)")
    return points


def _has_space(path):
    return any(c.isspace() for c in str(path))


def fit_file(path, folder, transient=True, gate_ns=None, report=None):
    """convert(path, folder) for the lane and the CLI, with the name and the folder checked first:
    a name that is not a 4-port Touchstone file's is refused at once, and so is an output folder
    that an ngspice deck cannot name even in quotes (runenv.spice_path: the fit's transient
    includes the subcircuit written there; a folder with spaces is named in quotes) and a file
    whose path holds a line break or another control character (its header names the file in a
    comment line). A file whose own name holds white space is fitted through a link of a name
    without it in a temporary folder, so the subcircuit is named after that (spaces as
    underscores) and its header names the file itself; a refusal names the file as given."""
    path, folder = Path(path), Path(folder)
    if not path.is_file():
        _fail(path, "no such file")
    check_name(path)
    if bad := runenv.spice_unquotable(folder.resolve()):
        _fail(folder, f"the output folder's path holds {bad}, which the fit's ngspice check cannot name "
                      "even in quotes; choose another folder")
    if not str(path.resolve()).isprintable():
        _fail(path, "its path holds a line break or another control character, which the fit's header "
                    "cannot name; rename it")
    if not _has_space(path.name):
        return convert(path, folder, transient=transient, gate_ns=gate_ns, report=report)
    with tempfile.TemporaryDirectory(prefix="kascaderx_channel.") as tmp:
        link = Path(tmp) / re.sub(r"\s", "_", path.name)
        try:
            link.symlink_to(path.resolve())
        except OSError:
            shutil.copyfile(path, link)
        try:
            return convert(link, folder, transient=transient, gate_ns=gate_ns, report=report)
        except TouchstoneError as error:
            text = str(error)
            if text.startswith(f"{link}: "):
                text = f"{path}: " + text[len(f"{link}: "):]
            raise TouchstoneError(text) from None


def series_at(s, k, z, z0=cc.Z0):
    """s (n, N, N) with the impedance z (n,) in series at port k (reference z0 on every port): the
    series element's 2-port T = [[z, 2 z0], [2 z0, z]] / (z + 2 z0), its second port joined to
    port k, its first the new port k."""
    s = np.array(s, complex)
    t11 = t22 = z / (z + 2 * z0)
    t12 = t21 = 2 * z0 / (z + 2 * z0)
    d = 1 - t22 * s[:, k, k]
    col = s[:, :, k].copy()                 # S_ik
    row = s[:, k, :].copy()                 # S_kj
    out = s + (col * t22[:, None] / d[:, None])[:, :, None] * row[:, None, :]
    out[:, :, k] = col * (t21 / d)[:, None]
    out[:, k, :] = row * (t12 / d)[:, None]
    out[:, k, k] = t11 + t12 * s[:, k, k] * t21 / d
    return out


def with_coupling(net, line, c=COUPLING_C):
    """net (ports in_p, in_n, out_p, out_n) as the lane's link has it: below its lowest point f0,
    on 10 points a decade from 1 Hz (as the channel bench's ac run), each response held at a real
    level with its own share of the lines' delay (line on in_p and in_n: e^(-j w (d_j + d_k)),
    as delay_free takes it out): the real part of s(f0) with that delay out (a response at 0 Hz
    is real), made reciprocal and scaled, where its largest singular value is above 1 - 1e-4,
    to that (so that the coupled network below is passive too); and c in series at in_p and in_n at every
    frequency (the bench channel's AC coupling; at 10 MHz 0.16 Ohm)."""
    f = net.f
    low = np.logspace(0, 7, 71)
    low = low[low < f[0] * (1 - 1e-6)]
    d = np.array([line, line, 0.0, 0.0])
    pair = d[:, None] + d[None, :]
    level = (net.s[0] * np.exp(2j * np.pi * f[0] * pair)).real
    level = 0.5 * (level + level.T)
    top = float(np.linalg.svd(level, compute_uv=False).max())
    if top > 1 - 1e-4:
        level = level * (1 - 1e-4) / top
    s_low = level[None] * np.exp(-2j * np.pi * low[:, None, None] * pair[None])
    f_all = np.concatenate([low, f])
    s_all = np.concatenate([s_low, net.s])
    z = 1 / (2j * np.pi * f_all * c)
    for k in (0, 1):
        s_all = series_at(s_all, k, z)
    return cc.network(f_all, s_all, name=net.name)


def sigma_max(s):
    """Largest singular value of each S-matrix of s (shape (n, 4, 4))."""
    return np.linalg.svd(np.asarray(s, complex), compute_uv=False).max(axis=1)


# --- delay and gate ---------------------------------------------------------------------------------

def _uniform(f, s, df_max=10e6):
    """s (complex, at the rising f) on the grid 0, df, ..., f[-1], df the file's smallest step
    above its first 10 MHz but at most df_max; s(0) is held at its lowest point's value."""
    upper = f[f >= 10e6]
    steps = np.diff(upper) if len(upper) > 1 else np.diff(f)
    df = min(df_max, float(steps.min()))
    n = int(math.ceil(f[-1] / df))
    fu = np.arange(n + 1) * (f[-1] / n)
    return fu, np.interp(fu, f, s.real) + 1j * np.interp(fu, f, s.imag)


def front_delay(f, s21, fraction=FRONT_FRACTION):
    """The time (s) at which the impulse response of the through s21 (at f) first reaches
    `fraction` of its peak: the transform of s21 on a uniform grid to f[-1] under a half-Hann
    taper (which keeps the band edge's ringing from reaching ahead of the front), its bulk delay
    taken out before the interpolation and put back after (as channel_check.predict does)."""
    f, s21 = np.asarray(f, float), np.asarray(s21, complex)
    tau = cc.bulk_delay(f, s21)
    fu, su = _uniform(f, s21 * np.exp(2j * np.pi * f * tau))
    su = su * np.exp(-2j * np.pi * fu * tau) * 0.5 * (1 + np.cos(np.pi * fu / fu[-1]))
    pad = 8 * (len(fu) - 1)  # time step 1 / (8 f_top): a quarter of the half-Hann's resolution
    h = np.fft.irfft(su, pad)
    t = np.arange(pad) / (pad * fu[1])
    causal = t < t[-1] / 2  # the second half of the record is negative time
    peak = np.abs(h[causal]).max()
    if peak <= 0:
        raise TouchstoneError("the through is zero")
    first = int(np.argmax(np.abs(h[causal]) >= fraction * peak))
    return float(t[first])


def top_taper(f, top):
    """1 up to TAPER_START x top, a half cosine to 0 at top."""
    f = np.asarray(f, float)
    x = np.clip((f - TAPER_START * top) / ((1 - TAPER_START) * top), 0.0, 1.0)
    return 0.5 * (1 + np.cos(np.pi * x))


def late_part(f, s, t_gate):
    """The part of the response s(f) (at the rising frequencies f) that arrives from t_gate on, at
    the same frequencies, under the top-band taper.

    The impulse response is taken on a uniform grid (channel_check's interpolation) from the
    tapered s: without the taper, what arrives near t = 0 rings at the band's top frequency for
    the whole record, past any gate. Every sample before t_gate goes, negative times included
    (the band-limited spread of what arrives near t = 0), less the record's quiet level first: the
    slow part of the response, longer than the record (the AC coupling's), folds into a
    near-constant level over it (its mean over the record's last quarter before its wrap, after
    a long channel's reflections have arrived), and it belongs to the late part. The result is the tapered s less the part before the gate, so below the grid's
    first step (where the slow part lives) it is s itself less that part's sum."""
    f, s = np.asarray(f, float), np.asarray(s, complex)
    tapered = s * top_taper(f, f[-1])
    fu, su = _uniform(f, tapered)
    n = len(fu) - 1
    h = np.fft.irfft(su, 2 * n)
    dt = 1 / (2 * fu[-1])
    t = np.arange(2 * n) * dt
    t = np.where(t >= n * dt, t - 2 * n * dt, t)
    quiet = (t >= 0.75 * n * dt) & (t < n * dt)
    level = float(np.mean(h[quiet])) if quiet.any() else 0.0
    seg = t < t_gate
    part = np.where(seg, h - level, 0.0)
    on_grid = np.fft.rfft(part)  # at fu
    near = np.interp(f, fu, on_grid.real) + 1j * np.interp(f, fu, on_grid.imag)
    low = f < 2 * fu[1]  # below the grid's second point: the sum itself, not an interpolation
    if low.any():
        near[low] = np.exp(-2j * np.pi * np.outer(f[low], t[seg])) @ part[seg]
    return tapered - near


def delay_free(net, line_delay):
    """The network the fit sees: the transmitter-end block gated at 2 line delays, the lines
    (line_delay on ports 1 and 2) taken off, made reciprocal (the mean of S and its transpose)."""
    f = net.f
    s = net.s.copy()
    for j in (0, 1):
        for k in (0, 1):
            s[:, j, k] = late_part(f, s[:, j, k], 2 * line_delay)
    cut = float(np.abs(s[:, :2, :2] - net.s[:, :2, :2]).max())
    d = np.array([line_delay, line_delay, 0.0, 0.0])
    s = s * np.exp(2j * np.pi * f[:, None, None] * (d[None, :, None] + d[None, None, :]))
    s = 0.5 * (s + np.transpose(s, (0, 2, 1)))
    flat = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=cc.Z0, name="delay_free",
                        port_names=list(cc.PORTS))
    return flat, cut


def with_lines(f, s_flat, line_delay):
    """The 4-port of the delay-free s_flat (at f) with the lines put back on ports 1 and 2."""
    d = np.array([line_delay, line_delay, 0.0, 0.0])
    return cc.network(f, s_flat * np.exp(-2j * np.pi * f[:, None, None] * (d[None, :, None] + d[None, None, :])))


# --- the fit ---------------------------------------------------------------------------------------

def model_s(vf, f):
    """The fitted S-matrices (n, 4, 4) at the frequencies f."""
    s = np.zeros((len(f), 4, 4), complex)
    for i in range(4):
        for j in range(4):
            s[:, i, j] = vf.get_model_response(i, j, f)
    return s


# --- passivity ------------------------------------------------------------------------------------
# scikit-rf's passivity_enforce samples the model on a linear grid from 0 Hz (200 to a few thousand
# points to beyond the top frequency), so the residues of the AC coupling's poles (tens of kHz)
# are barely seen by it: on the bench channel it left the fit at a singular value of 6e3 near
# 1 Hz. It is tried first; when it fails, enforce_passivity below does the same kind of
# enforcement (singular-value perturbation of the residues and constants, the least change to
# the fitted responses at the fit's frequencies) on a grid that is logarithmic to 1 GHz and linear
# above, with the violation bands of passivity_test sampled as well, and with the worst samples of
# every round kept as constraints in the rounds after it.

def _basis(poles, f):
    """Real basis of one response: S(f) = basis @ x, x = the residues (real poles: their value;
    complex pairs: real and imaginary parts) and the constant, in scikit-rf's pole-residue form."""
    s = 2j * np.pi * np.asarray(f, float)[:, None]
    cols = []
    for pole in poles:
        if np.imag(pole) == 0.0:
            cols.append(1 / (s - pole))
        else:
            cols.append(1 / (s - pole) + 1 / (s - np.conj(pole)))
            cols.append(1j / (s - pole) - 1j / (s - np.conj(pole)))
    cols.append(np.ones_like(s))
    return np.hstack(cols)


def _coefficients(vf):
    """x (10 x M): the upper triangle's responses (j <= k) as real coefficient vectors."""
    rows = []
    for j in range(4):
        for k in range(j, 4):
            r = vf.residues[4 * j + k]
            x = []
            for pole, res in zip(vf.poles, r):
                x += [res.real] if np.imag(pole) == 0.0 else [res.real, res.imag]
            rows.append(x + [vf.constant_coeff[4 * j + k].real])
    return np.array(rows)


def _set_coefficients(vf, x):
    """Write x back into vf (both triangles: the model stays reciprocal)."""
    pairs = [(j, k) for j in range(4) for k in range(j, 4)]
    for (j, k), row in zip(pairs, x):
        res, at = [], 0
        for pole in vf.poles:
            if np.imag(pole) == 0.0:
                res.append(complex(row[at], 0.0))
                at += 1
            else:
                res.append(complex(row[at], row[at + 1]))
                at += 2
        for a, b in ((j, k), (k, j)):
            vf.residues[4 * a + b] = res
            vf.constant_coeff[4 * a + b] = row[at]


def _check_grid(vf, top):
    """Where passivity is checked and enforced: log to 1 GHz, linear to 10 x top, and passivity_test's
    violation bands (an unbounded one over three decades from its start)."""
    parts = [np.logspace(0, 9, 361), np.linspace(1e9, 10 * top, 4000)]
    for a, b in vf.passivity_test():
        b = 1e3 * max(a, 1.0) if not math.isfinite(b) else b
        parts.append(np.geomspace(max(a, 1.0), b, 50) if b > 10 * max(a, 1.0) else np.linspace(a, b, 50))
    return np.unique(np.concatenate(parts))


OUT_REAL = (2.0, 5.0)            # real poles added for the enforcement, in units of the top frequency
OUT_PAIRS = (1.3, 1.7, 2.2, 3.0, 4.5, 7.0)  # complex pairs added (imaginary parts), damping OUT_DAMPING
OUT_DAMPING = 0.3
RX_PAIRS = ((2, 2), (2, 3), (3, 3))  # the receiver-end block (0-based ports)
UPPER_PAIRS = tuple((j, k) for j in range(4) for k in range(j, 4))
D_MAX = 0.98                     # largest receiver-end constant (reflection far above the band)
OUT_WEIGHT_RX = 0.01             # the charge on a change above the band against one inside it: pads
OUT_WEIGHT_REST = 0.01           # and the through and transmitter end
ENFORCE_ROUNDS = 40              # rounds of enforce_passivity
PEAKS_PER_ROUND = 100            # constraint points a round adds at most (besides local maxima)


def _peaks(sig, floor, most=PEAKS_PER_ROUND):
    """Indices of the grid where the largest singular value sig (on a rising grid) is above floor:
    its local maxima there, and the rest of those samples thinned evenly to at most `most`."""
    above = np.flatnonzero(sig > floor)
    if len(above) == 0:
        return above
    left = np.concatenate([[-np.inf], sig[:-1]])
    right = np.concatenate([sig[1:], [-np.inf]])
    tops = above[(sig[above] >= left[above]) & (sig[above] >= right[above])]
    thin = above[np.unique(np.round(np.linspace(0, len(above) - 1, min(most, len(above)))).astype(int))]
    return np.union1d(tops, thin)


def _least_distance(e, h):
    """y of least norm with e @ y <= h (Lawson and Hanson's least-distance programme through
    non-negative least squares); None when the constraints cannot all be met."""
    n = e.shape[1]
    a = np.vstack([-e.T, -h[None, :]])    # the constraints as (-e) y >= -h
    b = np.zeros(n + 1)
    b[-1] = 1.0
    u, _ = scipy.optimize.nnls(a, b, maxiter=50 * a.shape[1])
    r = a @ u - b
    if abs(r[-1]) < 1e-12:
        return None
    return -r[:-1] / r[-1]


def enforce_passivity(vf, fit_f, margin=1e-4, rounds=ENFORCE_ROUNDS, log=None):
    """Make the model's largest singular value at most 1 - margin on _check_grid by perturbing its
    residues and constants (each response with its transpose: the model stays reciprocal), the
    least change over fit_f; True when passivity_test then finds no violation band.

    Each round takes the singular values on the grid and adds the worst samples (each local maximum
    above 1 - margin / 10 and an even thinning of the rest) to the constraint points, which are kept
    from round to round; every singular value above 1 - 10 margin at every constraint point is held
    at or below 1 - margin to first order (its singular vectors), and the least-norm change that
    meets all of them (a least-distance programme) is taken. The points of earlier rounds stay
    constraints: a change made for today's worst samples cannot lift yesterday's above 1 again
    (with only the round's own violations as constraints, the 40-pair fit of the bench channel
    went round 80 to 150 GHz for 12 rounds and ended 5 times the error bound off the file).

    A fit's violations sit above the band, in the reflections at the pads; there the change is
    charged lightly: a hundredth of its charge inside the band."""
    top = float(np.max(fit_f))
    # Poles above the band, with no residue to start with: the freedom to bend the model out of
    # band at little cost inside it.
    extra = [-2 * np.pi * top * k for k in OUT_REAL] + [2 * np.pi * top * k * (-OUT_DAMPING + 1j) for k in OUT_PAIRS]
    vf.poles = np.concatenate([vf.poles, np.array(extra, complex)])
    vf.residues = np.hstack([vf.residues, np.zeros((len(vf.residues), len(extra)), complex)])
    phi_fit = _basis(vf.poles, fit_f)
    scale = np.linalg.norm(phi_fit, axis=0)  # columns to unit norm over the fit's frequencies:
    phi_fit = phi_fit / scale                # residues of kHz and of 50 GHz poles differ by 1e6
    phi_out = _basis(vf.poles, np.linspace(top, 10 * top, 400)) / scale
    q_in = (phi_fit.conj().T @ phi_fit).real
    q_out = (phi_out.conj().T @ phi_out).real
    ridge = 1e-9 * np.trace(q_in) / len(q_in) * np.eye(len(q_in))
    pairs = UPPER_PAIRS
    m = len(q_in)
    # the charge dx' Q_p dx of each response's change, Q_p = R_p' R_p: y = R dx turns it into |y|^2
    to_x = []
    for j, k in pairs:
        w = 1.0 if j == k else 2.0  # an off-diagonal pair is two responses
        out = OUT_WEIGHT_RX if (j, k) in RX_PAIRS else OUT_WEIGHT_REST
        r = np.linalg.cholesky(w * (q_in + out * q_out + ridge)).T
        to_x.append(np.linalg.inv(r))
    jj = np.array([j for j, _ in pairs])
    kk = np.array([k for _, k in pairs])
    points = np.empty(0)
    for _ in range(rounds):
        grid = _check_grid(vf, top)
        sig = np.linalg.svd(model_s(vf, grid), compute_uv=False)
        new = _peaks(sig[:, 0], 1 - margin / 10)
        if log:
            log(f"enforce: largest singular value {sig.max():.6f} at {grid[np.argmax(sig[:, 0])]:.4g} Hz, "
                f"{int(np.sum(sig[:, 0] > 1 - margin / 10))} samples above 1 - {margin / 10:g}, "
                f"{len(points)} constraint points")
        if len(new) == 0:
            return len(vf.passivity_test()) == 0
        points = np.union1d(points, grid[new])
        u, sig, vh = np.linalg.svd(model_s(vf, points))
        held = np.argwhere(sig > 1 - 10 * margin)
        phi = _basis(vf.poles, points[held[:, 0]]) / scale       # (n_held, M)
        uu = u[held[:, 0], :, held[:, 1]]                         # (n_held, 4): left singular vectors
        vv = vh[held[:, 0], held[:, 1], :].conj()                 # (n_held, 4): right singular vectors
        c = np.conj(uu[:, jj]) * vv[:, kk] + np.where(jj != kk, np.conj(uu[:, kk]) * vv[:, jj], 0.0)
        g = (c[:, :, None] * phi[:, None, :]).real                # (n_held, pairs, M): d sigma / d x
        h = (1 - margin) - sig[held[:, 0], held[:, 1]]
        e = np.hstack([g[:, p, :] @ to_x[p] for p in range(len(pairs))])
        y = _least_distance(e, h)
        if y is None:
            return False
        dx = np.stack([to_x[p] @ y[p * m:(p + 1) * m] for p in range(len(pairs))]) / scale
        _set_coefficients(vf, _coefficients(vf) + dx)
        if vf.network is not None and errors(vf)["rel_error"] > 2 * REL_MAX:
            return False  # gone too far from the fit to be taken
    return False


THROUGH = ((2, 0), (2, 1), (3, 0), (3, 1))   # 0-based (row, column): the through, one way
RX_END = ((2, 2), (2, 3), (3, 2), (3, 3))    # the receiver-end block


def rel_error(model, target, pairs=None):
    """The fit's error relative to the response: the root of the summed |model - target|^2 over
    every frequency and the responses `pairs` (all 16 when None), over the root of the summed
    |target|^2 (arrays (n, 4, 4)). A bound on it holds a small response (a reflection of a few
    per cent) as tightly as a large one, and a measured file's noise, which is much the same
    at every point, counts against the whole response rather than against 1."""
    model, target = np.asarray(model, complex), np.asarray(target, complex)
    if pairs is not None:
        rows, cols = zip(*pairs)
        model, target = model[:, rows, cols], target[:, rows, cols]
    size = float(np.sum(np.abs(target) ** 2))
    if not size > 0:
        raise TouchstoneError("the response is zero")
    return float(math.sqrt(np.sum(np.abs(model - target) ** 2) / size))


def errors(vf):
    """The fit's errors against the network it was fitted to (vf.network, at all its
    frequencies): rel_error over all 16 responses, the through and the receiver-end block, and
    scikit-rf's absolute rms error (get_rms_error) over all 16 (stated, not bounded)."""
    net = vf.network
    m = model_s(vf, net.f)
    return {"rel_error": rel_error(m, net.s), "rel_error_through": rel_error(m, net.s, THROUGH),
            "rel_error_rx": rel_error(m, net.s, RX_END), "rms_error": float(vf.get_rms_error())}


def within(err):
    """True when errors() are all within their bounds."""
    return (all(math.isfinite(v) for v in err.values()) and err["rel_error"] <= REL_MAX
            and err["rel_error_through"] <= REL_THROUGH_MAX and err["rel_error_rx"] <= REL_RX_MAX)


def error_text(err):
    return (f"{100 * err['rel_error']:.3g} % ({100 * err['rel_error_through']:.3g} % through, "
            f"{100 * err['rel_error_rx']:.3g} % receiver end)")


def badness(err):
    """How far errors() are from their bounds: the largest error over its bound (1 at a bound)."""
    return max(err["rel_error"] / REL_MAX, err["rel_error_through"] / REL_THROUGH_MAX,
               err["rel_error_rx"] / REL_RX_MAX)


def _make_passive(vf, fit_f):
    """(vf made passive or as it was, note) or (None, reason): passivity_test first; a model with
    violation bands goes to scikit-rf's passivity_enforce, and when that does not give a passive
    model within the error bounds, to enforce_passivity."""
    bands = vf.passivity_test()
    top = float(np.max(fit_f))
    if len(bands) == 0 and sigma_max(model_s(vf, _check_grid(vf, top))).max() <= 1.0:
        return vf, "passive as fitted (passivity_test: no violation band)"
    where = ", ".join(f"{a / 1e9:.4g}-{b / 1e9:.4g} GHz" for a, b in bands[:3]) + (" ..." if len(bands) > 3 else "")
    trial = copy.deepcopy(vf)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        trial.passivity_enforce(n_samples=200, f_max=top)
    if (len(trial.passivity_test()) == 0 and within(errors(trial))
            and sigma_max(model_s(trial, _check_grid(trial, top))).max() <= 1.0):
        return trial, f"made passive by scikit-rf's passivity_enforce (violation bands before: {where}); passivity_test passes"
    trial = copy.deepcopy(vf)
    if not enforce_passivity(trial, fit_f):
        return None, f"not passive ({where}) and could not be made so"
    err = errors(trial)
    if not within(err):
        return None, f"made passive only at an error of {error_text(err)}"
    return trial, (f"made passive by residue perturbation (kascaderx.touchstone.enforce_passivity, "
                   f"{len(OUT_REAL) + len(OUT_PAIRS)} poles added above the band; violation bands before: {where}; "
                   "scikit-rf's passivity_enforce did not hold the fit); passivity_test passes")


def refit_constants(vf, fit_f):
    """Solve the residues again (poles kept) with the constants set: zero for the through and the
    transmitter-end responses, the fitted one clipped to +-D_MAX for the receiver-end block.

    A constant is the model's response far above the band. In the through it passes the
    source's edges straight through the lines ahead of the response (the bench channel's first
    fit had -0.008: a 2 % precursor in the transient), and a receiver-end reflection of magnitude
    above 1 there is an active model (the same fit had -1.07 in S33, the pad capacitance's
    reflection still rising at the top of the file). Inside the band the poles take up what the
    constants held."""
    phi = _basis(vf.poles, fit_f)[:, :-1]
    a = np.vstack([phi.real, phi.imag])
    x = _coefficients(vf)
    s = vf.network.s[np.searchsorted(vf.network.f, fit_f)]
    for p, (j, k) in enumerate(UPPER_PAIRS):
        d = float(np.clip(x[p, -1], -D_MAX, D_MAX)) if (j, k) in RX_PAIRS else 0.0
        target = 0.5 * (s[:, j, k] + s[:, k, j]) - d
        x[p, :-1] = np.linalg.lstsq(a, np.concatenate([target.real, target.imag]), rcond=None)[0]
        x[p, -1] = d
    _set_coefficients(vf, x)


def _vector_fit(flat, keep, pairs=None, start=None):
    """scikit-rf's VectorFitting of flat at the indices keep, from the linear start of REAL_POLES real
    poles and `pairs` complex pairs or from the poles `start`, its constants then set
    (refit_constants); its error is taken against all of flat."""
    vf = VectorFitting(flat[keep])
    vf.max_iterations = 50
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")  # convergence is judged by the error below
        if start is None:
            vf.vector_fit(n_poles_real=REAL_POLES, n_poles_cmplx=pairs, init_pole_spacing="lin", fit_constant=FIT_CONSTANT)
        else:
            vf.poles = np.array(start, complex)
            vf.vector_fit(init_pole_spacing="custom", fit_constant=FIT_CONSTANT)
    vf.network = flat
    refit_constants(vf, flat.f[keep])
    return vf


def restart_poles(poles, top):
    """A start for the pole relocation again: `poles` with every complex pole whose resonance lies
    above the band (imaginary part above 2 pi top) moved into it, the n of them to k / (n + 1) of
    top (k = 1 .. n) with a real part of 1 % of that (the linear start's damping); None when no
    pole is above the band.

    The relocation sometimes parks a lightly damped pair above the file's top frequency, where no
    sample holds it (on the bench channel at 30 pairs: -1.42 + 122.5j GHz, a singular value of 3.4
    at 122 GHz, which no residue perturbation removes within the error bound); where it lands
    depends on the last bits of the linear algebra (121.7, 122.5 or 124.8 GHz with three of
    OpenBLAS's kernels on one machine)."""
    poles = np.array(poles, complex)
    above = np.flatnonzero(np.abs(poles.imag) > 2 * np.pi * top)
    if len(above) == 0:
        return None
    w = 2 * np.pi * top * np.arange(1, len(above) + 1) / (len(above) + 1)
    poles[above] = -0.01 * w + 1j * w
    return poles


def candidates(flat, tried, best=None):
    """VectorFitting of the delay-free network by the pole ladder: yields (vf, complex pairs,
    errors(), passivity note) for each fit that is within the error bounds (within) and passive
    (as fitted or once made so); what a fit failed on goes to tried, and the fit nearest its
    bounds (badness) to best (a dict: label, errors) when one is given.

    Each rung is fitted from the linear start; when that fit fails (or a later check does) and it
    has complex poles above the band, it is fitted again from restart_poles."""
    f = flat.f
    keep = fit_points(f)
    top = float(f[keep].max())
    for pairs in POLE_LADDER:
        vf = _vector_fit(flat, keep, pairs=pairs)
        label = f"{pairs} pairs"
        for attempt in (0, 1):
            if attempt == 1:
                start = restart_poles(vf.poles, top)
                if start is None:
                    break
                moved = int(np.sum(np.abs(vf.poles.imag) > 2 * np.pi * top))
                label = f"{pairs} pairs restarted ({moved} pole{'s' if moved > 1 else ''} moved into the band)"
                vf = _vector_fit(flat, keep, start=start)
            err = errors(vf)
            if best is not None and all(math.isfinite(v) for v in err.values()) and (
                    not best or badness(err) < badness(best["errors"])):
                best.update(label=label, errors=err)
            if not within(err):
                tried.append(f"{label}: error {error_text(err)}")
                continue
            passive, note = _make_passive(copy.deepcopy(vf), f[keep])
            if passive is None:
                tried.append(f"{label}: {note}")
                continue
            if attempt == 1:
                note = f"{note}; fitted again from a start with its poles above the band moved into it"
            yield passive, pairs, errors(passive), note


def fit_points(f):
    """Indices of the frequencies handed to the fit: all below 10 MHz, FIT_POINTS evenly by index."""
    return np.union1d(np.flatnonzero(f < 10e6), np.unique(np.round(np.linspace(0, len(f) - 1, FIT_POINTS)).astype(int)))


# --- the subcircuit --------------------------------------------------------------------------------

RESISTOR = re.compile(r"^(R\S+) (\S+) (\S+) (\S+)$")


def _fit_netlist(vf):
    """scikit-rf's SPICE subcircuit of the fit (ports p1..p4 = in_p, in_n, out_p, out_n), each
    resistor written as the conductance it is (a G element across its own nodes): the writer's
    states sit on 1 F, so a pole of more than 160 GHz of real part has a resistor below 1e-12 Ohm,
    which ngspice raises to 1e-12 Ohm (a wrong pole: 1.7 % of through at every frequency on the
    bench channel's fit)."""
    with tempfile.TemporaryDirectory() as tmp:
        part = Path(tmp) / "fit.sp"
        vf.write_spice_subcircuit_s(str(part), fitted_model_name=FIT_NAME)
        lines = part.read_text().splitlines()
    out = []
    for line in lines:
        m = RESISTOR.match(line)
        if m and float(m.group(4)) != 0:
            name, a, b, value = m.groups()
            out.append(f"G{name} {a} {b} {a} {b} {1 / float(value)!r}")
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def subcircuit_text(source, figures, fit_netlist, run=False):
    """The written file: header, the fitted network, and `channel` with its lines: the file's
    line delay (line_delay_ps), or with run=True the run's (run_line_delay_ps)."""
    td = figures["run_line_delay_ps" if run else "line_delay_ps"]
    gate = figures["gate_ns"]
    what = ("* channel: a user's channel fitted from a Touchstone file, for the lane's runs: its bulk delay"
            if run else "* channel: a user's channel fitted from a Touchstone file, its delay as the file has it")
    head = [
        what,
        "*   (generated file, do not edit: written by kascaderx/touchstone.py,",
        "*   `python -m kascaderx.touchstone FILE --out DIR`)",
        f"* source       {source}",
        f"* source sha256 {figures['source_sha256']}",
        "* .subckt channel in_p in_n out_p out_n (transmitter end in_p, in_n; receiver end, the pads, out_p, out_n)",
        "*",
        f"* fit          scikit-rf VectorFitting, {figures['real_poles']} real poles and {figures['complex_pairs']} complex pole pairs"
        f" ({figures['model_order']} poles); error relative to the response (rel_error): {100 * figures['rel_error']:.3g} %",
        f"*              over the 16 responses (bound {100 * REL_MAX:g} %), {100 * figures['rel_error_through']:.3g} % over the through "
        f"(bound {100 * REL_THROUGH_MAX:g} %),",
        f"*              {100 * figures['rel_error_rx']:.3g} % over the receiver-end block (bound {100 * REL_RX_MAX:g} %); "
        f"rms error {figures['rms_error']:.3g}",
    ] + ["* passivity    " + line if k == 0 else "*              " + line
         for k, line in enumerate(textwrap.wrap(figures["passivity"], 84))] + [
        f"* delay        {figures['channel_delay_ps']:.2f} ps: the file's channel delay (the peak of the pulse its S21dd",
        "*              predicts for the bench's one-bit source, less the source's centre), known before the fit",
        f"* bulk delay   {figures['bulk_delay_ps']:.2f} ps (slope of the differential through's phase to 8 GHz)",
        f"* line delay   {figures['line_delay_ps']:.2f} ps: the front of the through's impulse response less one period of the",
        "*              top frequency (a causal remainder for the fit; see kascaderx/touchstone.py)",
        ("* gate         none: every response as the file has it after the delay is out" if gate is None else
         f"* gate         {gate:g} ns (asked for): every response of the delay-free network cut from {gate:g} ns on, at most "
         f"{figures['gate_cut']:.3g} in |S|"),
        "*",
        f"* Where the delay sits: two lossless 50 Ohm lines (T elements, TD = {td:.2f} ps), one on in_p and",
        "* one on in_n, between the ports and the fitted network; the receiver end (out_p, out_n) is the",
        "* fitted network's own.",
    ]
    if run:
        head += [
            f"* In this file the lines are {figures['delay_out_ps']:.2f} ps shorter than the file's {figures['line_delay_ps']:.2f} ps:",
            f"* the lane's runs see a delay of {figures['run_delay_ps']:.2f} ps ({figures['run_delay_ps'] / cc.UI_S:.2f} UI), within the 2 to",
            "* 10 UI they are built for, and the rest of the channel's flight is stated apart (channel_delay_ps).",
            "* A lossless matched line at a matched source is a pure delay of what is received, so the",
            "* received waveform is the file's, earlier by that much.",
        ] if figures["delay_out_ps"] != 0 else [
            "* The lines are the file's: its delay lies within the 2 to 10 UI the lane's runs are built for.",
        ]
    head += [
        "* What that does to the reflections: the receiver-end reflections and the",
        "* through are the file's (to the fit's error). The transmitter-end reflections (in_p and in_n",
        f"* among themselves) are the file's from {2 * figures['line_delay_ps']:.2f} ps (two line delays) on: the part before that",
        "* (the transmitter end's own discontinuities and the line up to about its far end) was cut before",
        f"* the fit, at most {figures['tx_reflection_cut']:.3g} in |S|. A matched 50 Ohm-per-side source (the bench's, the lane's)",
        "* absorbs what returns to the transmitter end, so the received waveform does not depend on it.",
        "*",
        "* Check against the source file (kascaderx.touchstone), on the run's lines:",
        f"*   differential insertion loss at 8 GHz: file {figures['loss_8g_db_file']:.4f} dB, fit {figures['loss_8g_db_fit']:.4f} dB"
        f" (bound {LOSS_DIFF_MAX:g} dB apart)",
        "*   pulse: ngspice transient (50 Ohm a side source, 50 Ohm loads) against the file's FFT",
        f"*   prediction: largest difference {figures['pulse_error_pct']:.4f} % of the peak (bound {PULSE_ERROR_MAX:g} %),",
        f"*   peak {figures['pulse_peak_mv']:.3f} mV, delay {figures['delay_ps']:.3f} ps; into {R_MISMATCHED:g} Ohm loads (a receiver",
        f"*   that reflects, so that the receiver-end block counts): {figures['pulse_error_mismatched_pct']:.4f} % (bound {PULSE_ERROR_MAX:g} %)",
        "",
    ]
    body = [line for line in fit_netlist.splitlines()]
    if figures["coupling_added"]:
        head[-1:-1] = [
            f"* AC coupling added: the file starts at {figures['f_min_hz'] / 1e6:.4g} MHz and says nothing of the channel",
            "* where a coupling acts; the network fitted is the file's held at its lowest point down to 1 Hz with",
            f"* {COUPLING_C * 1e9:g} nF in series at in_p and in_n (the bench channel's coupling; kascaderx.touchstone",
            "* with_coupling), so that the receiver sets its own input common mode as it does on the bench channel.",
        ]
    ports, caps = ("in_p", "in_n"), []
    tail = [
        "",
        "* the channel: " + ("the AC coupling, " if caps else "") + "the lines at the transmitter end, then the fitted network",
        ".subckt channel in_p in_n out_p out_n",
        *caps,
        f"tlp {ports[0]} 0 lp 0 z0=50 td={td:.6g}p",
        f"tln {ports[1]} 0 ln 0 z0=50 td={td:.6g}p",
        f"xfit lp ln out_p out_n {FIT_NAME}",
        ".ends channel",
        "",
    ]
    return "\n".join(head + body + tail)


# --- the transient check ---------------------------------------------------------------------------

def tran_deck(subckt, r_load=50.0, t_stop=cc.T_STOP, name="channel_tran.txt"):
    """channel_check's pulse deck (its source, step and records) around `subckt`, r_load Ohm a side."""
    lines = [f"* kascaderx touchstone fit: one-bit pulse, 50 Ohm per side into {r_load:g} Ohm per side",
             runenv.include(subckt), "xch in_p in_n out_p out_n channel",
             "rsp sp in_p 50", "rsn sn in_n 50", f"rlp out_p 0 {r_load:g}", f"rln out_n 0 {r_load:g}",
             f"vsp sp 0 pwl({cc.PULSE.format(a=0.3)})", f"vsn sn 0 pwl({cc.PULSE.format(a=-0.3)})", ".control",
             "set wr_vecnames", "set wr_singlescale", "option numdgt=12", "option noinit",
             f"tran 0.5p {t_stop:g} 0 0.5p", "let vin = v(sp)-v(sn)", "let vout = v(out_p)-v(out_n)",
             f"wrdata {runenv.spice_path(name)} vin vout", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(subckt, folder, r_load=50.0, t_stop=cc.T_STOP):
    """The pulse transient of `subckt` in folder into r_load Ohm a side, t_stop long: (t, vin,
    vout) after checking it reached its end."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    stem = "channel_tran" if r_load == 50.0 else f"channel_tran_{r_load:g}"
    deck = folder / f"{stem}.sp"
    (folder / f"{stem}.txt").unlink(missing_ok=True)  # never read an earlier run's file
    deck.write_text(tran_deck(Path(subckt).resolve(), r_load, t_stop, f"{stem}.txt"))
    run = types.SimpleNamespace(env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    runenv.ngspice(deck, run, folder / f"{stem}.log")
    t, vin, vout = cc.read_tran(folder / f"{stem}.txt")
    if t[-1] < t_stop * (1 - 1e-9):
        raise cc.ChannelRunError(f"the transient stopped at {t[-1]:.6g} s, not {t_stop:.6g} s")
    return t, vin, vout


def loaded_s21(net, r_load):
    """The transfer H(f) from the bench's source (50 Ohm a side, matched) to the differential
    voltage across r_load Ohm a side at the receiver end, in predict's form (vout = H vin / 2;
    S21dd itself for 50 Ohm): with the load's reflection G = (r_load - 50) / (r_load + 50) on
    ports 3 and 4, the waves leaving them are b_r = (I - G S_rr)^-1 S_rt a_t, the voltage
    there sqrt(50) (1 + G) b_r, and a_t = (a, -a) for the differential source, so
    H = (1 + G) (M33 - M34 - M43 + M44) / 2 with M = (I - G S_rr)^-1 S_rt."""
    s = np.asarray(net.s, complex)
    g = (r_load - cc.Z0) / (r_load + cc.Z0)
    s_rr, s_rt = s[:, 2:, 2:], s[:, 2:, :2]
    m = np.linalg.solve(np.eye(2)[None] - g * s_rr, s_rt)
    return (1 + g) * (m[:, 0, 0] - m[:, 0, 1] - m[:, 1, 0] + m[:, 1, 1]) / 2


def _band_grid(f):
    """The file's band for the gate: (indices of its points from 10 MHz up, the uniform grid
    f0 + k df they lie on or are resampled to). A file stepped evenly from 10 MHz (a network
    analyser's, the channel bench's) is its own grid; another is resampled to its smallest step."""
    f = np.asarray(f, float)
    band = np.flatnonzero(f >= 10e6 * (1 - 1e-6))
    if len(band) < 16:
        raise TouchstoneError("too few frequencies above 10 MHz for a time gate")
    fb = f[band]
    steps = np.diff(fb)
    df = float(steps.min())
    if np.ptp(steps) <= 1e-3 * df:
        df = float(steps.mean())
    k = int(round((fb[-1] - fb[0]) / df))
    return band, fb[0] + df * np.arange(k + 1)


def after_part(f, s, t_gate):
    """The part of the response s(f) (at the rising frequencies f) that arrives from t_gate on.

    On the band from 10 MHz up (_band_grid: the file's own even steps f0 + k df, so that no
    interpolation shrinks a response of many ns, which turns by radians a step), the response
    under the top-band taper (so that what arrives near t = 0 does not ring past the gate) is
    taken to time as the real impulse response whose spectrum is those points and their mirror
    images: with f0 a whole number of steps (f0 = m df) it is periodic in P = 1/df (the bins
    below m held at the first point's value, its real part at 0 Hz); with f0 half a step off
    (f0 = (m + 1/2) df, as an analyser's 10 MHz start and 20 MHz step) only the odd harmonics
    of df / 2 are there, and it changes sign every P. The samples whose time, folded into
    (-P/2, P/2], lies from t_gate on are kept and taken back to the same frequencies (the two
    transforms are exact inverses there), less the record's quiet level (its mean from three
    quarters of P/2 on, after a long channel's reflections): the 0 Hz value that the file does
    not give, and the slow part of a response longer than the record (an AC coupling's), fold
    into a near-constant level over it, which is no reflection and is not gated. Another grid is resampled to one from 0 Hz with the
    bulk delay taken out first (as front_delay does). Below the band (the points a channel
    bench's ac run has under 10 MHz) the part is its value at the band's first point, falling in
    proportion to the frequency to nothing at 0 Hz: a gate acts on times, and below the inverse
    of the record it can tell no arrival from another, so the response there stays the file's
    (its AC coupling and its levels at 0 Hz among it). s less this is s gated at t_gate; the top band keeps what the taper took of
    the late part (there a channel's far-end reflections are far below the through). ValueError
    for a gate beyond three quarters of P/2 (the record's end folds onto its start)."""
    f, s = np.asarray(f, float), np.asarray(s, complex)
    band, fu = _band_grid(f)
    df = float(fu[1] - fu[0])
    half = 1 / (2 * df)
    if not t_gate < 0.75 * half:
        raise TouchstoneError(f"a gate at {t_gate * 1e9:.4g} ns lies too near the end of the file's record of "
                         f"{half * 1e9:.4g} ns (half the inverse of its frequency step): at most {0.75 * half * 1e9:.4g} ns")
    fb, sb = f[band], s[band]
    on_grid = len(fb) == len(fu) and np.allclose(fb, fu, rtol=0, atol=1e-3 * df)
    ratio = fu[0] / df
    whole, halfway = abs(ratio - round(ratio)) < 1e-3, abs(ratio - math.floor(ratio) - 0.5) < 1e-3
    if on_grid and (whole or halfway):
        c = sb.copy()
    else:
        # onto k df from df up, the bulk delay out for the interpolation and back after it
        fu = df * np.arange(max(1, int(math.ceil(fb[0] / df - 1e-6))), int(math.floor(fb[-1] / df + 1e-6)) + 1)
        tau = cc.bulk_delay(fb, sb) if np.sum(fb <= cc.F_LOSS) >= 3 else 0.0
        flat = sb * np.exp(2j * np.pi * fb * tau)
        c = (np.interp(fu, fb, flat.real) + 1j * np.interp(fu, fb, flat.imag)) * np.exp(-2j * np.pi * fu * tau)
        ratio, whole, halfway, on_grid = fu[0] / df, True, False, False
    c = c * top_taper(fu, fb[-1])
    if whole:
        base, first, stride = df, int(round(ratio)), 1
    else:
        base, first, stride = df / 2, int(round(2 * ratio)), 2
    bins = first + stride * np.arange(len(fu))
    n_t = 1 << int(math.ceil(math.log2(4 * (bins[-1] + 1))))
    spec = np.zeros(n_t // 2 + 1, complex)
    spec[bins] = c
    if whole:
        spec[1:first] = c[0]
        spec[0] = c[0].real
    h = np.fft.irfft(spec, n_t)
    t = np.arange(n_t) / (n_t * base)
    folded = np.mod(t + half, 2 * half) - half
    quiet = folded >= 0.75 * half
    level = float(np.mean(h[quiet]))
    part = np.where(folded >= t_gate, h - level, 0.0)
    back = np.fft.rfft(part)[bins]
    late_band = back if on_grid else np.interp(fb, fu, back.real) + 1j * np.interp(fb, fu, back.imag)
    out = np.zeros(len(f), complex)
    out[band] = late_band
    low = np.setdiff1d(np.arange(len(f)), band)
    out[low] = late_band[0] * f[low] / f[band[0]]
    return out


def gated(flat, t_gate):
    """flat (the delay-free network) with every response cut from t_gate on (after_part), kept
    reciprocal; and the largest change in |S| over the through and the receiver-end block."""
    f = flat.f
    s = flat.s.copy()
    for j in range(4):
        for k in range(j, 4):
            s[:, j, k] = s[:, j, k] - after_part(f, s[:, j, k], t_gate)
            s[:, k, j] = s[:, j, k]
    rows, cols = zip(*(THROUGH + RX_END))
    cut = float(np.abs(s[:, rows, cols] - flat.s[:, rows, cols]).max())
    out = skrf.Network(frequency=flat.frequency, s=s, z0=cc.Z0, name="delay_free_gated", port_names=list(cc.PORTS))
    return out, cut


def late_share(flat, t_from):
    """The largest |S| of what arrives from t_from on (after_part), over the through and the
    receiver-end block, against the largest |S| of that block: how much of the channel's far-end
    reflections a gate at t_from would take (the refusal's hint)."""
    f = flat.f
    worst = 0.0
    for pairs in (THROUGH, RX_END):
        peak = max(float(np.abs(flat.s[:, j, k]).max()) for j, k in pairs)
        late = max(float(np.abs(after_part(f, flat.s[:, j, k], t_from)).max()) for j, k in pairs)
        worst = max(worst, late / peak if peak > 0 else 0.0)
    return worst


def run_lines(line, delay):
    """The run's line delay (s) for a channel whose file has `line` s of line and `delay` s of
    delay (channel_check's delay: the pulse's peak less the source's centre): the file's line
    when the delay lies within channel_check.DELAY_RANGE_UI, else the line moved by what puts the
    delay at RUN_DELAY_UI (never below 0); with the run's delay. None for the run's delay when
    even no line leaves it above the range (the pulse peaks that long after its front)."""
    lo, hi = cc.DELAY_RANGE_UI
    if lo <= delay / cc.UI_S <= hi:
        return line, delay
    run = max(0.0, line + RUN_DELAY_UI * cc.UI_S - delay)
    run_delay = delay - (line - run)
    return run, (run_delay if run_delay / cc.UI_S <= hi else None)


def shifted(net, delta):
    """net with the delay delta (s) taken off its transmitter-end ports (ports 1 and 2)."""
    d = np.array([delta, delta, 0.0, 0.0])
    f = net.f
    return cc.network(f, net.s * np.exp(2j * np.pi * f[:, None, None] * (d[None, :, None] + d[None, None, :])))


# --- the whole job ---------------------------------------------------------------------------------

def _temp_beside(final):
    handle, name = tempfile.mkstemp(prefix=f".{final.name}.", suffix=".tmp", dir=final.parent)
    os.close(handle)
    return Path(name)


def _publish(temp, final):
    """Rename temp to final with the umask's mode (mkstemp's file is the owner's alone)."""
    umask = os.umask(0)
    os.umask(umask)
    os.chmod(temp, 0o666 & ~umask)
    os.replace(temp, final)


def _delays(path, net):
    """(f, S21dd, channel delay, bulk delay, front, line delay) of net, in seconds; a delay that
    cannot be read refuses the file (TouchstoneError naming path)."""
    fd, s21 = cc.differential_s21(net)
    try:
        delay = cc.flight_delay(fd, s21)
        bulk = cc.bulk_delay(fd, s21)
        front = front_delay(fd, s21)
    except ValueError as error:
        _fail(path, str(error))
    return fd, s21, delay, bulk, front, max(0.0, min(bulk, front - 1 / net.f[-1]))


def convert(path, folder, transient=True, gate_ns=None, report=None):
    """Fit the Touchstone file `path` and write folder/<stem>_fit.sp (the channel with the file's
    delay) and, for a channel whose delay lies outside channel_check.DELAY_RANGE_UI,
    folder/<stem>_run.sp (the same with the run's lines, run_lines); (the path of the one the
    lane's runs take, the figures). The channel's delay (channel_check.flight_delay of the
    file's S21dd) comes first, before any fit, and goes to report("channel_delay_ps", value) when
    given. gate_ns (asked for by the user; None: no gate) cuts every response of the delay-free
    network from that time on (gated). The first rung of the pole ladder that passes every
    check is written; when none does, the refusal names each rung's fault and the best try.
    transient=False leaves out the ngspice pulse checks (and then writes nothing: (None, the
    figures))."""
    path = Path(path)
    net = read(path)
    f_first, n_file = float(net.f[0]), len(net.f)
    coupled = f_first > COUPLING_F_MIN
    fd, s21, delay, bulk, front, line = _delays(path, net)
    if coupled:
        net = with_coupling(net, line)
        fd, s21, delay, bulk, front, line = _delays(path, net)
    f = net.f
    if report is not None:
        report("channel_delay_ps", delay * 1e12)
    record = 0.5 / float(np.diff(f[f >= 10e6 * (1 - 1e-6)]).max())
    if delay * RECORD_MARGIN > record:
        _fail(path, f"channel delay {delay * 1e12:.1f} ps: its frequency step of {0.5e-6 / record:.4g} MHz holds "
                    f"a record of {record * 1e9:.4g} ns, shorter than {RECORD_MARGIN:g} times the delay: the file "
                    "cannot tell this channel from an earlier copy of it; measure it with a finer step")
    said = f"channel delay {delay * 1e12:.1f} ps ({delay / cc.UI_S:.1f} UI)"
    run_line, run_delay = run_lines(line, delay)
    if run_delay is None:
        _fail(path, f"{said}: its pulse peaks {(delay - line) / cc.UI_S:.3g} UI after its front, more than the "
                    f"{cc.DELAY_RANGE_UI[1]:g} UI that the lane's runs are built for, whatever delay is taken out")
    flat, cut = delay_free(net, line)
    gate_cut = 0.0
    if gate_ns is not None:
        if not (math.isfinite(gate_ns) and gate_ns > 0):
            _fail(path, f"a gate of {gate_ns} ns: the gate is a time after the front, above 0")
        try:
            flat, gate_cut = gated(flat, gate_ns * 1e-9)
        except ValueError as error:
            _fail(path, str(error))
    loss_file = cc.loss_db(fd, s21)
    net_run = shifted(net, line - run_line)
    base = {
        "source_sha256": hashlib.sha256(path.read_bytes()).hexdigest(),
        "f_min_hz": f_first, "f_max_hz": float(f[-1]), "points": n_file,
        "sigma_max_file": float(sigma_max(net.s).max()), "channel_delay_ps": delay * 1e12,
        "bulk_delay_ps": bulk * 1e12, "front_ps": front * 1e12, "line_delay_ps": line * 1e12,
        "run_line_delay_ps": run_line * 1e12, "run_delay_ps": run_delay * 1e12,
        "delay_out_ps": (line - run_line) * 1e12, "gate_ns": gate_ns, "gate_cut": gate_cut,
        "coupling_added": coupled,
        "tx_reflection_cut": cut, "real_poles": REAL_POLES, "loss_8g_db_file": loss_file,
    }
    folder = Path(folder)
    final = folder / f"{path.stem}_fit.sp"
    run_final = final if run_line == line else folder / f"{path.stem}_run.sp"
    tried, best = [], {}
    work = None
    temps = []
    try:
        for vf, pairs, err, note in candidates(flat, tried, best):
            s_fit = model_s(vf, f)
            ffit, s21_fit = cc.differential_s21(with_lines(f, s_fit, line))
            loss_fit = cc.loss_db(ffit, s21_fit)
            figures = dict(base, complex_pairs=pairs, model_order=REAL_POLES + 2 * pairs, passivity=note,
                           sigma_max_fit=float(sigma_max(s_fit).max()), loss_8g_db_fit=loss_fit,
                           loss_8g_diff_db=loss_fit - loss_file, **err)
            if abs(loss_fit - loss_file) > LOSS_DIFF_MAX:
                tried.append(f"{pairs} pairs: loss at 8 GHz {loss_fit:.4f} dB against the file's {loss_file:.4f} dB")
                continue
            if not transient:
                return None, figures
            if work is None:
                folder.mkdir(parents=True, exist_ok=True)
                temps = [_temp_beside(final)] + ([_temp_beside(run_final)] if run_final != final else [])
                work = Path(tempfile.mkdtemp(prefix=f"{final.stem}_check.", dir=folder))
            temp_run = temps[-1]
            fit_netlist = _fit_netlist(vf)
            pending = dict(figures, pulse_error_pct=float("nan"), pulse_peak_mv=float("nan"), delay_ps=float("nan"),
                           pulse_error_mismatched_pct=float("nan"))
            temp_run.write_text(subcircuit_text(path.resolve(), pending, fit_netlist, run=True))
            try:
                t_stop = cc.tran_stop(run_delay)
                t, vin, vout = simulate(temp_run, work, 50.0, t_stop)
                check = cc.check_network(net_run, t, vin, vout)
                t2, vin2, vout2 = simulate(temp_run, work, R_MISMATCHED, t_stop)
                mismatched = cc.pulse_error_pct(vout2, cc.predict(f, loaded_s21(net_run, R_MISMATCHED), t2, vin2))
            except (runenv.SetupError, cc.ChannelRunError, ValueError, OSError) as error:
                tried.append(f"{pairs} pairs: transient failed ({' '.join(str(error).split())})")
                continue
            figures.update(pulse_error_pct=check["pulse_error_pct"], pulse_peak_mv=check["peak_v"] * 1e3,
                           delay_ps=check["delay_ps"], pulse_error_mismatched_pct=mismatched)
            if check["pulse_error_pct"] > PULSE_ERROR_MAX or mismatched > PULSE_ERROR_MAX:
                tried.append(f"{pairs} pairs: pulse {check['pulse_error_pct']:.3g} % of its peak from the file's "
                             f"({mismatched:.3g} % into {R_MISMATCHED:g} Ohm)")
                continue
            if run_final != final:
                temps[0].write_text(subcircuit_text(path.resolve(), figures, fit_netlist))
            temp_run.write_text(subcircuit_text(path.resolve(), figures, fit_netlist, run=run_final != final))
            for temp, out in zip(temps, [final, run_final] if run_final != final else [final]):
                _publish(temp, out)
            shutil.rmtree(work, ignore_errors=True)
            figures["fit_subcircuit"] = str(final)
            return run_final, figures
    finally:
        for temp in temps:
            temp.unlink(missing_ok=True)
    kept = f"; the last transient's deck and log are in {work}" if work is not None else ""
    tail = f"; best try {best['label']}: error {error_text(best['errors'])}" if best else ""
    if gate_ns is None and line > FLIGHT_HINT_MIN:
        share = late_share(flat, line)
        if share > LATE_HINT:
            gate = math.floor(line * 1e10) / 10
            tail += (f"; {100 * share:.2g} % of the through's or the receiver end's largest |S| arrives one flight "
                     f"({line * 1e9:.3g} ns) or more after the front: far-end reflections, which a rational fit of the "
                     f"delay-free network does not hold; a gate cuts them (--gate-ns {gate:g}, make lane GATE_NS={gate:g})")
    _fail(path, f"{said}: no fit passes (error {100 * REL_MAX:g} %, through {100 * REL_THROUGH_MAX:g} %, receiver end "
                f"{100 * REL_RX_MAX:g} %, passive, loss within {LOSS_DIFF_MAX:g} dB at 8 GHz, pulse within "
                f"{PULSE_ERROR_MAX:g} % into 50 and {R_MISMATCHED:g} Ohm): " + "; ".join(tried) + tail + kept)


RECORD_MARGIN = 1.25     # the file's record (half the inverse of its largest step) against its delay
FLIGHT_HINT_MIN = 2e-9   # a refusal names the far-end reflections only for a flight longer than this
LATE_HINT = 5e-3         # and only when they hold more than this share of the block's largest |S|


SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+channel((?:\s+[^\s=]+)*)\s*$", re.IGNORECASE)


def check_subcircuit(path):
    """path if it is a SPICE file defining `.subckt channel` with four ports, else TouchstoneError."""
    path = Path(path)
    if not path.is_file():
        _fail(path, "no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        _fail(path, f"cannot be read as text ({type(error).__name__})")
    found = [m.group(1).split() for m in map(SUBCKT_LINE.match, text.splitlines()) if m]
    if not found:
        _fail(path, "defines no `.subckt channel` (ports in_p in_n out_p out_n)")
    if len(found) > 1:
        _fail(path, f"defines `.subckt channel` {len(found)} times")
    if len(found[0]) != 4:
        _fail(path, f"its `.subckt channel` has {len(found[0])} ports ({' '.join(found[0])}), not 4 "
                    "(in_p in_n out_p out_n)")
    return path


def channel_subcircuit(path, folder):
    """A SPICE subcircuit file (`.subckt channel in_p in_n out_p out_n`) for the channel given as
    path: a .sp, .cir or .lib subcircuit is checked and passed through, resolved (the decks name
    a path with spaces in quotes: runenv.spice_path); a .s4p Touchstone
    file is fitted into folder (fit_file); a Touchstone file of another port count, and anything
    else, is refused (TouchstoneError)."""
    path = Path(path)
    suffix = path.suffix.lower()
    if suffix in SUBCKT_SUFFIXES:
        return check_subcircuit(path).resolve()
    if named_ports(path) is not None:
        return fit_file(path, folder)[0]
    _fail(path, f"not a channel file: a SPICE subcircuit ({', '.join(SUBCKT_SUFFIXES)}) or a 4-port "
                f"Touchstone file ({TOUCHSTONE_SUFFIX}) is needed")


FIGURE_FORMATS = (
    ("f_min_hz", "{:.6g}"), ("f_max_hz", "{:.6g}"), ("points", "{}"), ("sigma_max_file", "{:.6f}"),
    ("bulk_delay_ps", "{:.3f}"), ("front_ps", "{:.3f}"), ("line_delay_ps", "{:.3f}"),
    ("run_line_delay_ps", "{:.3f}"), ("run_delay_ps", "{:.3f}"), ("delay_out_ps", "{:.3f}"),
    ("gate_cut", "{:.4g}"), ("coupling_added", "{:d}"), ("tx_reflection_cut", "{:.4g}"), ("complex_pairs", "{}"), ("model_order", "{}"),
    ("rel_error", "{:.4g}"), ("rel_error_through", "{:.4g}"), ("rel_error_rx", "{:.4g}"), ("rms_error", "{:.4g}"),
    ("sigma_max_fit", "{:.6f}"),
    ("loss_8g_db_file", "{:.4f}"), ("loss_8g_db_fit", "{:.4f}"), ("loss_8g_diff_db", "{:.4f}"),
    ("pulse_error_pct", "{:.4f}"), ("pulse_error_mismatched_pct", "{:.4f}"), ("pulse_peak_mv", "{:.3f}"),
    ("delay_ps", "{:.3f}"),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("file", help="the channel's 4-port Touchstone file (.s4p)")
    parser.add_argument("--out", required=True, help="folder for the fitted subcircuit")
    parser.add_argument("--gate-ns", type=float, help="cut every response of the delay-free network from this "
                        "time on (ns after the front): the far-end reflections of a long channel, which a "
                        "rational fit does not hold; default no gate")
    args = parser.parse_args(argv)

    def report(name, value):
        print(f"{name} = {value:.3f}", flush=True)
    out, figures = fit_file(args.file, args.out, gate_ns=args.gate_ns, report=report)
    print(f"gate_ns = {'none' if figures['gate_ns'] is None else format(figures['gate_ns'], 'g')}")
    for name, form in FIGURE_FORMATS:
        print(f"{name} = {form.format(figures[name])}")
    print(f"passivity = {figures['passivity']}")
    print(f"subcircuit = {figures['fit_subcircuit']}")
    print(f"run_subcircuit = {out}")
    return 0


if __name__ == "__main__":
    from kascaderx.errors import run_main  # noqa: E402
    sys.exit(run_main("touchstone", main))
