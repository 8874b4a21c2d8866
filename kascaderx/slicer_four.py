"""The lane's four first-mode slicers together, as rx_lane places them: their bench deck, one
continuous ngspice transient that serves the four at once, and the measurements that bench
`slicer` takes on it (benches/slicer.py).

Why four at once. Each slicer's trim sources take their gates from its bias line, each slicer's
evaluation kicks that line at its own clock phase, and the clock edges each slicer sees are
rx_clocks' own. One slicer clocked beside static stand-ins, as slicer_meas.Bench runs it, showed
a trim the lane did not have while the four shared one line (docs/notes/slicer-trim-shared-
bias.md); on the lane's clocking the four's trims still sit a few per cent apart.

Deck (FourBench.lines): the bench's 20 uA into bias_gen's iref (1 MOhm across the source), each
of bias_gen's lines on its 3.5 fF wire; its four first-mode slicer legs into the four slicers de,
do, ee, eo (cells/slicer.sp, the instance names of rx_lane: Xsde, Xsdo, Xsee, Xseo), its fifth
into dfe_bias (Xdbias), whose ib_dfe ends in a stand-in for the DFE mode's three slicers' bias
diodes; the front end's three lines into 4-fin stand-in diodes (ib_ls eight of them); rx_clocks
itself (levels/rx_clocks.sp: both interpolator slices, the four clk_trim, the divider chain) on
the bench's four 8 GHz quadrature clocks (0 to vdd, 15 ps linear edges, through 100 Ohm each),
interpolator code 0, the skew trim at its reset code; de on ckd, do on ckd_b, ee on cke, eo on
cke_b. The clock nets carry the four slicers and rx_clocks' own wire and dividers; the DFE
slicers' and the demultiplexers' clock pins, which rx_lane adds to them, are left out here
(they shape the clock edges and cost a third of the deck's time; the offsets and the trim are
taken with DC inputs). Each slicer's input from two DC sources through 500 Ohm x rfac a side
(the equaliser's load resistor, cells/ctle_stage.sp) at the equaliser's output common mode
(slicer_meas.frontend_cm), onto 2.35 fF x wsens a side of wire, so that each slicer's offset is
searched on its own input; q_p into a dff's d pin (the demultiplexer's first flip-flop) with
0.5 fF of wire, q_n 0.2 fF; cal (shared, as in the lane) and each slicer's trim bits from ideal
levels through 1 kOhm with 2 fF of wire; the threshold DACs at code 0, hs high.

Session (FourSim). One transient from the matched operating point (make_ics), stopped and
resumed (ngspice `stop when time >`, `resume`), so that no trial starts again from an operating
point. Slicer s is evaluated on every rising edge of its clock pin; within a phase (run_phase)
its decision is read READ_PS after that edge (q_p against q_n, which hold until the next edge
plus the clock-to-q delay) and its next input set at that same instant, so its next
evaluation, a period later, is of the new input; the four slicers' read instants lie about a
quarter period apart, so every period brings a decision of each. Codes and cal change only
between phases, for the four at one instant, and every slicer's first SETTLE_EDGES evaluations
after are left unread. The searches are slicer_meas's own (search_hinted), one Python thread a
slicer, each calling its own trial function; the transient takes the four in turn, so the order
of every decision is fixed and the result does not depend on the threads' timing. The
calibration rule (walk: cal_rules.trim_step) runs on the four at once in synchronous rounds
(FourSim.round). A trial's waveform (so_n - so_p of that slicer on WAVE_GRID_PS after its clock
edge) places the search's next input as in slicer_meas.

Definitions: the offset, trim step, range and the calibration rule as slicer_meas (the
specification's section 4); here each of the four slicers has its own: reach_figures takes the
smallest reach over the four, die_figures the worst offsets over the four slicers of every die.
"""

from __future__ import annotations

import math
import pathlib
import queue
import re
import threading

import numpy as np

from kascaderx import cal_rules, mismatch, pi_code, pi_meas, runenv, skew_code
from kascaderx import slicer_meas as sm
from kascaderx.slicer_meas import MeasureError

