"""Training of kascaderx's logic around a behavioural lane: the real RTL (rtl/*.sv) in Icarus
under cocotb, its calibration and CDR loops closed through the lane's step().

train(lane, folder, boost_code, max_words=...) builds rx_logic with the bench top
benches/logic_tb/tb_rx_logic.sv in folder/sim_build, runs it once in Icarus (cocotb), and returns
what the logic holds when training ends:
    {"status": "done" | "failed",
     "failed_step": None | "cal" | "fecal" | "cdr" | "prbs" | "bench",
     "failed_slicer": None | "de" | "do" | "ee" | "eo", "trims": [de, do, ee, eo],
     "tfe_code": int, "fe_timed_out": bool, "fe_not_idle": bool, "pi_code": int,
     "tsk_code": int, "skew_timed_out": bool, "words": int, "trace": {...},
     "dfe": bool, "h_code": int, "dlev_code": int, "lv_code": int, "dfe_trims": [ne, no, xe],
     "dfe_timed_out": bool, "dfe_saturated": bool}
(the DFE mode's keys: with dfe=True the run writes DFE_CTRL[0] before training starts, so that
the logic calibrates ne, no and xe too and runs its DFE step (rtl/train_seq.sv, step 8);
failed_step is then "dfe" for that step's time-out, dfe_timed_out its flag (TRAIN[5]) and
dfe_saturated the loop's saturation flag (TRAIN[6]: h at 63, or dlev at 63 or 0), h_code,
dlev_code and lv_code the loop's codes (rx_regs' H and DLEV), dfe_trims the trained trims of ne,
no and xe (TRIM_N, TRIM_X); failed_slicer may name ne, no or xe. Without dfe they read the
first mode's: h 0, lv 0, dlev 32, trims 32.)
("fecal" is the front end's calibration step: its failure names the front end, with
fe_timed_out (STATUS[15], the rule's own time-out) or fe_not_idle (TRAIN[2], the line was not
idle during the step); tfe_code is the front end's trim code that the logic holds, read from
rx_regs' TFE register; tsk_code the edge clock's skew trim code that the training holds, read
from its TSK register, and skew_timed_out its skew step's time-out flag, TRAIN[3]: the code
would have left 0..15, and training went on at the range's end, rtl/skew_cal.sv.) With ovr_pi (a code), the run writes it to OVR_PI and sets OVR[1] before
training starts, so the interpolator code at the pins stays there whatever the CDR does (the
logic bench's case of a phase parked on the data's edge). With ovr_tsk (a code 0..15), it writes
that code to OVR_TSK and sets OVR[5]: the skew trim at the pins is then the override's, and the
sequencer passes over its skew step.
The lane object is handed to the simulator's Python by pickle (folder/case.pkl); the caller's
object is not advanced. After the sequencer reports done, the run goes on for check_words words
and compares every word with the bits the lane sent (trace["check"]).

The DFE mode's pins. The loop reads dfe_en, h, lv and the trims of ne, no and xe at the pins and
hands them to lane.step() (dfe_en, h_code, lv_code, dfe_trims) when the lane has the DFE mode
(its attribute dfe is not None); it drives the error streams x_0..x_3 from lane.x. A lane without
the DFE mode gets the first mode's arguments, and a pin of the DFE away from its first-mode value
(dfe_en 1, h or lv not 0) is then an error of the run (TrainError).

The loop in the simulator (closed_loop) runs once a 2 GHz cycle, on ck2g's falling edge, as the
lane's demultiplexer launches its streams: it reads the codes at rx_logic's pins (interpolator
code, from its decoded word by pi_code.code_of, four trims, the front end's trim tfe, the edge
clock's skew trim tsk from tsk_0 .. tsk_3, cal) and its tx_idle pin, calls lane.step() with
them (tsk as skew_code) (tx_idle high: the far-end transmitter idle, the lane's data zero; low: PRBS7) and drives
the sixteen streams that it returns; ck2g samples them on its next rising edge. Registers are
written and read through rx_logic's register port (rx_regs), one access a word; between
accesses it polls STATUS.

Checks the trace carries (the logic bench judges them):
  - code_violations: an interpolator code or trim that changed other than right after its own
    loop's update (cdr_filter's upd, or its kicked after the sequencer's retry kick, for the
    interpolator code; offset_cal's upd; fe_cal's upd for tfe; skew_cal's upd for tsk; dfe_lms's
    upd for h and lv; offset_cal's upd for the trims of ne, no and xe; for dfe_en offset_cal's or
    dfe_lms's upd, a change of the sequencer's step or its retry kick), or between two ck500m
    edges;
  - update_spacing: the words between successive CDR updates while the CDR runs (each must be
    CDR_UPDATE_WORDS), counted afresh after a kick (a new acquisition);
  - the retry (rtl/train_seq.sv): state_entries, [step name, word] at each change of STATUS's
    step (a retried training shows cdr, skew, prbs, cdr, skew, prbs); cdr_entries, how often
    the CDR step was entered; kicks, [word, code before, code after] at each kick; retried and retry_cdr,
    the sequencer's flags at the end (rx_regs' TRAIN register: the retry taken, and taken in the
    CDR step on a parked window), which must equal the sequencer's own (u_seq.retried,
    u_seq.retry_cdr; the run raises if not); cdr_lock_words is the first CDR step's length (to
    the step that followed it: skew, or prbs with the skew trim's override set),
    cdr_lock_words_last the last acquisition's: from the last entry into the CDR step or the
    last kick, whichever is later, to the skew or PRBS step that followed (None if it did not
    pass); skew_words, the first skew step's length (None if it never ended);
    lock_seen_words, the words in which STATUS showed the CDR's lock indicator set;
  - check: words compared after done, wrong bits, and the alignment found: every word must equal
    32 consecutive bits of lane.sent, each word following the last with no bit lost or repeated.
  - idle_words: the first and last word (from the start of training) in which tx_idle was high
    (None if never), idle_cycles and idle_data_ones: the 2 GHz cycles in that time and the ones
    among their data decisions; tfe_trace: (word, tfe) at each change of the front end's trim;
    tsk_trace: (word, tsk) at each change of the skew trim at the pins; h_trace: (word, h) at each
    change of h at the pins, lv_trace likewise for lv, dfe_en_words: [first, last] word with
    dfe_en high (None if never), dtrim_trace: (word, [ne, no, xe]) at each change at the pins.
Traces: pd_trace, the loop's pd at each CDR update; one entry a word from the start of
training: pi_trace (the code at the pins) and, where
the lane offers sample_time_ps(), t_peak_ps and ui (the project's BehavLane does),
phase_trace: the data sampling instant's place in its bit, in UI from the pulse's peak.
"""
import json
import pickle
import re
import sys
import time
from pathlib import Path

