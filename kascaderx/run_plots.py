"""The plots of the sign-off figures, drawn from the data that each bench run leaves in its own
run folder, so that a plot shows the figures of the run that made the tables.

Each bench writes, beside its log, the small data file that its plot needs (a report artefact:
no bench reads another's, and none reads it back):

  bench lane, each corner   plot_eye.json          the folded eye at the data slicers' input
                                                   (schematic): 2-UI traces, the eye's height,
                                                   width and its opening at the best phase
                            plot_bathtub_die.json  the die's bathtub without and with the voltage
                                                   budget and device noise (model), its openings
                                                   and margins as the bench prints them
  bench model, its corner   plot_bathtub.json      the link model's eye against instant and its
                                                   bathtub (model)
                            plot_training.json     the behavioural training run (model)
  bench channel             plot_channel_loss.json |S21dd| of the channel's ac run to 20 GHz

Every data file holds the figures it shows under the names the bench prints them by
(`figures`), so that kascaderx.results checks them against the run's own log and values.csv
before it draws (check_figures), and draws every plot with the run's commit in its title
(draw_run). The make targets' design runs (make lane, make model, make channel-plot) draw
through the same functions, each plot naming its own run (design_label).

A data file that is missing, is not JSON, is of another kind, or lacks a curve or a figure, or
holds one that is not a finite number, raises PlotDataError (one line).
"""

from __future__ import annotations

import json
import math
import pathlib
import subprocess

import numpy as np

from kascaderx.errors import KascaderxError

ROOT = pathlib.Path(__file__).resolve().parents[1]
UI_PS = 62.5
Q_1E12 = 7.03

EYE_FILE = "plot_eye.json"
DIE_BATHTUB_FILE = "plot_bathtub_die.json"
MODEL_BATHTUB_FILE = "plot_bathtub.json"
TRAINING_FILE = "plot_training.json"
CHANNEL_FILE = "plot_channel_loss.json"


class PlotDataError(KascaderxError):
    """A plot's data file that is missing, garbled or does not match its run."""


def num(x):
    """A figure as the plots and the results tables print it: five significant digits."""
    return f"{x:.5g}"


# --------------------------------------------------------------------------- the data files

# kind: (curves that must be there, figures that must be there); curves of one list of names
# share their length.
KINDS = {
    "eye": (["phase_ps", "traces_mv"], ["eye_height_mv", "eye_width_ui"]),
    "die_bathtub": (["x_ui", "log10_ber", "log10_ber_noise"],
                    ["model_bathtub_opening_1e12_ui", "model_bathtub_opening_noise_1e12_ui",
                     "model_timing_margin_ui", "timing_margin_noise_ui"]),
    "model_bathtub": (["x_ui", "eye_mv", "eye_pulse_mv", "eye_net_noise_mv", "log10_ber",
                       "log10_ber_noise"],
                      ["eye_height_mv", "boost_code", "bathtub_opening_1e12_ui",
                       "bathtub_opening_noise_1e12_ui"]),
    "training": (["cal_t_ns", "cal_de", "cal_do", "cal_ee", "cal_eo", "cdr_t_us", "cdr_err_ui"],
                 ["boost_code", "training_plot_lock_us", "training_plot_locked"]),
    "channel_loss": (["f_hz", "s21dd_db"], ["loss_8g_db"]),
}
# the scalars beside the figures that each kind's drawing needs
PARAMS = {
    "eye": ["die", "best_phase_ps", "low_one_mv", "high_zero_mv"],
    "die_bathtub": ["die", "boost_code", "rj_ps", "budget_mv", "noise_mv_rms", "cdr_x_ui"],
    "model_bathtub": ["rj_ps", "budget_mv", "noise_mv_rms", "cdr_x_ui"],
    "training": ["ppm", "offset_de_mv", "offset_do_mv", "offset_ee_mv", "offset_eo_mv",
                 "lock_tol_ui"],
    "channel_loss": [],
}


