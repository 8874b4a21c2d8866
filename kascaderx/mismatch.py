"""The mismatch draw table: every transistor of `rx_lane` with its threshold sigma and, for a
die, its draw.

ASAP7 has no statistical models, so mismatch is a stated threshold offset per device (the
specification, section 2, "Mismatch"): each transistor gets `delvtrand` drawn from a normal
distribution of sigma = 30 mV x sqrt(20 nm / L) / sqrt(nfin x m), one draw an instance (an `m=`
instance is one instance: its draw reaches every unit). A receiver ships as dies, each with its
own draws (section 8): die k's draw of one transistor is

    numpy.random.default_rng([k, zlib.crc32(path.encode())]).normal(0, sigma)

with `path` the transistor's instance path relative to rx_lane in lower case, device name last
(`xfe.xls.ntail_p`, `xsde.nin_p`, `xbias.npfe`). A draw so depends on the die and the path only:
a device added or removed elsewhere changes no other draw, and a block bench that carries die k's
draws of one block (`subset`) sees the same devices as the lane of die k. Sample k of a block
bench's 20-sample mismatch run is die k, k = 1 .. 20; the sign-off lane is die 1.

The table is read from the project's own cells/*.sp and levels/*.sp (the netlist that a bench
runs is built from these files): every `.subckt` of those two folders is known by its name, and
rx_lane's hierarchy is flattened through its X lines (continuation lines `+` joined; the
subcircuit of an X line is its last token that is not `key=value`). A transistor is a device line
that starts with N and names an ASAP7 model (nmos_ or pmos_ with rvt, lvt, slvt or sram). A
subcircuit that is missing, an instance loop, a device line without l or nfin, a device that
already carries delvtrand, a transistor model on a line that is not an N line, or a line that
cannot be read raises MeasureError.

    python -m kascaderx.mismatch --die K [--under xsde.]

prints die K's table (path, sigma, draw) for a design run.
"""

from __future__ import annotations

import argparse
import math
import pathlib
import re
import sys
import zlib
from dataclasses import dataclass

import numpy as np

from kascaderx.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOP = "rx_lane"
SIGMA0_V = 30e-3                   # at L = 20 nm and one fin
L0 = 20e-9

_MODEL = re.compile(r"^(nmos|pmos)_(rvt|lvt|slvt|sram)$")
_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?$")


@dataclass(frozen=True)
class Device:
    """One transistor of rx_lane: its instance path (lower case, relative to rx_lane, device name
    last), model, l (m), nfin, m and threshold sigma (V)."""
    path: str
    model: str
    l: float
    nfin: float
    m: float
    sigma: float


def sigma(l, nfin, m=1):
    """The specification's threshold sigma (V): 30 mV x sqrt(20 nm / L) / sqrt(nfin x m)."""
    if not (l > 0 and nfin > 0 and m > 0):
        raise MeasureError(f"sigma needs a positive l, nfin and m, not {l!r}, {nfin!r}, {m!r}")
    return SIGMA0_V * math.sqrt(L0 / l) / math.sqrt(nfin * m)


def number(text):
    """A SPICE number with an optional scale suffix (f p n u m k meg); units after it are not
    read: a value that is not a plain number raises."""
    m = _NUM.match(text.strip().lower())
    if not m:
        raise MeasureError(f"cannot read the number {text!r}")
    return float(m.group(1)) * _SI.get(m.group(2) or "", 1.0)


