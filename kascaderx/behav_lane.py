"""The behavioural lane: the transistor lane's data path as a model, one 2 GHz cycle a call, for
the logic's bench, the lane's training and the link model's CDR run (kascaderx/model.py).

    lane = BehavLane(pulse_t, pulse_v, ckd_phase_ps, cke_phase_ps, aperture_ps,
                     offsets_mv=[de, do, ee, eo], trim_step_mv=1.46, ppm=0.0, rj_ps=0.3,
                     seed=1, noise_mv=0.0, fe_table_mv=None, idle_ignored=False,
                     uncal_offsets_mv=(0, 0, 0, 0), slicer_tables_mv=None,
                     ckd_b_phase_ps=None, cke_b_phase_ps=None, skew_trim_ps=None,
                     data_dc_mv=0.0, dfe=None)
    d, e = lane.step(pi_code, trim_codes=[de, do, ee, eo], cal=False, fe_code=32, tx_idle=False,
                     skew_code=8, dfe_en=False, h_code=0, lv_code=0, dfe_trims=(32, 32, 32))
    x = lane.x            # the call's four error decisions (DFE mode)

What it models (all figures it uses come from its arguments, measured on the schematic by the
block benches and kascaderx/pulse.py; this module adds none of its own but the bench's clock
timing below):

- Data. PRBS7 (x^7 + x^6 + 1, seed 0x7F, kascaderx/prbs.py) at 16 Gb/s x (1 + ppm x 1e-6):
  bit n is launched (its start leaves the transmitter) at (n - n0) x UI', UI' = 62.5 ps /
  (1 + ppm x 1e-6), with n0 (`n0`, even, so that even bits start with a clock period) large
  enough that the first cycle's samples already hold bits 0 and later. The sequence is taken as
  having run before bit 0 (bit n for n < 0 is bit n mod 127), so the first cycles already see a
  stationary signal; `sent` lists bits 0, 1, 2, ... as far as the samples so far have reached,
  and `bit_index` is the index in `sent` of the bit that the latest d[0] holds (the bit whose
  pulse is the largest at that sampling instant, its main cursor).
- Slicer input. v(t) = sum_n (a_n / 2) p(t - (n - n0) UI'), a_n = +1 for a one and -1 for a
  zero, where
  p is the full-swing pulse response (pulse_t in seconds from the launch of the bit, pulse_v in
  volts; the specification's section 4 pulse). Linear superposition: what it misses (the front
  end's compression at full swing, rising against falling edges) is the link model's to state.
  The pulse is resampled once onto a 0.05 ps grid, so a call costs a few array operations.
- Clocks. The bench's 0-degree 8 GHz source crosses vdd/2 at T_CK0 = 7.5 ps into each 125 ps
  period (a PULSE from 0 with 15 ps linear edges, as the lane's bench writes it), clock period m
  starting at m x 125 ps, and bit n0 is launched at 0 (the lane's bench launches its bit 0 five
  clock periods after time 0: the same phase). ckd rises ckd_phase_ps[code] after that crossing
  (the interpolator bench's table: data slice and its clk_buf, modulo 125 ps), ckd_b 62.5 ps after ckd,
  cke cke_phase_ps[code] after the crossing, cke_b 62.5 ps after cke; each slicer samples
  aperture_ps after its clock's rising vdd/2 crossing, plus seeded Gaussian jitter of rj_ps rms,
  one draw an instant. A die's four nets as measured: ckd_b_phase_ps and cke_b_phase_ps (64-code
  tables like ckd_phase_ps, each net's own rising crossing) replace the two odd nets' 62.5 ps;
  each is taken within half a period of where the even net + 62.5 ps puts it.
- The edge clock's skew trim. skew_trim_ps (16 values, ps) is cke_b's delay at each code of the
  trim (tsk, 0..15) less its delay at the reset code SKEW_RESET (8), so entry 8 is 0; it adds to
  cke_b's phase at the skew_code passed to step() (a static trim, in effect on that call, as the
  slicer trims). None (the default) is zeros: the trim moves nothing.
- One call is one 2 GHz cycle, clock periods 4n .. 4n+3: d[k] for k = 0, 2, 4, 6 from the data
  slicer de on ckd's four rising edges and d[k] for k = 1, 3, 5, 7 from do on ckd_b's, in time
  order; e[k] is the edge sample after d[k]: ee on cke (k even) and eo on cke_b (k odd), i.e.
  between bits 8n+k and 8n+k+1 of the cycle's stream (the lane's stream order).
- Interpolator phase, unwrapped. The code passed to step() takes effect on the next call (the
  register of the interpolator word). A change of code is taken the short way round the 64 codes
  (63 -> 0 is one code later, not 63 codes earlier), and the phase runs on across the wrap: the
  phase tables are unwrapped into increasing order once, and every 64 codes of travel add 125 ps.
  So a clock that keeps moving later keeps skipping bits, as the transistor lane's would.
- The front end's offset. fe_table_mv is the front end's DC output offset at the slicer input,
  v(slc_p) - v(slc_n) in mV with the pads' differential at zero, as a 64-entry table indexed by
  its trim code tfe (bench ctle's die_frontend measures one; linear_fe_table() builds a straight
  one from the offset at the zero-trim code 32 and a step, a higher code lowering the offset, as
  the trim's interface states). It adds to every slicer's input at the code passed to step()
  (fe_code, in effect on that call). None (the default) is a table of zeros: no front-end offset,
  whatever the code.
- The data's DC term. data_dc_mv (mV, default 0) adds to every slicer's input while data run
  (not with cal high, nor while the transmitter is idle): the part of a die's level of ones
  against zeros that linear superposition of one pulse about zero cannot hold (the link model's
  lane_data_dc_mv, kascaderx/model.py).
- The front end's calibration condition. tx_idle=True is the far-end transmitter idle: the
  data's share of the slicer input is zero on that call (the front end's offset, the slicers'
  offsets and noise still act). Its start and end are taken as instant: the channel's settling
  into and out of the idle is not modelled (the logic waits words before its first read).
  The bits that the transmitter's sequence runs through meanwhile stay in `sent`.
  idle_ignored=True is a far-end transmitter that does not go idle: tx_idle then changes
  nothing and the data reach the slicers as at any other time (a line that is not idle during
  the front end's calibration).
- Slicers. A slicer decides 1 when its input (the data, plus the front end's offset, plus seeded
  Gaussian noise of noise_mv rms, one draw a decision) is above its offset, offset =
  offsets_mv[i] + (code - 32) x trim_step_mv (mV), code its trim code (a higher code moves the
  offset up); or, where slicer_tables_mv is given (four 64-entry tables, de, do, ee, eo, mV by
  trim code: a die's, whose steps differ, kascaderx/slicer_meas.py die_trim_tables), that
  slicer's table at its code, offsets_mv and trim_step_mv then unused for the threshold. With cal high every slicer's input is 0 V (its short at the slicer, after the
  front end, so the front end's offset does not reach it either), and it decides 1 exactly when
  its offset is below 0 (noise aside).
- Offsets the calibration does not see. uncal_offsets_mv (mV, one a slicer, default zeros) adds
  to a slicer's offset with cal low only: what differs between the slicer's input shorted by its
  switch and its input from the front end (the switch's charge, a mismatch between the two
  paths). Its calibration with cal high leaves it as a residual offset in operation (the logic
  bench's cases with the edge slicers' thresholds off the data slicers').

- The DFE mode (specification, section 11: half rate, one tap, loop-unrolled). dfe=None (the
  default) is the first mode's lane: no further slicers, and step() then takes only dfe_en=False,
  h_code=0, lv_code=0 (the codes the logic holds with its DFE mode off; anything else raises),
  draws no further random numbers, and lane.x is four zeros. dfe, a dict, adds three slicers:
    {"offsets_mv": [ne, no, xe], "uncal_offsets_mv": [ne, no, xe] (default zeros),
     "slicer_tables_mv": None | [three 64-entry trim tables, ne, no, xe],
     "h_tables_mv": {"de": 64 values, "do": ..., "ne": ..., "no": ..., "xe": ...},
     "x_stuck": None (default) | 0 | 1}
  ne samples with de (on ckd, the same jittered instant: one clock edge), no with do (ckd_b),
  the error slicer xe with de (ckd); each decision has its own noise draw of noise_mv rms, and
  each of the three its offset, trim (dfe_trims, as trim_codes: offsets_mv + (code - 32) x
  trim_step_mv, or its table) and uncal offset as the four first slicers have theirs. The
  threshold DAC (the slicer's h_0..h_5, hs): h_tables_mv[s][code] (mV, signed as the slicer's
  wiring makes it: de, do and xe move up, ne and no down; entry 0 is 0) adds to slicer s's
  threshold, at h_code for de, do, ne and no and at lv_code for xe, with cal high too (the logic
  holds both codes at 0 during its calibration). With dfe_en (the selection dfe_sel after the SR
  latches), d[k] is the even half's (k even) or odd half's selected decision: the +h slicer's
  (de, do) when the other half's selected decision for the bit before is 1, else the -h
  slicer's (ne, no); d[0]'s select is the last selected decision of the call before (0 before
  the first call). dfe_en low: d[k] is the +h slicer's, as in the first mode. x[k] (lane.x, the
  streams x_0..x_3) is xe's decision at bit 8n + 2k, the instant of d[2k]. x_stuck 0 or 1
  is a lane whose error decision is stuck at that level in operation (a fault of the lane, for
  the logic bench: xe's input path from the front end open or shorted beyond the calibration's
  short, so that with cal high xe decides as any slicer and with cal low every x[k] is
  x_stuck, whatever the input; xe's noise is still drawn).

Raises BehavLaneError (the project's error, kascaderx/errors.py, and a ValueError) on a missing
or garbled argument.
"""

