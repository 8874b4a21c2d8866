"""The routed logic's switching activity from a trained run, for the flow's power report.

The logic bench (benches/logic.py) writes a VCD of rx_logic's top-level nets in the RTL over its
trained 0 ppm case, from reset on, with a window marker (act_q) over the words after training.
Names in the RTL are not the routed netlist's (the netlist is flat, its cells and nets are the
synthesis tool's and the flow's, and the clock tree, buffers and hold cells have no RTL name), so
the power tool cannot take the RTL's activity pin by pin. Instead this replays the run on the
routed netlist: the RTL's inputs, cycle by cycle from reset, drive results/.../6_final.v in Icarus
(the kit's combinational models, flow/sim_seq.v's flip-flops, zero delay; flow/activity_tb.v),
once with every flip-flop powering up at 0 and once at 1, every output bit that the RTL knew is
compared with the netlist's at every 2 GHz cycle in both (a single difference fails: the replay
would not be the run), and a VCD of every cell pin over the window comes out of the first, which the read-back (flow/readback.tcl) reads into the timer's power with read_vcd.

    replay(rtl_vcd, netlist, flow_home, folder) -> dict (see replay's doc)
Every failure (a missing or unreadable file, a window the record does not close, clocks that are
not the bench's, an input that is unknown, a simulator error, a difference) raises ActivityError.
"""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from kascaderx import pi_code  # noqa: E402
from kascaderx import vcd as vcdlib  # noqa: E402
from kascaderx.errors import KascaderxError  # noqa: E402

TB = ROOT / "flow" / "activity_tb.v"
SEQ_MODELS = ROOT / "flow" / "sim_seq.v"
# The kit's combinational models (its flip-flops come from flow/sim_seq.v) and its physical-only
# cells' empty modules, under the flow's platform folder.
KIT_MODELS = ["asap7sc7p5t_AO_RVT_TT_201020.v", "asap7sc7p5t_INVBUF_RVT_TT_201020.v",
              "asap7sc7p5t_OA_RVT_TT_201020.v", "asap7sc7p5t_SIMPLE_RVT_TT_201020.v", "empty.v"]
CK2G_PS, WORD_PS = 500, 2000
# flow/activity_tb.v's stimulus bits, most significant first, and its outputs in OUT_ORDER
INPUTS = (["rst_n"] + [f"d_{k}" for k in range(7, -1, -1)] + [f"e_{k}" for k in range(7, -1, -1)]
          + ["reg_wr", "reg_addr", "reg_wdata"])
# (the interpolator code as its 20 decoded enables, pi_ip_0 .. pi_qm_e in kascaderx/pi_code.py's
# bit order)
OUTPUTS = (["word", "reg_rdata", "b1_0", "b1_1", "b2_0", "b2_1", "cal", "tx_idle"]
           + [f"{t}_{k}" for t in ("tde", "tdo", "tee", "teo") for k in range(6)]
           + pi_code.names("pi") + [f"tfe_{k}" for k in range(6)]
           + [f"tsk_{k}" for k in range(4)])
IN_BITS, OUT_BITS = 39, 108
SCOPE = "activity_tb/u_rx"     # the netlist's scope in the replay's VCD (read_vcd -scope)


class ActivityError(KascaderxError):
    """An activity record or replay that cannot be read or does not hold."""


def _prefix(v):
    """The RTL record's scope of rx_logic (the one holding rst_n and ck2g) and of the marker."""
    tops = [n[:-len(".rst_n")] for n in v.names if n.endswith(".rst_n")]
    tops = [t for t in tops if t + ".ck2g" in v.names and t + ".ck500m" in v.names]
    if len(tops) != 1:
        raise ActivityError(f"the record holds {len(tops)} scopes with rx_logic's ports, not one")
    top = tops[0]
    marker = top.rsplit(".", 1)[0] + ".act_q" if "." in top else "act_q"
    if marker not in v.names:
        raise ActivityError(f"the record has no activity window marker ({marker})")
    return top, marker


def _edges(v, name, until):
    """Times of the rising and the falling changes of a 1-bit variable up to until (ps)."""
    rise, fall = [], []
    prev = None
    for t, val in v.changes(name):
        if t > until:
            break
        if prev is not None and val != prev:
            if val == "1":
                rise.append(t)
            elif val == "0":
                fall.append(t)
            else:
                raise ActivityError(f"{name} is {val!r} at {t} ps")
        prev = val
    return rise, fall