from kascaderx.errors import KascaderxError
from kascaderx import pi_code

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TB = ROOT / "benches" / "logic_tb"
SLICERS = ("de", "do", "ee", "eo")
ALL_SLICERS = ("de", "do", "ee", "eo", "ne", "no", "xe")     # offset_cal's order (DFE mode)
STEP_NAMES = {0: None, 1: "cal", 2: "fecal", 3: "cdr", 4: "prbs", 5: "dfe"}
STATE_NAMES = {0: "idle", 1: "cal", 2: "fecal", 3: "cdr", 4: "prbs", 5: "done", 6: "failed",
               7: "skew", 8: "dfe"}
S_DONE, S_FAILED = 5, 6

# rx_regs addresses
A_CTRL, A_BOOST, A_KP, A_KI = 0x01, 0x02, 0x03, 0x04
A_TRIM_D, A_TRIM_E, A_PI, A_STATUS = 0x09, 0x0A, 0x0B, 0x0C
A_ERR_LO, A_ERR_HI, A_WORDS_LO, A_WORDS_HI, A_STEP_WORDS, A_INTEG = 0x0D, 0x0E, 0x0F, 0x10, 0x11, 0x12
A_OVR_TFE, A_TFE, A_TRAIN = 0x13, 0x14, 0x15
A_OVR, A_OVR_PI = 0x05, 0x08
A_OVR_TSK, A_TSK = 0x16, 0x17
A_DFE_CTRL, A_OVR_H, A_OVR_DLEV, A_H, A_DLEV = 0x18, 0x19, 0x1A, 0x1B, 0x1C
A_OVR_TRIM_N, A_TRIM_X, A_TRIM_N = 0x1D, 0x1E, 0x1F


def decode_status(st):
    """rx_regs' STATUS register (0x0C) as a dict of its fields (rtl/rx_regs.sv): the step is
    {STATUS[15], STATUS[2:0]} (8, the DFE step, sets bit 15); the failed slicer's low two bits and
    the mask of de, do, ee, eo."""
    return {"state": (st & 7) | ((st >> 15) & 1) << 3, "failed_step": (st >> 3) & 7,
            "failed_slicer": (st >> 6) & 3, "fail_mask": (st >> 8) & 15,
            "cdr_locked": (st >> 12) & 1, "chk_locked": (st >> 13) & 1, "tx_idle": (st >> 14) & 1}


def decode_train(tw):
    """rx_regs' TRAIN register (0x15) as a dict of its fields (rtl/rx_regs.sv)."""
    return {"retried": tw & 1, "retry_cdr": (tw >> 1) & 1, "fe_not_idle": (tw >> 2) & 1,
            "skew_timed_out": (tw >> 3) & 1, "fe_fail": (tw >> 4) & 1,
            "dfe_timed_out": (tw >> 5) & 1, "dfe_saturated": (tw >> 6) & 1,
            "failed_slicer_hi": (tw >> 7) & 1, "fail_mask_hi": (tw >> 8) & 7}