SLICERS = ("de", "do", "ee", "eo")
CLOCK_OF = {"de": "ckd", "do": "ckd_b", "ee": "cke", "eo": "cke_b"}
# the lane's draws that a die of this bench carries: the four slicers, bias_gen, dfe_bias
DIE_UNDER = tuple(f"xs{s}." for s in SLICERS) + ("xbias.", "xdbias.")
PERIOD_PS = 125.0
R_IN = 500                         # Ohm a side, x rfac: the equaliser's load resistor
C_IN = "2.35f"                     # a side, x wsens (equaliser output and slicer net wire)
READ_PS = 80.0                     # read and set a slicer this long after its clock pin's rise
LATE_PS = 25.0                     # a decision not at the rails is read again this much later
HOLD_PS = 140.0                    # q holds at least this long after its evaluation edge
# Evaluations left unread after a code or cal change: a code change moves the trim sources'
# source nodes by up to vdd, and their gate-source charge kicks ib, which recovers through the
# slicer's bias diode (about 80 ps at tt); one evaluation left unread (130 to 250 ps) still read
# up to 0.3 mV of the code before (tt, de at code 7 after 8), three (380 to 500 ps) do not.
SETTLE_EDGES = 3
START_PERIODS = 8                  # from the initial conditions to the first trial
WAVE_GRID_PS = np.arange(0.0, 40.01, 2.5)   # so_n - so_p read after the slicer's clock edge
PI_CODE = 0
TSTEP, TMAX = "0.5p", "2p"
STOP_PAST = 5e-12                  # a stop lies within this past the instant it is for
# The operating point's starts, tried in turn (FourBench.make_ics): the deck's own options, the
# front end's start for the slicers' latches (frontend_meas.OP_OPTIONS), the noise decks' second.
OP_STARTS = ("", ".option noopiter gminsteps=0", ".option noopiter")
OP_VCM = 0.5                       # the inputs' common mode of the operating point's second try
T_END = 2e-6                       # the transient's nominal end; every session stops long before
SAVED_NODES = ("q_{s}", "qn_{s}", "xs{s}.so_p", "xs{s}.so_n")


def _bits(code):
    return [(code >> k) & 1 for k in range(6)]


