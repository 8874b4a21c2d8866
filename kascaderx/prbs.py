"""PRBS7 bits and the bench transmitter that sends them (a fixture, not IP).

PRBS7 here is the polynomial x^7 + x^6 + 1 in its Fibonacci form: a 7-bit register q[6:0]
shifts left once a bit, and the bit shifted in at q[0] is q[6] xor q[5] (the taps of stages 7
and 6). The bit sent is q[6], the one that leaves the register, so the first seven bits sent are
the seed read from its top bit down, and from then on bit n = bit (n-7) xor bit (n-6). With the
default seed 0x7F the sequence starts 1111111 000000 1 ... and repeats every 127 bits.

The transmitter (`write_tx`) is a SPICE subcircuit `tx_prbs7 tx_p tx_n`: on each side an ideal
PWL source through 50 Ohm. Each side swings +-vod_oc/4 about vcm open circuit, so the open-circuit
differential swing is vod_oc peak to peak (1.2 V by default) and a matched 100 Ohm differential
load sees half of it (600 mVppd). Edges are linear, 0 to 100 % in tr, centred on the boundary
between two bits: bit i spans [t0 + i*ui, t0 + (i+1)*ui] and its centre is launched at
t0 + (i + 0.5)*ui (`bit_centre`, or the returned Tx's `centre`).

Start-up: from time 0 both sides sit at vcm (zero differential) for lead_ui UI, so the operating
point charges the link's AC-coupling capacitors to the common mode alone; the sources then move
to the first bit's level (a half-swing edge in tr/2, centred lead_ui UI after time 0) and hold
it for hold_ui UI before bit 0 starts, so t0 = (lead_ui + hold_ui) UI. Starting the PWL at the
first bit's level instead would charge the coupling capacitors to that level and leave the
receiver with a baseline offset of a whole bit for the link's 10 us time constant.
"""

from dataclasses import dataclass
from pathlib import Path

from kascaderx.errors import KascaderxError

UI = 62.5e-12
TR = 25e-12
DEFAULT_SEED = 0x7F
LEAD_UI = 2  # UI at the common mode from time 0
HOLD_UI = 2  # UI of the first bit's level before bit 0
DEFAULT_T0 = (LEAD_UI + HOLD_UI) * UI  # bit 0 starts here by default
PERIOD = 127


class PrbsError(KascaderxError, ValueError):
    """A bit count, seed, bit index or transmitter setting that cannot be used (one line)."""


def prbs7(nbits, seed=DEFAULT_SEED):
    """The first nbits bits (0 or 1) of PRBS7 from a 7-bit seed (1 to 127)."""
    if isinstance(nbits, bool) or not isinstance(nbits, int) or nbits < 0:
        raise PrbsError(f"nbits must be a whole number >= 0, not {nbits!r}")
    if isinstance(seed, bool) or not isinstance(seed, int) or not 1 <= seed <= 0x7F:
        raise PrbsError(f"the seed must be an integer from 1 to 127 (0 locks the register), not {seed!r}")
    state, bits = seed, []
    for _ in range(nbits):
        bits.append((state >> 6) & 1)
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def bit_centre(i, ui=UI, t0=DEFAULT_T0):
    """Launch time (s) of the centre of bit i at the transmitter's source."""
    if i < 0:
        raise PrbsError(f"bit index must be >= 0, not {i}")
    return t0 + (i + 0.5) * ui


@dataclass(frozen=True)
class Tx:
    """What write_tx wrote: the file, and the timing of its bits (seconds)."""

    path: Path
    nbits: int
    ui: float
    tr: float
    t0: float

    def start(self, i):
        """Start of bit i: the middle of the edge into it (where it differs from bit i-1)."""
        if not 0 <= i < self.nbits:
            raise PrbsError(f"bit {i} is not among the {self.nbits} sent")
        return self.t0 + i * self.ui

    def centre(self, i):
        """Launch time of the centre of bit i."""
        return self.start(i) + self.ui / 2

    @property
    def t_end(self):
        """End of the last bit."""
        return self.t0 + self.nbits * self.ui

    def __fspath__(self):
        return str(self.path)


def _ps(seconds):
    text = f"{seconds * 1e12:.4f}".rstrip("0").rstrip(".")
    return f"{text}p"


def _volts(v):
    return f"{v:.6g}"


def _start_time(ui, tr, t0, lead_ui, hold_ui):
    if not (ui > 0 and 0 < tr <= ui and lead_ui >= 0 and hold_ui >= 0):
        raise PrbsError(f"need ui > 0, 0 < tr <= ui and lead_ui, hold_ui >= 0 (ui={ui}, tr={tr})")
    if t0 is None:
        t0 = (lead_ui + hold_ui) * ui
    if t0 - hold_ui * ui < tr / 2:
        raise PrbsError(f"t0 = {t0} s leaves less than tr/2 at the common mode before the first bit's level")
    return t0


