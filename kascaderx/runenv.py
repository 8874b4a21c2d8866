"""The simulation set-up of a bench run: under `signoff` it is signoff's (SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SPICE_USERINIT_DIR); for a make target run outside it, this module
writes the same three things itself from the corner table of the locked limits file and the
cells of `cells/`, so a make target and a sign-off run simulate the same circuit.
"""

from __future__ import annotations

import os
import pathlib
import re
import subprocess
import tomllib
from dataclasses import dataclass
from kascaderx.errors import KascaderxError

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "kascaderx.limits.toml"
CELLS = ["rx_term", "lvl_shift", "fe_trim", "ctle_stage", "slicer", "pi_slice", "clk_buf", "clk_trim", "div2",
         "dff", "bias_gen", "inv_3n4p", "inv_2n3p", "ckbuf_inv3", "dfe_sel", "dfe_bias"]
LEVELS = ROOT / "levels"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


# Words in an ngspice log that void the run (an aborted run can still exit 0). A "singular
# matrix" warning is not one: ngspice prints it while gmin stepping finds an operating point it
# then reaches (a run that fails on it also prints an error or stops short, which the callers'
# end-time checks see).
LOG_ERRORS = ("error", "timestep too small", "aborted", "no convergence",
              "no such vector", "no such command", "undefined parameter", "undefined subcircuit",
              "unknown subckt", "unable to open", "could not find", "too few parameters",
              "too many parameters")


class SetupError(KascaderxError, RuntimeError):
    """A run that cannot be set up: unknown corner, missing kit, cell or channel."""


# The bench channel (off chip, the same at every corner). Every sign-off run uses it; a run
# outside signoff may name another file holding a `.subckt channel in_p in_n out_p out_n`.
FIXTURE_CHANNEL = ROOT / "benches" / "fixtures" / "channel.sp"
# The long bench channel of the DFE mode (specification, section 11): subcircuit `channel_long`,
# the same ports; a run on it includes the file that long_channel_file writes in its folder.
FIXTURE_CHANNEL_LONG = ROOT / "benches" / "fixtures" / "channel_long.sp"
LONG_SUBCKT = "channel_long"
LONG_FILE = "channel_long_as_channel.sp"


INCLUDE_LINE = re.compile(r"""^\.inc(?:lude)?\s+(?:"([^"]+)"|'([^']+)'|(\S+))""", re.IGNORECASE)


def _spice_lines(path, seen):
    """The lines of the SPICE file `path` with continuation lines (`+`) joined, and those of every
    file it includes (`.include` or `.inc`, a name quoted or not, relative to the including file's
    folder) that exists, each file once."""
    seen.add(path)
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    out = []
    for line in lines:
        out.append(line)
        m = INCLUDE_LINE.match(line)
        if m:
            target = (path.parent / pathlib.Path(next(g for g in m.groups() if g)).expanduser()).resolve()
            if target.is_file() and target not in seen:
                try:
                    out.extend(_spice_lines(target, seen))
                except OSError:
                    pass                    # ngspice names an include it cannot read
    return out


def check_channel(path):
    """The channel file `path`, resolved, after checking that it, with the files it includes,
    defines the subcircuit `channel` once, with four ports (transmitter end +, -, receiver end +,
    -); SetupError otherwise. Continuation lines (`+`) are joined; parameters (`name=value`, after
    an optional `params:`) are not ports."""
    path = pathlib.Path(path).expanduser().resolve()
    try:
        lines = _spice_lines(path, set())
    except OSError as exc:
        raise SetupError(f"channel file {path}: cannot be read ({exc.strerror or exc})") from None
    defs = [line.split() for line in lines
            if line.lower().startswith(".subckt") and len(line.split()) > 1
            and line.split()[1].lower() == "channel"]
    if not defs:
        raise SetupError(f"channel file {path}: no '.subckt channel in_p in_n out_p out_n'")
    if len(defs) > 1:
        raise SetupError(f"channel file {path}: '.subckt channel' is defined {len(defs)} times")
    ports = [w for w in defs[0][2:] if "=" not in w and w.lower() != "params:"]
    if len(ports) != 4:
        raise SetupError(f"channel file {path}: '.subckt channel' has {len(ports)} ports "
                         f"({' '.join(ports) or 'none'}), not 4 (in_p in_n out_p out_n)")
    return path


# How a path goes into a deck. On ngspice 45 (tests/test_spice_paths.py runs each case): a name in
# single quotes is read whole, spaces, `; ( ) # & * [ ] ? !` and non-ASCII letters included, by a
# netlist's `.include`, a control block's `wrdata` and a start-up file's `osdi`; in double quotes
# `.include` reads it but `osdi` keeps the quotes as part of the name (and `wrdata` too, writing
# nothing and saying only "No such file"). Even in single quotes the control block expands `$NAME`
# and a command in backquotes, drops `{` and `}`, and ends the name at a tab. A bare name ends at
# a space.
SPICE_BARE = re.compile(r"[A-Za-z0-9_./+-]+")
SPICE_UNQUOTABLE = set("$`{}'\"")