class FourBench:
    """The deck of the four slicers (module docstring) in `folder`, at input common mode `vcm`;
    `die` (None: no mismatch) carries that die's draws of the four slicers, bias_gen and dfe_bias
    (kascaderx/mismatch.py, the lane's instance paths). The deck's devices on those paths are
    checked against the draw table: a slicer or bias cell that differs from the table raises."""

    def __init__(self, run, folder, vcm, die=None, ics=None):
        self.run, self.folder, self.vcm = run, pathlib.Path(folder), float(vcm)
        self.ics = list(ics or [])
        self.folder.mkdir(parents=True, exist_ok=True)
        self.die = None if die is None else sm.die_number(die)
        self.gain = {}
        self.draws = {}
        self.units = sm.bias_diode_units(pathlib.Path(run.netlist).read_text())
        if self.die is not None:
            try:
                table = mismatch.draws(self.die)
            except mismatch.MeasureError as exc:
                raise MeasureError(str(exc)) from exc
            for under in DIE_UNDER:
                got = mismatch.subset(table, under, under)
                if not got:
                    raise MeasureError(f"die {self.die}: no draws under {under}")
                self.draws.update(got)

    def lines(self):
        run = self.run
        L = runenv.deck_head(run, "four first-mode slicers as in rx_lane", levels=["rx_clocks"])
        # bench pi's tolerances and solver for rx_clocks (kascaderx/pi_meas.py PI_OPTIONS: with
        # deck_head's own, the four slicers' operating point with rx_clocks failed at ff)
        L += [pi_meas.PI_OPTIONS, runenv.wsens_param(run), "Vdd vdd 0 {vdd}"]
        per = PERIOD_PS * 1e-12
        # the bench clocks: PULSE sources, whose corners are simulator breakpoints (with the
        # same clocks as behavioural sources of time, which set none, a transient resumed next to
        # an edge's corner stopped on a time step too small, ff); ck180 and ck270 are written as
        # the complements of ck0 and ck90, so that at time 0, where the operating point is taken,
        # the four stand where the periodic clocks stand (0, 0, vdd, vdd: with all four at 0 the
        # interpolators' operating point failed at ff)
        tr = 15e-12
        for name, delay, lo, hi in (("ck0", per, "0", "{vdd}"), ("ck90", per * 1.25, "0", "{vdd}"),
                                    ("ck180", per, "{vdd}", "0"), ("ck270", per * 1.25, "{vdd}", "0")):
            L.append(f"V{name} {name}_s 0 PULSE({lo} {hi} {delay:.6e} {tr:g} {tr:g} "
                     f"{per / 2 - tr:.6e} {per:.6e})")
            L.append(f"R{name} {name}_s {name} 100")
        L += ["Iref vdd iref DC 20u", "Rref vdd iref 1meg",
              pi_meas.dfe_load.bias_gen_line()]
        for n in ("ib_ls", "ib_eq1", "ib_eq2", *pi_meas.dfe_load.SLICER_BIAS_NETS, "ib_pid", "ib_pie"):
            L.append(f"Cw_{n} {n} 0 3.5f")
        for n in ("ib_ls", "ib_eq1", "ib_eq2"):
            mult = " m=8" if n == "ib_ls" else ""
            L.append(f"Nd_{n} {n} {n} 0 0 nmos_lvt l=20n nfin=4{mult} aseo=2.916e-15 "
                     "adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07")
        for nm, b in zip(pi_code.names("pi"), pi_code.enables(PI_CODE).values()):
            L += [f"V{nm} {nm}_s 0 DC {'{vdd}' if b else 0}", f"R{nm} {nm}_s {nm} 1k"]
        for k, b in enumerate(skew_code.bits(skew_code.RESET)):
            L += [f"Vtsk_{k} tsk_{k}_s 0 DC {'{vdd}' if b else 0}", f"Rtsk_{k} tsk_{k}_s tsk_{k} 1k"]
        L.append("Xck ck0 ck90 ck180 ck270 " + " ".join(pi_code.names("pi")) + " "
                 + " ".join(skew_code.names()) + " ib_pid ib_pie ckd ckd_b cke cke_b ck2g ck500m vdd 0 rx_clocks")
        L += ["Cl_ck2g ck2g 0 1f", "Cl_ck500m ck500m 0 1f"]
        # dfe_bias on bias_gen's fifth slicer leg as in the lane, its ib_dfe into a stand-in for
        # the three DFE slicers' bias diodes (three of the cell's Nib over Nib_s)
        L += pi_meas.dfe_load.bias_lines()
        L += [f"Nd_dfe ib_dfe ib_dfe ib_dfe_e 0 nmos_lvt l=80n nfin=1 m={3 * self.units}",
              f"Nd_dfes ib_dfe_e vdd 0 0 nmos_lvt l=20n nfin=1 m={3 * self.units}"]
        L += ["Vcal cal_s 0 DC 0", "Rcal cal_s cal 1k", "Cw_cal cal 0 2f", "Vhs hs 0 DC {vdd}",
              "Vhz hz 0 DC 0"]
        for s in SLICERS:
            L += [f"Vp_{s} p_{s} 0 DC {self.vcm:.9f}", f"Vn_{s} n_{s} 0 DC {self.vcm:.9f}",
                  f"Rp_{s} p_{s} ip_{s} {{{R_IN}*rfac}}", f"Rn_{s} n_{s} in_{s} {{{R_IN}*rfac}}",
                  f"Cw_ip_{s} ip_{s} 0 {{{C_IN}*wsens}}", f"Cw_in_{s} in_{s} 0 {{{C_IN}*wsens}}"]
            for k, b in enumerate(_bits(sm.ZERO_CODE)):
                L += [f"Vt_{s}{k} t_{s}{k}_s 0 DC {'{vdd}' if b else 0}",
                      f"Rt_{s}{k} t_{s}{k}_s t_{s}{k} 1k", f"Cw_t_{s}{k} t_{s}{k} 0 2f"]
            trims = " ".join(f"t_{s}{k}" for k in range(6))
            L += [f"Xs{s} ip_{s} in_{s} {CLOCK_OF[s]} cal {trims} hz hz hz hz hz hz hs "
                  f"q_{s} qn_{s} {pi_meas.dfe_load.SLICER_BIAS[s]} vdd 0 slicer",
                  f"Cw_q_{s} q_{s} 0 0.5f", f"Cw_qn_{s} qn_{s} 0 0.2f",
                  f"Xld_{s} q_{s} 0 qld_{s} vdd 0 dff", f"Cw_qld_{s} qld_{s} 0 0.15f"]
        return L + self.ics + [".end"]

    def make_ics(self):
        """The matched deck's operating point (no draws, code 32, cal low, inputs equal) as
        initial conditions (`.ic` a node), which every session's transient then starts from
        (uic): a die's own operating point, with its draws, is not solved, and its nodes move to
        their values over the START_PERIODS before the first trial. The operating point is
        tried from each of OP_STARTS in turn (the deck's own options, then the starts the front
        end's and the noise decks use for the slicers' bistable latches): which one converges
        moved with the corner and the common mode (design runs: all three failed at ff at the
        front end's common mode, 0.5 V passed), so each is tried at the inputs' common mode and
        then at OP_VCM; the transient's inputs are at the common mode either way, and its input
        nodes reach it within picoseconds through their 500 Ohm. Raises when none converges."""
        keep, self.ics, draws, vcm = self.ics, [], self.draws, self.vcm
        self.draws = {}
        errors = []
        starts = [(v, x) for v in dict.fromkeys((vcm, OP_VCM)) for x in OP_STARTS]
        try:
            for k, (v, extra) in enumerate(starts):
                deck = self.folder / f"op{k}.sp"
                self.vcm = v
                lines = self.lines()
                deck.write_text("\n".join(lines[:-1] + ([extra] if extra else []) + lines[-1:]) + "\n")
                s = sm.Session(deck, self.run, self.folder / f"op{k}.log")
                try:
                    s.cmd("op")
                    out = s.cmd("print all")
                except MeasureError as exc:
                    errors.append(f"start {k}: {exc}")
                    continue
                finally:
                    s.close()
                break
            else:
                self.ics = keep
                raise MeasureError("the four slicers' operating point failed from every start: "
                                   + "; ".join(errors))
        finally:
            self.draws, self.vcm = draws, vcm
        ics = [f".ic v({n})={v}" for n, v in sm.op_nodes(out)]
        if len(ics) < 100:
            self.ics = keep
            raise MeasureError(f"the four slicers' operating point printed only {len(ics)} nodes")
        self.ics = ics
        return ics

    def open(self, name):
        """A session on the deck with the die's draws applied, and its FourSim."""
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(self.lines()) + "\n")
        s = sm.Session(deck, self.run, self.folder / f"{name}.log")
        try:
            if not self.ics:
                raise MeasureError("the four slicers' deck has no initial conditions (make_ics)")
            s.cmd("save " + " ".join(f"v({n.format(s=sl)})" for sl in SLICERS for n in SAVED_NODES)
                  + " " + " ".join(f"v({c})" for c in CLOCK_OF.values()))
            for line in mismatch.alter_lines(self.draws):
                s.cmd(line)
        except Exception:
            s.close()
            raise
        return s, FourSim(s, self.run, self.vcm)


