"""The matched blocks' results, measured once a sign-off run and corner and read by every bench
that needs them.

Bench `lane` and bench `model` both run the link model at their corner (model.measure_and_model),
and both measure the same matched blocks for it: the channel's pulse, the pulse and step runs of
channel and front end at each boost code, the front end's small-signal transfer, the slicer's
light run, the front end's 20-sample offset run and the device noise (about 8 CPU minutes a
corner). The two benches' decks at one corner differ only in the folder they are written to; the
circuits, corner, options, seeds and code are the same, so the results are the same to the bit.

The store keeps each result under a key: the SHA-256 of everything the result depends on
(run_fingerprint: the header signoff wrote and the kit files it includes, the cells' netlist
without its comment lines, the start-up file and the OSDI model it loads, the corner's name,
supply, temperature and wire-load scale, the channel file, every file of kascaderx/, cells/,
levels/ and benches/fixtures/, and the simulator's version) and the block's own name and
arguments. The first bench to need a key measures the block under an exclusive lock on it and
writes the result beside the key; a bench that needs the same key reads it (and waits on the
lock while the first is still measuring). Anything that differs (a patched cell in a planted
fault's copy, another corner, an edited file) gives another key and a new measurement.

Where it lives: under signoff, in the run's own folder, `<run>/blocks` beside `<run>/spec`
(build/signoff/kascaderx/blocks; a fault's copy has its own), which signoff empties at the start
of every run, so no result outlives the run that made it. Outside signoff the store is off and
every bench measures its own blocks, unless KASCADERX_BLOCK_STORE names a folder (the tests).

An entry that cannot be read, or whose recorded key is not its own, is an error (StoreError),
never a silent new measurement.
"""

from __future__ import annotations

import fcntl
import hashlib
import json
import os
import pathlib
import pickle
import re
import subprocess

from kascaderx.errors import KascaderxError

ROOT = pathlib.Path(__file__).resolve().parents[1]
# The project's files that a block's result can depend on: the measurement code, the cells, the
# levels the decks include and the bench fixtures (the channel among them).
SOURCES = ("kascaderx/*.py", "cells/*.sp", "levels/*.sp", "benches/fixtures/*")
ENV_STORE = "KASCADERX_BLOCK_STORE"
_INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+['\"]?([^'\"\s]+)", re.I)
_OSDI = re.compile(r"^\s*osdi\s+['\"]?([^'\"\s]+)", re.I)


class StoreError(KascaderxError):
    """A store entry or an input of a key that cannot be read."""


def store_folder(environ=None):
    """The store's folder: KASCADERX_BLOCK_STORE when set; under signoff (SIGNOFF_DIR =
    <run>/spec/<bench>/<corner>[/...]) the folder `blocks` beside the nearest `spec` above the
    bench's folder; otherwise None (no store)."""
    env = os.environ if environ is None else environ
    if env.get(ENV_STORE):
        return pathlib.Path(env[ENV_STORE]).resolve()
    d = env.get("SIGNOFF_DIR")
    if not d:
        return None
    p = pathlib.Path(d).resolve()
    for anc in list(p.parents)[:3]:
        if anc.name == "spec":
            return anc.parent / "blocks"
    return None


def _read(path, what):
    try:
        return pathlib.Path(path).read_bytes()
    except OSError as exc:
        raise StoreError(f"{what} {path} cannot be read ({exc.strerror or exc})") from None


def _without_comments(text):
    """Netlist text without its comment lines (a first non-blank `*`) and blank lines: the
    simulator reads neither, and the benches' netlists differ only in their title comment."""
    return "\n".join(line for line in text.splitlines()
                     if line.strip() and not line.lstrip().startswith("*"))


_NGSPICE_VERSION = None


def ngspice_version():
    """The first line of `ngspice --version` that names ngspice (read once)."""
    global _NGSPICE_VERSION
    if _NGSPICE_VERSION is None:
        try:
            out = subprocess.run(["ngspice", "--version"], capture_output=True, text=True,
                                 timeout=60)
        except (OSError, subprocess.TimeoutExpired) as exc:
            raise StoreError(f"ngspice --version cannot be run ({exc})") from None
        lines = [ln.strip() for ln in (out.stdout + out.stderr).splitlines() if "ngspice" in ln.lower()]
        if not lines:
            raise StoreError("ngspice --version names no version")
        _NGSPICE_VERSION = lines[0]
    return _NGSPICE_VERSION


