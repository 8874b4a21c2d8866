"""The link model's equations (kascaderx/model.py holds the link that uses them): the responses
as the model carries them, the peak-distortion eye, the budgets, the bathtub, the phase chain,
the CDR's detector, filter and lock time, and the loops of the logic run on a behavioural lane.
No ngspice run here: the block measurements are kascaderx/model_meas.py's.

One function an equation; each names its source. Sources, cited by title and section:
  [T]  "Multi-Gbps Equalizer Technology for Serial Link System", thesis, National Chiao Tung
       University, 2008: section 1.1 (a pulse spread by the channel; the received wave of two
       pulses is the sum of their spread waveforms) and section 2.2.2, equation (2.10) (the
       sample at timing index n is the main term plus the ISI, the sum over all past and future
       bits of each bit times the response at its distance).
  [C]  B. Casper et al., "An accurate and efficient analysis method for multi-Gb/s chip-to-chip
       signaling schemes", Symposium on VLSI Circuits, 2002: peak distortion analysis, the
       worst-case eye from the pulse response, every other cursor taken at the sign that closes
       the eye.
  [A]  J. D. H. Alexander, "Clock recovery from random binary signals", Electronics Letters,
       1975: the bang-bang phase detector from a data and an edge sample (the specification's
       section 6 gives the vote rule the logic implements, which the model follows).
Equations written here without an outside source (each derived in its docstring): the
edge-response form of the worst case (rising and falling steps instead of one pulse), its
dynamic-programming search, the linear tail (an FFT convolution) and its check, the voltage and
timing budgets, the Gaussian bathtub, and the phase chain.

Units: times in ps, voltages in mV inside this module (the pulse module's volts and seconds are
converted on entry).
"""

from __future__ import annotations

import math

import numpy as np

from kascaderx.behav_lane import SKEW_RESET
from kascaderx.errors import KascaderxError
# the logic's rules, one form each (kascaderx/cal_rules.py); bbpd_vote and cdr_update stay
# importable from here and from kascaderx.model
from kascaderx.cal_rules import (bbpd_vote, cdr_update, idle_counts, idle_live,  # noqa: F401
                                 prbs7_self_bad, reading_high, trim_step, trim_walk)

UI_PS = 62.5
PERIOD_PS = 125.0
RJ_PS = 0.3
Q_1E12 = 7.03            # Gaussian tail: Q(7.03) = 1e-12
LOCK_TOL_UI = 0.125
LOCK_HOLD_US = 2.0
# An unlocked run stands as a lower bound of the lock time only when that bound reaches the
# specification's 4 us (the cdr_lock row), so that a short run can never read as a lock.
LOCK_BOUND_MIN_US = 4.0
WORD_PS = 2000.0
T_CK0_PS = 7.5           # the bench's 0-degree clock source crosses vdd/2 7.5 ps into its period
PHASE_GRID_PS = 0.25
TAIL_UI = 4096           # the worst case's horizon (UI); the channel run's tail ends at 512 UI


class ModelError(KascaderxError, ValueError):
    """An input the model cannot use: missing, garbled, or a figure it cannot make."""



def _arr(x, what, n=None):
    try:
        a = np.array(x, dtype=float).ravel()
    except (TypeError, ValueError) as exc:
        raise ModelError(f"{what}: not a list of numbers") from exc
    if a.size == 0 or not np.all(np.isfinite(a)) or (n is not None and a.size != n):
        raise ModelError(f"{what}: {a.size} values, finite ones needed"
                         + (f" ({n})" if n else ""))
    return a



# =========================================================================== responses

SYM_UI = (14.0, 16.0)    # the span after an edge over which rising and falling are compared
TAIL_CHECK_UI = 16       # the overlap of the transient and the linear response: the span's last UI
MAIN_UI = 4              # the channel pulse's main part ends this long after its peak (main_gain)
TAIL_MISFIT_MV = 1.0     # the most the transient and its carried form may differ there (mV, a
                         # clock period's mean), the pulse and each step alike