def spice_path(path):
    """The text that names `path` (as given, made absolute by the caller where it matters) in an
    ngspice deck, start-up file or control command: itself when it holds only letters, digits and
    `_ . / + -`, else itself in single quotes. A path holding a character that ngspice reads even
    inside quotes (`$`, a backquote, `{`, `}`, a quote, a tab, a line break or another control
    character) is refused (SetupError, one line) before anything runs."""
    text = str(path)
    if not text:
        raise SetupError("an empty path, which no deck can name")
    if bad := spice_unquotable(text):
        raise SetupError(f"path {text!r} holds {bad}, which an ngspice deck cannot name even in quotes; "
                         "rename or move it")
    return text if SPICE_BARE.fullmatch(text) else f"'{text}'"


def spice_unquotable(text):
    """The characters of `text` that spice_path refuses, each as Python writes it between quotes
    ('$', '\\t', ...), joined by spaces; '' when there is none."""
    return " ".join(repr(c) for c in sorted({c for c in str(text) if c in SPICE_UNQUOTABLE
                                             or not c.isprintable() or (c.isspace() and c != " ")}))


def include(path):
    """The deck line that includes the file `path` (spice_path)."""
    return f".include {spice_path(path)}"


@dataclass
class Run:
    corner: str
    vdd: float
    temp: float
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path
    env: dict
    # The scale of the wire loads on the equaliser output and slicer input nets (the
    # specification's `wsens`): 1 in every sign-off run; `make wire-sweep` sets 2.
    wsens: float = 1.0
    # The channel file that every deck with the channel includes (subcircuit `channel`, ports
    # in_p in_n out_p out_n): the bench fixture in every sign-off run.
    channel: pathlib.Path = FIXTURE_CHANNEL


def corners():
    """The corners of the locked limits file, by name."""
    with open(LIMITS, "rb") as f:
        table = tomllib.load(f)
    return {c["name"]: c for c in table["corner"]}


def from_signoff():
    """The run that signoff set up, or None outside signoff. The paths that the decks name (its
    header, netlist and folder, and the project's own files) are checked by spice_path first."""
    if "SIGNOFF_HEADER" not in os.environ:
        return None
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                "SIGNOFF_TEMP"):
        if not os.environ.get(key):
            raise SetupError(f"signoff run without {key}")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        spice_path(pathlib.Path(os.environ[key]).resolve())
    spice_path(ROOT)
    return Run(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
               float(os.environ["SIGNOFF_TEMP"]), pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve(),
               pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
               pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve(), dict(os.environ))


def standalone(corner, folder, cells=CELLS, wsens=1.0, channel=None):
    """Write header, netlist and start-up file for `corner` into `folder` (created); `wsens`
    is the run's wire-load scale on the equaliser output and slicer input nets; `channel` the
    channel file (default the bench fixture), checked by check_channel. Every path that the decks
    name (the folder, the project's own files, the kit's, the channel) is checked by spice_path
    before anything is written."""
    channel = check_channel(FIXTURE_CHANNEL if channel is None else channel)
    table = corners()
    if corner not in table:
        raise SetupError(f"unknown corner '{corner}'; corners: {' '.join(table)}")
    c = table[corner]
    model = pathlib.Path(PDK_ROOT) / "asap7" / "models" / "ngspice" / MODELS[c["process"]]
    osdi = pathlib.Path(PDK_ROOT) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    for need in (model, osdi):
        if not need.is_file():
            raise SetupError(f"kit file missing: {need} (is PDK_ROOT the ASAP7 kit's root?)")
    folder = pathlib.Path(folder).resolve()
    for path in (folder, ROOT, model, osdi, channel):
        spice_path(path)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    lines = [f"* {corner}", include(model), ".option seed=1", f".temp {c['temp']}",
             f".param vdd={c['vdd']}"]
    lines += [f".param {k}={v}" for k, v in c.get("params", {}).items()]
    header.write_text("\n".join(lines) + "\n")
    netlist = folder / "cells.spice"
    text = ["* The cells of this run, from cells/"]
    for cell in cells:
        path = ROOT / "cells" / f"{cell}.sp"
        if not path.is_file():
            raise SetupError(f"cell file missing: {path}")
        text.append(path.read_text())
    netlist.write_text("\n".join(text))
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi {spice_path(osdi)}\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    if not (isinstance(wsens, (int, float)) and 0.0 < float(wsens) < 10.0):
        raise SetupError(f"wsens {wsens!r} is not a scale between 0 and 10")
    return Run(corner, float(c["vdd"]), float(c["temp"]), header, netlist, folder, env,
               float(wsens), channel)