def _finite_list(values, what):
    a = np.asarray(values, float)
    if not np.all(np.isfinite(a)):
        raise PlotDataError(f"{what} holds a value that is not finite")
    return [float(x) for x in a.ravel()] if a.ndim == 1 else a.tolist()


def make_data(kind, bench, corner, figures, curves, params, source=""):
    """The dict that write_data writes: every figure, parameter and curve point a finite number."""
    need_c, need_f = KINDS[kind]
    data = {"kind": kind, "bench": bench, "corner": corner, "source": source,
            "figures": {}, "params": {}, "curves": {}}
    for k in need_f:
        data["figures"][k] = _scalar(figures.get(k), f"figure {k}")
    for k in PARAMS[kind]:
        data["params"][k] = _scalar(params.get(k), f"parameter {k}")
    for k in need_c:
        if curves.get(k) is None:
            raise PlotDataError(f"the {kind} plot's data lacks the curve {k}")
        data["curves"][k] = _finite_list(curves[k], f"curve {k}")
    return data


def _scalar(v, what):
    if v is None:
        raise PlotDataError(f"the plot's data lacks {what}")
    try:
        x = float(v)
    except (TypeError, ValueError) as exc:
        raise PlotDataError(f"{what} is not a number ({v!r})") from exc
    if not math.isfinite(x):
        raise PlotDataError(f"{what} is not finite ({v!r})")
    return int(x) if isinstance(v, (int, np.integer)) and not isinstance(v, bool) else x


def write_data(path, data):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, separators=(",", ":")))
    return path


def read_data(path, kind):
    """The data file at `path`, checked to be of `kind` with every curve, figure and parameter
    that kind's drawing needs, each finite; PlotDataError otherwise."""
    path = pathlib.Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as exc:
        raise PlotDataError(f"cannot read the plot data {path}: {exc.strerror or exc}") from exc
    except ValueError as exc:
        raise PlotDataError(f"{path} is not a JSON plot data file: {exc}") from exc
    return _checked(data, kind, path)


def _checked(data, kind, path):
    if not isinstance(data, dict) or data.get("kind") != kind:
        got = data.get("kind") if isinstance(data, dict) else type(data).__name__
        raise PlotDataError(f"{path} holds {got!r} plot data, not {kind!r}")
    need_c, need_f = KINDS[kind]
    for part in ("figures", "params", "curves"):
        if not isinstance(data.get(part), dict):
            raise PlotDataError(f"{path} has no {part}")
    try:
        for k in need_f:
            data["figures"][k] = _scalar(data["figures"].get(k), f"figure {k}")
        for k in PARAMS[kind]:
            data["params"][k] = _scalar(data["params"].get(k), f"parameter {k}")
        curves = {}
        for k in need_c:
            if k not in data["curves"]:
                raise PlotDataError(f"the curve {k} is missing")
            curves[k] = np.asarray(data["curves"][k], float)
            if curves[k].size == 0 or not np.all(np.isfinite(curves[k])):
                raise PlotDataError(f"the curve {k} is empty or not finite")
    except (PlotDataError, TypeError, ValueError) as exc:
        raise PlotDataError(f"{path}: {exc}") from exc
    _check_shapes(path, kind, curves, data)
    data["curves"] = curves
    return data


def read_back(data):
    """A dict of make_data as read_data gives it (its curves as arrays, checked), for drawing a
    design run's plot straight from the data just made."""
    return _checked(json.loads(json.dumps(data)), data["kind"], "the plot data")