CK2G_PS = 500
WORD_PS = 2000
_DEFAULT_NAMES = ("CDR_FRAC", "CDR_KP", "CDR_KI", "CDR_UPDATE_WORDS", "CDR_LATENCY_WORDS")
_SKEW_NAMES = ("SKEW_RESET", "SKEW_WAIT_WORDS", "SKEW_VOTE_WORDS")


class TrainError(KascaderxError, ValueError):
    """An argument, a lane's answer or an RTL file that training cannot use."""


class TrainRunError(KascaderxError, RuntimeError):
    """A simulator run of training that did not give its result."""


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as exc:
        raise TrainError(f"{path}: cannot be read ({exc.strerror or exc})") from exc


_LOCALPARAM = (r"^\s*localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", "localparam int {name} = N;")
_PARAMETER = (r"^\s*parameter\s+int\s+{name}\s*=\s*(\d+)\s*,?\s*$", "parameter int {name} = N,")
_DEFINE = (r"^\s*`define\s+{name}\s+(\d+)\s*$", "`define {name} N")


def _read_ints(path, names, form):
    """{name: int} for each of `names` from the file at `path`, each from its one line of the
    form (a regular expression with {name} and one group for the number, and the words of the
    line expected); raises TrainError unless each name has exactly one such line."""
    text = _read(path)
    pattern, words = form
    out = {}
    for name in names:
        m = re.findall(pattern.format(name=name), text, re.M)
        if len(m) != 1:
            raise TrainError(f"{path}: expected one line '{words.format(name=name)}', found {m}")
        out[name] = int(m[0])
    return out


def read_defaults(path=RTL / "cdr_defaults.svh"):
    """The CDR's default loop parameters from rtl/cdr_defaults.svh; raises if one is missing."""
    return _read_ints(path, _DEFAULT_NAMES, _LOCALPARAM)


_LOCK_NAMES = ("LOCK_UPDATES", "LOCK_SUM", "LOCK_RUN", "LOCK_BAD", "PARK_BAD")


def read_lock_params(path=RTL / "cdr_filter.sv"):
    """The lock indicator's parameters, the defaults of rtl/cdr_filter.sv's parameter list (rx_logic
    keeps them): {"LOCK_UPDATES", "LOCK_SUM", "LOCK_RUN", "LOCK_BAD", "PARK_BAD"}; raises unless
    each has exactly one line 'parameter int NAME = N,' with LOCK_RUN within 1..63 (its counter's
    six bits) and LOCK_BAD below PARK_BAD."""
    out = _read_ints(path, _LOCK_NAMES, _PARAMETER)
    if not 1 <= out["LOCK_RUN"] <= 63 or out["LOCK_BAD"] >= out["PARK_BAD"]:
        raise TrainError(f"{path}: LOCK_RUN must be 1..63 and LOCK_BAD below PARK_BAD, not "
                         f"{out['LOCK_RUN']}, {out['LOCK_BAD']} and {out['PARK_BAD']}")
    return out


def read_vote_words(path=RTL / "cal_defaults.svh"):
    """The calibration's words a decision (VOTE_WORDS of offset_cal, fe_cal and cal_reader) from
    rtl/cal_defaults.svh, its one place; raises unless there is exactly one line
    '`define CAL_VOTE_WORDS N' with N at least 2."""
    n = _read_ints(path, ("CAL_VOTE_WORDS",), _DEFINE)["CAL_VOTE_WORDS"]
    if n < 2:
        raise TrainError(f"{path}: expected one line '`define CAL_VOTE_WORDS N' (N >= 2), found {n}")
    return n


def read_skew_defaults(path=RTL / "skew_defaults.svh"):
    """The skew step's parameters from rtl/skew_defaults.svh, its one place: {"SKEW_RESET",
    "SKEW_WAIT_WORDS", "SKEW_VOTE_WORDS"}; raises unless each has exactly one line
    '`define NAME N', the reset code within 0..15 and the vote words at least 1."""
    out = _read_ints(path, _SKEW_NAMES, _DEFINE)
    if out["SKEW_RESET"] > 15 or out["SKEW_VOTE_WORDS"] < 1:
        raise TrainError(f"{path}: SKEW_RESET must be 0..15 and SKEW_VOTE_WORDS at least 1, "
                         f"not {out['SKEW_RESET']} and {out['SKEW_VOTE_WORDS']}")
    return out


_DFE_NAMES = ("DFE_WAIT_WORDS", "DFE_BLOCK_WORDS", "DFE_WIN_BLOCKS", "DFE_BAL_LIM",
              "DFE_DLEV_START", "DFE_TIMEOUT")