def pwl_points(bits, ui=UI, tr=TR, low=0.0, high=1.0, t0=None, lead_ui=LEAD_UI, hold_ui=HOLD_UI):
    """(time, level) corners of one side's PWL: high for a 1, low for a 0, the middle at start."""
    bits = list(bits)
    if not bits:
        raise PrbsError("no bits to send")
    if any(isinstance(b, bool) or b not in (0, 1) for b in bits):
        raise PrbsError("bits must be 0 or 1")
    t0 = _start_time(ui, tr, t0, lead_ui, hold_ui)
    level = [low, high]
    middle = (low + high) / 2
    step = t0 - hold_ui * ui  # middle of the half-swing edge to the first bit's level
    points = [(0.0, middle), (step - tr / 4, middle), (step + tr / 4, level[bits[0]])]
    for i in range(1, len(bits)):
        if bits[i] != bits[i - 1]:
            edge = t0 + i * ui
            points.append((edge - tr / 2, level[bits[i - 1]]))
            points.append((edge + tr / 2, level[bits[i]]))
    points.append((t0 + len(bits) * ui, level[bits[-1]]))
    return points


def write_tx(path, bits, ui=UI, tr=TR, vod_oc=1.2, vcm=0.35, t0=None, rs=50.0, seed=None,
             lead_ui=LEAD_UI, hold_ui=HOLD_UI, breakpoints=True):
    """Write `.subckt tx_prbs7 tx_p tx_n` sending bits; return a Tx (path and bit timing).

    vod_oc is the open-circuit differential swing, peak to peak; each side swings +-vod_oc/4
    about vcm; rs is the source resistance of each side; t0 (default (lead_ui + hold_ui) * ui)
    is the start of bit 0. seed only goes into the comments.

    breakpoints=False writes each side as a B source of time, V = pwl(time, ...), with the same
    corners and a last point at 1 s holding the last level (pwl() extends its last segment): the
    same waveform, but no corner is a simulator breakpoint, so the time step is not cut at each
    edge (a PWL source's corners each restart ngspice's integration at 0.1 x the step).
    """
    if not (vod_oc > 0 and rs > 0):
        raise PrbsError("vod_oc and rs must be positive")
    bits = list(bits)
    t0 = _start_time(ui, tr, t0, lead_ui, hold_ui)
    amp = vod_oc / 4
    sides = {
        "p": pwl_points(bits, ui, tr, vcm - amp, vcm + amp, t0, lead_ui, hold_ui),
        "n": pwl_points(bits, ui, tr, vcm + amp, vcm - amp, t0, lead_ui, hold_ui),
    }
    lines = [
        "* kascaderx bench fixture: PRBS7 transmitter (written by kascaderx/prbs.py, not IP)",
        f"* {len(bits)} bits" + (f", PRBS7 x^7 + x^6 + 1 from seed 0x{seed:02X}" if seed is not None else ""),
        f"* UI {_ps(ui)}s, edges {_ps(tr)}s linear 0-100 % centred on the bit boundaries",
        f"* both sides at vcm from time 0 (the operating point), the first bit's level from {_ps(t0 - hold_ui * ui)}s",
        f"* bit 0 starts at t0 = {_ps(t0)}s, centre of bit i launched at t0 + (i + 0.5) UI",
        f"* each side vcm {_volts(vcm)} V +- {_volts(amp)} V open circuit through {_volts(rs)} Ohm:",
        f"* {_volts(vod_oc)} Vppd open circuit, {_volts(vod_oc / 2)} Vppd into a matched 100 Ohm differential load",
        ".subckt tx_prbs7 tx_p tx_n",
    ]
    for side in ("p", "n"):
        if breakpoints:
            pairs = [f"{_ps(t)} {_volts(v)}" for t, v in sides[side]]
            lines.append(f"Vtx{side} src_{side} 0 PWL(")
            sep = "  "
        else:
            points = sides[side] + [(1.0, sides[side][-1][1])]
            pairs = [f"{t:.6e},{_volts(v)}" for t, v in points]
            pairs = [p + "," for p in pairs[:-1]] + pairs[-1:]
            lines.append(f"Btx{side} src_{side} 0 V = pwl(time,")
            sep = " "
        for k in range(0, len(pairs), 6):
            lines.append("+ " + sep.join(pairs[k:k + 6]))
        lines.append("+ )")
        lines.append(f"Rtx{side} src_{side} tx_{side} {_volts(rs)}")
    lines += [".ends tx_prbs7", ""]
    path = Path(path)
    path.write_text("\n".join(lines))
    return Tx(path, len(bits), ui, tr, t0)