def _check_shapes(path, kind, c, data):
    def same(*names):
        n = {k: c[k].shape for k in names}
        if any(len(s) != 1 for s in n.values()) or len({s for s in n.values()}) != 1:
            raise PlotDataError(f"{path}: the curves {', '.join(names)} are not one length each "
                                f"({', '.join(f'{k} {s}' for k, s in n.items())})")
    if kind == "eye":
        t = c["traces_mv"]
        if c["phase_ps"].ndim != 1 or t.ndim != 2 or t.shape[1] != c["phase_ps"].size or t.shape[0] < 2:
            raise PlotDataError(f"{path}: traces_mv is not two or more traces of phase_ps's length")
        p = data["params"]
        got = p["low_one_mv"] - p["high_zero_mv"]
        h = data["figures"]["eye_height_mv"]
        if abs(got - h) > 1e-6 * max(1.0, abs(h)):
            raise PlotDataError(f"{path}: the opening at the best phase ({got} mV) is not the eye "
                                f"height ({h} mV)")
    elif kind in ("die_bathtub",):
        same("x_ui", "log10_ber", "log10_ber_noise")
    elif kind == "model_bathtub":
        same("x_ui", "eye_mv", "eye_pulse_mv", "eye_net_noise_mv", "log10_ber", "log10_ber_noise")
    elif kind == "training":
        same("cal_t_ns", "cal_de", "cal_do", "cal_ee", "cal_eo")
        same("cdr_t_us", "cdr_err_ui")
    elif kind == "channel_loss":
        same("f_hz", "s21dd_db")


# --------------------------------------------------------------------------- what benches write

def eye_data(t, v, bits, t_first, eye, corner, die=None, step=0.5e-12, ui=62.5e-12):
    """The eye plot's data from the lane's slicer-input waveform v(t) (V, differential) folded
    over `bits` from t_first (measure.fold_eye's arguments) and its Eye: one trace of 2 UI a bit,
    from half a UI before the bit to half a UI after the next (phase 0 the bit's start), in mV."""
    bits = np.asarray(bits)
    ph = np.arange(int(round(2 * ui / step))) * step
    traces = []
    for j in range(len(bits) - 2):
        tt = t_first + j * ui - ui / 2 + ph
        traces.append(np.round(np.interp(tt, t, v) * 1e3, 3))
    k = int(np.argmax(np.asarray(eye.low_one) - np.asarray(eye.high_zero)))
    return make_data(
        "eye", "lane", corner,
        {"eye_height_mv": eye.height * 1e3, "eye_width_ui": eye.width_ui},
        {"phase_ps": (ph - ui / 2) * 1e12, "traces_mv": np.array(traces)},
        {"die": die if die is not None else 0, "best_phase_ps": eye.best_phase * 1e12,
         "low_one_mv": float(eye.low_one[k]) * 1e3, "high_zero_mv": float(eye.high_zero[k]) * 1e3},
        source="transient of the transistor lane (schematic)")


def die_bathtub_data(res, margins, die):
    """The die's bathtub plot's data from bench lane's model result of the die (after die_budget)
    and the margin figures it prints (lane.die_margin_figures): without and with the budget and
    device noise in the voltage axis (model)."""
    from kascaderx import model
    det = res["_detail"]
    taus = np.asarray(det["taus"], float)
    eye = np.asarray(det["eye"], float)
    sig = float(res["noise_mv_rms"])
    bud = float(res["budget_total_mv"])
    x = (taus - res["eye_centre_tau_ps"]) / UI_PS
    return make_data(
        "die_bathtub", "lane", res["corner"],
        {k: margins[k] for k in KINDS["die_bathtub"][1]},
        {"x_ui": x, "log10_ber": model.bathtub(taus, eye, res["rj_ps"]),
         "log10_ber_noise": model.bathtub(taus, eye - bud - 2 * Q_1E12 * sig, res["rj_ps"])},
        {"die": die, "boost_code": int(res["boost_code"]), "rj_ps": res["rj_ps"], "budget_mv": bud,
         "noise_mv_rms": sig, "cdr_x_ui": (res["cdr_tau_ps"] - res["eye_centre_tau_ps"]) / UI_PS},
        source="link model of the die's schematic block runs")