from __future__ import annotations

import math

import numpy as np

from kascaderx import prbs, skew_code
from kascaderx.errors import KascaderxError

UI_PS = 62.5
PERIOD_PS = 125.0
T_CK0_PS = 7.5           # the bench's 0-degree clock source: vdd/2 crossing of its 15 ps edge
GRID_PS = 0.05           # grid of the resampled pulse
CODES = 64
ZERO_TRIM = 32
SKEW_CODES = skew_code.CODES    # the edge clock's skew trim, tsk (kascaderx/skew_code.py)
SKEW_RESET = skew_code.RESET    # its reset code, at which the phase tables are measured


class BehavLaneError(KascaderxError, ValueError):
    """An argument of the behavioural lane that is missing or garbled (one line)."""


def linear_fe_table(offset_mv, step_mv):
    """A front-end offset table (64 values, mV, index = trim code) that is offset_mv at the
    zero-trim code 32 and falls by step_mv a code (a higher code lowers the front end's output
    offset): offset_mv - (code - 32) x step_mv. step_mv must be above 0."""
    off = float(_floats([offset_mv], 1, "offset_mv")[0])
    step = float(_floats([step_mv], 1, "step_mv")[0])
    if not step > 0:
        raise BehavLaneError(f"step_mv must be above 0, not {step_mv!r}")
    return [off - (c - ZERO_TRIM) * step for c in range(CODES)]