class _Slot:
    """One slicer's place in the session: its settings, its evaluation to be read, its thread's
    queues."""

    def __init__(self, name):
        self.name = name
        self.v_mv = 0.0
        self.code = sm.ZERO_CODE
        self.read_edge = None          # the index of the edge whose decision is to be read
        self.late = False
        self.req = queue.Queue()
        self.res = queue.Queue()
        self.trials = 0


class FourSim:
    """The continuous transient of one FourBench deck and the four slicers' trials on it (module
    docstring). start() runs the operating point and START_PERIODS periods and reads each clock
    pin's phase; run_phase() then runs one job a slicer side by side."""

    def __init__(self, session, run, vcm):
        self.s, self.run, self.vdd, self.vcm = session, run, run.vdd, vcm
        self.slots = {s: _Slot(s) for s in SLICERS}
        self.phase = {}                # slicer -> its clock pin's rising crossing (s), mod period
        self.t = 0.0
        self.cal = 0
        self.stops = 0

    # -- the transient ------------------------------------------------------------------------

    def _run_to(self, t):
        """Run (or resume) the transient to its first time point past t (`stop when time > t`,
        which needs no breakpoint at t), so that every vector is known at t itself (ngspice's
        `meas ... at` refuses the last point's own time); then delete that stop (by the number
        ngspice's `status` gives it: the `save` lines are numbered in the same list)."""
        self.s.cmd(f"stop when time > {t:.9e}")
        self.s.cmd(f"tran {TSTEP} {T_END:.6e} 0 {TMAX} uic" if self.t == 0.0 else "resume")
        (tend,) = self._tnow()
        if not t < tend < t + STOP_PAST:
            raise MeasureError(f"the transient stopped at {tend:.9e} s, not just past {t:.9e} s")
        stops = re.findall(r"^\s*(\d+)\s+stop when", self.s.cmd("status"), re.M)
        if len(stops) != 1:
            raise MeasureError(f"ngspice lists {len(stops)} stops where the session set one")
        self.s.cmd(f"delete {stops[0]}")
        self.t = tend
        self.stops += 1

    def _tnow(self):
        self.s.cmd("let tnow_ = time[length(time)-1]")
        return self.s.values(["tnow_"])

    def start(self):
        per = PERIOD_PS * 1e-12
        self._run_to(START_PERIODS * per)
        for s, ck in CLOCK_OF.items():
            self.s.cmd(f"meas tran ph_{s} when v({ck})={0.5 * self.vdd:.6g} rise=last")
        got = self.s.values([f"ph_{s}" for s in SLICERS])
        for s, t in zip(SLICERS, got):
            if not 0 < t < self.t:
                raise MeasureError(f"slicer {s}: no rising edge of {CLOCK_OF[s]}")
            self.phase[s] = t % per
        # the last edge of each clock must lie within the last period
        return dict(self.phase)

    def edge(self, s, k):
        return self.phase[s] + k * PERIOD_PS * 1e-12

    def _next_edge_index(self, s, t):
        """The index of slicer s's first clock edge after time t."""
        per = PERIOD_PS * 1e-12
        return int(math.floor((t - self.phase[s]) / per)) + 1

    # -- settings -----------------------------------------------------------------------------

    def _apply(self, slot, v_mv=None, code=None):
        cmds = []
        if v_mv is not None and v_mv != slot.v_mv:
            cmds += [f"alter vp_{slot.name} dc = {self.vcm + 0.5e-3 * v_mv:.9f}",
                     f"alter vn_{slot.name} dc = {self.vcm - 0.5e-3 * v_mv:.9f}"]
            slot.v_mv = v_mv
        changed = False
        if code is not None and code != slot.code:
            if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < sm.N_CODES:
                raise MeasureError(f"slicer {slot.name}: trim code {code!r} is not 0..63")
            for k, (a, b) in enumerate(zip(_bits(slot.code), _bits(int(code)))):
                if a != b:
                    cmds.append(f"alter vt_{slot.name}{k} dc = {self.vdd if b else 0}")
            slot.code = int(code)
            changed = True
        for c in cmds:
            self.s.cmd(c)
        return changed

    def set_cal(self, cal):
        if cal != self.cal:
            self.s.cmd(f"alter vcal dc = {self.vdd if cal else 0}")
            self.cal = cal
            return True
        return False

    # -- reading ------------------------------------------------------------------------------

    def _decision(self, s, t):
        self.s.cmd(f"meas tran qp_ find v(q_{s}) at={t:.9e}")
        self.s.cmd(f"meas tran qn_ find v(qn_{s}) at={t:.9e}")
        qp, qn = self.s.values(["qp_", "qn_"])
        if abs(qp - qn) < 0.8 * self.vdd:
            return None
        return qp > qn

    def _wave(self, s, t_edge):
        names = []
        for j, dt in enumerate(WAVE_GRID_PS):
            t = t_edge + dt * 1e-12
            self.s.cmd(f"meas tran wp{j} find v(xs{s}.so_p) at={t:.9e}")
            self.s.cmd(f"meas tran wn{j} find v(xs{s}.so_n) at={t:.9e}")
            names += [f"wp{j}", f"wn{j}"]
        v = self.s.values(names)
        return np.array([v[2 * j + 1] - v[2 * j] for j in range(len(WAVE_GRID_PS))])

    def round(self, settings, cal=None):
        """One synchronous trial of the slicers in `settings` ({slicer: (v_mv, code)}), all set at
        this instant (cal too, if given): after a change of any code or of cal every slicer's
        first SETTLE_EDGES evaluations are unread. Each slicer's decision is read READ_PS after
        its evaluation edge (or later, up to HOLD_PS, where another's late read passed it: q
        holds until its next evaluation). Returns {slicer: (decision, wave)}."""
        changed = self.set_cal(cal) if cal is not None else False
        for sl, (v, c) in settings.items():
            changed |= self._apply(self.slots[sl], v, c)
        settle = SETTLE_EDGES if changed else 0
        edges = {sl: self._next_edge_index(sl, self.t) + settle for sl in settings}
        out = {}
        for sl in sorted(settings, key=lambda x: self.edge(x, edges[x])):
            e = self.edge(sl, edges[sl])
            t = e + READ_PS * 1e-12
            if t >= self.t:
                self._run_to(t)
            d = self._decision(sl, t)
            if d is None and t < e + (READ_PS + LATE_PS) * 1e-12:
                t = e + (READ_PS + LATE_PS) * 1e-12
                if t >= self.t:
                    self._run_to(t)
                d = self._decision(sl, t)
            if d is None or t > e + HOLD_PS * 1e-12:
                raise MeasureError(f"slicer {sl}: no decision at its rails within "
                                   f"{(t - e) * 1e12:.0f} ps of its clock edge")
            self.slots[sl].trials += 1
            out[sl] = (d, self._wave(sl, e))
        return out

    # -- the four jobs ------------------------------------------------------------------------

    def trial_fn(self, slot):
        """The trial function handed to slot's job (its thread): trial(v_mv, code=None) ->
        (decision, wave) of the slicer at input v_mv (and trim code, if given)."""
        def trial(v_mv, code=None):
            slot.req.put(("trial", float(v_mv), code))
            kind, val = slot.res.get()
            if kind == "error":
                raise val
            return val
        return trial

    def run_phase(self, jobs, cal, codes=None):
        """Run jobs {slicer: fn(trial)} side by side, with cal at `cal` and each slicer's trim at
        codes[slicer] (or as it is), both set at the phase's start for all four at one instant;
        returns {slicer: fn's result}. After a change of cal or of any slicer's code, every
        slicer's first SETTLE_EDGES evaluations are left unread (a code change moves the trim
        sources' nodes, and each slicer's evaluation reaches its neighbours only through the
        bias and the supply, so the four settle together). Within a phase only the inputs move:
        a job's trial(v_mv, code) with another code raises. A job's exception is raised here
        (the other jobs stopped)."""
        cal_changed = self.set_cal(cal)
        changed = False
        for sl, c in (codes or {}).items():
            changed |= self._apply(self.slots[sl], None, c)
        results, errors = {}, {}
        threads = []
        for s, fn in jobs.items():
            slot = self.slots[s]
            slot.read_edge = None
            slot.late = False

            def body(slot=slot, fn=fn):
                try:
                    out = fn(self.trial_fn(slot))
                    slot.req.put(("done", out))
                except BaseException as exc:          # handed to the main loop
                    slot.req.put(("failed", exc))
            threads.append(threading.Thread(target=body, daemon=True))
        # the first setting of each slot is read SETTLE_EDGES later when cal or a code changed
        pending_settle = {s: cal_changed or changed for s in jobs}
        for th in threads:
            th.start()
        # the schedule: each slicer's read instants, in time order
        nxt = {s: self._next_edge_index(s, self.t - READ_PS * 1e-12 + 1e-15) for s in jobs}
        live = set(jobs)
        try:
            while live:
                s = min(live, key=lambda x: self.edge(x, nxt[x]))
                k = nxt[s]
                t_read = self.edge(s, k) + READ_PS * 1e-12
                slot = self.slots[s]
                if t_read >= self.t:
                    self._run_to(t_read)
                nxt[s] = k + 1
                if slot.read_edge is not None and slot.read_edge < k:
                    raise MeasureError(f"slicer {s}: edge {slot.read_edge} passed unread")
                if slot.read_edge == k:
                    d = self._decision(s, t_read)
                    if d is None:
                        # off the rails at the usual read: read again LATE_PS later (the next
                        # evaluation is a period away); the next setting then waits an edge
                        if t_read + LATE_PS * 1e-12 >= self.t:
                            self._run_to(t_read + LATE_PS * 1e-12)
                        d = self._decision(s, t_read + LATE_PS * 1e-12)
                        if d is None:
                            raise MeasureError(f"slicer {s}: outputs not at their rails "
                                               f"{READ_PS + LATE_PS:.0f} ps after its clock edge")
                        slot.late = True
                        nxt = {x: self._next_edge_index(x, self.t - READ_PS * 1e-12 + 1e-15)
                               for x in live}
                    w = self._wave(s, self.edge(s, k))
                    slot.trials += 1
                    slot.read_edge = None
                    slot.res.put(("ok", (d, w)))
                elif slot.read_edge is not None:
                    continue                           # an evaluation to be read later
                kind, *val = slot.req.get()
                if kind == "done":
                    results[s] = val[0]
                    live.discard(s)
                    continue
                if kind == "failed":
                    errors[s] = val[0]
                    live.discard(s)
                    break
                v_mv, code = val
                if code is not None and code != slot.code:
                    errors[s] = MeasureError(f"trim code {code} asked within a phase at code "
                                             f"{slot.code}")
                    live.discard(s)
                    break
                self._apply(slot, v_mv, None)
                settle = SETTLE_EDGES if (pending_settle[s] or slot.late) else 0
                pending_settle[s] = False
                slot.late = False
                # settings made now reach the next edge (k + 1) if it lies ahead
                first = self._next_edge_index(s, self.t)
                slot.read_edge = first + settle
        finally:
            for s in list(live):
                self.slots[s].res.put(("error", MeasureError("session ended")))
            for th in threads:
                th.join(timeout=5)
        if errors:
            s, exc = next(iter(errors.items()))
            if isinstance(exc, MeasureError):
                raise MeasureError(f"slicer {s}: {exc}") from exc
            raise exc
        return results


