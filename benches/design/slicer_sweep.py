#!/usr/bin/env python3
"""slicer_sweep (design script): the no-mismatch trim sweep of the bench `slicer` alone (its
bench circuit, its sweep sessions), at one corner, to a chosen search resolution, on the cells
of cells/ or on a variant of them made by exact text substitutions in the run's netlist.

    build/venv/bin/python benches/design/slicer_sweep.py CORNER FOLDER [--res MV]
        [--codes all|ends|C,C,...] [--sub 'OLD=>NEW' ...] [--temp C] [--vdd V] [--rfac F]
        [--knob trim|h] [--hs 0|1]

--knob h sweeps the threshold DAC's code instead (trim at code 32, sign --hs, default high),
in one session from code 0 up (slicer_meas.h_job), and prints each code's shift against code 0.

`ends` is codes 32, 33, 31, 63 and 0 (the two reaches and the steps either side of code 32).
Each --sub must match exactly once in the netlist (otherwise the script stops). Prints the
offsets, the steps between listed neighbours (largest, smallest, mean), the two reaches and the
range, and the CPU seconds of the ngspice runs.
"""
import argparse
import json
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from kascaderx import runenv  # noqa: E402
from kascaderx import slicer_meas as sm  # noqa: E402


def apply_subs(text, subs):
    for sub in subs:
        if "=>" not in sub:
            raise SystemExit(f"--sub needs OLD=>NEW: {sub!r}")
        old, new = sub.split("=>", 1)
        n = text.count(old)
        if n != 1:
            raise SystemExit(f"--sub {old!r} matches {n} times in the netlist, not once")
        text = text.replace(old, new)
    return text


def code_lists(spec):
    if spec == "all":
        return [list(range(32, 64)), list(range(32, -1, -1))]
    if spec == "ends":
        return [[32, 33, 63], [32, 31, 0]]
    codes = sorted({int(c) for c in spec.split(",")})
    up = [c for c in codes if c >= 32]
    down = [c for c in codes if c <= 32][::-1]
    return [l for l in (up, down) if l]


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("corner")
    ap.add_argument("folder")
    ap.add_argument("--res", type=float, default=sm.SWEEP_RESOLUTION_MV)
    ap.add_argument("--codes", default="all")
    ap.add_argument("--sub", action="append", default=[])
    ap.add_argument("--temp", type=float, help="replace the corner's temperature (C)")
    ap.add_argument("--vdd", type=float, help="replace the corner's supply (V)")
    ap.add_argument("--rfac", type=float, help="replace the corner's rfac and cfac")
    ap.add_argument("--knob", choices=("trim", "h"), default="trim")
    ap.add_argument("--hs", type=int, choices=(0, 1), default=1)
    a = ap.parse_args(argv)
    folder = pathlib.Path(a.folder).resolve()
    run = runenv.standalone(a.corner, folder)
    swap = {".temp": None if a.temp is None else f".temp {a.temp}",
            ".param vdd=": None if a.vdd is None else f".param vdd={a.vdd}",
            ".param rfac=": None if a.rfac is None else f".param rfac={a.rfac}",
            ".param cfac=": None if a.rfac is None else f".param cfac={a.rfac}"}
    head = []
    for line in run.header.read_text().splitlines():
        key = next((k for k in swap if line.startswith(k)), None)
        head.append(swap[key] if key and swap[key] else line)
    run.header.write_text("\n".join(head) + "\n")
    run.vdd = run.vdd if a.vdd is None else a.vdd
    run.temp = run.temp if a.temp is None else a.temp
    if a.sub:
        run.netlist.write_text(apply_subs(run.netlist.read_text(), a.sub))
    vcm = sm.frontend_cm(run, folder)
    bench = sm.Bench(run, folder, vcm)
    bench.make_nodesets()
    if a.knob == "h":
        codes = list(range(sm.N_CODES)) if a.codes == "all" else sorted({int(c) for c in a.codes.split(",")})
        res = sm.h_job(bench, "de" if a.hs else "ne", codes, resolution_mv=a.res, name="hsweep")
        print(f"corner = {a.corner}, hs = {a.hs}, vcm = {vcm:.4f} V, resolution = {a.res} mV, subs = {a.sub}")
        for c, v in res["table"]:
            print(f"h_shift_mv_code_{c} = {v:.4f}")
        ru = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.1f}, trials = {res['trials']}")
        return
    lists = code_lists(a.codes)
    res = sm.run_jobs([(sm.sweep_job, (bench, l, f"sweep{k}", 0.3, a.res)) for k, l in enumerate(lists)])
    offs = {}
    for r in res:
        offs.update(r["offsets"])
    codes = sorted(offs)
    print(f"corner = {a.corner}, temp = {run.temp}, vdd = {run.vdd}, rfac = {a.rfac or 'the corner'}, vcm = {vcm:.4f} V, resolution = {a.res} mV, subs = {a.sub}")
    for c in codes:
        print(f"offset_mv_code_{c} = {offs[c]:.4f}")
    steps = {(p, q): offs[q] - offs[p] for p, q in zip(codes, codes[1:]) if q == p + 1}
    if steps:
        v = list(steps.values())
        big = max(steps, key=steps.get)
        small = min(steps, key=steps.get)
        print(f"step_largest_mv = {steps[big]:.4f} (codes {big[0]}-{big[1]})")
        print(f"step_smallest_mv = {steps[small]:.4f} (codes {small[0]}-{small[1]})")
        print(f"step_mean_mv = {sum(v) / len(v):.4f} over {len(v)} steps")
    if 0 in offs and 63 in offs and 32 in offs:
        r0, r63 = offs[32] - offs[0], offs[63] - offs[32]
        print(f"reach_0_mv = {r0:.4f}, reach_63_mv = {r63:.4f}, range_mv = {min(r0, r63):.4f}")
        print(f"mean_step_from_reaches_mv = {(r0 + r63) / 63:.4f}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.1f}, trials = {sum(r['trials'] for r in res)}")
    (folder / "sweep.json").write_text(json.dumps({"offsets": {str(c): offs[c] for c in codes},
                                                   "subs": a.sub, "res": a.res, "vcm": vcm}, indent=1))


if __name__ == "__main__":
    main()