class Responses:
    """The responses of one boost code, in ps and mV, t from the transmitter's launch of the
    bit (kascaderx/pulse.py, schematic), carried as the model uses them:

      p(t)  the pulse (one bit of one in a long run of zeros, less the run of zeros): the
            transient's, measured to its span S (32 UI), then the front end's linear response
            to the channel's own pulse (LinearTail), without the coupling's slow return, to
            the end of the channel's run (512 UI), zero after it;
      r(t)  the rising step, 0 -> swing, and F(t) the falling step taken as swing - level, 0 ->
            swing, both at the transmitter's full swing: the transient's to S, then the swing
            less the linear step still to come (LinearTail.remaining), with the step's
            large-signal memory decaying on it (below);
      swing twice the long run of zeros' settled level: where a settled run of ones would sit
            were the circuit mirror-symmetric; each step settles at the swing plus its own level
            (r_level_mv, F_level_mv, 0 on a matched die at tt and ss; below).

    The transient's span carries the front end's large-signal behaviour (compression at full
    swing, the difference of rising and falling edges, the slicers' kickback); past it only the
    small-signal tail is left, and the linear response carries it. No gain is fitted.

    The steps' memory. A full-swing edge drives the front end through its large-signal range,
    and leaves its slow state (the level shifter's low-frequency shelf) away from where a small
    signal would have left it: on the bench channel at tt (code 1) the measured rise lies 8 mV
    beyond the linear form 16 UI into the span and 1.8 mV at its end, the difference falling by
    a factor 0.8 a clock period (at ss, with the channel run terminated as the front end is
    there, 11.5 and 3.4 mV, 0.84 a period, decaying in 0.72 ns: slower than the small-signal
    transfer's own slow pole, 0.5 ns at tt, so that pole cannot carry it). That
    memory is read from the transient itself (step_memory): its size at S (r_memory_mv,
    F_memory_mv: the step's mean over its last two UI against the linear form there) and its
    decay over the overlap (memory_tau_ps, from the window's first and last clock periods), and
    carried past S so; the carried steps join the measured ones and go to the swing plus the
    step's level. A difference that does not settle fails. The pulse's own large excursion is
    compressed too: the
    slow part of the front end's response to it (the undershoot its low-frequency shelf leaves)
    is read at a gain pulse_main_gain (main_gain: 0.66 at tt and ff, 0.92 at ss on the long test
    channel), while what the channel brings later passes at the linear gain; the pulse is carried
    past S so.

    The check, on the overlap of the two (the span's last TAIL_CHECK_UI UI, one clock period's
    mean at a time, so that the slicers' 8 GHz kickback averages out): the pulse against the
    linear pulse with its main part at that gain (tail_pulse_misfit_mv; tail_pulse_linear_misfit_mv
    without it) and each step against the linear form plus its decaying
    memory and level (tail_step_misfit_mv), against misfit_bound_mv (TAIL_MISFIT_MV, 1 mV,
    against swings of 171 to 450 mV on the bench channel). The pulse's misfit beyond it fails:
    the pulse's tail is the front end's linear response to the channel run, so a misfit there is
    a channel run that is not this pulse's channel. The steps' misfit beyond it is stated
    (step_misfit_over_bound, printed by link) and carried: the steps' form (the linear step, a
    level and one decaying mode) only leaves it, and the sign-off die's pd_eye_error and each
    die's transistor run judge the model. tail_step_linear_misfit_mv states the steps against
    the linear form without the memory. The pulse's junction at S keeps its misfit as a step in
    the carried pulse.

    The die's level. A mismatched die's settled run of ones is not the run of zeros' mirror
    image: its steps' difference from the linear form settles at a level of its own (step_memory;
    model, model.measure_and_model with the die on commit 0d98b8b: -8.6 mV on die 3 at ff, boost
    code 0, +5.3 mV on die 4 at ff, code 1, 0 on the matched die at ss; the design note "The die's
    own link model: three checks that stopped mismatched dies before their transistor runs").
    Where it goes, for superposition: the edge form (worst_levels) adds steps to the settled
    zeros' level v_L, v = v_L + sum of rising r - falling F, so a step that settles at the swing
    plus its level puts a settled run of ones at its measured level and every pattern's ones
    and zeros at their superposed levels against the zeros' own; the worst case's eye (lowest
    one less highest zero) takes the level whole, and the settled ones' state it starts from is
    that level too (r_settled_mv, F_settled_mv). A pulse superposed with symbols of +-1/2 about
    the zero differential (the behavioural lane's form) is odd in the data and cannot hold it:
    half the level is the swing's (ones less zeros), the other half shifts the mid level, a DC
    term that the data bring with them and an idle line does not. Of that half, the front end's
    own offset at the deck's trim is already in it (a linear front end with an offset o has a
    level 2 o) and the lane carries that offset from its table; the rest is the lane's missing
    DC term (lane_data_dc_mv, measure_and_model).

    How the steps are taken from the run (edge form of superposition, worst_levels): the run of
    ones starts after_pulse_ui UI after the single one, so the measured rise carries the pulse's
    tail, taken off: r(t) = rise(t) - p(t + after_pulse_ui UI). Its falling edge comes after
    the ones' own step_ui UI, before they settle, so the measured fall carries the rest of the
    rise: F(t) = r(t + step_ui UI) - fall(t). With the run's geometry (zero_start_ui,
    ref_window_ui from pulse.extract), the measured pulse, rise and fall are first taken
    against the run of zeros as it goes on settling (LinearTail.zero_run_bias) instead of the
    frozen profile of the reference window, and the swing is the level that run settles at
    (swing_settling_mv added to twice the window's level). The rest of the rise that the fall
    carries is that tail plus the ones' 8 GHz ripple (the slicers' kickback in the ones' state,
    the rise's last two clock periods less their mean).
    rise_fall_diff_mv: the largest difference of r and F over one clock period's mean, from one
    period to SYM_UI[1] UI after the edge (rise_fall_diff_raw_mv: the same without the mean).

    Without a tail (tail=None) the responses end at their span (the pulse at 0, the steps at
    the swing): for pulses that have ended within it, as in the tests' synthetic cases; the
    bench always gives one (link).
    Follows: the specification, section 4 (model.eye_height_mv's pulse); [T] section 1.1."""

    def __init__(self, t_s, pulse_v, rise_v, fall_v, zero_level_v, ones_level_v=None,
                 after_pulse_ui=None, step_ui=None, tail=None, zero_start_ui=None,
                 ref_window_ui=None, misfit_bound_mv=TAIL_MISFIT_MV):
        t = _arr(t_s, "t") * 1e12
        if t.size < 64 or np.any(np.diff(t) <= 0) or abs(t[0]) > 1e-6:
            raise ModelError("t must start at 0 and increase, with at least 64 points")
        dt = np.diff(t)
        if np.ptp(dt) > 1e-6 * dt.mean():
            raise ModelError("t must be a uniform grid")
        self.dt = float(dt.mean())
        p = _arr(pulse_v, "pulse", t.size) * 1e3
        rise = _arr(rise_v, "rise", t.size) * 1e3
        fall = _arr(fall_v, "fall", t.size) * 1e3
        zl = float(_arr([zero_level_v], "zero_level_v", 1)[0]) * 1e3
        if not zl < 0:
            raise ModelError(f"the run of zeros sits at {zl:.1f} mV, not below 0")
        if not p.max() > 0:
            raise ModelError("the pulse never rises above 0")
        if tail is not None and not isinstance(tail, LinearTail):
            raise ModelError("the tail must be a LinearTail")
        self.zero_level = zl
        self.swing = -2.0 * zl
        self.ones_level = None if ones_level_v is None else float(ones_level_v) * 1e3
        self.span = S = float(t[-1])
        self.t_peak = float(t[int(np.argmax(p))])
        per = max(1, int(round(2 * UI_PS / self.dt)))
        k_per = int(round(PERIOD_PS / self.dt))
        # extended grid: the measured one, then geometric out to TAIL_UI UI
        x = S * np.geomspace(1.0 + 0.5 * self.dt / S, TAIL_UI * UI_PS / S, 600)
        self.t = np.concatenate([t, x])
        self.tail = tail
        self.zero_start_ui, self.ref_window_ui = zero_start_ui, ref_window_ui
        self.swing_settling_mv = 0.0
        a_ui = after_pulse_ui or 0
        if tail is not None and zero_start_ui is not None:
            # against the run of zeros as it goes on settling, not its frozen profile
            p = p - tail.zero_run_bias(t, zero_start_ui, ref_window_ui)
            rise = rise - tail.zero_run_bias(t + a_ui * UI_PS, zero_start_ui, ref_window_ui)
            fall = fall - tail.zero_run_bias(t + (a_ui + (step_ui or 0)) * UI_PS, zero_start_ui,
                                             ref_window_ui)
            self.swing_settling_mv = tail.zero_run_rest(zero_start_ui, ref_window_ui)
            self.swing += self.swing_settling_mv
        self.t_meas, self.p_meas, self.rise_meas, self.fall_meas = t, p, rise, fall
        p_x = tail.pulse(x, dc_only=True) if tail is not None else np.zeros_like(x)
        self.pulse_main_gain = 1.0
        self.tail_pulse_misfit_mv = self.tail_pulse_linear_misfit_mv = float("nan")
        if tail is not None:
            # the front end's compression of the bit's own large excursion (main_gain)
            g, mis, lin_mis = main_gain(t, p, tail.pulse(t), tail.pulse_main(t), k_per, S)
            self.pulse_main_gain, self.tail_pulse_misfit_mv = g, mis
            self.tail_pulse_linear_misfit_mv = lin_mis
            p_x = p_x - (1.0 - g) * tail.pulse_main(x)
        self.p = np.concatenate([p, p_x])
        self.r = self.F = None
        r = rise - (self.at("p", t + after_pulse_ui * UI_PS) if after_pulse_ui else 0.0)
        r_end = float(np.mean(r[-per:]))
        s_end = S - UI_PS                      # the centre of the last two UI
        # the linear form of a step over the span, the coupling's level in as the run has it
        lin = (self.swing - tail.s_inf + tail.step(t)) if tail is not None else None

        def carried(level):
            """A step past S: the swing less the linear step still to come, the step's own
            settled level (step_memory: 0 where it settles at the swing), and the step's memory
            (its measured difference from the linear form and that level at S) decaying as it
            decays over the overlap; with the difference at S, its decay and its misfit."""
            if tail is None:
                self.step_levels_mv.append(0.0)
                return np.full(x.size, self.swing), (0.0, None, float("nan"))
            mem = step_memory(t, level - lin, k_per, S)
            d_end, tau = mem[0], mem[1]
            lev = 0.0
            if isinstance(d_end, tuple):
                lev, d_end = d_end     # a settled level and one mode on it (step_memory)
            decay = np.exp(-(x - s_end) / tau) if tau else np.zeros_like(x)
            self.step_levels_mv.append(lev)
            return self.swing - tail.remaining(x) + lev + d_end * decay, (lev + d_end,) + mem[1:]
        self.step_levels_mv = []
        r_x, r_mem = carried(r)
        self.r_memory_mv, self.memory_tau_ps = -r_mem[0], r_mem[1]
        r_full = np.concatenate([r, r_x])
        if step_ui:
            # the ones' level the fall starts from: the rise carried on (its smooth tail) plus
            # the ones' own 8 GHz ripple (the slicers' kickback in that state), whose profile is
            # the rise's last two clock periods less their mean
            last = r[-2 * k_per:]
            prof = last.reshape(2, k_per).mean(axis=0)
            prof = prof - prof.mean()
            ph = np.round((t + step_ui * UI_PS - (S - 2 * k_per * self.dt)) / self.dt).astype(int)
            rip = prof[np.mod(ph, k_per)]
            smooth = np.interp(t + step_ui * UI_PS, self.t, np.concatenate(
                [np.full(t.size, r_end), r_full[t.size:]]))
            F = np.where(t + step_ui * UI_PS > S, smooth + rip,
                         np.interp(t + step_ui * UI_PS, t, r)) - fall
        else:
            F = self.swing - fall
        F_end = float(np.mean(F[-per:]))
        F_x, F_mem = carried(F)
        self.F_memory_mv = -F_mem[0]
        # each step's own settled level against the swing, and where it settles (mV)
        self.r_level_mv, self.F_level_mv = (float(v) for v in self.step_levels_mv)
        self.r_settled_mv = self.swing + self.r_level_mv
        self.F_settled_mv = self.swing + self.F_level_mv
        self.misfit_bound_mv = float(misfit_bound_mv)
        F_full = np.concatenate([F, F_x])
        self.tail_step_misfit_mv = float("nan")
        self.tail_step_linear_misfit_mv = float("nan")
        if tail is not None:
            win = t >= S - TAIL_CHECK_UI * UI_PS - 1e-9
            n_w = int(win.sum()) // k_per * k_per

            def worst(d):
                d = np.asarray(d)[win][-n_w:]
                return float(np.max(np.abs(d.reshape(-1, k_per).mean(axis=1))))
            tw = t[win][-n_w:]
            if n_w < 2 * k_per or tw[0] > S - 0.5 * TAIL_CHECK_UI * UI_PS:
                raise ModelError("tail check: the measured span is too short for its overlap")
            self.tail_step_misfit_mv = max(r_mem[2], F_mem[2])
            self.tail_step_linear_misfit_mv = max(worst(r - lin), worst(F - lin))
            if not self.tail_pulse_misfit_mv <= misfit_bound_mv:
                raise ModelError(
                    f"tail check: the pulse's transient and the front end's linear response to "
                    f"the channel run differ by {self.tail_pulse_misfit_mv:.3f} mV over the "
                    f"span's last {TAIL_CHECK_UI} UI, more than {misfit_bound_mv:g} mV: the "
                    "channel run is not this pulse's channel")
        ker = np.ones(k_per) / k_per
        near = (t >= PERIOD_PS) & (t <= SYM_UI[1] * UI_PS)
        diff = np.convolve(r - F, ker, mode="same")
        self.rise_fall_diff_mv = float(np.max(np.abs(diff[near])))
        self.rise_fall_diff_raw_mv = float(np.max(np.abs(r - F)[t <= SYM_UI[1] * UI_PS]))
        # The slicers' 8 GHz kickback ripple is a level of the present state, not a response
        # to each edge: past the main cursor's next UI it is averaged out of both steps over
        # one clock period. What it is: ripple_mv, half the peak-to-peak of the ones' ripple
        # less the zeros' (spikes about 20 ps wide at each slicer's own rising clock edge, of
        # the sign that opposes the last decision); stated, not in the eye or its budget.
        w = np.clip((self.t - (self.t_peak + 1.5 * UI_PS)) / UI_PS, 0.0, 1.0)
        m = t.size
        self.r, self.F = r_full.copy(), F_full.copy()
        for arr in (self.r, self.F):
            sm = np.convolve(arr[:m], ker, mode="same")
            sm[-k_per:] = arr[m - k_per:m].mean()
            arr[:m] = (1 - w[:m]) * arr[:m] + w[:m] * sm
        self.ripple_mv = float(np.ptp(prof)) / 2 if step_ui else 0.0
        self.r_end_mv, self.F_end_mv = r_end, F_end

    @property
    def tail_misfit_mv(self):
        return max(self.tail_pulse_misfit_mv, self.tail_step_misfit_mv)

    @property
    def step_level_mv(self):
        """The steps' settled level against the swing (mV, model): the mean of the rise's and
        the fall's, each read from its own transient (step_memory); 0 where both settle at the
        mirror image of the run of zeros."""
        return 0.5 * (self.r_level_mv + self.F_level_mv)

    @property
    def step_misfit_over_bound(self):
        """The steps' misfit is above the bound: the model's form (the linear step, a level
        and one decaying mode) leaves more than misfit_bound_mv on the overlap. Stated, not
        refused (link says it): no wrong run shows there that the pulse's check and
        step_memory's do not refuse."""
        return bool(self.tail_step_misfit_mv > self.misfit_bound_mv)

    def at(self, which, times):
        """Interpolated response ('p', 'r' or 'F') at times (ps): 0 before the launch, the
        tail's end value after TAIL_UI UI."""
        y = {"p": self.p, "r": self.r, "F": self.F}[which]
        x = np.asarray(times, float)
        right = 0.0 if which == "p" else (self.r_settled_mv if which == "r" else self.F_settled_mv)
        return np.interp(x, self.t, y, left=0.0, right=right)