# ------------------------------------------------------------------------------------------
# Jobs: each a function of one slicer's trial function

def gain_job(dv_mv=1.0):
    """The regeneration's gain (slicer_meas.regen_gain) from trials at -dv and +dv mV."""
    def job(trial):
        a = trial(-dv_mv)
        b = trial(dv_mv)
        if a[0] or not b[0]:
            raise MeasureError(f"the offset at code {sm.ZERO_CODE} is beyond +-{dv_mv} mV")
        g = sm.regen_gain([(-dv_mv, a[1]), (dv_mv, b[1])])
        if g is None or not np.any(np.isfinite(g)):
            raise MeasureError("no linear part in the regeneration of the gain trials")
        return g
    return job


def search_job(guess, half_mv, resolution_mv, gain, widen=3, x_pair=sm.X_PAIR):
    """The offset at the phase's code (cal low), slicer_meas.search_hinted from `guess` within
    half_mv x 4**widen: (offset, the gain from its last interval)."""
    def job(trial):
        off, info = sm.search_hinted(trial, guess, half_mv, resolution_mv, widen=widen, gain=gain,
                                     overshoot=0.5, x_pair=x_pair)
        return off, info["gain"]
    return job


def walk(sim, start=sm.ZERO_CODE):
    """The calibration rule (cal_rules.trim_step, the logic's offset calibration) on the four
    slicers at once, cal high and no input difference: each round reads every slicer still
    walking at its code (one synchronous round, FourSim.round) and steps it; a slicer whose
    reading differs from the one before stops there (done), one whose step would leave 0..63
    times out and keeps its code. The four walk together because the lane's cal line shorts all
    four at once; the logic reads them one after another (rtl/offset_cal.sv), each with the
    others' codes still or already set. Returns {slicer: {"code", "cal_failed", "cal_trace"}}."""
    st = {sl: {"code": start, "prev": None, "trace": [], "end": None} for sl in SLICERS}
    cal = 1
    for _ in range(sm.N_CODES + 1):
        live = [sl for sl in SLICERS if st[sl]["end"] is None]
        if not live:
            break
        got = sim.round({sl: (0.0, st[sl]["code"]) for sl in live}, cal=cal)
        cal = None
        for sl in live:
            q = bool(got[sl][0])
            x = st[sl]
            x["trace"].append((x["code"], q))
            state, nxt = cal_rules.trim_step(x["code"], q, x["prev"])
            if state in ("done", "fail"):
                x["end"] = state
            else:
                x["prev"], x["code"] = q, nxt
    else:
        raise MeasureError("the calibration rule did not end within 65 readings")
    return {sl: {"code": st[sl]["code"], "cal_failed": st[sl]["end"] == "fail",
                 "cal_trace": st[sl]["trace"]} for sl in SLICERS}