def model_bathtub_data(out):
    """Bench model's bathtub plot's data from its result (measure_and_model's, with "_detail")."""
    from kascaderx import model
    det = out["_detail"]
    taus = np.asarray(det["taus"], float)
    eye = np.asarray(det["eye"], float)
    sig = float(out["noise_mv_rms"])
    bud = float(out["budget_total_mv"])
    net = eye - bud - 2 * Q_1E12 * sig
    return make_data(
        "model_bathtub", "model", out["corner"],
        {k: out[k] for k in KINDS["model_bathtub"][1]},
        {"x_ui": (taus - out["eye_centre_tau_ps"]) / UI_PS, "eye_mv": eye,
         "eye_pulse_mv": np.asarray(det["pd_ext"], float), "eye_net_noise_mv": net,
         "log10_ber": model.bathtub(taus, eye, out["rj_ps"]),
         "log10_ber_noise": model.bathtub(taus, net, out["rj_ps"])},
        {"rj_ps": out["rj_ps"], "budget_mv": bud, "noise_mv_rms": sig,
         "cdr_x_ui": (out["cdr_tau_ps"] - out["eye_centre_tau_ps"]) / UI_PS},
        source=out.get("source", "the schematic block runs of bench model")
        + ("; stand-in interpolator table" if out.get("pi_standin") else ""))


def training_figures(tr):
    """(training_plot_lock_us, training_plot_locked) of a model.training_run result: the CDR's
    lock time from enable, or the run's length when it never locks for the hold time."""
    from kascaderx import model
    err = tr["cdr"]["err_ui"]
    t = model.lock_time_us(err)
    if t is None:
        return len(err) * model.WORD_PS * 1e-6, 0
    return float(t), 1


def training_data(out, tr):
    """Bench model's training plot's data from its result and model.training_run's."""
    from kascaderx import model
    cal, cdr = tr["cal"], tr["cdr"]
    trace = np.asarray(cal["trace"], float)
    n_cal = cal["words"]
    lock, locked = training_figures(tr)
    return make_data(
        "training", "model", out["corner"],
        {"boost_code": out["boost_code"], "training_plot_lock_us": lock,
         "training_plot_locked": locked},
        {"cal_t_ns": np.arange(len(trace)) * model.WORD_PS * 1e-3,
         **{f"cal_{n}": trace[:, i] for i, n in enumerate(("de", "do", "ee", "eo"))},
         "cdr_t_us": (n_cal + np.arange(len(cdr["err_ui"]))) * model.WORD_PS * 1e-6,
         "cdr_err_ui": cdr["err_ui"]},
        {"ppm": tr["ppm"], "lock_tol_ui": model.LOCK_TOL_UI,
         **{f"offset_{n}_mv": v for n, v in zip(("de", "do", "ee", "eo"), tr["offsets_mv"])}},
        source="behavioural lane of the bench's model (illustrative raw offsets)"
        + ("; stand-in interpolator table" if out.get("pi_standin") else ""))


def channel_data(f, s21, loss, corner="tt", title="bench channel"):
    """The channel plot's data: |S21dd| in dB from 10 MHz to 20 GHz and the loss at 8 GHz."""
    f = np.asarray(f, float)
    band = (f >= 10e6) & (f <= 20e9)
    return make_data("channel_loss", "channel", corner, {"loss_8g_db": loss},
                     {"f_hz": f[band], "s21dd_db": 20 * np.log10(np.abs(np.asarray(s21)[band]))},
                     {}, source=title)


# --------------------------------------------------------------------------- drawing

def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _save(fig, path):
    plt = _plt()
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    return path


