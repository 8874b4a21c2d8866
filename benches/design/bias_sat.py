#!/usr/bin/env python3
"""kascaderx bias_gen: the saturation margin |vds| - |vdsat| of every mirror output of bias_gen (a
device of the cell whose gate is one of the cell's diodes), at the lane's operating point of each
block that it feeds (a design check, schematic; not a sign-off bench). The cell's other devices
that are not diodes (the slicer branch's replica Nsrep, gate at vdd) are printed and not held.

Two operating points a corner, each on the blocks' own bias diodes:
  - the front end (kascaderx/frontend_meas.py's deck: the front end with its lane load at boost
    code 0, trim code 32, the pads at rest), for the front-end, slicer and reference branches;
  - the interpolators (kascaderx/pi_meas.py's light chain deck, code 0, its operating point), for
    the interpolator mirrors Nppid and Nppie, whose loads are the slices' own bias diodes (the
    front-end deck ends those two lines in stand-in diodes).
Each device is read in the deck where its load is the real one: Nppid and Nppie (and any device
whose drain is on ib_pid or ib_pie) from the interpolator deck, the rest from the front-end deck.
The devices and their nets are read from cells/bias_gen.sp itself.

    build/venv/bin/python benches/design/bias_sat.py CORNER [TEMP_C]

TEMP_C replaces the corner's temperature (the corners' ends are 0 and 100 C), so that a process
corner can be checked at both temperature ends. Prints one line a device (margin in mV, vds,
vdsat, current of all its units) and the least; exits 1 when a margin is below MIN_MARGIN_MV or a figure cannot
be read. Runs in build/design/bias_sat/CORNER[_TEMP]/."""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from kascaderx import runenv, mismatch, pi_meas, frontend_meas as fm  # noqa: E402

MIN_MARGIN_MV = 50.0
BIAS_PORTS = ["iref", "ib_ls", "ib_eq1", "ib_eq2", "ib_sde", "ib_sdo", "ib_see", "ib_seo", "ib_sdf",
              "ib_pid", "ib_pie", "vdd", "0"]
PI_NETS = ("ib_pid", "ib_pie")


def bias_devices():
    """[(name, kind, drain, gate, source)] of bias_gen's devices that are not diodes, their nets
    as the decks name them (a port by the deck's net, an internal net as xbias.NET)."""
    subs = mismatch.subcircuits(ROOT)
    heads = fm._subckt_headers(ROOT)
    if "bias_gen" not in subs:
        sys.exit("FAIL: cells/bias_gen.sp defines no bias_gen")
    pmap = dict(zip(heads["bias_gen"], BIAS_PORTS))
    net = lambda n: pmap.get(n, f"xbias.{n}")
    lines = [line.lower().split() for _, line in subs["bias_gen"]]
    diodes = {t[1] for t in lines if t[0].startswith("n") and t[1] == t[2]}
    out = []
    for t in lines:
        if not t[0].startswith("n"):
            continue
        d, g, s = t[1], t[2], t[3]
        if d == g:
            continue
        kind = "p" if "pmos" in t[5] else "n"
        mult = next((float(w.split("=", 1)[1]) for w in t[6:] if w.startswith("m=")), 1.0)
        out.append((t[0], kind, net(d), net(g), net(s), g in diodes, mult))
    if not any(o[5] for o in out):
        sys.exit("FAIL: no mirror output found in bias_gen")
    return out


def control(devs):
    nodes = sorted({n for _, _, d, _, s, *_ in devs for n in (d, s) if n not in ("0",)})
    lines = ["op"]
    lines += [f"print v({n})" for n in nodes]
    for name, *_ in devs:
        lines += [f"print @n.xbias.{name}[vdssat]", f"print @n.xbias.{name}[ids]"]
    return lines


def read_prints(text):
    vals = {}
    for ln in text.splitlines():
        m = re.match(r"\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", ln)
        if m:
            vals[m.group(1).lower()] = float(m.group(2))
    return vals


def margins(text, devs):
    vals = read_prints(text)
    out = {}
    for name, kind, d, g, s, _, mult in devs:
        get = lambda n: 0.0 if n == "0" else vals.get(f"v({n})")
        vd, vs = get(d), get(s)
        sat = vals.get(f"@n.xbias.{name}[vdssat]")
        ids = vals.get(f"@n.xbias.{name}[ids]")
        if None in (vd, vs, sat, ids):
            sys.exit(f"FAIL: {name}: a value was not printed (drain {d}, source {s})")
        vds = (vs - vd) if kind == "p" else (vd - vs)
        out[name] = (1e3 * (vds - abs(sat)), vds, abs(sat), abs(ids) * mult)
    return out


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    temp = float(sys.argv[2]) if len(sys.argv) > 2 else None
    tag = corner + (f"_{temp:g}" if temp is not None else "")
    folder = ROOT / "build" / "design" / "bias_sat" / tag
    run = runenv.standalone(corner, folder)
    if temp is not None:
        head = run.header.read_text()
        head, n = re.subn(r"(?m)^\.temp .*$", f".temp {temp:g}", head)
        if n != 1:
            sys.exit("FAIL: the header has no .temp line to replace")
        run.header.write_text(head)
        run.temp = temp
    devs = bias_devices()
    # the front end's deck: its operating point
    fe = folder / "fe_op.sp"
    lines = fm.deck_head(run, f"bias_gen operating point, front end load, {tag}") + [
        "Vsp src_p src_cm dc 0", "Vsn src_n src_cm dc 0", "Rsp src_p pad_p 50", "Rsn src_n pad_n 50",
        *fm.pads_load_control(0), *control(devs), "quit", ".endc", ".end"]
    fe.write_text("\n".join(lines) + "\n")
    fe_text = runenv.ngspice(fe, run, folder / "fe_op.log")
    # the interpolators' deck (light load, code 0): its operating point with the prints
    pi_deck = pi_meas.write_deck(run, folder / "pi_op.sp", [(0, 0.0, 500.0)], load="light",
                                 op_only=True)[0]
    txt = pi_deck.read_text()
    if "\nop\nprint all\n" not in txt:
        sys.exit("FAIL: the interpolator deck's operating-point control is not 'op / print all'")
    txt = txt.replace("\nop\nprint all\n", "\n" + "\n".join(control(devs)) + "\n")
    pi_deck.write_text(txt)
    pi_text = runenv.ngspice(pi_deck, run, folder / "pi_op.log")
    m_fe, m_pi = margins(fe_text, devs), margins(pi_text, devs)
    print(f"bias_gen mirror outputs at {corner}, {run.temp:g} C, vdd {run.vdd:g} V "
          f"(|vds| - |vdsat|, mV; read where the device's load is the block's own diode):")
    least = None
    for name, kind, d, g, s, held, _ in devs:
        src, m = ("pi", m_pi[name]) if d in PI_NETS else ("fe", m_fe[name])
        print(f"  {name:7s} {'pmos' if kind == 'p' else 'nmos'} on {d:9s} margin {m[0]:+7.1f}  "
              f"|vds| {m[1]:.3f} V  |vdsat| {m[2]:.3f} V  {1e6 * m[3]:7.2f} uA  ({src} deck)"
              + ("" if held else "  (not a mirror output: its gate is no diode's; reported only)"))
        if held and (least is None or m[0] < least[0]):
            least = (m[0], name)
    print(f"least margin {least[0]:+.1f} mV ({least[1]})")
    if least[0] < MIN_MARGIN_MV:
        sys.exit(f"FAIL: {least[1]} has {least[0]:+.1f} mV of saturation margin, below {MIN_MARGIN_MV:g} mV")


if __name__ == "__main__":
    main()
