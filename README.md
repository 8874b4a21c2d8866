# kascaderx

kascaderx is the receive half of a 16 Gb/s NRZ serial port: from the differential pad to eight
2 Gb/s data streams (and eight edge streams) that a synthesised 1:4 stage turns into a 32-bit word
at 500 MHz. It is a pre-layout design on the ASAP7 predictive FinFET models at 0.7 V +-5 %, 0 to
100 C, with hand-written SPICE circuits simulated in ngspice 45, synthesisable SystemVerilog logic
that trains the lane (offset calibration, a second-order bang-bang CDR, a sequencer, PRBS7, a
register block), and a link model in Python (peak-distortion eye, voltage and timing budgets).

**The technique that sets it apart: negative-capacitance neutralisation of the equaliser output.**
The equaliser output is the slicer input, the node most sensitive to parasitics: four slicers,
their calibration switches and their kickback sit on it at 0.7 V. Each equaliser stage carries a
cross-coupled NMOS pair with a capacitor between its sources (`cells/ctle_stage.sp`), which looks
into the node as a negative capacitance of about twice that capacitor and cancels part of the
node's own, so the stage keeps its 8 GHz peaking without more current. Its gain loop (gm x Rl 0.46
to 0.62 over corners, from the cell's design runs) stays below one and the capacitor blocks DC, so
it can't latch. What it does (`make negcap-plot`, `benches/negcap.py`, schematic: the front end at
boost code 3 with the four real slicers as its load, with and without the pairs): 8 GHz peaking
over DC is 19.0 dB with the pairs and 15.9 dB without at tt, 18.4 dB and 14.7 dB at ss; the
bandwidth above the peak is 17.0 GHz against 16.3 GHz at tt.

![negative capacitance](docs/plots/negcap_effect.png)

## Block diagram

```
            ck0 ck90 ck180 ck270 (bench, 8 GHz)          iref (bench, 20 uA)
                      |                                     |
             +--------+--------+                        bias_gen --> every block's bias
             |                 |
        pi_slice (data)   pi_slice (edge, inputs turned 90 deg)   <-- pi_0..5 (shared word)
             |                 |
         clk_buf x2        clk_buf x2 ---------------------------+
          ckd  ckd_b        cke  cke_b                           |
   pad_p --+ |                  |                                |
           rx_term -> lvl_shift -> ctle_stage -> ctle_stage --+-> slicer de (ckd)   -> demux_1to4      -> d_0 d_2 d_4 d_6
   pad_n --+              (b1_*)        (b2_*)   [neg. C]    +-> slicer do (ckd_b) -> demux_1to4_late -> d_1 d_3 d_5 d_7
                                                             +-> slicer ee (cke)   -> demux_1to4_late -> e_0 e_2 e_4 e_6
                                                             +-> slicer eo (cke_b) -> demux_1to4_late -> e_1 e_3 e_5 e_7
   ckd -> div2 -> 4 GHz -> div2 -> ck2g (2 GHz) -> div2 -> 1 GHz -> div2 -> ck500m (500 MHz)

   d_*, e_*, ck2g, ck500m --> rx_logic (rtl/, synthesised): rx_deser -> word[31:0], edge[31:0] at 500 MHz
                                 offset_cal -> cal, tde/tdo/tee/teo_0..5   (each slicer trimmed in turn)
                                 cdr_bbpd -> cdr_filter -> pi_0..5          (Alexander, proportional + integral)
                                 train_seq, prbs7_gen, prbs7_chk, rx_regs -> b1_*, b2_*, status
```

## Results