def draw_eye(data, path, label):
    """The eye at the slicer input; returns the figures written on it."""
    plt = _plt()
    c, p, f = data["curves"], data["params"], data["figures"]
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=100)
    tr = c["traces_mv"]
    x = np.concatenate([np.append(c["phase_ps"], np.nan)] * tr.shape[0])
    y = np.concatenate([np.append(row, np.nan) for row in tr])
    ax.plot(x, y, color="C0", lw=0.3, alpha=0.4, label="traces")
    ax.plot([p["best_phase_ps"]] * 2, [p["high_zero_mv"], p["low_one_mv"]], color="C3", lw=1.2,
            label=f"eye height {num(f['eye_height_mv'])} mV")
    ax.set_xlabel("phase from the bit's start (ps)")
    ax.set_ylabel("slicer input (mV, differential)")
    die = f", die {p['die']}" if p["die"] else ""
    ax.set_title(f"Eye at the slicer input, {data['corner']}{die} (schematic, bench lane):\n"
                 f"height {num(f['eye_height_mv'])} mV, width {num(f['eye_width_ui'])} UI\n{label}",
                 fontsize=8)
    ax.legend(fontsize=7, loc="lower right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    _save(fig, path)
    return dict(f)


def _bathtub_axes(ax, c, noise_label):
    """A bathtub's two curves (log10 error rate against instant, without and with the noise),
    the 1e-12 line and the axes' labels and range."""
    ax.plot(c["x_ui"], c["log10_ber"], label="without device noise")
    ax.plot(c["x_ui"], c["log10_ber_noise"], ":", label=noise_label)
    ax.axhline(-12, color="grey", lw=0.6)
    ax.set_ylim(-16, 0.5)
    ax.set_xlabel("sampling instant from the eye's centre (UI)")
    ax.set_ylabel("log10 error rate (estimate)")


def draw_die_bathtub(data, path, label):
    """The die's bathtub without and with the budget and device noise (model)."""
    plt = _plt()
    c, p, f = data["curves"], data["params"], data["figures"]
    fig, ax = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    ax.axvline(p["cdr_x_ui"], color="C3", lw=0.8, label="CDR's sampling instant")
    _bathtub_axes(ax, c, f"with the budget ({p['budget_mv']:.1f} mV) and device noise "
                         f"({p['noise_mv_rms']:.1f} mV rms, 2 x {Q_1E12} sigma) off the eye")
    ax.legend(fontsize=7, loc="center")
    ax.grid(alpha=0.3)
    ax.set_title(
        f"Bathtub, {data['corner']}, die {p['die']}, boost code {p['boost_code']} (model; peak "
        f"distortion + {p['rj_ps']:g} ps rms RJ)\nopening at 1e-12 "
        f"{num(f['model_bathtub_opening_1e12_ui'])} UI, "
        f"{num(f['model_bathtub_opening_noise_1e12_ui'])} UI with noise; margin "
        f"{num(f['model_timing_margin_ui'])} UI, {num(f['timing_margin_noise_ui'])} UI with noise"
        f"\n{label}", fontsize=7.5)
    fig.tight_layout()
    _save(fig, path)
    return dict(f)


def draw_model_bathtub(data, path, label):
    """Bench model's eye against instant and its bathtub (model)."""
    plt = _plt()
    c, p, f = data["curves"], data["params"], data["figures"]
    x = c["x_ui"]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.6, 5.8), dpi=100, sharex=True)
    a1.plot(x, c["eye_mv"], label="worst case, edge form (model eye)")
    a1.plot(x, c["eye_pulse_mv"], "--", label="worst case, pulse alone")
    a1.plot(x, c["eye_net_noise_mv"], ":",
            label=f"less the budget ({p['budget_mv']:.1f} mV) and device noise at 1e-12 "
                  f"(2 x {Q_1E12} x {p['noise_mv_rms']:.1f} mV rms)")
    a1.axhline(0, color="grey", lw=0.6)
    a1.axvline(p["cdr_x_ui"], color="C3", lw=0.8, label="CDR's sampling instant")
    a1.set_ylabel("eye (mV)")
    a1.legend(fontsize=7)
    a1.grid(alpha=0.3)
    a1.set_title(f"Link model, {data['corner']}, boost code {f['boost_code']} (model, from "
                 f"{data.get('source', '')}):\neye {num(f['eye_height_mv'])} mV at the CDR's "
                 f"instant\n{label}", fontsize=7.5)
    _bathtub_axes(a2, c, "with the budget and device noise (its eye at 1e-12)")
    a2.legend(fontsize=7)
    a2.set_title(f"bathtub: peak distortion + {p['rj_ps']:g} ps rms random jitter; opening at "
                 f"1e-12 {num(f['bathtub_opening_1e12_ui'])} UI\n"
                 f"({num(f['bathtub_opening_noise_1e12_ui'])} UI with the budget and device noise)",
                 fontsize=8)
    a2.grid(alpha=0.3)
    fig.tight_layout()
    _save(fig, path)
    return dict(f)