def long_channel_file(folder, fixture=FIXTURE_CHANNEL_LONG):
    """Write folder/LONG_FILE, which includes the long bench channel's file `fixture` and defines
    the subcircuit `channel` (the name every deck instantiates) as one instance of
    `channel_long`; return its path after check_channel. SetupError where the fixture is
    missing or defines no `.subckt channel_long` with four ports."""
    fixture = pathlib.Path(fixture).expanduser().resolve()
    if not fixture.is_file():
        raise SetupError(f"long channel file missing: {fixture}")
    defs = [line.split() for line in _spice_lines(fixture, set())
            if line.lower().startswith(".subckt") and len(line.split()) > 1
            and line.split()[1].lower() == LONG_SUBCKT]
    if len(defs) != 1 or len([w for w in defs[0][2:] if "=" not in w]) != 4:
        raise SetupError(f"long channel file {fixture}: no single four-port "
                         f"'.subckt {LONG_SUBCKT} in_p in_n out_p out_n'")
    folder = pathlib.Path(folder).resolve()
    spice_path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / LONG_FILE
    path.write_text(f"* the long bench channel ({fixture.name}) under the name the decks use\n"
                    f"{include(fixture)}\n"
                    ".subckt channel in_p in_n out_p out_n\n"
                    f"Xlong in_p in_n out_p out_n {LONG_SUBCKT}\n"
                    ".ends channel\n")
    return check_channel(path)


def long_channel_run(run, folder, fixture=FIXTURE_CHANNEL_LONG):
    """A copy of `run` (the same corner, header, netlist, environment and wsens) whose decks
    include the long bench channel (long_channel_file, written in `folder`); run itself is not
    changed. Under signoff too: the long channel is a second bench fixture (specification,
    section 11), which the benches run beside the bench channel in folders of their own."""
    import dataclasses
    return dataclasses.replace(run, channel=long_channel_file(folder, fixture))


def bench_run(corner, folder, cells=CELLS, wsens=1.0, channel=None):
    """A bench's run: signoff's when the bench runs under signoff (where wsens stays 1 and the
    channel is the bench fixture), else one written by standalone() for `corner` into `folder`
    with `channel` (default the fixture). Outside signoff a corner is needed (SetupError)."""
    run = from_signoff()
    if run is not None:
        if wsens != 1.0:
            raise SetupError("a sign-off run keeps wsens = 1; another wsens is for runs outside signoff")
        if channel is not None and pathlib.Path(channel).expanduser().resolve() != FIXTURE_CHANNEL:
            raise SetupError(f"a sign-off run uses the bench channel {FIXTURE_CHANNEL}; "
                             "--channel is for runs outside signoff")
        return run
    if not corner:
        raise SetupError("outside signoff, --corner is needed")
    return standalone(corner, folder, cells=cells, wsens=wsens, channel=channel)


def ngspice(deck, run, log):
    """Run ngspice in batch on `deck` in the run's folder; raise SetupError on a non-zero exit or
    an error in the log. An aborted run can still exit 0, so callers also check that the data
    they read reaches the stop time."""
    deck = pathlib.Path(deck).resolve()
    log = pathlib.Path(log)
    with open(log, "w") as f:
        proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, env=run.env,
                              stdout=f, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if any(w in line.lower() for w in LOG_ERRORS) and "no error" not in line.lower()]
    if proc.returncode != 0 or bad:
        raise SetupError(f"ngspice failed on {deck.name} (exit {proc.returncode}): "
                         + "; ".join(bad[:3]) + f" (log {log})")
    return text


def jobs():
    """How many ngspice runs a bench may keep side by side: KASCADERX_JOBS, default 2 (signoff
    already runs the three corners side by side on the machine's cores)."""
    try:
        n = int(os.environ.get("KASCADERX_JOBS", "2"))
    except ValueError as exc:
        raise SetupError("KASCADERX_JOBS is not a whole number") from exc
    return max(1, n)


def ngspice_many(decks, run, workers=None):
    """Run several decks side by side (one thread each), each logging beside itself as
    NAME.log; returns their logs' text in the decks' order and raises on the first failure."""
    from concurrent.futures import ThreadPoolExecutor
    decks = [pathlib.Path(d) for d in decks]
    with ThreadPoolExecutor(max_workers=workers or jobs()) as pool:
        futures = [pool.submit(ngspice, d, run, d.with_suffix(".log")) for d in decks]
        return [f.result() for f in futures]


def wsens_param(run):
    """The deck line that sets the wire-load scale of the equaliser output and slicer input nets
    (every deck that places those nets writes it; the cells read `wsens` as a parameter)."""
    return f".param wsens={float(getattr(run, 'wsens', 1.0)):g}"


def channel_include(run):
    """The deck line that includes the run's channel file (subcircuit `channel`)."""
    return include(run.channel)


def deck_head(run, title, levels=()):
    """The first lines of every bench deck: title, signoff's header and cell netlist, the levels
    named (files in levels/, without .sp) and the simulator options the blocks need (1 GOhm from
    every node to ground for the flip-flops' operating point, tight current and voltage
    tolerances for Newton's speed: docs/notes/lane-operating-point.md)."""
    lines = [f"* {title}", include(run.header), include(run.netlist)]
    for name in levels:
        path = LEVELS / f"{name}.sp"
        if not path.is_file():
            raise SetupError(f"level file missing: {path}")
        lines.append(include(path))
    lines.append(".option rshunt=1e9 itl1=500 abstol=1e-10 vntol=1e-5")
    return lines