# ------------------------------------------------------------------------------------------
# The bench's runs

def gains(run, folder, vcm, ics):
    """No mismatch: each slicer's regeneration gain at code 32 (gain_job), one short session,
    for the searches of the sweep's and the dies' sessions to place their trials with."""
    bench = FourBench(run, folder, vcm, ics=ics)
    s, sim = bench.open("gain")
    try:
        sim.start()
        return sim.run_phase({sl: gain_job() for sl in SLICERS}, cal=0,
                             codes={sl: sm.ZERO_CODE for sl in SLICERS})
    finally:
        s.close()


def sweep(run, folder, vcm, ics, gains, codes, name="sweep"):
    """No mismatch: each of the four slicers' offsets (cal low, to SWEEP_RESOLUTION_MV) at
    `codes` in order, one phase a code (the four set to it at once), each searched near the
    straight line through the slicer's two codes before it. Returns {"offsets": {slicer: {code:
    mV}}, "trials": {slicer: n}, "stops": n}."""
    bench = FourBench(run, folder, vcm, ics=ics)
    s, sim = bench.open(name)
    try:
        sim.start()
        out = {sl: {} for sl in SLICERS}
        g = dict(gains)
        for c in codes:
            jobs = {}
            for sl in SLICERS:
                prev = list(out[sl].items())
                if len(prev) >= 2:
                    (c1, o1), (c2, o2) = prev[-2], prev[-1]
                    guess, half = o2 + (c - c2) * (o2 - o1) / (c2 - c1), 0.3 * max(1, abs(c - c2))
                elif prev:
                    guess, half = prev[-1][1] + (c - prev[-1][0]) * sm.STEP_GUESS_MV, 2.0
                else:
                    guess, half = 0.0, 8.0
                jobs[sl] = search_job(guess, half, sm.SWEEP_RESOLUTION_MV, g[sl], x_pair=sm.X_LIN)
            got = sim.run_phase(jobs, cal=0, codes={sl: c for sl in SLICERS})
            for sl in SLICERS:
                out[sl][c], g[sl] = got[sl]
        return {"offsets": out, "trials": {sl: sim.slots[sl].trials for sl in SLICERS},
                "stops": sim.stops}
    finally:
        s.close()