def run_fingerprint(run, root=ROOT):
    """SHA-256 (hex) of everything a matched block's result at this run depends on (the module's
    docstring lists it). Every file named must be readable (StoreError)."""
    h = hashlib.sha256()

    def add(tag, data):
        if isinstance(data, str):
            data = data.encode()
        h.update(tag.encode() + b"\0" + len(data).to_bytes(8, "little") + data)

    header = _read(run.header, "the run's header").decode(errors="replace")
    add("header", header)
    for line in header.splitlines():
        m = _INCLUDE.match(line)
        if m:
            add(f"header include {m.group(1)}", _read(m.group(1), "the header's include"))
    netlist = _read(run.netlist, "the run's netlist").decode(errors="replace")
    add("netlist", _without_comments(netlist))
    init_dir = (getattr(run, "env", None) or {}).get("SPICE_USERINIT_DIR")
    if init_dir:
        init = pathlib.Path(init_dir) / ".spiceinit"
        if init.is_file():
            text = _read(init, "the start-up file").decode(errors="replace")
            add("spiceinit", text)
            for line in text.splitlines():
                m = _OSDI.match(line)
                if m:
                    add(f"osdi {m.group(1)}", _read(m.group(1), "the start-up file's OSDI model"))
    add("corner", json.dumps([run.corner, float(run.vdd), float(run.temp),
                              float(getattr(run, "wsens", 1.0))]))
    add("channel", _read(run.channel, "the run's channel file"))
    root = pathlib.Path(root)
    for pattern in SOURCES:
        for f in sorted(root.glob(pattern)):
            if f.is_file():
                add(f"source {f.relative_to(root)}", _read(f, "the project file"))
    add("ngspice", ngspice_version())
    return h.hexdigest()


def block_key(fingerprint, block, args):
    """The key of one block's result: the run's fingerprint, the block's name and its arguments
    (JSON, keys sorted)."""
    if not re.fullmatch(r"[a-z0-9_]+", block):
        raise StoreError(f"a block's name is lower-case letters, digits and '_', not {block!r}")
    text = json.dumps({"run": fingerprint, "block": block, "args": args}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


def _load(entry, key):
    try:
        with open(entry, "rb") as f:
            rec = pickle.load(f)
    except Exception as exc:  # a truncated or foreign file: never a silent re-measurement
        raise StoreError(f"block store entry {entry} cannot be read ({type(exc).__name__}: {exc})") from None
    if not isinstance(rec, dict) or rec.get("key") != key or "value" not in rec:
        raise StoreError(f"block store entry {entry} does not hold the result of its key")
    return rec


class Store:
    """The store at one run: fetch(block, args, make) -> (value, origin); origin is None when
    this call measured the block (make()), else the record of the bench that did ({"folder"
    its decks are in, "corner", "block"})."""

    def __init__(self, run, folder=None, root=ROOT):
        self.run = run
        self.folder = store_folder() if folder is None else pathlib.Path(folder)
        self.root = root
        self._fp = None

    @property
    def enabled(self):
        return self.folder is not None

    def fingerprint(self):
        if self._fp is None:
            self._fp = run_fingerprint(self.run, self.root)
        return self._fp

    def fetch(self, block, args, make, where=None):
        """The block's result: read from the store when an entry holds its key, else make()
        (under the key's lock) and stored; `where` is the folder make() writes its decks to,
        recorded as the entry's origin."""
        if not self.enabled:
            return make(), None
        key = block_key(self.fingerprint(), block, args)
        self.folder.mkdir(parents=True, exist_ok=True)
        entry = self.folder / f"{block}-{key}.pkl"
        with open(self.folder / f"{block}-{key}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if entry.exists():
                rec = _load(entry, key)
                return rec["value"], rec["origin"]
            value = make()
            rec = {"key": key, "block": block, "args": args, "value": value,
                   "origin": {"folder": str(where or self.run.folder), "corner": self.run.corner,
                              "block": block}}
            tmp = entry.with_name(entry.name + f".{os.getpid()}.tmp")
            with open(tmp, "wb") as f:
                pickle.dump(rec, f, protocol=pickle.HIGHEST_PROTOCOL)
            os.replace(tmp, entry)
            return value, None


def origin_lines(reused):
    """The comment lines a bench prints for the blocks it read from the store ({block: origin},
    as measure_and_model's "reused_blocks" holds them), sorted by block."""
    return [f"# {name}: read from the run's block store (kascaderx/blockstore.py), measured at "
            f"{o['corner']} in {o['folder']}; this bench's cpu for it is its own share, about 0"
            for name, o in sorted(reused.items())]
