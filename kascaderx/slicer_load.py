"""The pulse decks' slicer load (cells/slicer_load.sp) against the whole slicer (cells/slicer.sp):
which of the cell's transistors it keeps under their own names, which it merges by state into
one device, which it drops; and a die's draws mapped onto it (load_draws).

Every transistor of the cell is in exactly one of the three sets, and every transistor of the
load is either kept (a name of the cell, its line the cell's but for the trim gates that code 32
ties to a rail: TIED) or merged (MERGED, its multiplier the sum of its parts'). check() holds
both files to that and raises MeasureError where they part; load_draws() calls it, so a cell
that gains, loses or renames a device fails the pulse runs with one line instead of leaving a
draw on nothing or a device without its draw.
"""

from __future__ import annotations

import pathlib

from kascaderx import mismatch
from kascaderx.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELL_FILE = ROOT / "cells" / "slicer.sp"
LOAD_FILE = ROOT / "cells" / "slicer_load.sp"
CELL = "slicer"
LOAD = "slicer_load"
PORTS = ("in_p", "in_n", "ck", "cal", "ib", "vdd", "vss")

# The trim code lines at code 32 (t_5 high, the rest low) and their inverses: the rail each
# ties to in the load.
TIED = {**{f"t_{k}": "vss" for k in range(5)}, "t_5": "vdd",
        **{f"tb_{k}": "vdd" for k in range(5)}, "tb_5": "vss",
        # the threshold DAC at code 0: h_0..h_5 low, so its enable en low
        "en": "vss"}

# The fixed cell and bits 0..4 of the trim DAC, by state at code 32 (lower case).
_LOW = ("f", "0", "1", "2", "3", "4")
MERGED = {
    "nmtr_p": tuple(f"ntr_{b}p" for b in _LOW),                              # sources on di_p, on
    "nmtr_sp": ("ntr_sfp",) + tuple(f"ntr_s{b}p" for b in _LOW[1:]),         # their switches, on
    "nmtr_kp": ("ntr_kfp",) + tuple(f"ntr_k{b}p" for b in _LOW[1:]),         # their parks, off
    "nmtr_n": tuple(f"ntr_{b}n" for b in _LOW),                              # sources on di_n, parked
    "nmtr_sn": ("ntr_sfn",) + tuple(f"ntr_s{b}n" for b in _LOW[1:]),         # their switches, off
    "nmtr_kn": ("ntr_kfn",) + tuple(f"ntr_k{b}n" for b in _LOW[1:]),         # their parks, on
}

# The threshold DAC at code 0 (h_0..h_5 low) is behind its two switches onto di_p and di_n
# (Nh_ap, Nh_an: en low, off), kept as drawn with their far nodes tied to vss.

# Dropped, with their draws: the NOR latch (it only holds the decision, which the pulse runs do
# not read) and the trim code inverters (static at code 32; what they drove is tied to the same
# rails).
DROPPED = (tuple(f"nnr_{s}{k}" for s in "np" for k in range(1, 5))
           + tuple(f"ntb_{k}{s}" for k in range(6) for s in "np")
           # and the rest of the threshold DAC: at code 0 its switches onto di_p and di_n are
           # off, and what lies behind them (sources, their switches and parks, the sign
           # switches, the code inverters) holds static levels and reaches neither node
           + ("nhs_n", "nhs_p", "nh_gn", "nh_gp", "nhe_n", "nhe_p", "nhg_t", "nhg_d")
           + tuple(f"nhz_{s}{k}" for s in "np" for k in range(6))
           + tuple(f"nh_{d}{k}" for k in range(6) for d in ("", "m", "b")))