def die_run(run, folder, vcm, die, gains, ics):
    """Die `die` (its draws of the four slicers, bias_gen and dfe_bias): each slicer's raw offset
    at code 32 (cal low), the calibration rule's code (walk: cal high, no input difference) and
    its offset at that code (cal low; where the rule timed out, at the code where it stopped).
    `gains`: the no-mismatch gain of each slicer (gains). Returns {slicer: {...}, "stops": n}."""
    bench = FourBench(run, folder, vcm, die=die, ics=ics)
    s, sim = bench.open(f"die{bench.die:02d}")
    try:
        sim.start()
        raw = sim.run_phase({sl: search_job(0.0, 16.0, sm.RESOLUTION_MV, gains[sl], widen=2)
                             for sl in SLICERS}, cal=0, codes={sl: sm.ZERO_CODE for sl in SLICERS})
        cal = walk(sim)
        trimmed = sim.run_phase({sl: search_job(0.0, 16.0 if cal[sl]["cal_failed"] else 2.0,
                                                sm.RESOLUTION_MV, raw[sl][1])
                                 for sl in SLICERS}, cal=0,
                                codes={sl: cal[sl]["code"] for sl in SLICERS})
        out = {}
        for sl in SLICERS:
            out[sl] = {"die": bench.die, "slicer": sl, "raw_mv": raw[sl][0],
                       "trimmed_mv": trimmed[sl][0], "trials": sim.slots[sl].trials, **cal[sl]}
        out["stops"] = sim.stops
        return out
    finally:
        s.close()