def device_params(line):
    """(model, l, nfin, m) of one device line `Nname d g s b model key=value ...`."""
    tok = line.split()
    if len(tok) < 6 or tok[0][:1].lower() != "n":
        raise MeasureError(f"not a transistor line: {line.strip()!r}")
    model = tok[5].lower()
    if not _MODEL.match(model):
        raise MeasureError(f"device line names no ASAP7 model: {line.strip()!r}")
    params = {}
    for t in tok[6:]:
        if "=" not in t or t.startswith("=") or t.endswith("="):
            raise MeasureError(f"device line with a parameter that is not key=value: {line.strip()!r}")
        k, v = t.split("=", 1)
        params[k.lower()] = v
    if "delvtrand" in params:
        raise MeasureError(f"device already carries delvtrand: {line.strip()!r}")
    if "l" not in params or "nfin" not in params:
        raise MeasureError(f"device line without l or nfin: {line.strip()!r}")
    l, nfin, mult = number(params["l"]), number(params["nfin"]), number(params.get("m", "1"))
    if not (l > 0 and nfin > 0 and mult > 0):
        raise MeasureError(f"device line with a non-positive l, nfin or m: {line.strip()!r}")
    return model, l, nfin, mult


def device_sigma(line):
    """The threshold sigma (V) of one device line."""
    _, l, nfin, mult = device_params(line)
    return sigma(l, nfin, mult)


# ------------------------------------------------------------------------------------------
# Parsing