def draw_training(data, path, label):
    """Bench model's behavioural training run: calibration, then the CDR (model)."""
    plt = _plt()
    c, p, f = data["curves"], data["params"], data["figures"]
    fig, (b1, b2) = plt.subplots(2, 1, figsize=(5.6, 5.6), dpi=100)
    for n in ("de", "do", "ee", "eo"):
        b1.step(c["cal_t_ns"], c[f"cal_{n}"], where="post",
                label=f"{n} ({p[f'offset_{n}_mv']:+.0f} mV raw)")
    b1.set_ylabel("trim code")
    b1.set_xlabel("time from the start of calibration (ns; a step is one 16-word reading, 32 ns)",
                  fontsize=8)
    b1.legend(fontsize=7, ncol=2)
    b1.grid(alpha=0.3)
    b1.set_title(f"Behavioural training run, {data['corner']}, boost {f['boost_code']} (model):\n"
                 f"calibration (illustrative raw offsets), then the CDR from code 0 at "
                 f"{p['ppm']:+.0f} ppm\n{label}", fontsize=7.5)
    b2.plot(c["cdr_t_us"], c["cdr_err_ui"], lw=0.7)
    tol = p["lock_tol_ui"]
    b2.axhspan(-tol, tol, color="C2", alpha=0.15, label=f"+-{tol:g} UI")
    b2.set_xlabel("time from the start of training (us)")
    lock = num(f["training_plot_lock_us"])
    b2.set_title(f"CDR: locked (+-{tol:g} UI to the end) after {lock} us from enable"
                 if f["training_plot_locked"] else
                 f"CDR: not locked (+-{tol:g} UI to the end) within its {lock} us", fontsize=8)
    b2.set_ylabel("sampling phase - data centre (UI)")
    b2.legend(fontsize=7)
    b2.grid(alpha=0.3)
    fig.tight_layout()
    _save(fig, path)
    return dict(f)


def draw_channel(data, path, label):
    """|S21dd| of the channel's ac run to 20 GHz with its 8 GHz point."""
    plt = _plt()
    c, f = data["curves"], data["figures"]
    loss = f["loss_8g_db"]
    fig, ax = plt.subplots(figsize=(5.0, 3.4), dpi=90)
    ax.plot(c["f_hz"] / 1e9, c["s21dd_db"], color="tab:blue", lw=1.2, label="|S21dd|")
    ax.plot([8], [-loss], "o", color="tab:red", label="8 GHz")
    ax.annotate(f"8 GHz: -{num(loss)} dB", (8, -loss), textcoords="offset points", xytext=(8, 8),
                fontsize=8)
    ax.set_xlim(0, 20)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|S21dd| (dB)")
    ax.set_title(f"{data.get('source') or 'bench channel'}, 100 Ohm differential reference "
                 f"(ac run)\n{label}", fontsize=9)
    ax.grid(True, lw=0.4)
    fig.tight_layout()
    _save(fig, path)
    return dict(f)


DRAW = {"eye": draw_eye, "die_bathtub": draw_die_bathtub, "model_bathtub": draw_model_bathtub,
        "training": draw_training, "channel_loss": draw_channel}