Figures of the trained lane at each corner, from `make wire-sweep`'s points at wsens = 1
(`python -m kascaderx.lane --corner C --wsens 1`, the script that bench `lane` runs: block runs
and link model, the RTL trained around the model in Icarus, then the transistor lane on the codes
found) on commit `106a9d9`, 2026-12-19 (docs/wire_sweep.md). The sign-off run of `.ci/run` on a
clean clone of commit `afafa8a` (empty HOME, ../shared beside it), which runs the same script as
bench `lane`, printed the same lane figures at all three corners (its interpolator decks' tighter
tolerances move the model's eye at ff by 0.14 mV: `pd_eye_error_pct` 5.0 / 1.5 / 7.1).
**Schematic** figures come from ngspice on the hand-written transistor netlists with their
stated wire loads (nothing on this kit is an extracted layout); **model** figures from the link
model (`kascaderx/model.py`) run on that corner's block simulations.

| figure (bench.name) | source | tt | ss | ff | limit | row |
|---|---|---|---|---|---|---|
| codes: boost / trims de do ee eo / interpolator | training | 1 / 31 31 31 31 / 54 | 1 / 31 31 31 31 / 15 | 2 / 31 31 31 31 / 57 | | |
| `lane.bit_errors` / `lane.bits_checked` (PRBS7, 16 Gb/s) | schematic | 0 / 300 | 0 / 299 | 0 / 300 | 0 / at least 254 | `prbs_tt`, `prbs`, `prbs_bits`: met |
| `lane.eye_height_mv` at the slicer input | schematic | 259.1 | 241.7 | 244.4 | at least 60 at ss | `eye_height_ss`: met |
| `lane.eye_width_ui` | schematic | 0.872 | 0.880 | 0.920 | at least 0.40 at ss | `eye_width_ss`: met |
| `lane.latency_ui`, pad to the 2 Gb/s streams | schematic | 15.63 | 16.30 | 15.17 | at most 24 at ss | `latency_ss`: met |
| `lane.energy_pj_per_bit` | schematic | 0.091 | 0.075 | 0.117 | at most 1.0 at tt | `energy_tt`: met |
| `model.eye_height_mv` (worst case, at the CDR's instant) | model | 272.1 | 245.2 | 227.3 | at least 60 | `model_eye_height`: met |
| `lane.pd_eye_error_pct` | model against schematic | 5.0 | 1.5 | 7.0 | at most 20 | `pd_eye_error`: met |
| eye at wsens = 2 (mV / UI), the wire-load sweep | schematic | 253.8 / 0.888 | 210.9 / 0.856 | 217.0 / 0.912 | | every limit met |
| data clock against the transistor eye's centre (trained code, code for the centre) | schematic | 54, 22 (+0.7 ps) | 15, 15 (-0.1 ps) | 57, 24 (+2.7 ps) | | |

The eye at the slicer input at tt (`docs/plots/eye_tt.png`, the sweep's tt point, redrawn from
its waveform by `python -m kascaderx.lane ... --remeasure --plot`), the bench channel
(`docs/plots/channel_loss.png`) and the wire-load sweep (`docs/plots/wire_sweep.png`):

![eye at tt](docs/plots/eye_tt.png) ![channel loss](docs/plots/channel_loss.png)

![wire-load sweep](docs/plots/wire_sweep.png)

The block benches, the model's budget at each corner, the wire-load sweep and what is not met are
in `docs/datasheet.md`. In short, from the sign-off run of `.ci/run` on a clean clone of commit
`afafa8a`, 2026-12-19 (schematic unless marked): equaliser peaking at code 3 is 19.0 /
18.4 / 17.2 dB at tt / ss / ff (at least 12 dB at ss: met); the slicer's trimmed offset is at most
3.4 / 2.5 / 4.6 mV over the 20-seed mismatch run (at most 10: met), its trim step 1.41 / 1.48 /
1.48 mV (at most 1.5: met) and its trim range 42.1 / 44.0 / 44.3 mV (at least 45: **not met**, out
of reach after three recorded attempts: no reference here holds the step within the 3 % that
both rows leave); the interpolator's step is 2.72 ps and its INL 2.42 ps at ss (at most 3 and 6:
met; the step is 3.26 ps at tt and 4.29 ps at ff, above the every-corner stretch row); the logic
bench runs 4 cases with 0 failures and the reset test finds 0 unknown outputs; the model's timing
margin is 0.53 / 0.50 / 0.42 UI (stretch row met) and its CDR lock time 0.84 / 1.12 us at tt /
ss, not locked at -300 ppm at ff (stretch row missed there, where the interpolator's INL is
largest), estimates at 1e-12 with 0.3 ps rms random jitter and no other noise.

**What the figures do not show.** A transistor run proves no low error rate: each corner compared
about 300 bits with jitter-free clocks and ngspice's noiseless devices, and no slicer or front-end
mismatch. The front end's own offset over the 20-seed mismatch run (sigma 90 mV at tt, bench
`ctle`) is larger than the eye and nothing calibrates it (the slicers' calibration shorts their
inputs after the front end): the lane carries PRBS7 only because its devices are matched. An
offset trim for the front end is the next design step (`docs/notes/frontend-offset.md`). The
model's worst case now agrees with the transistor eye within 7 %, but at tt and ss it lies above
it: superposition of the measured edge responses is optimistic at boost code 1's larger swing,
which offsets the cursors that PRBS7 does not set (`docs/notes/model-pd-eye-agreement.md`).