MAIN_GAIN_RANGE = (0.25, 1.05)  # the main part's gain main_gain may find: compression lowers it


def main_gain(t, p, lin, lin_main, k_per, span_ps, window_ui=TAIL_CHECK_UI):
    """The gain g at which the front end passes the slow part of its response to the bit's own
    large excursion (model): p, the measured pulse, against its linear form lin over the span (t,
    ps), read one clock period's mean (k_per points) at a time over the span's last window_ui
    UI. lin_main is the linear response to the channel pulse's main part alone
    (LinearTail.pulse_main: the pulse up to MAIN_UI after its peak); lin - lin_main, the
    response to what arrives later (the channel's own tail and echoes), stays linear. Returns
    (g, misfit_mv, linear_misfit_mv).

    Why: the bit's full swing drives the front end through its large-signal range, and the
    slow state that its low-frequency shelf leaves behind (the undershoot after the bit) follows
    the compressed excursion, not the small-signal one: on the long test channel
    (tests/cases/channel_long.s4p, boost code 0) the measured pulse over 16 to 32 UI lies 1.08 mV
    (tt) and 1.23 mV (ff) from the linear form, and 0.13 and 0.08 mV from it with the main
    part's slow response at g = 0.67 and 0.66 (0.92 at ss, where the front end is less
    compressed). g is the least-squares fit of the means of p - (lin - lin_main) to those of
    lin_main; misfit_mv is the largest difference left. What it leaves to the check: the shape of
    the late part is the linear one, and only the main part's size is read, within
    MAIN_GAIN_RANGE: a wrong channel run (its late arrivals not this pulse's) is no change of
    that size. Where g is outside the range or does not lower the largest difference, g is 1 and
    misfit_mv is linear_misfit_mv, the largest |mean| of p - lin, as without it.
    Follows: derived here (the pulse's compression, in the tail's check); no outside source."""
    t, p, lin, lin_main = (np.asarray(v, float) for v in (t, p, lin, lin_main))
    sel = t >= span_ps - window_ui * UI_PS - 1e-9
    n = int(sel.sum()) // k_per * k_per
    if n < 3 * k_per:
        raise ModelError("tail check: the measured span is too short for its overlap")

    def means(v):
        return v[sel][-n:].reshape(-1, k_per).mean(axis=1)
    lin_mis = float(np.max(np.abs(means(p - lin))))
    a = means(lin_main)
    d = means(p - (lin - lin_main))
    if not float(a @ a) > 0:
        return 1.0, lin_mis, lin_mis
    g = float(a @ d / (a @ a))
    mis = float(np.max(np.abs(d - g * a)))
    lo, hi = MAIN_GAIN_RANGE
    if not (lo <= g <= hi and mis < lin_mis):
        return 1.0, lin_mis, lin_mis
    return g, mis, lin_mis


MEMORY_FLOOR_MV = 0.1    # a step's difference from its linear form below this is no memory
MEMORY_TAU_MAX_PS = 16 * PERIOD_PS   # the slowest mode read as a decay (the window's own span)


def step_memory(t, d, k_per, span_ps, window_ui=TAIL_CHECK_UI, floor_mv=MEMORY_FLOOR_MV):
    """A full-swing step's large-signal memory (model): d, the measured step less its linear
    form over the span (t, ps), read over the span's last window_ui UI one clock period's mean
    (k_per points) at a time. Returns (d_end, tau_ps, misfit_mv), or ((level, a), tau_ps,
    misfit_mv) where the difference settles at a level of its own:

    - no memory: every mean within floor_mv of 0; (the last mean, None, the largest |mean|);
    - a decay to nothing (the mirror image the matched circuit has): the first and last
      periods' means of one sign, the last the smaller, and the exponential through them
      decaying within MEMORY_TAU_MAX_PS; d_end the last mean, tau_ps from the two, misfit_mv
      the largest difference of the means from it. Taken where it leaves no more than floor_mv
      (the matched die at ss: 0.023 to 0.039 mV, decaying in 0.66 ns; model, bench model at ss
      on commit 0d98b8b), or where the form below fits no better;
    - otherwise a level with one mode on it, level + a exp(-(t - t_end) / tau), least squares
      over tau on a geometric grid up to MEMORY_TAU_MAX_PS (for each tau, level and a are
      linear); a the mode at the last period's centre. The level is the die's own: a settled
      run of ones that is not the run of zeros' mirror image, carried whatever its size;
      Responses says where it goes and why. On the rises of dies 4 and 5 at ff the decay to
      nothing reads 0.9 to 1.6 ns and leaves 0.46 to 1.09 mV where a level of 1.4 to 5.3 mV with
      a mode of 289 to 324 ps leaves 0.029 to 0.102 mV (model, model.measure_and_model with the
      die on commit 0d98b8b; the design note named in Responses).

    The floor is applied to the mode where it starts, at the window's first period: a mode that
    has decayed below it by the window's end has still been seen (die 2's rise at ff, code 3,
    the same runs: a 1.6 mV mode decaying in 306 ps leaves 0.09 mV 14 UI later). A mode of that size or more, on any level, that does not
    decay within MEMORY_TAU_MAX_PS (a difference that grows toward the span's end, or drifts
    without settling) is no memory of an edge: the response has not settled over the span, and
    that fails. A form that settles but does not follow the means closely only leaves a misfit,
    returned (the caller states it).
    Follows: derived here (a full-swing step's memory, Responses); no outside source."""
    t = np.asarray(t, float)
    d = np.asarray(d, float)
    sel = t >= span_ps - window_ui * UI_PS - 1e-9
    n = int(sel.sum()) // k_per * k_per
    if n < 3 * k_per:
        raise ModelError("tail check: the measured span is too short for its overlap")
    means = d[sel][-n:].reshape(-1, k_per).mean(axis=1)
    tc = t[sel][-n:].reshape(-1, k_per).mean(axis=1)
    if not np.all(np.isfinite(means)):
        raise ModelError("tail check: a step's difference from its linear form is not finite")
    if np.max(np.abs(means)) <= floor_mv:
        return float(means[-1]), None, float(np.max(np.abs(means)))
    d0, d1 = float(means[0]), float(means[-1])
    decay = None
    if d0 * d1 > 0 and abs(d0) > abs(d1):
        tau = float((tc[-1] - tc[0]) / math.log(d0 / d1))
        if tau < MEMORY_TAU_MAX_PS:
            fit = d1 * np.exp(-(tc - tc[-1]) / tau)
            decay = (d1, tau, float(np.max(np.abs(means - fit))))
            if decay[2] <= floor_mv:
                return decay
    best = None
    for tau in np.geomspace(0.5 * PERIOD_PS, MEMORY_TAU_MAX_PS, 121):
        e = np.exp(-(tc - tc[-1]) / tau)
        A = np.stack([np.ones_like(e), e], axis=1)
        (lev, a), *_ = np.linalg.lstsq(A, means, rcond=None)
        mis = float(np.max(np.abs(means - lev - a * e)))
        if best is None or mis < best[0]:
            best = (mis, float(lev), float(a), float(tau), float(e[0]))
    mis, lev, a, tau, e0 = best
    if not abs(a * e0) > floor_mv:
        # a settled level, and no mode on it to carry
        lev = float(np.mean(means))
        level = ((lev, 0.0), None, float(np.max(np.abs(means - lev))))
        return decay if decay is not None and decay[2] <= level[2] else level
    if decay is not None and (decay[2] <= mis or not tau < MEMORY_TAU_MAX_PS):
        return decay
    if not tau < MEMORY_TAU_MAX_PS:
        raise ModelError(f"tail check: a step's difference from the front end's linear step "
                         f"does not settle over the span's last {window_ui} UI ({d0:.3f} mV at "
                         f"its start, {d1:.3f} mV at its end; no mode on a level decays within "
                         f"{MEMORY_TAU_MAX_PS:g} ps): the step response has not settled in the "
                         "span")
    return (lev, a), tau, mis


SETTLED_TOL = 1e-4       # the channel's run has settled when its last quarter moves less than this
                         # fraction of its peak (what is left is the coupling's slow return)
ALIAS_TOL = 1e-4         # the most of the linear output's peak allowed in the FFT window's last
                         # quarter (times before the launch, where a settled causal output is 0)
SPECTRUM_LEFT = 1e-6     # the share of the channel pulse's energy allowed above the ac's top