def _devices(path, name):
    """{device name (lower case): its token list} of subcircuit `name` in `path`, and the
    subcircuit's ports. Raises on a missing file or subcircuit."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise MeasureError(f"cannot read {path}: {exc}") from exc
    ports, devs, inside, found = None, {}, False, False
    for _, s in mismatch._logical_lines(text, path.name):
        tok = s.split()
        low = [t.lower() for t in tok]
        if low[0] == ".subckt":
            inside = len(low) > 1 and low[1] == name
            if inside:
                found, ports = True, low[2:]
            continue
        if low[0] == ".ends":
            inside = False
            continue
        if inside and low[0][:1] == "n":
            if low[0] in devs:
                raise MeasureError(f"{path.name}: device {tok[0]} twice in {name}")
            devs[low[0]] = low
    if not found:
        raise MeasureError(f"{path.name}: no subcircuit {name}")
    return devs, ports


def _mult(tok):
    return mismatch.device_params(" ".join(tok))[3]


def _without_m(tok):
    return [t for t in tok[5:] if not t.startswith("m=")]


def check(cell_file=CELL_FILE, load_file=LOAD_FILE):
    """The load's devices against the cell's (module docstring). Returns (kept names, merged
    {name: parts}, dropped names); raises MeasureError with the first disagreement."""
    cell, _ = _devices(cell_file, CELL)
    load, ports = _devices(load_file, LOAD)
    if tuple(ports) != PORTS:
        raise MeasureError(f"{LOAD}'s ports are {' '.join(ports)}, not {' '.join(PORTS)}")
    parts = [p for ps in MERGED.values() for p in ps]
    sets = {"merged": set(parts), "dropped": set(DROPPED)}
    if len(parts) != len(set(parts)) or len(DROPPED) != len(set(DROPPED)) or sets["merged"] & sets["dropped"]:
        raise MeasureError("a slicer device is named twice among the merged and dropped")
    for what, names in sets.items():
        missing = sorted(names - set(cell))
        if missing:
            raise MeasureError(f"{what} device {missing[0]} is not in {CELL}")
    kept = [n for n in load if n not in MERGED]
    for n in kept:
        if n not in cell:
            raise MeasureError(f"{LOAD} device {n} is neither the cell's nor a merged one")
        if n in sets["merged"] or n in sets["dropped"]:
            raise MeasureError(f"{LOAD} keeps {n}, which is listed as merged or dropped")
        want = [TIED.get(t, t) if i == 2 else t for i, t in enumerate(cell[n])]
        if load[n] != want:
            raise MeasureError(f"{LOAD} device {n} is not the cell's: {' '.join(load[n])} against "
                               f"{' '.join(want)}")
    rest = sorted(set(cell) - set(kept) - sets["merged"] - sets["dropped"])
    if rest:
        raise MeasureError(f"{CELL} device {rest[0]} is neither kept, merged nor dropped in {LOAD}")
    for name, ps in MERGED.items():
        if name not in load:
            raise MeasureError(f"{LOAD} lacks the merged device {name}")
        d = load[name]
        for p in ps:
            c = cell[p]
            gate = TIED.get(c[2], c[2])
            if (c[4], c[5], _without_m(c), gate) != (d[4], d[5], _without_m(d), d[2]):
                raise MeasureError(f"{LOAD} merged device {name} differs from its part {p} in "
                                   "bulk, model, size or gate level")
        total = sum(_mult(cell[p]) for p in ps)
        if abs(_mult(d) - total) > 1e-9:
            raise MeasureError(f"{LOAD} merged device {name} has m={_mult(d):g}, its parts "
                               f"{total:g}")
    return kept, dict(MERGED), tuple(DROPPED)


def load_draws(table, cell_file=CELL_FILE, load_file=LOAD_FILE):
    """One slicer's draws ({device name: V}, names as cells/slicer.sp writes them, lower case)
    mapped onto slicer_load: a kept device's draw as it is; a merged device's, the unit-weighted
    mean of its parts' (weights: each part's m; it holds their summed current to first order);
    a dropped device's, dropped. A draw of a name the cell does not have, or a device of the
    cell without its draw, raises: the table is not of this cell."""
    kept, merged, dropped = check(cell_file, load_file)
    cell, _ = _devices(cell_file, CELL)
    table = {k.lower(): float(v) for k, v in table.items()}
    unknown = sorted(set(table) - set(cell))
    if unknown:
        raise MeasureError(f"a draw of {unknown[0]}, which {CELL} does not have")
    lacking = sorted(set(cell) - set(table))
    if lacking:
        raise MeasureError(f"no draw of {CELL} device {lacking[0]}")
    out = {n: table[n] for n in kept}
    for name, ps in merged.items():
        w = [_mult(cell[p]) for p in ps]
        out[name] = sum(wi * table[p] for wi, p in zip(w, ps)) / sum(w)
    return out