def read_dfe_defaults(path=RTL / "dfe_defaults.svh"):
    """The DFE mode's loop parameters and its step's time-out from rtl/dfe_defaults.svh, their one
    place: {name: int} for each of _DFE_NAMES; raises unless each has exactly one line
    '`define NAME N', the block and window at least 1 word and block, the start level 0..63."""
    out = _read_ints(path, _DFE_NAMES, _DEFINE)
    if out["DFE_BLOCK_WORDS"] < 1 or out["DFE_WIN_BLOCKS"] < 1 or out["DFE_DLEV_START"] > 63:
        raise TrainError(f"{path}: DFE_BLOCK_WORDS and DFE_WIN_BLOCKS must be at least 1 and "
                         f"DFE_DLEV_START 0..63, not {out}")
    return out


def rtl_sources():
    srcs = sorted(RTL.glob("*.sv"))
    if not srcs:
        raise TrainError(f"no RTL in {RTL}")
    return srcs


def _icarus_runner():
    """cocotb's Icarus runner, except that a run given +vcd=FILE keeps the simulator's dumps on.
    (The runner ends vvp's arguments with -none when its waves option is off, which turns every
    $dumpfile off; its waves option would write FST from its own top instead.)"""
    from cocotb_tools.runner import Icarus

    class IcarusVcd(Icarus):
        def _test_command(self):
            cmds = super()._test_command()
            if any(str(a).startswith("+vcd=") for a in self.plusargs):
                cmds = [[a for a in c if a != "-none"] for c in cmds]
            return cmds
    return IcarusVcd()


def build(folder, td_ps=40):
    """Compile rtl/*.sv and the bench top with Icarus (-g2012) into folder/sim_build."""
    folder = Path(folder).resolve()
    runner = _icarus_runner()
    runner.build(sources=[*rtl_sources(), TB / "tb_rx_logic.sv"], includes=[RTL],
                 hdl_toplevel="tb_rx_logic", build_args=["-g2012"],
                 parameters={"TD_PS": int(td_ps)}, build_dir=folder / "sim_build", always=True,
                 log_file=folder / "build.log")
    return runner


def run_case(runner, folder, lane, name="case", vcd=None, **args):
    """Run one closed-loop case in a fresh simulator; returns closed_loop's result dict. With vcd
    (a path), the simulator writes there a VCD of rx_logic's top-level nets from time 0 with the
    activity window's marker (benches/logic_tb/tb_rx_logic.sv; closed_loop's activity_words sets
    the window)."""
    folder = Path(folder).resolve()
    case = folder / f"{name}.pkl"
    result = folder / f"{name}.json"
    if result.exists():
        result.unlink()
    with open(case, "wb") as f:
        pickle.dump({"lane": lane, "args": args}, f)
    for p in (str(ROOT), str(TB)):
        if p not in sys.path:
            sys.path.insert(0, p)
    plusargs = []
    if vcd is not None:
        vcd = Path(vcd).resolve()
        if vcd.exists():
            vcd.unlink()
        plusargs.append(f"+vcd={vcd}")
    runner.test(test_module="closed_loop_test", hdl_toplevel="tb_rx_logic",
                build_dir=folder / "sim_build", test_dir=folder, plusargs=plusargs,
                extra_env={"KASCADERX_CASE": str(case), "KASCADERX_RESULT": str(result)},
                results_xml=f"{name}.results.xml", log_file=folder / f"{name}.log")
    if not result.exists():
        raise TrainRunError(f"the simulation of {name} wrote no result (see {folder / (name + '.log')})")
    return json.loads(result.read_text())