def fe_convolve(c, h_ps, f_hz, H):
    """The front end's output (model, linear) to an input c on the uniform grid 0, h_ps, ..
    from its small-signal transfer H at frequencies f_hz (complex; the first point, at 10 Hz or
    below, taken as DC): y = h * c with h the inverse Fourier transform of H, by FFT.

    Linear, not circular: c is padded with zeros to at least twice its length, so the output
    over c's span holds no wrapped part as long as the front end's response has settled within
    the padding. Checked on the output itself: over the window's last quarter (the times just
    before the launch, which the wrapped part reaches first) it must stay within ALIAS_TOL of
    its peak; a transfer that is not causal (a conjugated H, say) or has a pole too slow for
    the window fails it. H is
    interpolated (real and imaginary parts, linear in f) onto the FFT's grid, whose spacing the
    sweep's must not exceed twice; above the sweep's top it is taken as 0, which the channel's
    spectrum must allow (at most SPECTRUM_LEFT of its energy there). Returns (y, H(0)).
    Follows: derived here (a linear, causal convolution by FFT); no outside source."""
    c = np.asarray(c, float)
    f = _arr(f_hz, "front end ac: f")
    H = np.asarray(H, complex).ravel()
    if H.size != f.size or not np.all(np.isfinite(H)):
        raise ModelError("front end ac: H must be finite, one value a frequency")
    if f.size < 20 or np.any(np.diff(f) <= 0) or f[0] < 0 or f[0] > 10.0:
        raise ModelError("front end ac: frequency must increase from 10 Hz or below, 20 points "
                         "or more")
    h0 = complex(H[0])
    if not abs(h0.real) > 0 or abs(h0.imag) > 1e-3 * abs(h0.real):
        raise ModelError(f"front end ac: its first point {h0:.4g} is not a DC gain")
    n = c.size
    from scipy.fft import irfft, next_fast_len, rfft
    N = next_fast_len(2 * n)
    fk = np.arange(N // 2 + 1) / (N * h_ps * 1e-12)
    inside = fk <= f[-1]
    top = np.max(np.diff(f)[f[1:] <= f[-1]])
    if top > 2 * fk[1]:
        raise ModelError(f"front end ac: a gap of {top / 1e6:.3g} MHz in the sweep, coarser than "
                         f"twice the FFT's {fk[1] / 1e6:.3g} MHz")
    Hk = np.zeros(fk.size, complex)
    fi = np.concatenate(([0.0], f[1:]))
    Hk[inside] = (np.interp(fk[inside], fi, H.real) + 1j * np.interp(fk[inside], fi, H.imag))
    Hk[0] = h0.real
    C = rfft(c, N)
    e = np.abs(C) ** 2
    if not e.sum() > 0:
        raise ModelError("front end ac: the input is zero")
    if e[~inside].sum() > SPECTRUM_LEFT * e.sum():
        raise ModelError(f"front end ac: the sweep stops at {f[-1]:.3g} Hz, where the channel's "
                         "spectrum has not died away")
    y = irfft(C * Hk, N)
    wrapped = float(np.max(np.abs(y[N - N // 4:])))
    if not wrapped <= ALIAS_TOL * float(np.max(np.abs(y))):
        raise ModelError(f"front end ac: {wrapped * 1e3:.3g} uV before the launch against a peak "
                         f"of {np.max(np.abs(y)):.4g} mV: the response is not causal or has not "
                         f"settled within {N * h_ps / 1e3:.0f} ns")
    return y[:n], float(h0.real)


class LinearTail:
    """The tail (model, from schematic runs): the front end's small-signal transfer at one
    boost code (pulse.frontend_ac, ngspice .ac, pads to slicer input, loaded as in the lane)
    applied to the channel's own pulse response at the pads (pulse.channel_pulse, ngspice, the
    channel is linear) by FFT (fe_convolve): the front end's linear pulse y(t) for all of the
    channel's run, on the front end's time axis (ps from the launch, mV at the slicer input).

      pulse(t)          y(t); with dc_only, less the coupling's level (below);
      step(t)           the linear step, y's sum one UI apart (with the coupling's level);
      remaining(t)      the linear step still to come at t, without the coupling's level:
                        how a step approaches its swing;
      zero_run_bias(t)  how the pulse run's long run of zeros moves after its reference window:
                        the run starts with the transmitter's move from its mid level to the
                        zero level (half a step), whose tail is still settling when the single
                        one comes; the run's responses are taken against the frozen profile of
                        the window, and this is what that leaves in them;
      zero_run_rest     how far that run still had to go, from the window to its settled
                        level: twice it is added to the swing.

    What it assumes. The front end is linear and time-invariant in the tail: small-signal about
    the run of zeros' operating point (the .ac's pads sit at that level; by the circuit's
    mirror symmetry the run of ones' transfer is the same), its slicer load in the precharge
    state (clock low, the lighter of its two states; the tail's band is far below the clock,
    where the slicers' input capacitance hardly counts), the slicers' kickback left to the
    transient's span. The channel run's pads are terminated by pulse.channel_pulse's stand-in
    for the front end: rx_term's resistor at the run's corner (the channel dict's term_ohm,
    50 Ohm x rfac a side: 42.5 Ohm at ff, 57.5 Ohm at ss) and its pad wire, not the front end's
    own input; input_vs_termination_pct states the largest difference of the two admittances up
    to 8 GHz (the rest: the front end's input capacitance). The stand-in must follow the corner:
    the pads' reflection sets the channel's echoes between the pads and a via or a cable end,
    and the channel's level at the pads sets the operating point of the .ac (pulse.frontend_ac,
    pads at pulse.zero_pad_level_v); with a fixed 50 Ohm a channel with echoes failed this check
    at ff (docs/notes/model-tail-termination.md).
    The coupling's slow return (the 100 nF capacitors return the pads to 0 V over about 10 us)
    is left out of the peak-distortion sum as baseline wander set by the data's running
    disparity, not intersymbol interference from a bit's neighbours: past the channel's own
    settling its pulse sits at a small, nearly constant negative level (coupling_mv: the mean of
    the run's last quarter, which must have stopped moving by SETTLED_TOL of the peak, else the
    run was too short), which the front end passes at its DC gain (fe_dc_gain): its level in y
    (coupling_out_mv, the mean of y's last quarter) is taken off y from the pulse's arrival on,
    for the pulse beyond the span and for the steps; coupling_mv_per_ui states it. Past the
    channel's run (512 UI) the pulse is 0 and the steps at their swing.

    The operating point matters: at full swing the front end is compressed, and its
    small-signal gain about the run of zeros is well below the balanced one (bench channel, tt:
    0.444 at code 0 and 0.274 at code 3 here, against the ctle bench's -0.3 dB and -9.2 dB from
    the pads at the balanced point). The tail is taken at the settled state's gain, where the
    transient measures its own tail too (the overlap's check); a tail that arrives while the
    slicer input is near its threshold passes at a higher gain, which the model does not
    carry. Each step's large-signal memory (Responses, step_memory) is carried with that step,
    and the worst case adds the edges' responses (superposition) as it does within the span.
    Follows: [T] section 1.1 (a linear channel's spread pulse); the tail derived here."""

    def __init__(self, channel, ac):
        if not isinstance(channel, dict) or "t" not in channel or "v" not in channel:
            raise ModelError("channel run: a dict with 't' (s) and 'v' (V) is needed")
        if not isinstance(ac, dict) or not all(k in ac for k in ("f_hz", "h_re", "h_im")):
            raise ModelError("front end ac: a dict with 'f_hz', 'h_re' and 'h_im' is needed")
        ct = _arr(channel["t"], "channel t") * 1e12
        cv = _arr(channel["v"], "channel v", ct.size) * 1e3
        if ct.size < 64 or abs(ct[0]) > 1e-6 or np.any(np.diff(ct) <= 0):
            raise ModelError("channel run: t must start at 0 and increase, with 64 points or more")
        h = float(np.mean(np.diff(ct)))
        if np.ptp(np.diff(ct)) > 1e-6 * h:
            raise ModelError("channel run: t must be a uniform grid")
        m = UI_PS / h
        if abs(m - round(m)) > 1e-6:
            raise ModelError("channel run: its grid does not divide the UI")
        m = int(round(m))
        n_ui = int((ct.size - 1) // m)
        if n_ui < 64:
            raise ModelError(f"channel run: {n_ui} UI, too short for its tail")
        if not cv.max() > abs(cv.min()):
            raise ModelError("channel run: the pulse's largest excursion is not above 0 (a "
                             "swapped sign)")
        q = n_ui // 4
        last = cv[-q * m:]
        half = last.size // 2
        moved = abs(float(np.mean(last[half:]) - np.mean(last[:half])))
        if moved > SETTLED_TOL * float(cv.max()):
            raise ModelError(f"channel run: its tail still moves {1e3 * moved:.2f} uV over its "
                             f"last quarter ({n_ui} UI): not settled (a channel whose tail "
                             "outlasts the run needs a longer pulse.CHANNEL_UI)")
        f = _arr(ac["f_hz"], "front end ac: f")
        H = _arr(ac["h_re"], "front end ac: h_re", f.size) + 1j * _arr(ac["h_im"],
                                                                       "front end ac: h_im", f.size)
        self.coupling_mv = float(np.mean(last))
        self.h, self.m, self.n_ui = h, m, n_ui
        self.ct = ct
        self.y, self.fe_dc_gain = fe_convolve(cv, h, f, H)
        if not self.y.max() > abs(self.y.min()):
            raise ModelError("front end ac: the linear pulse's largest excursion is not above "
                             "0 (an inverting transfer)")
        # the coupling's level at the front end, as the output's last quarter holds it (the
        # input's level at the DC gain, to within the FFT's grid), taken off from the pulse's
        # arrival (its first 1 % of the peak) on
        # the response to the pulse's main part alone: up to MAIN_UI after its peak, then a
        # half cosine to nothing over one UI (main_gain)
        t_peak = float(ct[int(np.argmax(cv))])
        x = np.clip((t_peak + (MAIN_UI + 1) * UI_PS - ct) / UI_PS, 0.0, 1.0)
        self.y_main = fe_convolve(cv * (0.5 - 0.5 * np.cos(np.pi * x)), h, f, H)[0]
        self.coupling_out_mv = float(np.mean(self.y[-q * m:]))
        self.t_arrival = float(ct[int(np.argmax(cv >= 0.01 * cv.max()))])
        self.y_dc = self.y - self.coupling_out_mv * (ct >= self.t_arrival)
        if "term_ohm" not in channel:
            raise ModelError("channel run: no term_ohm (the stand-in termination a side it was "
                             "run with)")
        term = float(_arr([channel["term_ohm"]], "channel run: term_ohm", 1)[0])
        if not 10.0 <= term <= 200.0:
            raise ModelError(f"channel run: term_ohm {term:g} Ohm is no termination a side")
        self.term_ohm = term
        self.input_vs_termination_pct = float("nan")
        if "y_re" in ac and "y_im" in ac:
            from kascaderx.pulse import PAD_WIRE_F
            Y = _arr(ac["y_re"], "front end ac: y_re", f.size) + 1j * _arr(
                ac["y_im"], "front end ac: y_im", f.size)
            # the stand-in, differential: term_ohm and the pad wire a side, in series
            Y_st = 1.0 / (2 * term) + 2j * np.pi * f * PAD_WIRE_F / 2
            band = f <= 8e9
            self.input_vs_termination_pct = float(np.max(np.abs(Y[band] / Y_st[band] - 1)) * 100)

        def steps(c):
            n = int(np.ceil(c.size / m))
            pad = np.zeros(n * m)
            pad[:c.size] = c
            return np.cumsum(pad.reshape(n, m), axis=0).ravel()[:c.size]
        self.s_full = steps(self.y)
        self.s_dc = steps(self.y_dc)
        self.s_inf = float(np.mean(self.s_dc[-m:]))

    def pulse(self, t, dc_only=False):
        c = self.y_dc if dc_only else self.y
        return np.interp(np.asarray(t, float), self.ct, c, left=0.0, right=0.0)

    def pulse_main(self, t):
        return np.interp(np.asarray(t, float), self.ct, self.y_main, left=0.0, right=0.0)

    def step(self, t):
        return np.interp(np.asarray(t, float), self.ct, self.s_full, left=0.0)

    def remaining(self, t):
        y = np.asarray(t, float)
        return self.s_inf - np.interp(y, self.ct, self.s_dc, left=0.0, right=self.s_inf)

    def _zero_run(self, t, zero_start_ui):
        y = np.asarray(t, float) - zero_start_ui * UI_PS
        if np.any(y > self.ct[-1]):
            raise ModelError("channel run: too short for the pulse run's run of zeros")
        return -0.5 * np.interp(y, self.ct, self.s_full, left=0.0)

    def _window(self, ref_window_ui):
        a, b = (float(v) for v in ref_window_ui)
        if not b > a:
            raise ModelError("reference window: its end must follow its start")
        return a, b

    def zero_run_bias(self, t, zero_start_ui, ref_window_ui):
        """The run of zeros' level at t less its mean over the reference window (mV)."""
        a, b = self._window(ref_window_ui)
        w = np.arange(a * UI_PS, b * UI_PS, self.h)
        return self._zero_run(t, zero_start_ui) - float(np.mean(self._zero_run(w, zero_start_ui)))

    def zero_run_rest(self, zero_start_ui, ref_window_ui):
        """The run of zeros' settled level (without the coupling's return) less its mean over
        the reference window, times -2 (mV, positive while the run still falls): what the
        swing read from the window lacks."""
        a, b = self._window(ref_window_ui)
        w = np.arange(a * UI_PS, b * UI_PS, self.h)
        return float(-2 * (-0.5 * self.s_inf - np.mean(self._zero_run(w, zero_start_ui))))

    def ref_drift_mv_per_ns(self, zero_start_ui, ref_window_ui):
        """The drift that pulse.py reads from its reference window (the second half's mean less
        the first's, over half the window), as this response predicts it."""
        a, b = self._window(ref_window_ui)
        mid = (a + b) / 2
        w1 = np.arange(a * UI_PS, mid * UI_PS, self.h)
        w2 = np.arange(mid * UI_PS, b * UI_PS, self.h)
        z = lambda w: float(np.mean(self._zero_run(w, zero_start_ui)))
        return (z(w2) - z(w1)) / ((mid - a) * UI_PS) * 1e3

# =========================================================================== peak distortion

def cursors(resp_at, tau, ui=UI_PS, n_ui=TAIL_UI, n_pre=16):
    """The cursors of a pulse sampled at tau (ps after the launch of the bit): p(tau + k UI)
    for k = -n_pre .. n_ui (k < 0: bits launched after this one, the precursors), as an array
    whose index n_pre is the main cursor. [T] section 2.2.2, equation (2.10).
    Follows: [T] section 2.2.2, equation (2.10)."""
    k = np.arange(-n_pre, n_ui + 1)
    return resp_at(tau + k * ui), n_pre


def pd_eye(c, main):
    """Peak-distortion worst-case eye of a pulse from its cursors: the lowest one less the
    highest zero, with each symbol a +-1/2 step of the full-swing pulse (the specification's
    section 4, model.eye_height_mv): p(t0) - sum over k != 0 of |p(t0 + k UI)|. [C].
    Follows: the specification, section 4 (model.eye_height_mv); [C]."""
    c = np.asarray(c, float)
    return float(c[main] - (np.sum(np.abs(c)) - abs(c[main])))


def pd_eye_vs_phase(resp, taus, n_ui=TAIL_UI):
    """pd_eye at each sampling instant taus (ps after the launch), from the pulse alone.
    Follows: the specification, section 4 (model.eye_height_mv); [C]."""
    return np.array([pd_eye(*cursors(lambda x: resp.at("p", x), tau, n_ui=n_ui)) for tau in taus])


def worst_levels(r_n, F_n, n, swing):
    """The lowest level a one and the highest level a zero can take at bit 0's sampling
    instant, over every bit pattern, from the edge responses (model, derived here).

    Edge form of superposition: with b_n the bits and v_L the settled zero level,
        v = v_L + sum_n [b_(n-1) = 0, b_n = 1] r(tau - n UI) - [b_(n-1) = 1, b_n = 0] F(tau - n UI).
    For a linear front end r = F = the sum of pulses, and this is [T] equation (2.10) with the
    pulse as the difference of two steps. With r != F (the front end's compression at full
    swing, the difference between rising and falling edges) the worst pattern is no longer
    picked cursor by cursor [C]; it is found exactly by dynamic programming over the bits in
    order, the state being the last bit (the Viterbi recursion): best[b] over patterns ending
    in b, best'[b] = extreme over a of best[a] + edge(a -> b). The first bit's history is
    settled: a run of zeros (v_L) or of ones (v_L + swing, swing the level
    a settled run of ones has, the step's own). Returns (lowest one, highest zero)
    relative to v_L, in the units of r and F.
    r_n, F_n: arrays (instants, bits) or (bits,); the results have the instants' shape.
    Follows: [T] equation (2.10) in its edge form, searched exactly (derived here); [C]."""
    r_n = np.atleast_2d(np.asarray(r_n, float))
    F_n = np.atleast_2d(np.asarray(F_n, float))
    hits = np.nonzero(np.asarray(n) == 0)[0]
    if hits.size != 1 or r_n.shape != F_n.shape or r_n.shape[1] != np.asarray(n).size:
        raise ModelError("worst_levels: bit 0 must be among the bits once, shapes alike")
    i0 = int(hits[0])
    res = []
    for target, pick, bad in ((1, np.minimum, np.inf), (0, np.maximum, -np.inf)):
        b0 = np.zeros(r_n.shape[0])
        b1 = np.full(r_n.shape[0], float(swing))
        for i in range(r_n.shape[1]):
            to1 = pick(b1, b0 + r_n[:, i])       # to a one: from a one, or a rising edge
            to0 = pick(b0, b1 - F_n[:, i])       # to a zero: from a zero, or a falling edge
            if i == i0:                          # bit 0 is the one (or the zero) looked at
                if target == 1:
                    to0 = np.full_like(to0, bad)
                else:
                    to1 = np.full_like(to1, bad)
            b0, b1 = to0, to1
        res.append(pick(b0, b1))
    return res[0], res[1]


def edge_eye_vs_phase(resp, taus, n_ui=TAIL_UI, n_pre=16):
    """The model's worst-case eye (mV) at each sampling instant taus (ps after the launch of
    the bit), with its lowest one and highest zero (relative to the zero level).

    The worst case over all bit patterns (worst_levels) is taken twice, once with the rising
    step for both kinds of edge and once with the falling step for both, and the lower eye at
    each instant is kept (model). Each is the peak-distortion worst case [C] of the pulse that
    its full-swing step makes, step(t) - step(t - UI): so the front end's compression at full
    swing is in it (a step's cursors add up to the settled swing, where the small bit's pulse
    falls short), and the difference between rising and falling edges moves the eye by the
    worse of the two. Mixing both steps in one pattern search would let it add up their
    differences over thousands of edges, which there are mostly the runs' window effects and
    the slicers' kickback ripple (rise_fall_diff_mv states what is left).
    Follows: [C], on each full-swing step's own pulse (derived here)."""
    taus = np.asarray(taus, float)
    n = np.arange(-n_ui, n_pre + 1)
    x = taus[:, None] - n[None, :] * UI_PS
    r = resp.at("r", x)
    F = resp.at("F", x)
    lo_r, hi_r = worst_levels(r, r, n, resp.r_settled_mv)
    lo_f, hi_f = worst_levels(F, F, n, resp.F_settled_mv)
    eye_r, eye_f = lo_r - hi_r, lo_f - hi_f
    use_r = eye_r <= eye_f
    return (np.where(use_r, eye_r, eye_f), np.where(use_r, lo_r, lo_f),
            np.where(use_r, hi_r, hi_f))


def prbs_eye_vs_phase(resp, taus, bits, first, count, mode="edges", hist=TAIL_UI):
    """The eye over a given bit sequence (bits, periodic: bit n is bits[n % len]) at instants
    taus, bits first .. first+count-1 checked: lowest one less highest zero (mV), by the edge
    form of superposition (mode 'edges', worst_levels' equation) or by the pulse (mode 'pulse',
    [T] equation (2.10)). The check against the transistor lane's eye over the same bits.
    Follows: [T] section 2.2.2, equation (2.10), over a given bit sequence."""
    bits = np.asarray(bits, int)
    L = bits.size
    ks = np.arange(-16, hist)                    # bit j - k reaches bit j's instant k UI late
    j = np.arange(first, first + count)
    m = j[:, None] - ks[None, :]
    b = bits[m % L]
    bp = bits[(m - 1) % L]
    rising = ((bp == 0) & (b == 1)).astype(float)
    falling = ((bp == 1) & (b == 0)).astype(float)
    sym = b - 0.5
    start = bits[(j - ks[-1] - 1) % L]           # the settled state before the oldest edge
    ones = bits[j % L] == 1
    eyes = []
    for tau in np.asarray(taus, float):
        x = tau + ks * UI_PS
        if mode == "pulse":
            v = sym @ resp.at("p", x)
        else:
            v = rising @ resp.at("r", x) - falling @ resp.at("F", x) + resp.r_settled_mv * start
        eyes.append(v[ones].min() - v[~ones].max())
    return np.array(eyes)


def data_centre_ps(resp, bits=None, first=64, count=295, grid=0.5, hist=TAIL_UI, mode="pulse"):
    """The data's centre (ps after a bit's launch, model): half a UI after the median instant at
    which the data's transitions cross the mid level, over the PRBS7 bits the lane checks. A
    bang-bang loop centres its edge clock on these crossings; the data clock then samples half
    a UI (the edge slice's spacing) away. The reference for model.cdr_lock_us's +-0.125 UI.
    mode 'pulse': the data as the behavioural lane that the CDR runs on makes them
    (superposition of the pulse, [T] (2.10)); 'edges': the edge form (worst_levels').
    Follows: the specification, section 4 (model.cdr_lock_us: the data's centre); [T] (2.10)."""
    from kascaderx import prbs
    bits = np.asarray(prbs.prbs7(prbs.PERIOD) if bits is None else bits, int)
    L = bits.size
    ks = np.arange(-16, hist)
    j = np.arange(first, first + count)
    m = j[:, None] - ks[None, :]
    b = bits[m % L]
    bp = bits[(m - 1) % L]
    rising = ((bp == 0) & (b == 1)).astype(float)
    falling = ((bp == 1) & (b == 0)).astype(float)
    start = bits[(j - ks[-1] - 1) % L]
    taus = resp.t_peak - UI_PS + np.arange(0.0, UI_PS + grid / 2, grid)
    v = np.empty((j.size, taus.size))
    for i, tau in enumerate(taus):
        x = tau + ks * UI_PS
        if mode == "pulse":
            v[:, i] = (b - 0.5) @ resp.at("p", x) + resp.swing / 2
        else:
            v[:, i] = (rising @ resp.at("r", x) - falling @ resp.at("F", x)
                       + resp.r_settled_mv * start - (resp.r_settled_mv - resp.swing) / 2)
    v -= resp.swing / 2
    prev = bits[(j - 1) % L]
    cur = bits[j % L]
    cross = []
    for row in np.nonzero(prev != cur)[0]:
        s = np.sign(v[row]) * (1 if cur[row] == 1 else -1)
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
        if idx.size:
            k = idx[0]
            y0, y1 = v[row, k], v[row, k + 1]
            cross.append(taus[k] + grid * y0 / (y0 - y1))
    if len(cross) < 10:
        raise ModelError("too few transitions cross the mid level to place the data's centre")
    return float(np.median(cross)) + UI_PS / 2


def open_span(taus, eye):
    """The longest run of instants over which the eye stays above 0, as (start, stop, width)
    in the instants' units; (nan, nan, 0) if it never opens. Model definition of
    model.eye_width_ui (specification, section 4).
    Follows: the specification, section 4 (model.eye_width_ui)."""
    taus = np.asarray(taus, float)
    ok = np.asarray(eye, float) > 0
    best = (math.nan, math.nan, 0.0)
    i = 0
    step = float(taus[1] - taus[0]) if taus.size > 1 else 0.0
    while i < ok.size:
        if ok[i]:
            j = i
            while j + 1 < ok.size and ok[j + 1]:
                j += 1
            w = taus[j] - taus[i] + step
            if w > best[2]:
                best = (float(taus[i]), float(taus[j]), float(w))
            i = j + 1
        else:
            i += 1
    return best


# =========================================================================== budgets

def pick_code(eyes):
    """The boost code with the largest eye (net of the voltage budget): {code: eye} -> code; a
    tie goes to the lower code (less boost, less noise and power) (model).
    Follows: the specification, section 1 (the model picks the boost code); the tie rule here."""
    if not eyes:
        raise ModelError("no boost code to pick from")
    vals = {int(c): float(v) for c, v in eyes.items()}
    if not all(math.isfinite(v) for v in vals.values()):
        raise ModelError(f"an eye is not finite: {vals}")
    best = max(vals.values())
    return min(c for c, v in vals.items() if v == best)


def voltage_budget(residual_offset_mv, frontend_offset_mv, sensitivity_mv):
    """What the slicer decision needs on each side of its threshold (mV): the offset left after
    the slicer's calibration (the calibration's resolution, one trim step), the front end's
    output offset left after its own calibration (the largest trimmed offset of the 20-sample
    run, bench ctle's frontend_offset_trimmed_mv: the front end's trim, decided by the
    calibrated slicers, specification section 8), and the sensitivity (the least input from the
    threshold that the slicer resolves). Each side of the eye loses all three: the eye less
    twice the sum is what is left (model).
    Follows: the specification, sections 1 (the voltage budget) and 8 (the front end's trim)."""
    terms = {"residual_offset_mv": abs(float(residual_offset_mv)),
             "frontend_offset_mv": abs(float(frontend_offset_mv)),
             "sensitivity_mv": abs(float(sensitivity_mv))}
    for k, v in terms.items():
        if not math.isfinite(v):
            raise ModelError(f"voltage budget: {k} is not finite")
    terms["total_mv"] = 2 * (terms["residual_offset_mv"] + terms["frontend_offset_mv"]
                             + terms["sensitivity_mv"])
    return terms


def bathtub_opening(taus, eye_mv, rj_ps=RJ_PS, q=Q_1E12):
    """The bathtub's opening at an estimated 1e-12 error rate (ps): the worst-case eye's open
    span (peak distortion) less q x rj on each side, q = 7.03 for 1e-12 of a Gaussian tail.
    An error is counted whenever the jittered instant leaves the peak-distortion opening (the
    worst pattern taken as present at every bit: no transition density below 1), so the
    estimate is the opening of one Gaussian edge on each side at 1e-12 (model).
    Follows: the specification, section 4 (model.timing_margin_ui: the bathtub at 1e-12)."""
    a, b, w = open_span(taus, eye_mv)
    return max(0.0, w - 2 * q * rj_ps), a, b


def bathtub(taus, eye_mv, rj_ps=RJ_PS):
    """log10 of the estimated error rate against sampling instant: the Gaussian tails of the
    jittered instant beyond the two ends of the open span, Q(d / rj) each (model).
    Follows: the specification, section 4 (model.timing_margin_ui); a Gaussian tail each side."""
    from math import erfc
    a, b, w = open_span(taus, eye_mv)
    out = []
    for t in taus:
        if w == 0:
            out.append(0.0)
            continue
        pl = 0.5 * erfc((t - a) / (rj_ps * math.sqrt(2))) if t > a else 1.0
        pr = 0.5 * erfc((b - t) / (rj_ps * math.sqrt(2))) if t < b else 1.0
        out.append(math.log10(max(min(pl + pr, 1.0), 1e-300)))
    return np.array(out)


def timing_margin_ui(opening_ps, dither_peak_ps, inl_ps, step_ps, ui=UI_PS):
    """Timing margin (UI, an estimate): the bathtub opening at 1e-12 less what moves the
    sampling instant away from where the loop means it: the CDR's peak dither and the
    interpolator's INL, either way (twice each), and its step (the code grid puts the instant
    within half a step of any place: a step in all) (model; specification, section 4).
    Follows: the specification, section 4 (model.timing_margin_ui)."""
    vals = [opening_ps, dither_peak_ps, inl_ps, step_ps]
    if not all(math.isfinite(float(v)) for v in vals):
        raise ModelError("timing margin: a term is not finite")
    return (opening_ps - 2 * abs(dither_peak_ps) - 2 * abs(inl_ps) - abs(step_ps)) / ui


def _finite(name, value, what):
    if value is None:
        raise ModelError(f"{what}: {name} is missing")
    try:
        v = float(value)
    except (TypeError, ValueError) as exc:
        raise ModelError(f"{what}: {name} is not a number ({value!r})") from exc
    if not math.isfinite(v):
        raise ModelError(f"{what}: {name} is not finite ({v})")
    return v


def noise_opening_ps(taus, eye_mv, noise_mv_rms, budget_mv, rj_ps=RJ_PS, q=Q_1E12):
    """The bathtub's opening at an estimated 1e-12 with device noise and the voltage budget in its
    voltage axis (ps): at every instant the decision needs the voltage budget (budget_mv, the
    budget's total_mv: twice the slicer's residual offset, the front end's trimmed offset and the
    sensitivity, as eye_net_mv takes it) and each of the two worst-case levels moves towards the
    threshold by q sigma (a Gaussian noise of sigma = noise_mv_rms at the decision, q = 7.03 for
    1e-12), so the eye that is open at 1e-12 is where the worst-case eye less budget_mv less
    2 q sigma is above 0 (at the CDR's instant that is eye_net_noise_mv); its open span then
    loses q x rj on each side as in bathtub_opening. The two tails are taken apart (a noise error
    and a jitter error each at 1e-12, not their joint tail), which overstates the error rate a
    little: an estimate on the safe side (model).
    Follows: the specification, section 9 (the margins with device noise at 1e-12)."""
    what = "bathtub with noise"
    sig = _finite("noise_mv_rms", noise_mv_rms, what)
    if sig < 0:
        raise ModelError(f"{what}: noise_mv_rms is negative ({sig})")
    bud = _finite("budget_mv", budget_mv, what)
    if bud < 0:
        raise ModelError(f"{what}: budget_mv is negative ({bud})")
    if taus is None or eye_mv is None:
        raise ModelError(f"{what}: the eye against instant is missing")
    t = np.asarray(taus, float)
    e = np.asarray(eye_mv, float)
    if t.ndim != 1 or t.size < 2 or e.shape != t.shape:
        raise ModelError(f"{what}: need an eye at two or more instants, got {t.shape} and {e.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(e))):
        raise ModelError(f"{what}: the eye or its instants are not finite")
    return bathtub_opening(t, e - bud - 2 * q * sig, _finite("rj_ps", rj_ps, what), q)[0]


def timing_margin_noise_ui(taus, eye_mv, noise_mv_rms, budget_mv, dither_peak_ps, transient_ps,
                           inl_ps, step_ps, rj_ps=RJ_PS, q=Q_1E12, ui=UI_PS):
    """Timing margin with device noise (UI, an estimate at 1e-12; specification, section 9,
    lane.timing_margin_noise_ui): the bathtub opening with the voltage budget and the noise in
    its voltage axis (noise_opening_ps: where the worst-case eye less budget_mv less 2 x 7.03
    sigma is above 0, then 7.03 x 0.3 ps rms of random jitter off each side) less the same
    deductions as timing_margin_ui: twice the CDR's peak dither with the interpolator's
    code-change transient added to it, twice the INL and one step (the die's interpolator as
    drawn, where the result is a die's). Every term must be given and finite (model).
    Follows: the specification, section 9 (lane.timing_margin_noise_ui)."""
    what = "timing margin with noise"
    d = _finite("dither_peak_ps", dither_peak_ps, what)
    tr = _finite("transient_ps", transient_ps, what)
    inl = _finite("inl_ps", inl_ps, what)
    step = _finite("step_ps", step_ps, what)
    opening = noise_opening_ps(taus, eye_mv, noise_mv_rms, budget_mv, rj_ps, q)
    return timing_margin_ui(opening, abs(d) + abs(tr), inl, step, ui)


# =========================================================================== phase chain

def sampling_instant_ps(ckd_phase_ps, aperture_ps, t_ck0_ps=T_CK0_PS):
    """Where the data slicer samples, against the transmitter's bit grid, modulo one UI (ps):
    the bench's 0-degree clock crosses vdd/2 at t_ck0 into each clock period, whose starts are
    the starts of even bits at the transmitter (the benches launch bit 0 a whole number of
    clock periods after time 0); ckd rises ckd_phase later (the interpolator bench's table, clock
    buffer included) and the slicer decides aperture later. So the instant, from the launch of
    the bit it falls in, is (t_ck0 + ckd_phase + aperture) mod UI; ckd_b's half of the samples
    fall 62.5 ps later, the same place in the next bit (model).
    Follows: the specification, section 2 (the bench's clocks); the phase chain derived here."""
    return float((t_ck0_ps + ckd_phase_ps + aperture_ps) % UI_PS)


def tau_of_phase(phase_ps, t_peak_ps, ui=UI_PS):
    """The sampling instant (ps after the launch of the bit it samples) that a phase within the
    UI (sampling_instant_ps) gives: the one within half a UI of the pulse's peak.
    Follows: derived here (the phase chain); no outside source."""
    n = round((t_peak_ps - phase_ps) / ui)
    return phase_ps + n * ui


# =========================================================================== CDR

def run_cdr(lane, params, words, start_code=0, trims=(32, 32, 32, 32), centre_tau_ps=None,
            fe_code=32, skew_code=SKEW_RESET, record=False):
    """The CDR loop closed around a behavioural lane (kascaderx/behav_lane.py) for `words`
    500 MHz words (4 cycles each) from CDR enable at start_code (the specification's section 6
    equations and the logic's header): the detector's vote sum over each word [A], an update
    every CDR_UPDATE_WORDS words with pd = the sign of the votes since the last update, and the
    code computed from word n in force for every cycle of word n + CDR_LATENCY_WORDS on. The
    lane takes a code on the call after the one it is given, so each call is given the code of
    the next cycle (with a latency under 2 words the code comes one cycle late). fe_code is the
    front end's trim code (held; the lane's fe_table_mv gives its offset), skew_code the edge
    clock's skew trim code (held; the lane's skew_trim_ps gives cke_b's move).
    Returns per word: code, and the data clock's nominal sampling instant against
    centre_tau_ps (the data's centre, ps after a bit's launch), in UI in [-0.5, 0.5). With record,
    also "pd" (each update's pd) and "self_bad" (each word's 32 data decisions failing the PRBS7
    self-check, cal_rules.prbs7_self_bad): the lock indicator's inputs (cal_rules.lock_windows).
    Follows: rtl/cdr_bbpd.sv and rtl/cdr_filter.sv with rtl/cdr_defaults.svh; [A]."""
    frac, kp, ki = params["CDR_FRAC"], params["CDR_KP"], params["CDR_KI"]
    upd, lat = params["CDR_UPDATE_WORDS"], params["CDR_LATENCY_WORDS"]
    acc, integ = start_code << frac, 0
    pending = []                          # (word from which in force, code), in order
    state = {"code": start_code}
    votes = 0
    prev = None
    codes, errs = [], []
    pds, dwords = [], []

    def code_at(w):
        while pending and pending[0][0] <= w:
            state["code"] = pending.pop(0)[1]
        return state["code"]

    lane.step(start_code, list(trims), fe_code=fe_code, skew_code=skew_code)   # the enable
    for w in range(words):
        current = code_at(w)
        d_all, e_all = [], []
        t_first = None
        for s in range(4):
            nxt = current if s < 3 else code_at(w + 1)
            d, e = lane.step(nxt, list(trims), fe_code=fe_code, skew_code=skew_code)
            if s == 0:
                t_first = lane.sample_time_ps(lane.cycle - 1)
            d_all += d
            e_all += e
        v = bbpd_vote(d_all, e_all, prev)
        prev = (d_all[-1], e_all[-1])
        votes += v
        if (w + 1) % upd == 0:
            pd = (votes > 0) - (votes < 0)
            votes = 0
            acc, integ, new = cdr_update((acc, integ), pd, kp, ki, frac)
            pending.append((w + max(lat, 1), new))
            if record:
                pds.append(pd)
        codes.append(current)
        if record:
            dwords.append(d_all)
        if centre_tau_ps is not None:
            x = (t_first - centre_tau_ps) / lane.ui
            errs.append(float((x + 0.5) % 1.0 - 0.5))
    out = {"codes": codes, "err_ui": errs}
    if record:
        out["pd"] = pds
        out["self_bad"] = [bool(b) for b in prbs7_self_bad(dwords)] if dwords else []
    return out


def lock_time_us(err_ui, tol=LOCK_TOL_UI, hold_us=LOCK_HOLD_US, word_ps=WORD_PS):
    """From CDR enable to the time after which the sampling phase stays within +-tol UI of the
    data's centre (data_centre_ps) to the end of the run, which must last hold_us longer (specification,
    section 4, model.cdr_lock_us). Returns None if the run never locks that long.
    Follows: the specification, section 4 (model.cdr_lock_us)."""
    e = np.abs(np.asarray(err_ui, float))
    bad = np.nonzero(e > tol)[0]
    first_ok = 0 if bad.size == 0 else int(bad[-1]) + 1
    t_lock = first_ok * word_ps * 1e-6
    t_end = e.size * word_ps * 1e-6
    if t_end - t_lock < hold_us:
        return None
    return t_lock


def calibrate(lane, max_steps=64, start=32, vote_words=None):
    """The offset calibration rule (the specification's interfaces, the same in the logic's
    offset_cal and the slicer bench) run on a behavioural lane with cal high: each slicer from
    the zero-trim code 32; its decision is the majority of its decisions over vote_words 500 MHz
    words (16 a word; more than 8 x vote_words ones reads high, a tie low: offset_cal's
    VOTE_WORDS from rtl/cal_defaults.svh when None, so that the device noise does not stop the
    rule early); if high (offset below
    zero) the code steps up by one, else down; the first code whose decision differs from the
    previous code's is the result; leaving 0..63 or 64 steps is a time-out. All four slicers step
    together, one step a reading. Then the front end (the logic's fe_cal, specification section
    8), with cal low and the transmitter idle: its decision is the majority of the data
    decisions over vote_words words (32 a word; more than 16 x vote_words ones reads high, a tie
    low), the same rule from its zero-trim code 32 (high: the output is above zero, a higher code
    lowers it, so step up). fe_cal's idle check on each reading as well, over its first
    vote_words - 1 words: a reading in which more than 3/8 of the pairs of a data slicer's
    decisions two apart differ (t2), and 8 g < 3 r (g: neighbouring data decisions that agree
    around a differing edge decision; r: the same with the data pair two bits on), is live data
    (kascaderx/cal_rules.py idle_counts and idle_live, rtl/fe_cal.sv): the front end's step stops
    there, failed, with fe_not_idle. (The logic's wait words after a code change are left
    out: the behavioural lane has no pipeline.) Returns {"trims": [4 codes], "failed": [4
    bools], "trace": [[4 codes] a word], "words": n, "tfe": code, "fe_failed": bool,
    "fe_not_idle": bool, "fe_trace": [codes a word]}.
    Follows: rtl/offset_cal.sv and rtl/fe_cal.sv (the specification, section 8)."""
    if vote_words is None:
        from kascaderx.train import read_vote_words
        vote_words = read_vote_words()
    if isinstance(vote_words, bool) or not isinstance(vote_words, int) or vote_words < 2:
        raise ModelError(f"vote_words must be a whole number >= 2, not {vote_words!r}")
    codes = [start] * 4
    prev = [None] * 4
    done = [False] * 4
    failed = [False] * 4
    trace = []
    steps = 0
    hold_code = lane.pi_code if lane.pi_code is not None else 0
    while not all(done) and steps <= max_steps:
        ones = np.zeros(4)
        for _ in range(vote_words):
            for _ in range(4):
                d, e = lane.step(hold_code, list(codes), cal=True)
                ones += [sum(d[0::2]), sum(d[1::2]), sum(e[0::2]), sum(e[1::2])]
            trace.append(list(codes))
        dec = [int(reading_high(n, vote_words, 16)) for n in ones]
        for i in range(4):
            if done[i]:
                continue
            state, nxt = trim_step(codes[i], dec[i], prev[i])
            prev[i] = dec[i]
            if state != "step":
                done[i] = True
                failed[i] = state == "fail"
                continue
            codes[i] = nxt
        steps += 1
    for i in range(4):
        if not done[i]:
            failed[i] = True
    fe_trace = []
    live = []

    class _NotIdle(Exception):
        pass

    def fe_decision(tfe):
        ones = 0
        dws, ews = [], []
        for _ in range(vote_words):
            dw, ew = [], []
            for _ in range(4):
                d, e = lane.step(hold_code, list(codes), cal=False, fe_code=tfe, tx_idle=True)
                dw += d
                ew += e
            ones += sum(dw)
            dws.append(dw)
            ews.append(ew)
            fe_trace.append(tfe)
        # the check leaves the reading's last word out
        if idle_live(*idle_counts(dws, ews, vote_words - 1), vote_words - 1):
            live.append(tfe)
            raise _NotIdle
        return reading_high(ones, vote_words, 32)

    try:
        tfe, fe_failed, _, _ = trim_walk(fe_decision, start=start, max_steps=max_steps)
    except _NotIdle:
        tfe, fe_failed = live[0], True
    return {"trims": codes, "failed": failed, "trace": trace, "words": len(trace) + len(fe_trace),
            "tfe": tfe, "fe_failed": fe_failed, "fe_not_idle": bool(live), "fe_trace": fe_trace}


def code_eyes(resp, grid=PHASE_GRID_PS):
    """The eyes of one code against the sampling instant over one UI centred on the pulse's
    peak: the model's worst-case eye (edge_eye_vs_phase), the pulse-alone peak-distortion eye
    (the specification's formula) and the pulse-alone one over the measured span only.
    Follows: the specification, section 4 (model.eye_height_mv); [C]."""
    taus = resp.t_peak - UI_PS / 2 + np.arange(0.0, UI_PS, grid)
    eye, lo, hi = edge_eye_vs_phase(resp, taus)
    pd_ext = pd_eye_vs_phase(resp, taus)
    p_span = lambda x: np.interp(x, resp.t_meas, resp.p_meas, left=0.0, right=0.0)
    n_span = int(resp.span // UI_PS) + 1
    pd_span = np.array([pd_eye(*cursors(p_span, tau, n_ui=n_span)) for tau in taus])
    return taus, eye, pd_ext, pd_span


def tail_figures(resp, tau):
    """What the tail past the measured span holds (model): the sum of the pulse's cursor
    magnitudes beyond the span at instant tau (tail_beyond_span_mv); with the linear tail, the
    overlap's misfits (pulse, steps, the larger), the rise's memory at the span's end and its
    decay, the steps' settled level against the swing (tail_step_level_mv, the mean of the
    rise's and the fall's, each also given), the front end's small-signal DC gain about the
    run of zeros, its input admittance against the channel run's termination and that
    termination a side (tail_term_ohm), the coupling's
    level a UI at the front end (stated, left out of the worst case), what the run of zeros
    still had to settle (added to the swing) and the drift it predicts in the reference window
    (against pulse.py's reading of it). NaN where there is no tail.
    Follows: derived here (what the tail holds: Responses, LinearTail); no outside source."""
    c, main = cursors(lambda x: resp.at("p", x), tau)
    k = np.arange(c.size) - main
    beyond = float(np.sum(np.abs(c[tau + k * UI_PS > resp.span])))
    nan = float("nan")
    T = resp.tail
    out = {"tail_beyond_span_mv": beyond, "tail_misfit_mv": nan, "tail_pulse_misfit_mv": nan,
           "tail_pulse_linear_misfit_mv": nan, "tail_pulse_main_gain": nan,
           "tail_step_misfit_mv": nan, "tail_step_memory_mv": nan,
           "tail_step_memory_tau_ps": nan, "tail_step_level_mv": nan,
           "tail_step_level_rise_mv": nan, "tail_step_level_fall_mv": nan, "tail_fe_dc_gain": nan,
           "tail_input_vs_termination_pct": nan, "tail_term_ohm": nan, "coupling_mv_per_ui": nan,
           "swing_settling_mv": resp.swing_settling_mv, "ref_drift_model_mv_per_ns": nan}
    if T is not None:
        out.update({"tail_misfit_mv": resp.tail_misfit_mv,
                    "tail_pulse_misfit_mv": resp.tail_pulse_misfit_mv,
                    "tail_pulse_linear_misfit_mv": resp.tail_pulse_linear_misfit_mv,
                    "tail_pulse_main_gain": resp.pulse_main_gain,
                    "tail_step_misfit_mv": resp.tail_step_misfit_mv,
                    "tail_step_memory_mv": resp.r_memory_mv,
                    "tail_step_memory_tau_ps": (resp.memory_tau_ps if resp.memory_tau_ps
                                                else nan),
                    "tail_step_level_mv": resp.step_level_mv,
                    "tail_step_level_rise_mv": resp.r_level_mv,
                    "tail_step_level_fall_mv": resp.F_level_mv,
                    "tail_fe_dc_gain": T.fe_dc_gain,
                    "tail_input_vs_termination_pct": T.input_vs_termination_pct,
                    "tail_term_ohm": T.term_ohm,
                    "coupling_mv_per_ui": T.coupling_out_mv})
        if resp.zero_start_ui is not None:
            out["ref_drift_model_mv_per_ns"] = T.ref_drift_mv_per_ns(resp.zero_start_ui,
                                                                     resp.ref_window_ui)
    return out


def beyond_prbs7(resp, tau):
    """What the worst case holds that PRBS7 cannot (model): the sum of the pulse's cursor
    magnitudes outside the seven-bit window (main cursor and six neighbours, placed to hold the
    most) at instant tau, mV. PRBS7 holds every 7-bit pattern but all zeros, so within such a
    window it reaches the worst case (but for the one pattern); cursors beyond it (runs of more
    than 6 zeros or 7 ones, and the channel's long tail) add to the worst case and are set by
    the sequence in PRBS7.
    Follows: [C] over a seven-bit window (derived here)."""
    c, main = cursors(lambda x: resp.at("p", x), tau)
    a = np.abs(c)
    best = 0.0
    for lo in range(main - 6, main + 1):
        best = max(best, float(a[lo:lo + 7].sum()))
    return float(a.sum() - best)


# The interpolator's tables that the behavioural lane takes (BehavLane's arguments): the two
# even nets' always; the odd nets' (None: the even net's + 62.5 ps) and cke_b's skew trim table
# (None: no move at any code) where the interpolator result gives them.
PI_TABLES = ("ckd_phase_ps", "cke_phase_ps")
PI_ODD_TABLES = ("ckd_b_phase_ps", "cke_b_phase_ps")
SKEW_TABLE = "skew_trim_ps"


def lane_tables(pi):
    """The behavioural lane's table arguments from an interpolator result (pi_meas.light's two
    tables, or pi_meas.die_tables' four, with skew_trim_ps where the die has one): ckd_phase_ps,
    cke_phase_ps, ckd_b_phase_ps, cke_b_phase_ps (64 values each, or None) and skew_trim_ps (16
    values, or None). A table of the wrong length or not finite raises ModelError.
    Follows: kascaderx/behav_lane.py's table arguments (kascaderx/pi_meas.py's tables)."""
    out = {}
    for k in PI_TABLES + PI_ODD_TABLES + (SKEW_TABLE,):
        v = pi.get(k)
        if v is None and k in PI_TABLES:
            raise ModelError(f"interpolator: no '{k}'")
        out[k] = None if v is None else _arr(v, k, 16 if k == SKEW_TABLE else 64).tolist()
    return out



def lane_data_dc(step_level_mv, deck_fe_offset_mv):
    """The DC term (mV, model) that the data bring to the slicer input beyond the front end's
    own offset: half the steps' settled level against the swing (Responses, the die's level:
    the settled ones' and zeros' mid level is half of it) less the front end's offset at the
    trim the pulse deck ran at (a linear front end with offset o has a level of 2 o, and the
    behavioural lane carries o from the front end's table at its trained trim, on an idle line
    too). What is left is the front end's large-signal asymmetry: present while the data run,
    absent on an idle line. NaN (no tail, no level read) stays NaN.
    Follows: derived here (Responses, the die's level); no outside source."""
    lev = float(step_level_mv)
    off = float(deck_fe_offset_mv)
    if not math.isfinite(off):
        raise ModelError(f"the front end's offset at the deck's trim is not finite: {off!r}")
    return 0.5 * lev - off


def noise_margins(out):
    """The margin figures with device noise from a model result (no new run: the picked code's
    eye against instant, the budget, the CDR's dither and the interpolator table already in
    it): bathtub_opening_noise_1e12_ui and timing_margin_noise_ui, set in `out`.
    Follows: the specification, section 9 (the margins with device noise at 1e-12)."""
    det = out["_detail"]
    out["bathtub_opening_noise_1e12_ui"] = noise_opening_ps(
        det["taus"], det["eye"], out["noise_mv_rms"], out["budget_total_mv"], out["rj_ps"]) / UI_PS
    out["timing_margin_noise_ui"] = timing_margin_noise_ui(
        det["taus"], det["eye"], out["noise_mv_rms"], out["budget_total_mv"],
        out["cdr_dither_peak_ps"], out["pi_transient_ps"], out["pi_inl_ps"], out["pi_step_ps"],
        out["rj_ps"])


def die_budget(out, frontend_offset_mv, residual_offset_mv):
    """A die's model result (measure_and_model(die=...)) with the offsets in its voltage budget
    replaced by the die's own at the codes the lane trained: `frontend_offset_mv`, its front
    end's output at the trained trim (its front-end table at that code), and
    `residual_offset_mv`, the larger offset of its two data slicers at their trained trims
    (slicer_meas.die_slicer_offsets_at); every figure that takes the budget is made again from
    them (no new run): budget_residual_offset_mv, budget_frontend_offset_mv, budget_total_mv,
    eye_net_mv and each code's eye_net_codeC_mv, eye_net_noise_mv, and the margins with noise
    (noise_margins). The budget is one figure for every code, so the picked code does not move.
    Returns `out`.
    Follows: the specification, section 8 (the lane as one die, with its own offsets)."""
    fo = _finite("frontend_offset_mv", frontend_offset_mv, "the die's budget")
    ro = _finite("residual_offset_mv", residual_offset_mv, "the die's budget")
    need = ("budget_residual_offset_mv", "budget_sensitivity_mv", "budget_total_mv",
            "eye_height_mv", "noise_mv_rms", "boost_code")
    missing = [k for k in need if out.get(k) is None]
    if missing:
        raise ModelError(f"the die's budget: the model result lacks {', '.join(missing)}")
    b = voltage_budget(ro, fo, out["budget_sensitivity_mv"])
    shift = b["total_mv"] - float(out["budget_total_mv"])
    out["budget_residual_offset_mv"] = b["residual_offset_mv"]
    out["budget_frontend_offset_mv"] = b["frontend_offset_mv"]
    out["budget_total_mv"] = b["total_mv"]
    out["eye_net_mv"] = float(out["eye_net_mv"]) - shift
    for k in [k for k in out if k.startswith("eye_net_code")]:
        out[k] = float(out[k]) - shift
    from kascaderx import noise_meas
    out["eye_net_noise_mv"] = noise_meas.eye_net_noise_mv(out["eye_net_mv"], out["noise_mv_rms"],
                                                          Q_1E12)
    noise_margins(out)
    return out