def design_label(command):
    """How a design run's plot names its run: the command and the commit of the tree it ran in
    (with `+ changes` where the tree differs from it)."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                                capture_output=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               text=True, capture_output=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "unknown", ""
    return f"design run `{command}` on commit {commit}{' + changes' if dirty else ''}"


def signoff_label(commit):
    return f"sign-off run of commit {commit}"


# --------------------------------------------------------------------------- the sign-off run's plots

def plan(corners):
    """[(png name, kind, bench, point, data file)] of the plots drawn from a sign-off run."""
    out = [("eye_tt.png", "eye", "lane", "tt", EYE_FILE)]
    out += [(f"bathtub_die1_{c}.png", "die_bathtub", "lane", c, DIE_BATHTUB_FILE) for c in corners]
    out += [("bathtub_ss.png", "model_bathtub", "model", "ss", MODEL_BATHTUB_FILE),
            ("training_ss.png", "training", "model", "ss", TRAINING_FILE),
            ("channel_loss.png", "channel_loss", "channel", "tt", CHANNEL_FILE)]
    return out


def close(a, b):
    """Equal within what a 6-significant-digit print keeps."""
    return abs(a - b) <= 1e-5 * max(abs(a), abs(b)) + 1e-12


def check_figures(data, where, logged, values=None):
    """Each figure of `data` against the bench run's own prints (`logged`: {name: value} of its
    command.log) and, where a row of values.csv takes that figure (`values`: {figure name:
    value} at this point), against it; a figure the log lacks, or any that differs, raises."""
    for name, v in data["figures"].items():
        if name not in logged:
            raise PlotDataError(f"{where}: its log does not print {name}, which the plot shows")
        if not close(v, logged[name]):
            raise PlotDataError(f"{where}: the plot data's {name} = {v} is not the run's "
                                f"{logged[name]} (another run's data?)")
        if values and name in values and not close(v, values[name]):
            raise PlotDataError(f"{where}: the plot data's {name} = {v} is not values.csv's "
                                f"{values[name]}")


def load_run(run, corners, printed_of, values_of):
    """[(png, kind, data, figures' source)] of the sign-off run `run`, each data file read and
    checked (check_figures) against the run: printed_of(bench, point) -> {name: value} of that
    bench run's log, values_of(bench, point) -> {name: value} of values.csv's rows there. The
    die bathtub's die must be the one that bench lane prints. Nothing is drawn."""
    out = []
    for png, kind, bench, point, fname in plan(corners):
        path = pathlib.Path(run) / "spec" / bench / point / fname
        data = read_data(path, kind)
        if data["corner"] != point or data.get("bench") != bench:
            raise PlotDataError(f"{path} is bench {data.get('bench')}'s data at "
                                f"{data['corner']}, not {bench}'s at {point}")
        logged = printed_of(bench, point)
        check_figures(data, path, logged, values_of(bench, point))
        if kind in ("eye", "die_bathtub"):
            die = data["params"]["die"]
            if "die" not in logged or int(logged["die"]) != die:
                raise PlotDataError(f"{path} is die {die}'s, and the run's log prints die "
                                    f"{logged.get('die')}")
            if kind == "die_bathtub" and die != 1:
                raise PlotDataError(f"{path} is die {die}'s, not the sign-off die 1's")
        out.append((png, kind, data, path))
    return out


def draw_run(loaded, folder, commit):
    """Draw each loaded plot (load_run) into `folder` with the run's commit in its title;
    returns [(path, figures)] and prints a line for each."""
    folder = pathlib.Path(folder)
    out = []
    for png, kind, data, _src in loaded:
        path = folder / png
        figs = DRAW[kind](data, path, signoff_label(commit))
        print(f"plot {path}: " + ", ".join(f"{k} = {num(v)}" for k, v in figs.items())
              + f" ({data['bench']} at {data['corner']}, run of commit {commit})")
        out.append((path, figs))
    return out