def window(v):
    """(t_start, t_end, words, td_ps) of the record's activity window, checked: the marker high
    once, over whole word periods, on the clocks of the logic bench's top (ck2g rising at 500 i ps,
    ck500m rising td after every fourth ck2g rising edge, 0 <= td < 500)."""
    top, marker = _prefix(v)
    ch = [(t, val) for t, val in v.changes(marker)]
    highs = [(t, val) for t, val in ch if val == "1"]
    if ch[0][1] != "0" or len(highs) != 1:
        raise ActivityError(f"the window marker is not low then high once ({ch[:4]})")
    k = ch.index(highs[0])
    if k + 1 >= len(ch) or ch[k + 1][1] != "0":
        raise ActivityError("the activity window does not close in the record")
    t0, t1 = ch[k][0], ch[k + 1][0]
    r2, f2 = _edges(v, top + ".ck2g", t1)
    r5, _ = _edges(v, top + ".ck500m", t1)
    if not r2 or any(t != CK2G_PS * (j + 1) for j, t in enumerate(r2)) or \
            any(t != CK2G_PS * (j + 1) + CK2G_PS / 2 for j, t in enumerate(f2)):
        raise ActivityError("ck2g in the record is not the logic bench's 2 GHz clock")
    if not r5:
        raise ActivityError("ck500m never rises in the record")
    td = r5[0] - WORD_PS
    if not 0 <= td < CK2G_PS or any(t != WORD_PS * (j + 1) + td for j, t in enumerate(r5)):
        raise ActivityError("ck500m in the record is not the logic bench's word clock")
    if (t0 - td) % WORD_PS or (t1 - td) % WORD_PS or t1 <= t0:
        raise ActivityError(f"the window [{t0}, {t1}) ps is not whole word periods")
    if v.end_ps < t1:
        raise ActivityError("the record ends before the window's end")
    return t0, t1, int((t1 - t0) // WORD_PS), int(td)


def stimulus(v):
    """The replay's cycles from the RTL record: (stim, expected, (t0, t1, words, td)). stim[i] is
    the 39-bit input vector of 2 GHz cycle i as a hex string (as of ck2g's fall at 250 + 500 i
    ps), expected[i] the 108 output bits (MSB first, '0' / '1' / 'x') as of the rising edge that
    ends cycle i (500 (i + 1) ps); cycles up to the window's end."""
    top, _ = _prefix(v)
    t0, t1, words, td = window(v)
    for n in INPUTS + OUTPUTS:
        if top + "." + n not in v.names:
            raise ActivityError(f"the record has no {n} of rx_logic")
    widths = [v.width(top + "." + n) for n in INPUTS]
    if sum(widths) != IN_BITS or sum(v.width(top + "." + n) for n in OUTPUTS) != OUT_BITS:
        raise ActivityError("rx_logic's ports in the record are not the replay's widths")
    cycles = int((t1 - 250) // CK2G_PS) + (1 if (t1 - 250) % CK2G_PS else 0)
    stim, expected = [], []
    for i in range(cycles):
        bits = "".join(v.value_at(top + "." + n, 250 + CK2G_PS * i) for n in INPUTS)
        if set(bits) - {"0", "1"}:
            raise ActivityError(f"an input of cycle {i} is unknown in the record: the run "
                                f"cannot be replayed")
        stim.append(f"{int(bits, 2):010x}")
        expected.append("".join(v.value_at(top + "." + n, CK2G_PS * (i + 1)) for n in OUTPUTS))
    return stim, expected, (t0, t1, words, td)


def compare(expected, got):
    """(cycles compared, bits compared, differences, first difference or None) of the netlist's
    outputs (binary lines as activity_tb writes them, x or z where unknown) against the RTL's
    (bit strings, MSB first). Only bits the RTL knew are compared; one the netlist does not know
    is a difference. A missing line is a difference of its cycle."""
    bits = diffs = cycles = 0
    first = None
    for i, exp in enumerate(expected):
        if i >= len(got):
            diffs += 1
            first = first or (i, "no line from the netlist")
            continue
        g = got[i].strip().lower()
        if len(g) != len(exp) or set(g) - set("01xz"):
            raise ActivityError(f"line {i} of the netlist's outputs is not {len(exp)} bits: {g!r}")
        known = [(a, b) for a, b in zip(exp, g) if a in "01"]
        if not known:
            continue
        cycles += 1
        bits += len(known)
        bad = sum(1 for a, b in known if a != b)
        if bad:
            diffs += bad
            if first is None:
                first = (i, f"RTL {exp} netlist {g}")
    return cycles, bits, diffs, first


def replay(rtl_vcd, netlist, flow_home, folder, timeout_s=1800):
    """Replay the record rtl_vcd on netlist (the routed 6_final.v) in folder; returns
    {"vcd": the netlist's VCD over the window, "scope": SCOPE, "t_start_ps", "t_end_ps",
     "words", "td_ps", "cycles", "cycles_compared", "bits_compared"}."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        v = vcdlib.read(rtl_vcd)
    except vcdlib.VcdError as exc:
        raise ActivityError(f"the activity record cannot be read: {exc}")
    stim, expected, (t0, t1, words, td) = stimulus(v)
    netlist = pathlib.Path(netlist).resolve()
    if not netlist.is_file():
        raise ActivityError(f"no routed netlist ({netlist})")
    kit = pathlib.Path(flow_home) / "platforms" / "asap7" / "verilog" / "stdcell"
    models = [kit / m for m in KIT_MODELS]
    for m in models + [TB, SEQ_MODELS]:
        if not m.is_file():
            raise ActivityError(f"no simulation model {m}")
    stim_f = folder / "stim.hex"
    stim_f.write_text("\n".join(stim) + "\n")
    # Two runs, every flip-flop powering up at 0 and then at 1: each must give the RTL's outputs.
    # The first one's VCD is the activity (the two differ only before the reset has acted).
    for powerup in (0, 1):
        tag = f"powerup{powerup}"
        outs_f = folder / f"outs_{tag}.txt"
        vcd_f = folder / ("gate.vcd" if powerup == 0 else f"gate_{tag}.vcd")
        for f in (outs_f, vcd_f):
            if f.exists():
                f.unlink()
        sim = folder / f"activity_{tag}.vvp"
        cmd = ["iverilog", "-g2005", "-o", str(sim), "-s", "activity_tb", f"-DPOWERUP=1'b{powerup}",
               f"-Pactivity_tb.TD_PS={td}", f"-Pactivity_tb.CYCLES={len(stim)}",
               f"-Pactivity_tb.T_START={t0}", f"-Pactivity_tb.T_END={t1}",
               str(TB), str(SEQ_MODELS), *map(str, models), str(netlist)]
        out = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout_s)
        (folder / f"build_{tag}.log").write_text(out.stdout + out.stderr)
        if out.returncode != 0:
            raise ActivityError(f"the netlist does not build for the replay: "
                                f"{out.stderr.strip()[-400:]}")
        out = subprocess.run(["vvp", "-n", str(sim), f"+stim={stim_f}", f"+outs={outs_f}",
                              f"+vcd={vcd_f}"], capture_output=True, text=True,
                             timeout=timeout_s, cwd=folder)
        (folder / f"sim_{tag}.log").write_text(out.stdout + out.stderr)
        if out.returncode != 0 or not outs_f.is_file() or not vcd_f.is_file():
            raise ActivityError(f"the replay did not run (exit {out.returncode}); see "
                                f"{folder / ('sim_' + tag + '.log')}")
        got = outs_f.read_text().split()
        cycles, bits, diffs, first = compare(expected, got)
        if diffs:
            raise ActivityError(f"the routed netlist's outputs differ from the RTL's in the "
                                f"replay from power-up {powerup}: {diffs} bits, first at cycle "
                                f"{first[0]} ({first[1]})")
        if powerup == 1:
            vcd_f.unlink()
        else:
            result = (cycles, bits, folder / "gate.vcd")
    cycles, bits, vcd_f = result
    # every cycle from the window's start on must have been compared in full
    win0 = int((t0 - 250) // CK2G_PS)
    full = sum(1 for e in expected[win0:] if set(e) <= {"0", "1"})
    if full != len(expected) - win0 or cycles < len(expected) - win0:
        raise ActivityError("the RTL's outputs are not all known over the window")
    return {"vcd": vcd_f, "scope": SCOPE, "t_start_ps": t0, "t_end_ps": t1, "words": words,
            "td_ps": td, "cycles": len(stim), "cycles_compared": cycles, "bits_compared": bits}