def reach_figures(ends):
    """Each slicer's trim reach from a sweep of codes 32, 0 and 63 at least (sweep's result, no
    mismatch): {slicer: {"reach_mv": the smaller of |offset(0) - offset(32)| and |offset(63) -
    offset(32)|, "mean_step_mv": (offset(63) - offset(0)) / 63, "offsets_mv": {...}}} and the
    smallest reach over the four. A slicer or code missing, an offset not finite, or a reach that
    runs against the code (offset(0) above offset(32), or offset(63) below it) raises."""
    out = {}
    for sl in SLICERS:
        try:
            o = {int(c): float(v) for c, v in ends["offsets"][sl].items()}
            o0, o32, o63 = o[0], o[sm.ZERO_CODE], o[sm.N_CODES - 1]
        except (KeyError, TypeError, ValueError) as exc:
            raise MeasureError(f"slicer {sl}: no offset at codes 0, 32 and 63 ({exc!r})") from None
        if not all(math.isfinite(v) for v in (o0, o32, o63)):
            raise MeasureError(f"slicer {sl}: an offset at codes 0, 32 or 63 is not finite")
        if not o0 < o32 < o63:
            raise MeasureError(f"slicer {sl}: the trim runs against the code at its ends "
                               f"({o0:+.3f} / {o32:+.3f} / {o63:+.3f} mV at codes 0 / 32 / 63)")
        out[sl] = {"reach_mv": min(o32 - o0, o63 - o32), "mean_step_mv": (o63 - o0) / 63,
                   "offsets_mv": {str(c): v for c, v in sorted(o.items())}}
    return out, min(v["reach_mv"] for v in out.values())


def die_figures(dies):
    """The mismatch run's figures from its dies ([{slicer: a die run's dict with raw_mv,
    trimmed_mv and cal_failed}], the four slicers of each die): offset_raw_mv and
    offset_trimmed_mv, the largest magnitudes over every die's four slicers,
    offset_raw_sigma_mv their raw offsets' sample sigma, and cal_failures, the dies on which any
    of the four slicers' calibration timed out. A die missing a slicer or a figure, or an offset
    that is not finite, raises."""
    if not dies:
        raise MeasureError("no die runs")
    raw, trimmed, failed = [], [], 0
    for d in dies:
        try:
            rs = [d[sl] for sl in SLICERS]
            raw += [float(r["raw_mv"]) for r in rs]
            trimmed += [float(r["trimmed_mv"]) for r in rs]
            failed += any(bool(r["cal_failed"]) for r in rs)
        except (KeyError, TypeError, ValueError) as exc:
            raise MeasureError(f"a die run is incomplete ({exc!r})") from None
    if not all(math.isfinite(v) for v in raw + trimmed):
        raise MeasureError("a die's offset is not finite")
    return {"offset_raw_mv": abs(sm.worst_abs(raw)),
            "offset_raw_sigma_mv": float(np.std(raw, ddof=1)) if len(raw) > 1 else float("nan"),
            "offset_trimmed_mv": abs(sm.worst_abs(trimmed)),
            "cal_failures": failed}