def _code(x, what):
    if isinstance(x, bool) or not isinstance(x, (int, np.integer)) or not 0 <= x < CODES:
        raise BehavLaneError(f"{what} must be a whole number 0..63, not {x!r}")
    return int(x)


def _floats(x, n, what):
    try:
        arr = np.array(x, dtype=float).ravel()
    except (TypeError, ValueError) as exc:
        raise BehavLaneError(f"{what}: not a list of numbers") from exc
    if n is not None and arr.size != n:
        raise BehavLaneError(f"{what}: {arr.size} values, need {n}")
    if not np.all(np.isfinite(arr)):
        raise BehavLaneError(f"{what}: a value is not finite")
    return arr


DFE_SLICERS = ("ne", "no", "xe")
H_SIGNS = {"de": 1, "do": 1, "xe": 1, "ne": -1, "no": -1}


def _dfe_args(dfe):
    """The DFE mode's dict checked: (offsets, uncal offsets, trim tables or None, the five h
    tables as a (5, 64) array in the order de, do, ne, no, xe, x_stuck)."""
    if not isinstance(dfe, dict):
        raise BehavLaneError(f"dfe must be a dict or None, not {type(dfe).__name__}")
    unknown = set(dfe) - {"offsets_mv", "uncal_offsets_mv", "slicer_tables_mv", "h_tables_mv",
                          "x_stuck"}
    if unknown:
        raise BehavLaneError(f"dfe: unknown keys {sorted(unknown)}")
    for key in ("offsets_mv", "h_tables_mv"):
        if key not in dfe:
            raise BehavLaneError(f"dfe: {key} missing")
    offs = _floats(dfe["offsets_mv"], 3, "dfe offsets_mv")
    uncal = _floats(dfe.get("uncal_offsets_mv", (0.0, 0.0, 0.0)), 3, "dfe uncal_offsets_mv")
    tabs = dfe.get("slicer_tables_mv")
    if tabs is not None:
        if len(tabs) != 3:
            raise BehavLaneError("dfe slicer_tables_mv must hold three tables (ne, no, xe)")
        tabs = np.array([_floats(tb, CODES, f"dfe slicer_tables_mv[{i}]")
                         for i, tb in enumerate(tabs)])
    ht = dfe["h_tables_mv"]
    if not isinstance(ht, dict) or set(ht) != set(H_SIGNS):
        raise BehavLaneError(f"dfe h_tables_mv must be a dict of the five slicers "
                             f"{sorted(H_SIGNS)}, not {ht if not isinstance(ht, dict) else sorted(ht)}")
    rows = []
    for s in ("de", "do", "ne", "no", "xe"):
        row = _floats(ht[s], CODES, f"dfe h_tables_mv[{s!r}]")
        if row[0] != 0.0:
            raise BehavLaneError(f"dfe h_tables_mv[{s!r}][0] must be 0 (the shift against code 0), "
                                 f"not {row[0]!r}")
        if not row[-1] * H_SIGNS[s] > 0:
            raise BehavLaneError(f"dfe h_tables_mv[{s!r}]: code 63 shifts {row[-1]:+.2f} mV; "
                                 f"{s} moves {'up' if H_SIGNS[s] > 0 else 'down'}")
        rows.append(row)
    stuck = dfe.get("x_stuck")
    if stuck is not None and (isinstance(stuck, bool) or stuck not in (0, 1)):
        raise BehavLaneError(f"dfe x_stuck must be None, 0 or 1, not {stuck!r}")
    return offs, uncal, tabs, np.array(rows), stuck