def train(lane, folder, boost_code, max_words=20000, check_words=1024, td_ps=40, kp=None, ki=None,
          ovr_pi=None, ovr_tsk=None, dfe=False):
    """Train rx_logic around lane (a BehavLane) in Icarus; return the codes it holds (see module
    doc). dfe=True trains the DFE mode (the lane must have it)."""
    if not isinstance(dfe, bool):
        raise TrainError(f"dfe must be True or False, not {dfe!r}")
    if boost_code not in (0, 1, 2, 3):
        raise TrainError(f"boost_code must be 0..3, not {boost_code!r}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = build(folder, td_ps=td_ps)
    return run_case(runner, folder, lane, name="train", boost_code=boost_code, max_words=max_words,
                    check_words=check_words, kp=kp, ki=ki, td_ps=td_ps, ovr_pi=ovr_pi,
                    ovr_tsk=ovr_tsk, dfe=dfe)


def _last_lock_words(entries, kicks=()):
    """Words from the start of the last acquisition (the last entry into the CDR step, or the
    last kick in that step if later: a retry taken within the CDR step does not change the
    step) to the step that followed it, skew or prbs (None if the last acquisition never
    passed)."""
    last = None
    for k, (name, w) in enumerate(entries):
        if name == "cdr":
            nxt = entries[k + 1] if k + 1 < len(entries) else None
            start = max([w] + [kw for kw, *_ in kicks if kw >= w and (nxt is None or kw < nxt[1])])
            last = (nxt[1] - start) if nxt is not None and nxt[0] in PASSED_CDR else None
    return last


PASSED_CDR = ("skew", "prbs")     # the steps that follow a CDR step that passed


def _step_words(entries, name, after):
    """Words of the first `name` step: from its first entry to the next entry if that is one of
    `after` (None if it never entered or never ended so)."""
    for k, (n, w) in enumerate(entries):
        if n == name:
            if k + 1 < len(entries) and entries[k + 1][0] in after:
                return entries[k + 1][1] - w
            return None
    return None


# ---------------------------------------------------------------------------------------------
# The loop inside the simulator (called from benches/logic_tb/closed_loop_test.py)

def _pack(bits):
    v = 0
    for k, b in enumerate(bits):
        if b not in (0, 1):
            raise TrainError(f"lane returned a stream value {b!r}, not 0 or 1")
        v |= b << k
    return v


async def closed_loop(dut, lane, boost_code, max_words=20000, check_words=1024, kp=None, ki=None,
                      td_ps=40, activity_words=0, ovr_pi=None, ovr_tsk=None, dfe=False):
    from cocotb.triggers import FallingEdge
    from cocotb.utils import get_sim_time

    defaults = read_defaults()
    upd_words = defaults["CDR_UPDATE_WORDS"]
    ck = dut.ck2g
    filt_upd = dut.u_rx.u_filt.upd
    filt_at = dut.u_rx.u_filt.at_update
    filt_pd = dut.u_rx.u_filt.pd
    filt_kicked = dut.u_rx.u_filt.kicked
    seq_retried = dut.u_rx.u_seq.retried
    seq_retry_cdr = dut.u_rx.u_seq.retry_cdr
    pd_trace = []         # the detector's pd at each CDR update
    cal_upd = dut.u_rx.u_cal.upd
    fe_upd = dut.u_rx.u_fecal.upd
    skew_upd = dut.u_rx.u_skew.upd
    lms_upd = dut.u_rx.u_lms.upd
    seq_state = dut.u_rx.u_seq.state
    seq_kick = dut.u_rx.u_seq.cdr_kick
    lane_dfe = getattr(lane, "dfe", None) is not None
    if dfe and not lane_dfe:
        raise TrainError("dfe=True needs a lane with the DFE mode (BehavLane's dfe)")

    dut.rst_n.value = 0
    dut.d_in.value = 0
    dut.e_in.value = 0
    dut.x_in.value = 0
    dut.reg_wr.value = 0
    dut.reg_addr.value = A_STATUS
    dut.reg_wdata.value = 0
    # The activity window (benches/logic_tb/tb_rx_logic.sv): act_win goes high in the word in
    # which the first word after done is compared and low activity_words words later; the bench
    # top registers it on ck500m, so the window is activity_words whole word periods from the
    # next word clock edge on.
    dut.act_win.value = 0
    act_from = None

    ops = [("w", A_BOOST, boost_code | (boost_code << 2))]
    if kp is not None:
        ops.append(("w", A_KP, int(kp)))
    if ki is not None:
        ops.append(("w", A_KI, int(ki)))
    ovr_bits = 0
    if ovr_pi is not None:
        if isinstance(ovr_pi, bool) or not isinstance(ovr_pi, int) or not 0 <= ovr_pi < 64:
            raise TrainError(f"ovr_pi must be a code 0..63, not {ovr_pi!r}")
        ops.append(("w", A_OVR_PI, ovr_pi))
        ovr_bits |= 1 << 1
    if ovr_tsk is not None:
        if isinstance(ovr_tsk, bool) or not isinstance(ovr_tsk, int) or not 0 <= ovr_tsk < 16:
            raise TrainError(f"ovr_tsk must be a code 0..15, not {ovr_tsk!r}")
        ops.append(("w", A_OVR_TSK, ovr_tsk))
        ovr_bits |= 1 << 5
    if ovr_bits:
        ops.append(("w", A_OVR, ovr_bits))
    if dfe:
        ops.append(("w", A_DFE_CTRL, 1))
    ops.append(("w", A_CTRL, 1))
    pending = None        # the access presented in the word that is ending
    reads = {}
    start_word = None
    state = 0
    state_words = {}      # state name -> word index at which STATUS first showed it
    state_entries = []    # [state name, word index] at each change of STATUS's step
    kicks = []            # [word index, code before, code after] at each kick of the CDR's code
    status = {}
    lock_seen = 0         # words in which STATUS showed the CDR's lock indicator set
    final_reads = None
    done_word = None
    fail_word = None
    check = {"words": 0, "wrong_bits": 0, "alignment_ok": False, "offset_bits": None,
             "first_bad_word": None}
    base_bit = None
    call_bits = {}        # call (falling edge index) -> lane.bit_index after it
    viol = []
    upd_gaps = []
    last_upd_word = None
    prev_pi = prev_trims = prev_tfe = prev_tsk = None
    prev_dfe = prev_state = None  # (dfe_en, h, lv, [ne, no, xe]) at the pins; the sequencer's step
    h_trace = []          # (word, h) at each change of h at the pins
    lv_trace = []         # (word, lv) at each change of lv at the pins
    dtrim_trace = []      # (word, [ne, no, xe]) at each change of their trims at the pins
    dfe_en_words = []     # words with dfe_en high
    pi_trace = []
    trim_trace = []
    tfe_trace = []        # (word, tfe) at each change of the front end's trim
    tsk_trace = []        # (word, tsk) at each change of the skew trim at the pins
    idle_words = []       # words from the start of training in which tx_idle was high
    idle_decisions = []   # ones among the data word's 32 bits in each such word (the lane's)
    phase_trace = []      # the data sampling instant's place in the bit, in UI (0 = pulse peak)
    if all(hasattr(lane, a) for a in ("sample_time_ps", "t_peak_ps", "ui")):
        def phase_of():
            return (lane.sample_time_ps() - lane.t_peak_ps) / lane.ui
    else:
        phase_of = None
    t_cpu = time.process_time()

    if not 0 <= td_ps < 500:
        raise TrainError(f"td_ps must be 0..499, not {td_ps!r}")
    phase_off = 0 if td_ps < 250 else 1         # ck500m rises at 2000 j + td_ps
    reset_edges = 16
    edge = 0
    word = 0
    while True:
        await FallingEdge(ck)
        t = get_sim_time("ps")
        if t < 750:
            continue                             # the first falling edge is at 750 ps
        i = int(round((t - 250) / CK2G_PS))      # falling edge index: 500 i + 250 ps
        word_phase = (i % 4 == phase_off)        # the first falling edge after ck500m rose
        edge += 1
        if edge == reset_edges:
            dut.rst_n.value = 1
        pi = pi_code.code_of(int(dut.pi_en.value))   # the code, from its decoded word at the pins
        trims_raw = int(dut.trims.value)
        cal = int(dut.cal.value)
        tfe = int(dut.tfe.value)
        tsk = int(dut.tsk.value)
        tx_idle = int(dut.tx_idle.value)
        trims = [(trims_raw >> (6 * s)) & 63 for s in range(4)]
        dtr_raw = int(dut.dtrims.value)
        dfe_pins = (int(dut.dfe_en.value), int(dut.h.value), int(dut.lv.value),
                    [(dtr_raw >> (6 * s)) & 63 for s in range(3)])

        if word_phase:
            word = (i - phase_off) // 4
            fu = int(filt_upd.value)
            fk = int(filt_kicked.value)
            cu = int(cal_upd.value)
            feu = int(fe_upd.value)
            sku = int(skew_upd.value)
            lmu = int(lms_upd.value)
            st_now = int(seq_state.value)
            kick_now = int(seq_kick.value)
            if fk:
                last_upd_word = None                 # a new acquisition: spacing counted afresh
                if start_word is not None:
                    kicks.append([word - start_word, prev_pi, pi])
            if fu:
                if last_upd_word is not None:
                    upd_gaps.append(word - last_upd_word)
                last_upd_word = word
            if start_word is not None:
                if prev_pi is not None and pi != prev_pi and not (fu or fk):
                    viol.append((word, "pi", prev_pi, pi))
                if prev_trims is not None and trims != prev_trims and not cu:
                    viol.append((word, "trims", prev_trims, trims))
                if prev_tfe is not None and tfe != prev_tfe and not feu:
                    viol.append((word, "tfe", prev_tfe, tfe))
                if prev_tsk is not None and tsk != prev_tsk and not sku:
                    viol.append((word, "tsk", prev_tsk, tsk))
                if prev_dfe is not None:
                    if dfe_pins[0] != prev_dfe[0] and not (cu or lmu or kick_now
                                                           or st_now != prev_state):
                        viol.append((word, "dfe_en", prev_dfe[0], dfe_pins[0]))
                    for k, nm in ((1, "h"), (2, "lv")):
                        if dfe_pins[k] != prev_dfe[k] and not lmu:
                            viol.append((word, nm, prev_dfe[k], dfe_pins[k]))
                    if dfe_pins[3] != prev_dfe[3] and not cu:
                        viol.append((word, "dfe_trims", prev_dfe[3], dfe_pins[3]))
            # register port: finish the last access, present the next
            rdata = int(dut.reg_rdata.value)
            if pending is not None:
                kind, addr, _ = pending
                if kind == "r":
                    reads[addr] = rdata
                pending = None
            else:
                if edge > reset_edges + 8:
                    status = decode_status(rdata)
                    if start_word is not None and word > start_word + 2:
                        lock_seen += status["cdr_locked"]
                        state = status["state"]
                        name = STATE_NAMES.get(state, f"state{state}")
                        state_words.setdefault(name, word - start_word)
                        if not state_entries or state_entries[-1][0] != name:
                            state_entries.append([name, word - start_word])
            dut.reg_wr.value = 0
            dut.reg_addr.value = A_STATUS
            if edge > reset_edges + 16 and ops:
                pending = ops.pop(0)
                kind, addr, data = pending
                dut.reg_addr.value = addr
                if kind == "w":
                    dut.reg_wr.value = 1
                    dut.reg_wdata.value = data
                    if addr == A_CTRL and data & 1:
                        start_word = word
            # compare the word with the bits sent, once training is done
            if done_word is not None and check["words"] < check_words and word >= done_word + 2:
                w = int(dut.word.value)
                c0 = i - 6 - phase_off             # the word's first 2 GHz cycle (see rx_deser)
                if c0 in call_bits:
                    if base_bit is None:
                        exp = call_bits[c0]
                        for off in sorted(range(-16, 17), key=abs):
                            b = exp + off
                            if b >= 0 and b + 32 <= len(lane.sent):
                                bits = lane.sent[b:b + 32]
                                if _pack(bits) == w:
                                    base_bit, check["offset_bits"] = b, off
                                    check["alignment_ok"] = True
                                    break
                        if base_bit is None:
                            base_bit = exp
                            check["alignment_ok"] = False
                        first_check_word = word
                    b = base_bit + 32 * (word - first_check_word)
                    sent = _pack(lane.sent[b:b + 32]) if b + 32 <= len(lane.sent) else None
                    wrong = 32 if sent is None else bin(sent ^ w).count("1")
                    check["wrong_bits"] += wrong
                    if wrong and check["first_bad_word"] is None:
                        check["first_bad_word"] = check["words"]
                    check["words"] += 1
                    if activity_words and act_from is None:
                        act_from = word
                        dut.act_win.value = 1
            if act_from is not None and word == act_from + activity_words:
                dut.act_win.value = 0
            if start_word is not None:
                pi_trace.append(pi)
                if phase_of is not None:
                    ph = phase_of()
                    phase_trace.append(round(ph - round(ph), 4))
                if trims != prev_trims:
                    trim_trace.append((word - start_word, trims))
                if tfe != prev_tfe:
                    tfe_trace.append((word - start_word, tfe))
                if tsk != prev_tsk:
                    tsk_trace.append((word - start_word, tsk))
                if tx_idle:
                    idle_words.append(word - start_word)
                if prev_dfe is None or dfe_pins[1] != prev_dfe[1]:
                    h_trace.append((word - start_word, dfe_pins[1]))
                if prev_dfe is None or dfe_pins[2] != prev_dfe[2]:
                    lv_trace.append((word - start_word, dfe_pins[2]))
                if prev_dfe is None or dfe_pins[3] != prev_dfe[3]:
                    dtrim_trace.append((word - start_word, dfe_pins[3]))
                if dfe_pins[0]:
                    dfe_en_words.append(word - start_word)
            prev_pi, prev_trims, prev_tfe, prev_tsk = pi, trims, tfe, tsk
            prev_dfe, prev_state = dfe_pins, st_now
            # the end of the run
            if done_word is None and fail_word is None:
                if state == S_DONE:
                    done_word = word
                elif state == S_FAILED:
                    fail_word = word
            finished = (fail_word is not None and word >= fail_word + 2) or \
                       (done_word is not None and check["words"] >= check_words)
            timed_out = start_word is not None and word - start_word >= max_words
            if (finished or timed_out) and final_reads is None:
                final_reads = [A_TRIM_D, A_TRIM_E, A_PI, A_TFE, A_STATUS, A_ERR_LO, A_ERR_HI,
                               A_WORDS_LO, A_WORDS_HI, A_INTEG, A_TRAIN, A_TSK, A_H, A_DLEV,
                               A_TRIM_N, A_TRIM_X]
                ops.extend(("r", a, None) for a in final_reads)
            if final_reads is not None and not ops and pending is None and \
                    (act_from is None or word > act_from + activity_words):
                break
        else:
            if i % 4 == (phase_off + 3) % 4 and start_word is not None and int(filt_at.value):
                pd_trace.append(int(filt_pd.value.to_signed()))   # the pd the next edge takes
            if start_word is not None and (pi != prev_pi or trims != prev_trims or tfe != prev_tfe
                                           or tsk != prev_tsk or dfe_pins != prev_dfe):
                viol.append((i / 4, "between ck500m edges", prev_pi, pi))

        if lane_dfe:
            d, e = lane.step(pi, trims, cal=bool(cal), fe_code=tfe, tx_idle=bool(tx_idle),
                             skew_code=tsk, dfe_en=bool(dfe_pins[0]), h_code=dfe_pins[1],
                             lv_code=dfe_pins[2], dfe_trims=dfe_pins[3])
            dut.x_in.value = _pack(lane.x)
        else:
            if dfe_pins[0] or dfe_pins[1] or dfe_pins[2]:
                raise TrainError(f"the logic drives the DFE mode's pins (dfe_en, h, lv = "
                                 f"{dfe_pins[:3]}) into a lane without the DFE mode")
            d, e = lane.step(pi, trims, cal=bool(cal), fe_code=tfe, tx_idle=bool(tx_idle),
                             skew_code=tsk)
        if tx_idle and start_word is not None:
            idle_decisions.append(sum(d))
        call_bits[i] = int(lane.bit_index)
        dut.d_in.value = _pack(d)
        dut.e_in.value = _pack(e)

    sd = decode_status(reads[A_STATUS])
    td = decode_train(reads[A_TRAIN])
    hier = (int(seq_retried.value), int(seq_retry_cdr.value))
    if (td["retried"], td["retry_cdr"]) != hier:
        raise TrainRunError(f"TRAIN register reads retried {td['retried']}, retry_cdr "
                           f"{td['retry_cdr']}; the sequencer holds {hier}")
    state = sd["state"]
    fstep = STEP_NAMES.get(sd["failed_step"], f"step{sd['failed_step']}")
    mask = sd["fail_mask"] | (td["fail_mask_hi"] << 4)
    fslicer = sd["failed_slicer"] | (td["failed_slicer_hi"] << 2)
    res_status = "done" if state == S_DONE else "failed"
    if state not in (S_DONE, S_FAILED):
        fstep = "bench"       # the bench's own word limit ended the run before the sequencer did
    trims_reg = [reads[A_TRIM_D] & 63, (reads[A_TRIM_D] >> 8) & 63,
                 reads[A_TRIM_E] & 63, (reads[A_TRIM_E] >> 8) & 63]
    integ = reads[A_INTEG] - (1 << 16) if reads[A_INTEG] & 0x8000 else reads[A_INTEG]
    gaps_bad = [g for g in upd_gaps if g != upd_words]
    return {
        "status": res_status,
        "failed_step": fstep if res_status == "failed" else None,
        "failed_slicer": ALL_SLICERS[fslicer] if fstep == "cal" else None,
        "trims": trims_reg,
        "tfe_code": reads[A_TFE] & 63,
        "fe_timed_out": bool(td["fe_fail"]),
        "fe_not_idle": bool(td["fe_not_idle"]),
        "pi_code": reads[A_PI] & 63,
        "tsk_code": reads[A_TSK] & 15,
        "skew_timed_out": bool(td["skew_timed_out"]),
        "words": word - (start_word or 0),
        "dfe": bool(dfe),
        "h_code": reads[A_H] & 63,
        "lv_code": (reads[A_H] >> 8) & 63,
        "dlev_code": reads[A_DLEV] & 63,
        "dfe_trims": [reads[A_TRIM_N] & 63, (reads[A_TRIM_N] >> 8) & 63,
                      (reads[A_TRIM_X] >> 8) & 63],
        "dfe_timed_out": bool(td["dfe_timed_out"]),
        "dfe_saturated": bool(td["dfe_saturated"]),
        "trace": {
            "state_words": state_words,
            "state_entries": state_entries,
            "cdr_entries": sum(1 for n, _ in state_entries if n == "cdr"),
            "retried": bool(td["retried"]),
            "retry_cdr": bool(td["retry_cdr"]),
            "kicks": kicks,
            "lock_seen_words": lock_seen,
            "cdr_lock_words_last": _last_lock_words(state_entries, kicks),
            "fail_mask": [ALL_SLICERS[s] for s in range(7) if mask >> s & 1],
            "cdr_lock_words": _step_words(state_entries, "cdr", PASSED_CDR),
            "skew_words": _step_words(state_entries, "skew", ("prbs",)),
            "check": check,
            "rtl_err_count": reads[A_ERR_LO] | (reads[A_ERR_HI] << 16),
            "rtl_word_count": reads[A_WORDS_LO] | (reads[A_WORDS_HI] << 16),
            "integ": integ,
            "code_violations": len(viol),
            "first_violations": [list(map(str, v)) for v in viol[:5]],
            "cdr_updates": len(upd_gaps) + (1 if last_upd_word is not None else 0),
            "update_gaps_bad": len(gaps_bad),
            "trims_at_pins": prev_trims,
            "pi_at_pins": prev_pi,
            "pi_trace": pi_trace,
            "phase_trace": phase_trace,
            "pd_trace": pd_trace,
            "trim_trace": trim_trace,
            "tfe_trace": tfe_trace,
            "tfe_at_pins": prev_tfe,
            "tsk_trace": tsk_trace,
            "tsk_at_pins": prev_tsk,
            "h_trace": h_trace,
            "lv_trace": lv_trace,
            "dtrim_trace": dtrim_trace,
            "dfe_at_pins": prev_dfe,
            "dfe_en_words": [dfe_en_words[0], dfe_en_words[-1]] if dfe_en_words else None,
            "idle_words": [idle_words[0], idle_words[-1]] if idle_words else None,
            "idle_data_ones": sum(idle_decisions),
            "idle_cycles": len(idle_decisions),
            "activity_window": ([act_from - start_word, activity_words]
                                if act_from is not None and start_word is not None else None),
            "sim_cpu_s": round(time.process_time() - t_cpu, 2),
        },
    }