def _logical_lines(text, where):
    """Lines with comments and blank lines dropped and continuation lines joined."""
    out = []
    for n, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise MeasureError(f"{where}:{n}: continuation line with no line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:].strip())
        else:
            out.append((n, s))
    return out


def subcircuits(root=ROOT):
    """{name (lower case): [(where, line), ...]} for every .subckt of root/cells/*.sp and
    root/levels/*.sp, the body's logical lines only."""
    root = pathlib.Path(root)
    files = sorted((root / "cells").glob("*.sp")) + sorted((root / "levels").glob("*.sp"))
    if not files:
        raise MeasureError(f"no netlist files under {root}/cells or {root}/levels")
    subs = {}
    for f in files:
        name, body = None, None
        for n, s in _logical_lines(f.read_text(), f.name):
            where = f"{f.name}:{n}"
            low = s.lower()
            if low.startswith(".subckt"):
                tok = low.split()
                if name is not None:
                    raise MeasureError(f"{where}: .subckt inside .subckt {name}")
                if len(tok) < 2:
                    raise MeasureError(f"{where}: .subckt without a name")
                name, body = tok[1], []
                if name in subs:
                    raise MeasureError(f"{where}: subcircuit {name} defined twice")
            elif low.startswith(".ends"):
                if name is None:
                    raise MeasureError(f"{where}: .ends without .subckt")
                subs[name] = body
                name, body = None, None
            elif name is not None:
                body.append((where, s))
        if name is not None:
            raise MeasureError(f"{f.name}: subcircuit {name} not ended")
    return subs


def _instance_target(where, line):
    tok = line.split()
    names = [t for t in tok[1:] if "=" not in t]
    if not names:
        raise MeasureError(f"{where}: instance line without a subcircuit: {line!r}")
    return tok[0].lower(), names[-1].lower()


def instances(root=ROOT, top=TOP):
    """Every transistor of `top` (rx_lane), flattened: a list of Device in netlist order."""
    subs = subcircuits(root)
    out = []

    def walk(name, prefix, stack):
        if name not in subs:
            raise MeasureError(f"subcircuit {name} is not defined in cells/ or levels/"
                               + (f" (used by {stack[-1]})" if stack else ""))
        if name in stack:
            raise MeasureError(f"instance loop: {' -> '.join(stack + [name])}")
        for where, s in subs[name]:
            c = s[0].lower()
            if c == ".":
                continue
            if c == "x":
                inst, target = _instance_target(where, s)
                walk(target, prefix + inst + ".", stack + [name])
            elif c == "n":
                try:
                    model, l, nfin, mult = device_params(s)
                except MeasureError as exc:
                    raise MeasureError(f"{where}: {exc}") from None
                out.append(Device(prefix + s.split()[0].lower(), model, l, nfin, mult,
                                  sigma(l, nfin, mult)))
            elif any(_MODEL.match(t.lower()) for t in s.split()[1:]):
                raise MeasureError(f"{where}: a transistor model on a line that is not an N line: {s!r}")

    walk(top.lower(), "", [])
    seen = set()
    for d in out:
        if d.path in seen:
            raise MeasureError(f"two transistors share the path {d.path}")
        seen.add(d.path)
    return out


# ------------------------------------------------------------------------------------------
# Draws

def _die(die):
    if isinstance(die, bool) or not isinstance(die, (int, np.integer)) or die < 1:
        raise MeasureError(f"a die is a whole number of 1 or more, not {die!r}")
    return int(die)


def draw(die, path, sig):
    """One instance's delvtrand (V): N(0, sig) from default_rng([die, crc32(path)])."""
    rng = np.random.default_rng([_die(die), zlib.crc32(path.encode())])
    return float(rng.normal(0.0, sig))


def draws(die, root=ROOT, devices=None):
    """{path: delvtrand (V)} of die `die` for every transistor of rx_lane (netlist order);
    `devices` (a list of Device) in place of reading root."""
    die = _die(die)
    devs = instances(root) if devices is None else devices
    return {d.path: draw(die, d.path, d.sigma) for d in devs}


def subset(table, under, as_prefix=""):
    """The draws whose path starts with `under` (e.g. "xsde."), that prefix replaced by
    `as_prefix` (a block bench's own instance path, e.g. "xs."). No match raises."""
    under = under.lower()
    out = {as_prefix.lower() + p[len(under):]: v for p, v in table.items() if p.startswith(under)}
    if not out:
        raise MeasureError(f"no draw under {under!r}")
    return out


def alter_lines(table, top=""):
    """ngspice control lines, one a device, to put before `op` or `tran`:
    `alter @n.{top}.{path}[delvtrand] = {v:.6e}` (without top: `alter @n.{path}[...]`). ngspice
    names a device of a subcircuit by its letter, then the instance path; a device at the deck's
    top level (a path without a dot, and no top) keeps its own name: `alter @{path}[...]`."""
    top = top.lower().strip(".")
    lines = []
    for p, v in table.items():
        if not math.isfinite(v):
            raise MeasureError(f"draw of {p} is not finite: {v!r}")
        if not p or p.split(".")[-1][:1] != "n" or p.startswith(".") or ".." in p:
            raise MeasureError(f"not a transistor path: {p!r}")
        full = f"{top}.{p}" if top else p
        name = f"n.{full}" if "." in full else full
        lines.append(f"alter @{name}[delvtrand] = {v:.6e}")
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m kascaderx.mismatch",
                                 description="Die K's mismatch draws of rx_lane's transistors.")
    ap.add_argument("--die", type=int, required=True)
    ap.add_argument("--under", default="", help="only paths under this prefix, e.g. xsde.")
    ap.add_argument("--root", default=str(ROOT))
    a = ap.parse_args(argv)
    devs = instances(a.root)
    table = draws(a.die, devices=devs)
    under = a.under.lower()
    rows = [d for d in devs if d.path.startswith(under)]
    if not rows:
        raise MeasureError(f"no transistor under {under!r}")
    print(f"# die {a.die}: {len(rows)} transistors{' under ' + under if under else ''} of rx_lane "
          f"(of {len(devs)}); sigma = 30 mV x sqrt(20 nm / L) / sqrt(nfin x m)")
    print(f"{'path':40s} {'model':10s} {'l_nm':>6s} {'nfin':>5s} {'m':>4s} {'sigma_mv':>9s} {'draw_mv':>9s}")
    for d in rows:
        print(f"{d.path:40s} {d.model:10s} {d.l * 1e9:6.0f} {d.nfin:5g} {d.m:4g} "
              f"{d.sigma * 1e3:9.3f} {table[d.path] * 1e3:9.3f}")
    return 0


if __name__ == "__main__":
    from kascaderx.errors import run_main
    sys.exit(run_main("mismatch", main))