def unwrap_phases(table_ps, what="phase table"):
    """A 64-code phase table (ps, modulo 125) as increasing phases: the table's values with
    multiples of 125 ps added so that every step between adjacent codes, 63 -> 0 included (as
    64 -> table[0] + 125), lies in (-62.5, 62.5) ps and the first value in [0, 125). Raises if the
    table does not come round to its start after 64 codes (not an interpolator's table)."""
    t = _floats(table_ps, CODES, what)
    u = np.empty(CODES)
    u[0] = t[0] % PERIOD_PS
    for c in range(1, CODES):
        step = (t[c] - u[c - 1] + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2
        u[c] = u[c - 1] + step
    wrap = u[0] + PERIOD_PS - u[-1]
    if not -PERIOD_PS / 2 < wrap < PERIOD_PS / 2 or abs(u[-1] - u[0] - (PERIOD_PS - wrap)) > 1e-9:
        raise BehavLaneError(f"{what}: does not span one period over 64 codes")
    if not u[-1] - u[0] > PERIOD_PS / 2:
        raise BehavLaneError(f"{what}: spans {u[-1] - u[0]:.1f} ps over 64 codes, not about 125 ps")
    return u


def _odd_lag(table_ps, even_unwrapped, half, what):
    """An odd net's lag (ps) behind its even net at each code: its table's phase less the even
    net's unwrapped phase, taken within half a period of `half` (62.5 ps)."""
    t = _floats(table_ps, CODES, what)
    return half + (t - even_unwrapped - half + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2


class BehavLane:
    def __init__(self, pulse_t, pulse_v, ckd_phase_ps, cke_phase_ps, aperture_ps,
                 offsets_mv=(0.0, 0.0, 0.0, 0.0), trim_step_mv=1.46, ppm=0.0, rj_ps=0.3, seed=1,
                 noise_mv=0.0, fe_table_mv=None, idle_ignored=False,
                 uncal_offsets_mv=(0.0, 0.0, 0.0, 0.0), slicer_tables_mv=None,
                 ckd_b_phase_ps=None, cke_b_phase_ps=None, skew_trim_ps=None, data_dc_mv=0.0,
                 dfe=None):
        t = _floats(pulse_t, None, "pulse_t") * 1e12          # ps
        v = _floats(pulse_v, t.size, "pulse_v") * 1e3         # mV
        if t.size < 16 or np.any(np.diff(t) <= 0):
            raise BehavLaneError("pulse_t must increase, with at least 16 points")
        if t[0] < -1e-6:
            raise BehavLaneError("pulse_t starts before the launch of the bit (t < 0)")
        if not np.max(np.abs(v)) > 0:
            raise BehavLaneError("pulse_v is zero")
        self.ppm = float(ppm)
        if not abs(self.ppm) < 1e4:
            raise BehavLaneError(f"ppm {ppm!r} out of range")
        self.ui = UI_PS / (1 + self.ppm * 1e-6)               # the data's UI, ps
        t_end = float(t[-1])
        n = int(math.ceil(t_end / GRID_PS)) + 2
        grid = np.arange(n) * GRID_PS
        self._p = np.interp(grid, t, v, left=0.0, right=0.0)  # zero outside the response
        self._p = np.append(self._p, 0.0)
        self._span = t_end
        self._k = np.arange(int(math.ceil(t_end / self.ui)) + 1)
        self.t_peak_ps = float(t[int(np.argmax(np.abs(v)))])
        self.n0 = 2 * int(math.ceil(self.t_peak_ps / PERIOD_PS)) + 2
        self._ud = unwrap_phases(ckd_phase_ps, "ckd_phase_ps")
        ue = unwrap_phases(cke_phase_ps, "cke_phase_ps")
        # The edge clock's lag behind the data clock at each code, taken in [0, 125) ps.
        self._de = (ue - self._ud) % PERIOD_PS
        # Each clock net's lag behind ckd at each code, by sample j % 2 of a clock period: data
        # (ckd, ckd_b) and edge (cke, cke_b); the odd nets 62.5 ps after the even ones unless
        # their own tables are given.
        half = PERIOD_PS / 2
        self._lag_d = np.stack([np.zeros(CODES), np.full(CODES, half)])
        self._lag_e = np.stack([self._de, self._de + half])
        if ckd_b_phase_ps is not None:
            self._lag_d[1] = _odd_lag(ckd_b_phase_ps, self._ud, half, "ckd_b_phase_ps")
        if cke_b_phase_ps is not None:
            self._lag_e[1] = _odd_lag(cke_b_phase_ps, self._ud + self._de, half,
                                      "cke_b_phase_ps") + self._de
        if skew_trim_ps is None:
            self.skew_trim_ps = np.zeros(SKEW_CODES)
        else:
            self.skew_trim_ps = _floats(skew_trim_ps, SKEW_CODES, "skew_trim_ps")
            if self.skew_trim_ps[SKEW_RESET] != 0.0:
                raise BehavLaneError(f"skew_trim_ps[{SKEW_RESET}] must be 0 (the table is cke_b's "
                                     f"delay less its delay at the reset code), not "
                                     f"{self.skew_trim_ps[SKEW_RESET]!r}")
            if not np.all(np.abs(self.skew_trim_ps) < half / 2):
                raise BehavLaneError("skew_trim_ps: a value of a quarter period or more")
        self.aperture_ps = float(_floats([aperture_ps], 1, "aperture_ps")[0])
        self.offsets_mv = _floats(offsets_mv, 4, "offsets_mv")
        self.uncal_offsets_mv = _floats(uncal_offsets_mv, 4, "uncal_offsets_mv")
        self.trim_step_mv = float(_floats([trim_step_mv], 1, "trim_step_mv")[0])
        if not self.trim_step_mv > 0:
            raise BehavLaneError("trim_step_mv must be above 0")
        self.data_dc_mv = float(_floats([data_dc_mv], 1, "data_dc_mv")[0])
        self.rj_ps = float(rj_ps)
        self.noise_mv = float(noise_mv)
        if self.rj_ps < 0 or self.noise_mv < 0 or not math.isfinite(self.rj_ps + self.noise_mv):
            raise BehavLaneError("rj_ps and noise_mv must be >= 0")
        if fe_table_mv is None:
            self.fe_table_mv = np.zeros(CODES)
        else:
            self.fe_table_mv = _floats(fe_table_mv, CODES, "fe_table_mv")
        if slicer_tables_mv is None:
            self.slicer_tables_mv = None
        else:
            if len(slicer_tables_mv) != 4:
                raise BehavLaneError("slicer_tables_mv must hold four tables (de, do, ee, eo)")
            self.slicer_tables_mv = np.array([_floats(tb, CODES, f"slicer_tables_mv[{i}]")
                                              for i, tb in enumerate(slicer_tables_mv)])
        if not isinstance(idle_ignored, (bool, np.bool_)):
            raise BehavLaneError(f"idle_ignored must be True or False, not {idle_ignored!r}")
        self.idle_ignored = bool(idle_ignored)
        self._rng = np.random.default_rng(seed)
        seq = prbs.prbs7(prbs.PERIOD, prbs.DEFAULT_SEED)
        self._bits = np.array(seq, dtype=np.int8)
        self._a = np.where(self._bits == 1, 0.5, -0.5)         # a_n / 2
        self.sent = []
        self.bit_index = None
        self.cycle = 0                 # 2 GHz cycles done
        self.pi_code = None            # the code in effect (set by the first call)
        self._pending = None
        self._unwrapped = None         # code travelled, unwrapped (code + 64 x turns)
        # within a cycle: sample j = 0..7 at clock period j // 2, data clock (j even) or its
        # complement (j odd, 62.5 ps later)
        self._j_offset = np.arange(8) // 2 * PERIOD_PS
        self._j_odd = np.arange(8) % 2
        self._slicer_d = np.arange(8) % 2          # 0 = de, 1 = do
        self._slicer_e = 2 + np.arange(8) % 2      # 2 = ee, 3 = eo
        self.x = [0, 0, 0, 0]          # the last call's error decisions (DFE mode)
        self._last_sel = 0             # the last selected decision (DFE mode's select)
        if dfe is None:
            self.dfe = None
        else:
            offs, uncal, tabs, hts, stuck = _dfe_args(dfe)
            self.dfe = {"offsets_mv": offs, "uncal_offsets_mv": uncal, "slicer_tables_mv": tabs,
                        "h_tables_mv": hts, "x_stuck": stuck}

    # ----------------------------------------------------------------- phase
    def _set_code(self, code):
        if self._unwrapped is None:
            self._unwrapped = code
        else:
            delta = (code - self.pi_code + CODES // 2) % CODES - CODES // 2
            self._unwrapped += delta
        self.pi_code = code

    def data_phase_ps(self, unwrapped_code=None):
        """Unwrapped rise of ckd after the 0-degree clock's crossing (ps) at the code travelled."""
        u = self._unwrapped if unwrapped_code is None else unwrapped_code
        turns, c = divmod(int(u), CODES)
        return float(self._ud[c] + turns * PERIOD_PS)

    def sample_time_ps(self, cycle=None):
        """Sampling instant of d[0] in a cycle (default: the next one), without jitter (ps)."""
        cycle = self.cycle if cycle is None else cycle
        return cycle * 4 * PERIOD_PS + T_CK0_PS + self.data_phase_ps() + self.aperture_ps

    # ----------------------------------------------------------------- signal
    def voltage_mv(self, times_ps):
        """Slicer input (mV) at the instants given (ps), by superposition of the pulse."""
        s = np.asarray(times_ps, dtype=float)
        nb = np.floor(s / self.ui).astype(np.int64) + self.n0
        n = nb[:, None] - self._k[None, :]                      # bits that reach each instant
        tau = s[:, None] - (n - self.n0) * self.ui              # time since each bit's launch
        x = tau / GRID_PS
        i = np.minimum(x.astype(np.int64), self._p.size - 2)
        f = x - i
        p = self._p[i] * (1 - f) + self._p[i + 1] * f
        p = np.where(tau <= self._span, p, 0.0)
        a = self._a[n % prbs.PERIOD]
        self._extend(int(nb.max()))
        self._main = n[np.arange(n.shape[0]), np.argmax(np.abs(p), axis=1)]
        return np.sum(a * p, axis=1)

    def _extend(self, n_last):
        if n_last >= len(self.sent):
            self.sent.extend(int(self._bits[k % prbs.PERIOD]) for k in range(len(self.sent), n_last + 1))

    # ----------------------------------------------------------------- one cycle
    def step(self, pi_code, trim_codes=(ZERO_TRIM,) * 4, cal=False, fe_code=ZERO_TRIM,
             tx_idle=False, skew_code=SKEW_RESET, dfe_en=False, h_code=0, lv_code=0,
             dfe_trims=(ZERO_TRIM,) * 3):
        """One 2 GHz cycle: (d, e), two lists of 8 ints. `pi_code` takes effect on the next call;
        trim codes, cal, the front end's trim code fe_code, tx_idle, the edge clock's skew trim
        skew_code (0..15) and the DFE mode's dfe_en, h_code, lv_code and dfe_trims (ne, no, xe)
        on this one. The call's error decisions are then in self.x."""
        if isinstance(pi_code, bool) or not isinstance(pi_code, (int, np.integer)) \
                or not 0 <= pi_code < CODES:
            raise BehavLaneError(f"pi_code must be a whole number 0..63, not {pi_code!r}")
        trims = list(trim_codes)
        if len(trims) != 4 or any(isinstance(c, bool) or not isinstance(c, (int, np.integer))
                                  or not 0 <= c < CODES for c in trims):
            raise BehavLaneError(f"trim_codes must be four whole numbers 0..63, not {trim_codes!r}")
        fe = _code(fe_code, "fe_code")
        if isinstance(skew_code, bool) or not isinstance(skew_code, (int, np.integer)) \
                or not 0 <= skew_code < SKEW_CODES:
            raise BehavLaneError(f"skew_code must be a whole number 0..15, not {skew_code!r}")
        if not isinstance(tx_idle, (bool, np.bool_)) or not isinstance(cal, (bool, np.bool_)):
            raise BehavLaneError(f"cal and tx_idle must be True or False, not {cal!r}, {tx_idle!r}")
        if not isinstance(dfe_en, (bool, np.bool_)):
            raise BehavLaneError(f"dfe_en must be True or False, not {dfe_en!r}")
        hc = _code(h_code, "h_code")
        lc = _code(lv_code, "lv_code")
        dtr = list(dfe_trims)
        if len(dtr) != 3:
            raise BehavLaneError(f"dfe_trims must be three codes (ne, no, xe), not {dfe_trims!r}")
        dtr = [_code(c, "dfe_trims") for c in dtr]
        if self.dfe is None and (dfe_en or hc or lc):
            raise BehavLaneError(f"a lane without the DFE mode takes dfe_en False and h_code, "
                                 f"lv_code 0, not {dfe_en!r}, {h_code!r}, {lv_code!r}")
        if self._pending is None:
            self._set_code(int(pi_code))       # the first call: nothing earlier to hold
        else:
            self._set_code(self._pending)
        self._pending = int(pi_code)
        if self.slicer_tables_mv is not None:
            offs = self.slicer_tables_mv[np.arange(4), np.array(trims, dtype=int)]
        else:
            offs = self.offsets_mv + (np.array(trims, dtype=float) - ZERO_TRIM) * self.trim_step_mv
        c = self.pi_code
        t0 = (self.cycle * 4 * PERIOD_PS + T_CK0_PS + self.data_phase_ps() + self.aperture_ps
              + self._j_offset)
        t_d = t0 + self._lag_d[self._j_odd, c]
        t_e = t0 + self._lag_e[self._j_odd, c] + self._j_odd * self.skew_trim_ps[int(skew_code)]
        times = np.concatenate([t_d, t_e])
        if self.rj_ps > 0:
            times = times + self._rng.normal(0.0, self.rj_ps, times.size)
        v = self.voltage_mv(times)
        main = int(self._main[0])
        if cal:
            v = np.zeros(16)                      # the slicers' short: nothing reaches them
        else:
            if tx_idle and not self.idle_ignored:
                v = np.zeros(16)                  # no data; the front end's offset still acts
            else:
                v = v + self.data_dc_mv           # the data's own DC term, while data run
            v = v + self.fe_table_mv[fe]
            offs = offs + self.uncal_offsets_mv    # seen in operation, not by the calibration
        v_data = v[:8]                            # the data slicers' input, noise aside
        if self.noise_mv > 0:
            v = v + self._rng.normal(0.0, self.noise_mv, 16)
        if self.dfe is not None:
            hts = self.dfe["h_tables_mv"]
            offs = offs.copy()
            offs[0] += hts[0, hc]                 # de, do: the +h slicers
            offs[1] += hts[1, hc]
        thr = np.concatenate([offs[self._slicer_d], offs[self._slicer_e]])
        dec = (v > thr).astype(int)
        d = dec[:8].tolist()
        if self.dfe is not None:
            d, self.x = self._dfe_decide(v_data, d, cal, dtr, hc, lc, dfe_en)
        self.bit_index = main
        self._extend(self.bit_index + 8)
        self.cycle += 1
        return d, dec[8:].tolist()

    def _dfe_decide(self, v_data, plus, cal, trims, hc, lc, dfe_en):
        """The DFE mode's decisions of one call: the -h slicers ne (even bits) and no (odd bits)
        and the error slicer xe (even bits) on the data slicers' input v_data (8 values, noise
        aside: each slicer draws its own), then the selection. Returns (d, x)."""
        dfe = self.dfe
        tr = np.array(trims, dtype=int)
        if dfe["slicer_tables_mv"] is not None:
            offs = dfe["slicer_tables_mv"][np.arange(3), tr]
        else:
            offs = dfe["offsets_mv"] + (tr - ZERO_TRIM) * self.trim_step_mv
        if not cal:
            offs = offs + dfe["uncal_offsets_mv"]
        hts = dfe["h_tables_mv"]
        thr_n = np.where(self._slicer_d == 0, offs[0] + hts[2, hc], offs[1] + hts[3, hc])
        thr_x = offs[2] + hts[4, lc]
        v_n = v_data.copy()
        v_x = v_data[0::2].copy()
        if self.noise_mv > 0:
            v_n = v_n + self._rng.normal(0.0, self.noise_mv, 8)
            v_x = v_x + self._rng.normal(0.0, self.noise_mv, 4)
        minus = (v_n > thr_n).astype(int).tolist()
        x = (v_x > thr_x).astype(int).tolist()
        if dfe["x_stuck"] is not None and not cal:
            x = [int(dfe["x_stuck"])] * 4
        if not dfe_en:
            d = list(plus)
        else:
            d = []
            sel = self._last_sel
            for k in range(8):
                sel = plus[k] if sel else minus[k]
                d.append(int(sel))
        self._last_sel = d[-1]
        return d, x