**Benchmark (not a timed test).** The lane's transient simulates 390 UI with 1782 BSIM-CMG
devices and the 200-section channel. In `make wire-sweep` (six points side by side on this 8-core
machine, one ngspice run each) the transient took 738 / 744 / 767 CPU s at tt / ss / ff
(wsens = 1): 2.46 / 2.49 / 2.56 CPU s a bit compared, 1.89 / 1.91 / 1.97 CPU s a simulated UI
(aim 2.5 a UI), against 2.9 to 3.0 in the previous sign-off run, where the three corners ran
beside the other benches (not the same conditions; `docs/notes/lane-cost.md`). The whole sweep took 124 CPU minutes and 22 minutes of wall time:
about 20 CPU minutes a point, of which 12 to 13 the transistor lane. Bench CPU a corner, in
standalone runs: `model` 8 to 9 minutes (its four pulse runs about 6), `slicer` about 12, `pi` 40
to 60, `ctle` 0.15, `channel` 0.3, `logic` 0.7, `reset` 0.2; the lane bench is the model's work
plus training (0.2) plus the transient. In the sign-off run (three corners and the other
benches side by side) the lane's transient took 861 / 880 / 941 CPU s at tt / ss / ff: 2.21 /
2.26 / 2.41 CPU s a simulated UI, 2.87 / 2.94 / 3.14 CPU s a bit compared. The whole `.ci/run`
on a clean clone of commit `afafa8a` with an empty HOME took 45.1 minutes of wall time and 291
CPU minutes with ../shared beside it (spec check 36 minutes, faults 9), and 38.6
minutes and 238 CPU minutes with nothing beside the clone (spec check 29 minutes, faults 9); both
ended SIGNOFF OPEN with exit 0, on this
8-core machine, against an aim of 60 minutes; CI's limit is 120.

## Set-up and use

Two commands do everything on a machine with the tools listed below:

    make lane CORNER=tt     # the main job: the lane at one corner (tt, ss or ff), trained
    make test               # the tests of the measurement code, the model and the logic

`make lane` builds the Python environment (`build/venv`: numpy, scipy, scikit-rf, matplotlib,
pytest and cocotb from PyPI) on first use, then does what bench `lane` does: it measures the blocks
at the corner and runs the link model (boost code, worst-case eye, budgets, CDR lock), trains the
real logic around the model in Icarus (trim and interpolator codes), runs PRBS7 through the bench
transmitter, channel and pads into the transistor lane on those codes, and prints the codes, bit
errors, bits compared, eye height and width, latency, energy and the model's eye against the
transistors'; it writes `docs/plots/eye_CORNER.png`. Other targets:

    make model CORNER=ss            # bench model alone; docs/plots/bathtub_ss.png, training_ss.png
    make sim BENCH=pi CORNER=ss     # one signoff bench at one corner (signoff sim)
    make channel-plot               # docs/plots/channel_loss.png from a channel run; it also writes
                                    # the channel's 4-port, build/channel/channel.s4p (Touchstone:
                                    # ports 1 in_p, 2 in_n, 3 out_p, 4 out_n, 50 Ohm each), which
                                    # skrf.Network and other S-parameter tools read
    make negcap-plot                # the technique with and without: docs/plots/negcap_effect.png
    make wire-sweep                 # the lane at wsens = 1 and 2 at every corner: docs/wire_sweep.md
    make signoff                    # signoff run on every configuration in signoff/

CI is `.ci/run`: it installs Icarus Verilog from Debian where the machine lacks it, builds the
environment, runs `make test`, runs `signoff run` whole on each configuration in `signoff/`, and
prints `signoff/pending`.

### Tools the project needs

- **signoff**, the machine's sign-off command. It is the project's sign-off: `signoff run
  signoff/kascaderx.toml` judges every row of the specification's limits
  (`signoff/kascaderx.limits.toml`, a copy of the locked file, which signoff's `lock` check
  compares with the lock) at every corner, and plants each `[[fault]]`. Its last line is the
  verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed is on
  the open list, `signoff/pending`.
- ngspice 45 with the OSDI BSIM-CMG model, and the ASAP7 kit under `$PDK_ROOT` (`/opt/pdk`).
- Icarus Verilog 12 or 13 (`iverilog`, `vvp`) for the logic benches; Yosys for synthesis checks.
- Python 3.11 with venv; GNU make.

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | the leaf blocks, one hand-written SPICE subcircuit a file, with topology and sizing in its comments |
| `levels/` | the levels above: `rx_frontend`, `rx_clocks`, `demux_1to4`, `rx_lane`, with the wires between blocks |
| `rtl/` | the logic, synthesisable SystemVerilog, one module a file (`rx_logic` on top) |
| `benches/` | signoff command benches (`channel`, `lane`, `model`, `ctle`, `slicer`, `pi`, `logic`, `reset`), bench fixtures (`fixtures/`: transmitter and channel), the logic bench's cocotb tests (`logic_tb/`) and design decks (`design/`) |
| `kascaderx/` | Python: measurement code (`measure.py`, `channel_check.py`, `frontend_meas.py`, `slicer_meas.py`, `pi_meas.py`), the link model (`model.py`, `pulse.py`, `behav_lane.py`), training (`train.py`), the lane (`lane.py`), the wire-load sweep (`wire_sweep.py`), PRBS7 and transmitter (`prbs.py`), the run set-up (`runenv.py`) |
| `tests/` | pytest tests; `cases/` the inputs the project writes, `faults/` the planted faults |
| `docs/` | datasheet, design conventions, design notes (one a failure: cause and fix), plots |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
