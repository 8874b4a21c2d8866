# kascaderx datasheet

kascaderx is the receive half of a 16 Gb/s NRZ serial port, from the differential pad to eight
2 Gb/s data streams (and eight edge streams) on the ASAP7 predictive FinFET models at 0.7 V. This
page gives the conditions under which every figure is measured, how each figure is computed, and
the figures themselves, each tagged **schematic** (ngspice on the hand-written transistor
netlists, with the stated wire loads; no analog block on this kit is an extracted layout),
**model** (the link model), **RTL** (the logic in Icarus) or **layout** (the OpenROAD timer on the
synthesised logic's routed and extracted layout, section 7). The sign-off run's figures are not
typed in here: `build/venv/bin/python -m kascaderx.results` (kascaderx/results.py) writes them
from one sign-off run's own files into docs/results.md, which names that run (commit, date, cores,
wall and CPU time), and this page cites them by row ("docs/results.md, row `pi_step_ss`") or by
printed figure ("docs/results.md, `lane.code_pi`"). Figures given here as numbers are design
runs' (each named where it is given, by its commit, command or record) or are conditions, limits
and sizes.

**Key figures.** The rows a reviewer reads first, each at its corners with its limit, signoff's
status and what made it, are written below by `build/venv/bin/python -m kascaderx.results
--datasheet docs/datasheet.md` from the same sign-off run as docs/results.md (kascaderx/results.py,
KEY_ROWS); the run's plots (docs/plots/eye_tt.png, bathtub_die1_CORNER.png, bathtub_ss.png,
training_ss.png, channel_loss.png) are drawn by the same command from that run's own data files
(kascaderx/run_plots.py), each naming the run's commit in its title.

<!-- key figures: written by `python -m kascaderx.results --datasheet` from the sign-off run; do not edit by hand -->
Key figures of the sign-off run on commit `98053e3`, 2026-12-24 (every row at every corner: docs/results.md, which names the run; how each is measured: section 2).

| figure | row | tt | ss | ff | unit | limit | signoff's status | made by |
|---|---|---|---|---|---|---|---|---|
| PRBS7 bit errors | `prbs` | 0 | 0 | 0 |  | at most 0 | met on the schematic | schematic |
| bits compared | `prbs_bits` | 296 | 296 | 304 | bits | at least 254 | met on the schematic | schematic |
| eye height at the slicer input | `eye_height_ss` |  | 222.87 |  | mVppd | at least 60 | met on the schematic | schematic |
| eye width | `eye_width_ss` |  | 0.864 |  | UI | at least 0.4 | met on the schematic | schematic |
| equaliser peaking, 8 GHz over DC | `ctle_peaking_ss` |  | 17.423 |  | dB | at least 12 | met on the schematic | schematic |
| slicer offset after trim | `slicer_offset_trimmed` | 5.3801 | 3.857 | 5.255 | mV | at most 10 | met on the schematic | schematic |
| front-end offset after trim | `frontend_offset_trimmed` | 4.6444 | 3.4766 | 7.005 | mV | at most 10 | met on the schematic | schematic |
| interpolator step | `pi_step_ss` |  | 2.4943 |  | ps | at most 3 | met on the schematic | schematic |
| interpolator INL | `pi_inl_ss` |  | 1.5262 |  | ps | at most 6 | met on the schematic | schematic |
| latency, pad to stream output | `latency_ss` |  | 14.422 |  | UI | at most 24 | met on the schematic | schematic |
| energy a bit | `energy_tt` | 0.21903 |  |  | pJ/bit | at most 1 | met on the schematic | schematic |
| model eye against transistor eye | `pd_eye_error` | 6.3649 | 1.2032 | 1.8716 | % | at most 20 | met on the schematic | model against schematic |
| timing margin at 1e-12 with device noise | `timing_margin_noise` | 0.39562 | 0.40151 | 0.090897 | UI | at least 0.25 (stretch) | missed on the schematic (stretch) | model (the link model on the sign-off die's schematic block runs) |
| CDR lock at +-300 ppm | `cdr_lock` | 0.986 | 1.01 | 1.04 | us | at most 4 (stretch) | met on the schematic (stretch) | model (the link model on the sign-off die's schematic block runs) |
<!-- key figures: end -->

## 1. Conditions the benches apply

**Data rate.** 16 Gb/s NRZ: one UI is 62.5 ps and the Nyquist frequency 8 GHz. The receiver
clocks at half rate: data and edge clocks at 8 GHz (125 ps), demultiplexer clocks at 2 GHz and
500 MHz.

**Transmitter (bench fixture `tx_prbs7`).** A PRBS7 sequence (x^7 + x^6 + 1) from a fixed seed,
written as a piecewise-linear source on each side. Each side has a 50 Ohm source resistance and
an open-circuit swing that gives 600 mV peak-to-peak differential into a matched 100 Ohm load;
edges are linear, 25 ps from 0 to 100 %; no jitter. The source sits at its mid level for a few UI
before the first bit, so the operating point charges the coupling capacitors to the common-mode
difference only.

**Coupling and channel (bench fixture `channel`).** Each side passes a 100 nF series capacitor
at the transmitter end, so the receiver sets its own input common mode. The channel is an RLGC
ladder a side, with branches that make the series resistance grow as the square root of
frequency (skin effect) and the shunt conductance grow with frequency (dielectric loss), and it
ends in 150 fF of pad and ESD capacitance to ground on each side. It is off chip: the same at
every corner, unscaled by the passive spread. Its differential insertion loss at 8 GHz, pad load
included, in a 100 Ohm differential reference, is meant to be 15 dB; row `channel_loss` asks at
least 15 dB (docs/results.md, row `channel_loss`).

**Clocks and bias.** Four 8 GHz square waves at 0, 90, 180 and 270 degrees, 0 V to vdd, 15 ps
linear edges, no jitter, each from an ideal source through 100 Ohm. One reference current of
20 uA into `iref`, from an ideal current source fed from `vdd` with 1 MOhm across it (its charge
is counted in the lane's energy). Every other bias inside the IP is derived from `iref` and
`vdd`. Static code inputs (boost, trim, interpolator, `cal`) are driven from ideal levels through
1 kOhm.

**Corners.**

| corner | process | vdd | temperature | rfac | cfac |
|---|---|---|---|---|---|
| tt | typical | 0.700 V | 25 C | 1.00 | 1.00 |
| ss | slow | 0.665 V | 100 C | 1.15 | 1.15 |
| ff | fast | 0.735 V | 0 C | 0.85 | 0.85 |

**Passives.** ASAP7 has no resistor or capacitor devices, so resistors and capacitors are ideal
elements; every on-chip resistor is its value times `rfac` and every on-chip capacitor its value
times `cfac`, the +-15 % spread. Off-chip parts (channel, coupling capacitors, pad and ESD) do
not scale.

**Devices.** BSIM-CMG with source and drain geometry on every device, from its fins and the gate
pitch (`docs/design-conventions.md`).

**Loads.** Every bench loads its block with the next stage as it sits in the lane. The lane's
stream outputs and clock outputs each carry 1 fF, standing for the synthesised logic's input.

**Wire loads.** Every net of the IP carries an explicit wire capacitor to ground: 0.15 fF on a
net inside a block; nets between blocks and clock nets carry larger values, each with its length
estimate in the level file (`levels/*.sp`). The equaliser output and slicer input nets scale with
`wsens` (1 by default, 2 for the wire-load sweep; section 6 lists every capacitor that does). Wire loads do not scale with `cfac`.

**Mismatch.** A threshold offset per device, `delvtrand`, drawn from a normal distribution of
sigma = 30 mV x sqrt(20 nm / L) / sqrt(nfin x m), one draw an instance, seed k for sample k,
20 samples at each corner, looped inside a command bench: the slicer's (bench `slicer`: every
transistor of the slicer) and the front end's (bench `ctle`: every transistor of lvl_shift, both
ctle_stage instances and bias_gen's front-end branch; rx_term has none).

**Jitter.** The transistor lane has jitter-free clocks; the link model and the behavioural lane
that the logic trains around add 0.3 ps rms random jitter (seeded) to every sampling instant.

## 2. How each figure is measured

| figure | how |
|---|---|
| `channel.loss_8g_db` | -20 log10 of the channel's differential S21 at 8 GHz from an ac run, pad and ESD load included, 50 Ohm a side source and load. |
| `channel.pulse_error_pct` | A 62.5 ps pulse (25 ps edges) through the channel in a transient, against the same pulse predicted from the FFT of the channel's S21 from an ac run of the same netlist, with the delay taken out for the transform and put back: the largest difference over the response, in % of the pulse peak. |
| `lane.bit_errors` | The eight data streams are read just before each 2 GHz launch edge and interleaved (stream k holds bit 8n+k); the received sequence is aligned with the bits sent at the offset with fewest errors (searched within one PRBS7 period, a tie being an error); errors are counted over every received bit that the streams present from 64 UI of the run on (the bits read earlier fall in the settling time: 48 bits on the sign-off die at tt, ss and ff); the run is 362 UI and the transmitter sends until it stops (docs/notes/lane-settle-tail.md). |
| `lane.bits_checked` | The bits compared in that window. |
| `lane.eye_height_mv` | The differential voltage at the data slicers' input net, over the compared bits, folded at one UI (the fold's origin from the cross-correlation of that voltage with the bits sent): at each phase of a 0.5 ps grid, the lowest one less the highest zero; the largest over phase. |
| `lane.eye_width_ui` | From the same fold: the longest run of phases, taken round the UI, over which every one lies above 0 V and every zero below it. |
| `lane.latency_ui` | For each compared bit: from the centre of its UI at the pad (the transmitter's launch centre plus the channel's delay at its pulse peak, from a channel run in the same bench) to the vdd/2 crossing of the stream output that holds it, or, where that output holds its level, the launching 2 GHz edge plus that output's mean clock-to-output delay; the largest over bits. |
| `lane.energy_pj_per_bit` | The charge drawn from `vdd` (the whole lane, bias and reference current included; the bench's clock and code sources and the synthesised logic are not), over a whole number of 2 GHz cycles inside the compared window, times vdd, divided by the bits in that time. |
| `lane.pd_eye_error_pct` | abs(model eye - transistor eye) / transistor eye x 100, at the corner and codes of the lane run: the model eye is `model.eye_height_mv` from the model run inside the same bench (at the CDR's sampling instant), the transistor eye `lane.eye_height_mv` (largest over phase). |
| `ctle.peaking_db` | The front end (termination, level shifter, both stages at code 3), driven by a differential ac source from 50 Ohm a side through the 150 fF pad load, loaded by the four slicers (clock held low) and the slicer net's wire: 20 log10 of abs(H) at 8 GHz over abs(H) at 1 Hz (the DC point of an ac sweep from 1 Hz to 100 GHz). `peaking_codeN_db` the same at code N. |
| `ctle.frontend_offset_mv` | The front end's differential output at its DC operating point with the pads' differential at zero, over the 20-seed mismatch run at code 0 (the highest low-frequency gain): the largest magnitude, raw (nothing calibrates it). |
| `slicer.offset_raw_mv` | One slicer loaded by a flip-flop's d pin, clocked at 8 GHz through a clk_buf, its input from 2 kOhm a side at the equaliser's output common mode, its ib on its own leg of bias_gen (as each slicer's in the lane; the other legs into stand-ins of a slicer's bias diode): the DC differential input at which its decisions flip, by bisection to 0.1 mV, at trim code 32; the 20-sample mismatch run with die k's draws of that slicer and of bias_gen, for each of the four first-mode slicers (80 in all); the largest magnitude. |
| `slicer.offset_trimmed_mv` | Each of those trimmed by the calibration rule (below, "Codes"), with cal high, then its offset searched again at the code found; the largest magnitude. A slicer whose calibration times out is measured at the code where the rule stopped. |
| `slicer.cal_failures` | The dies of that run (of 20) on which the calibration of any of the four slicers timed out (the project's row `slicer_cal_failures`, at most 0). |
| `slicer.trim_step_mv`, `slicer.trim_range_mv` | The four first-mode slicers together as rx_lane places them (kascaderx/slicer_four.py: each on its own leg of bias_gen, dfe_bias on the fifth, each on its own clock net from rx_clocks on the bench's quadrature clocks, each input from 500 Ohm a side), no mismatch: each slicer's offset at each of the 64 codes (the four set to a code at once, one evaluation left to settle, then each searched to 0.01 mV on its own input); the largest step between adjacent codes over the four; the smallest over the four of the smaller of each slicer's reaches from code 32 to code 0 and to code 63. |
| `slicer.cal_residual_pct` | With cal high on all four slicers (the lane's net), the differential left across a slicer's inputs as a share of a differential driven from the equaliser's output resistance. |
| `pi.step_ps`, `pi.inl_ps` | Both slices in rx_clocks, each output through its clk_trim (its skew code at 8) to the slicer and demultiplexer clock pins as in the lane (the data slice also to the divider chain), from the DC operating point; each code held until its last three rising crossings agree within 0.1 ps: the data clock's rising vdd/2 crossing after the 0-degree source's, unwrapped; the largest step between adjacent codes (63 to 0 included) and the largest difference from the ideal 125/64 ps a code with the mean removed. Also the edge slice's spacing and the worst code-change excursion and its settling time. |
| `pi.skew_trim_range_ps`, `pi.skew_trim_step_ps` | The edge clock's skew trim (clk_trim on cke_b, 4-bit code `tsk`, reset code 8), printed by bench pi without a limit: rx_clocks on the light load without mismatch at interpolator code 8, the 16 skew codes in two chains from the DC operating point, each code held until its last three rising crossings agree within 0.1 ps, 0.75 ps time step; cke_b's rising vdd/2 crossing less cke's at each code less at code 8: code 15 less code 0, and the largest step between adjacent codes. |
| `model.*` | See section 4. |
| `logic.failures`, `logic.cases` | The RTL in Icarus (cocotb) around the behavioural lane: cases at 0, +300 and -300 ppm and one slicer beyond its trim range; checks: every trim within one code of its ideal, lock within the sequencer's time-out, 1,024 words after training equal to the data sent, the right slicer named on a time-out, no code moving between its loop's updates. |
| `logic.pi_table_failures` | The project's row: the same bench's cases at +300 and -300 ppm on the interpolators' measured phase tables of tt, ss and ff (all 64 codes on the four clock nets, schematic, bench pi's next-stage load, tests/cases/pi_tables_*.csv) in place of ideal ones, with the ppm cases' checks; their failed checks, counted apart from `logic.failures`. |
| `reset.unknown_outputs` | The code bits at rx_logic's pins during reset, before the clocks run, and every output bit sampled at every clock edge after reset is released, inputs from a fixed seed, in Icarus: bits that are x or z. |
| `flow.*` | rx_logic through the kit's stock OpenROAD flow to a routed, extracted layout; `route_violations` from the detailed router's last iteration (its metrics, checked against its log); the slacks, the derate and the periods read back from the OpenROAD timer on that layout with both corners loaded (section 7). |

## 3. Figures

### Lane, every corner, die 1, trained (schematic, with the model's eye)

Bench `lane`: at each corner it measures its blocks and die 1's, runs the link model of die 1,
trains the RTL around it in Icarus and runs the transistor lane, every transistor with its draw,
on the codes found. The sign-off run's figures are in docs/results.md: rows `prbs_tt`, `prbs` and
`prbs_bits` (bit errors, bits compared), `eye_height_ss`, `eye_height`, `eye_width_ss` and
`eye_width` (the eye at the slicer input), `latency_ss` and `latency` (pad to streams),
`energy_tt`, `pd_eye_error` (die 1's model against the transistors), `pi_step_die` and
`pi_inl_die` (die 1's interpolators as drawn) and `timing_margin_noise`; beside them the figures
the bench prints: `lane.code_boost` (the model's pick for die 1, both stages), `lane.code_tde`,
`lane.code_tdo`, `lane.code_tee` and `lane.code_teo` (the slicers' trims from the logic's
calibration), `lane.code_tfe` with `lane.frontend_trimmed_mv` (the front end's trim code and its
offset there), `lane.code_pi` (the logic's CDR at 0 ppm on the behavioural lane of die 1),
`lane.model_eye_height_mv` (die 1's model, worst case at the CDR's instant),
`lane.train_cdr_retried`, `lane.lane_op_zero_trims`, and `lane.lane_cpu_s_per_ui` (the
transistor run's CPU seconds a simulated UI). The bench's log in the run folder
(`spec/lane/CORNER/command.log`) also gives the training's length in 2 ns words (`train_words`),
the model's eye width for die 1 (`model_eye_width_ui`) and the energy at every corner
(`energy_pj_per_bit`; only tt has a row).

Die 1's model differs from bench `model`'s (matched devices) through its interpolators as drawn
and its offsets, so its boost code and eye need not be the matched model's: compare
`lane.code_boost` and `lane.model_eye_height_mv` with `model.boost_code` and row
`model_eye_height` in docs/results.md.

### Channel (schematic, bench `channel`)

The sign-off run's figures: docs/results.md, rows `channel_loss` (loss at 8 GHz, at least 15 dB)
and `channel_pulse_check` (the transient's pulse against the FFT of S21, at most 5 % of the
peak). The bench's log also gives the delay at the pulse peak (`delay_ps`) and the peak itself
(`pulse_peak_mv`); the channel is off chip, so it has no corner. The S-parameter work is
scikit-rf's: four
ac runs (each port driven in turn through 50 Ohm, the others terminated) make the single-ended
4-port as an `skrf.Network`, `se2gmm` turns it into mixed mode, and the loss is read from its
S21dd; the pulse prediction stays the specification's (the FFT of S21dd applied to the
transient's own source waveform, delay taken out and put back), which scikit-rf's windowed
impulse response does not compute (`kascaderx/channel_check.py`). The bench writes the 4-port as
a Touchstone file, `channel.s4p` in its run folder under `build/` (not committed): ports 1 in_p,
2 in_n, 3 out_p, 4 out_n, 50 Ohm each. Plot: `docs/plots/channel_loss.png`, the sign-off run's
(drawn by `python -m kascaderx.results` from the bench's `plot_channel_loss.json`, the run's
commit in its title); `make channel-plot` draws a design run's into `build/`, naming its commit.

### Equaliser and its offset trim (schematic, bench `ctle`)

Front end (termination, level shifter with its offset trim, both stages at the same code), four
slicers and the slicer net's wire as load, driven from 50 Ohm a side through the 150 fF pads:
8 GHz over DC. The sign-off run's figures: docs/results.md, rows `ctle_peaking_ss` and
`ctle_peaking` (`peaking_db` at code 3: at least 12 dB at ss, and at every corner as a stretch
row), `frontend_offset_raw` (`frontend_offset_mv`: raw, zero-trim code 32, boost code 0, the
largest of 20 dies; printed, stretch) and `frontend_offset_trimmed` (at the calibration rule's
code, the largest of 20 dies: at most 10 mV); the bench's CPU minutes a corner are in the
benchmark table there. The table below is a design run: bench `ctle` standalone
(`benches/ctle.py --corner C`, KASCADERX_JOBS=1) on commit `a01a4e6`'s circuits, 2026-12-20.

| figure (design run, commit `a01a4e6`) | tt | ss | ff | limit |
|---|---|---|---|---|
| peaking at codes 0, 1, 2 | 8.9, 10.8, 14.1 dB | 9.3, 11.0, 13.9 dB | 7.1, 8.9, 12.2 dB | |
| output common mode, no mismatch | 0.501 V | 0.476 V | 0.519 V | 0.45 to 0.55 V (design) |
| raw offset (zero-trim code 32, boost code 0, 20 dies): largest / sigma | 59.3 / 31.1 mV | 43.0 / 23.5 mV | 75.9 / 37.0 mV | |
| dies whose front-end calibration timed out | 0 | 0 | 0 | |
| trim step / smaller reach, no mismatch, boost code 0 | 4.53 / 133.4 mV | 3.38 / 100.2 mV | 5.67 / 165.1 mV | reach at least 1.33 x the largest raw offset (design): 2.2 to 2.3 x in this run |
| the same at boost codes 1, 2, 3 | 3.75 / 111.7, 2.67 / 80.6, 1.63 / 49.6 mV | 2.86 / 85.4, 2.12 / 63.9, 1.36 / 41.4 mV | 4.64 / 137.4, 3.23 / 97.4, 1.92 / 58.4 mV | |

**Noise scaling (commits `0788373`, `3c00939`).** The level shifter and its trim are scaled in
impedance by 8 and both equaliser stages by 4 (transistors at m = 8 and m = 4, resistors an eighth
and a quarter, capacitors 8 and 4 times; the trim's unit sources at 8 times the W/L at their old
gate area, so that the level shifter's bias line keeps its pole; since commit `e186332` its bias diode is scaled with its current too, m = 8, which moves the bias node ib_ls's pole, with the level shifter's tails on it, from 0.20 / 0.19 / 0.21 to 1.49 / 1.35 / 1.55 GHz at tt / ss / ff, bench ctle's `bias_ls_pole_ghz` in standalone runs, docs/notes/frontend-bias-pole.md), with capacitors on the three
inter-stage nets that bring each node's fixed part (wires, the four slicers, stage 1's input) to
the node's scale: every current density, dc level, gain and time constant is the unit design's,
and each stage's output noise falls by its scale in power (docs/notes/frontend-noise.md, with the
attempts). Design runs on commit `3c00939` (bench `ctle` standalone, `benches/ctle.py --corner C`; the noise shares from noise_meas's front-end deck with each device's
integrated noise, `benches/design/frontend_noise_shares.py C CODE`; bench `model` standalone, `benches/model.py --corner C`;
schematic; model figures so marked):

| figure (design runs, commit `3c00939`) | tt | ss | ff | before: last sign-off run (`48be115`), tt / ss / ff |
|---|---|---|---|---|
| peaking at codes 0, 1, 2, 3 | 9.10, 10.92, 14.24, 19.04 dB | 9.15, 10.80, 13.71, 17.86 dB | 7.54, 9.23, 12.53, 17.57 dB | code 3: 18.95 / 18.05 / 17.30 dB |
| front end's output noise at the slicer input (rms, boost code 1 / 1 / 2) | 4.92 mV | 3.91 mV | 5.59 mV | 11.83 / 9.97 / 12.24 mV (model) |
| shares of it: level shifter / stage 1 / stage 2 / trim | 52.4 / 30.9 / 10.9 / 5.3 % | 39.5 / 32.0 / 24.4 / 3.7 % | 57.0 / 29.7 / 6.6 / 6.2 % | tt: 64.1 / 20.1 / 7.3 / 8.3 % |
| `model.noise_mv_rms` (model; front end and slicer in power) | 5.22 mV | 4.42 mV | 5.85 mV | 11.97 / 10.18 / 12.37 mV |
| `model.eye_net_noise_mv` (model) | 193.0 mV | 167.6 mV | 126.7 mV | 88.1 / 80.6 / 36.8 mV |
| `model.eye_height_mv` / `eye_width_ui` (model) | 278.7 mV / 0.916 UI | 239.2 mV / 0.884 UI | 225.2 mV / 0.920 UI | 268.1 / 234.9 / 225.8 mV; 0.884 / 0.852 / 0.912 UI |
| raw offset, largest of 20 dies (boost code 0) | 27.0 mV | 21.1 mV | 34.3 mV | 59.3 / 43.0 / 75.9 mV |
| trimmed offset, largest of 20 dies; time-outs | 4.67 mV; 0 | 3.21 mV; 0 | 6.67 mV; 0 | 4.45 / 4.09 / 6.11 mV |
| trim step / smaller reach, boost code 0 | 4.53 / 133.5 mV | 3.37 / 99.9 mV | 5.66 / 165.1 mV | 4.53 / 133.4, 3.38 / 100.2, 5.67 / 165.1 mV |
| output common mode | 0.501 V | 0.476 V | 0.519 V | 0.501 / 0.476 / 0.519 V |
| bench `ctle`'s CPU (user and system, KASCADERX_JOBS=1 at tt and ss, 2 at ff) | 110 s | 91 s | 85 s | 1.7 / 1.7 / 2.0 CPU minutes (sign-off run) |

The shares are each block's part of ngspice's integrated output noise (15.9 kHz to 1 THz). The
front end's current from vdd rises from about 0.59 mA to 3.13 mA at tt (calculated from the
devices' currents at the operating point). Cost to the lane: no transistor and no time point
added (m multiplies within each instance; the front end keeps its 68 transistors), six
capacitors added; the bench's headroom sweep adds 2 to 5 CPU seconds a corner.

The lane at ss on commit `3c00939` (`signoff sim signoff/kascaderx.toml lane --corner ss`,
KASCADERX_JOBS=2; schematic transistor lane, die 1, trained): 0 bit errors in 297 bits, eye
231.5 mVppd and 0.872 UI (220.1 mVppd and 0.872 UI in the last sign-off run), latency 14.465 UI
(14.465), pd_eye_error 6.5 % (13.7 %), energy 0.148 pJ/b at ss (the row's corner, tt, not run:
about 0.19 pJ/b expected from the current, calculated), boost code 1, trim code 39; its
transient 1.91 CPU s a UI (2.07) and the bench 26.5 CPU minutes (26.4).

**Compression at full swing (a stated design choice).** Bench `ctle` sweeps the transmitter's
open-circuit differential from -600 to +600 mV (its full 600 mVppd into a matched load) through
50 Ohm a side at every boost code and prints the least saturation margin (vds - vdsat) of every
tail and pair of the front end (`headroom_*`). At ss (pads +-321 mV) the level shifter's tails
fall 50 mV and its pair 78 mV below saturation at the sweep's ends, stage 2's pair 10 mV and the
negative-capacitance tails up to 28 mV (at rest every held device is 42 mV or more above it). The
gain from the pads to the slicer input at full swing is 0.84 of the small-signal gain at code 1 at
every corner (0.79 to 0.93 over codes 0..3; at ss, code 1: 0.527 against 0.629, -1.5 dB). This is
kept: the full swing reaches the pads only on long runs, and the link model carries the
compression in its full-swing pulse runs (docs/notes/frontend-headroom-full-swing.md, with each
device's margin at each corner).

**The front end's offset.** Before this design step the raw offset was as large as half the eye,
and nothing calibrated it (docs/notes/frontend-offset.md: what was found, and the fix). Two
changes: the split tails and their mirror diodes in the level shifter and
both equaliser stages at l = 80 nm with twice the fins (a quarter of the threshold variance), and
bias_gen's front-end mirrors the same (a die whose mirror draws raised every front-end current by
28 % doubled the trim's step); then an offset trim, `cells/fe_trim.sp`: a 6-bit current DAC
sinking from the level shifter's two outputs, offset binary, zero code 32, a higher code lowering
v(slc_p) - v(slc_n). It acts at the first stage's loads, so the equaliser stages behind it run
centred, and its unit sources mirror the level shifter's own bias diode, so its step follows the
tail current whose mismatch it cancels (no new bias line). Its step at the slicer input scales with
the stages' low-frequency gain, largest at boost code 0, where the rows are measured.

**Its calibration's input condition: the far-end transmitter idle** (both sides at its common
mode; the link is AC-coupled and the receiver's termination sets the pads' common mode, so the
pads' differential is then zero). A switch across the pads was computed and not taken: a 1024-fin
PMOS (about 9 Ohm) would still leave about 91 mVppd of a live 600 mVppd transmitter (about +-40 mV
at the slicer input), and leaving 5 mV would need about 9000 fins and some 100 fF on each pad
(cells/fe_trim.sp, benches/design/frontend_padswitch.sp). The logic's sequencer raises `tx_idle`
for the step (section 5); telling the far end is the link layer's, outside this IP.

**Peaking and the technique.** The negative-capacitance figures (design runs of
`benches/negcap.py`: 19.00 dB with the pairs and 15.88 dB without at tt, 18.38 / 14.69 dB at ss,
before the offset work) were not run again on these cells. Full-swing pulse through the channel
(design runs of kascaderx/pulse.py, tt, code 1 / 2, recorded with commit `5a0391e`):
peak-distortion eye 272.6 / 250.2 mV against 269.3 / 247.3 mV before the offset work.

### Slicer (schematic, bench `slicer`, 20 dies a corner)

The mismatch run covers the four first-mode slicers of each die: sample k is die k (k = 1 .. 20;
the draw table kascaderx/mismatch.py, section 9), each slicer with its die's draws of itself and
of bias_gen, one slicer on its own bias leg as in the lane (80 slicers a corner). The trim's reach
is taken on the four slicers together as rx_lane places them (kascaderx/slicer_four.py: each on
its own clock net from rx_clocks and its own leg of bias_gen), the trim step on one slicer's
64-code sweep. The sign-off run's figures: docs/results.md, rows `slicer_offset_raw`
(`offset_raw_mv`, the largest of the 80; printed, stretch), `slicer_offset_trimmed` (at most
10 mV), `slicer_cal_failures` (the project's row: dies on which a slicer's calibration times out,
at most 0), `slicer_trim_step` (at most 1.5 mV) and `slicer_trim_range` (at least 45 mV; out of
reach, section 8); the bench's CPU minutes a corner are in the benchmark table there. The same
run also gave (schematic, the sign-off run of commit 98053e3, eight cores):

| figure (sign-off run) | tt | ss | ff |
|---|---|---|---|
| sigma of the raw offset over the 80 slicers | 15.72 mV | 16.04 mV | 15.34 mV |
| dies whose calibration timed out | 0 | 0 | 0 |
| the four slicers' smallest reach on the lane's clocking | 37.99 mV | 39.62 mV | 38.34 mV |
| one slicer's reach | 40.49 mV | 40.27 mV | 42.74 mV |
| mean step, the four's largest / one slicer's | 1.249 / 1.307 mV | 1.289 / 1.300 mV | 1.261 / 1.379 mV |
| threshold DAC: shift at code 63 / largest step | 161.8 / 4.15 mV | 191.6 / 8.69 mV | 166.8 / 3.68 mV |

The 64-code sweep without mismatch finds each offset to 0.01 mV (the mismatch run to 0.1 mV), so
a step carries no search resolution. The trim's unit current is a replica of the input device
(gate at vdd) plus a fixed share of the exact reference (bias_gen's slicer branch, one leg a
slicer), its line decoupled in the slicer (300 fF): on one line shared by the four, as before,
each slicer's trim took the others' evaluation kicks and the parked trim sources drew on it, and
the trim reached about 25 mV on the lane's clocking where one slicer beside static stand-ins
reached 42 mV (docs/notes/slicer-trim-shared-bias.md). The step and range rows together need
every step within 1.452 to 1.5 mV at every corner (3 %): after three recorded attempts the range
row stands as out of reach (docs/notes/slicer-trim-range-attempt-1.md to -3.md). Under a die's
draws the trim's major carry can be a step of several millivolts,
docs/notes/slicer-trim-carry-mismatch.md.

### Interpolators (schematic, bench `pi`, 64 codes, each settled, lane load)

The sign-off run's step and INL: docs/results.md, rows `pi_step_ss` (at most 3 ps at ss),
`pi_inl_ss` (at most 6 ps at ss), and `pi_step` and `pi_inl` (the same limits at every corner,
stretch); the bench's CPU minutes a corner are in the benchmark table there. The bench's log
(`spec/pi/CORNER/command.log`) also gives each code's data and edge phases, the edge slice's
spacing from the data slice (`edge_spacing_min_ps`, `edge_spacing_max_ps`; 31.25 ps wanted) and
the worst code-change excursion and its settling time (`code_change_peak_ps`,
`code_change_settle_ns`).

The light run (`kascaderx/pi_meas.py` `light`, codes 0 to 15 on the four clock nets, the rest by
the slices' quadrant symmetry, no slicer or demultiplexer on the clock nets; since commit 5bd7baf
on the same breakpoint-free ramp clocks as the bench's chains, its codes in two chains whatever
the number of cores) is what the link model takes; bench `model` prints its step and INL (`pi_step_ps`, `pi_inl_ps`, section 4). It
leaves out the clock nets' loads, so its phases are not the full bench's. The restoring stage
must settle a code change within the 4 ns between two of the CDR's updates
(`code_change_settle_ns`); its excursion is carried in the model's timing budget.

Since that run bench `pi` loads the clock nets with their next stage (the four slicers, the div2
chain and the demultiplexers' clock-pin gates; the demultiplexers' flip-flop chains, which load
the slicers' outputs, left out), ends each code's window where its last three crossings agree
within 0.1 ps, and no longer runs the light run (bench `model` does). Design runs of the bench (`benches/pi.py
--corner C`, schematic; tt at commit a59bf68, ss and ff at 80a2da4): step 3.313 / 2.666 / 4.291 ps
and INL 2.990 / 2.416 / 4.506 ps at tt / ss / ff; against the lane's whole load at codes 0, 1, 32 and 33
the phases moved by at most 0.0009 / 0.0010 / 0.0002 ps (docs/notes/pi-bench-cost.md).

Since commit d539a55 the slicers in those chains are their clock-pin devices too (the seven
devices a slicer whose gate is on its clock, the StrongARM core they precharge and the bias
diode, generated from cells/slicer.sp; 666 transistors in a chain deck against 922, 545 since the
code is decoded in the logic, 593 with the skew trim's four clk_trim cells), and the
bench clocks are the same 15 ps linear edges as behavioural sources of time, which set no
simulator breakpoints, with one stop source a period so that the deck's own stops hold
(docs/notes/pi-stops-without-breakpoints.md). Against a 0.5 ps reference the former PULSE decks'
phase error varied by 0.19 ps from code to code and the ramp decks' by 0.04 ps; against the
lane's whole load the phases move by about 0.001 ps (`load_shift_max_ps`). The sign-off run's
figures are in docs/results.md.

**A die's interpolators in its model** (bench lane, make dies; since the four-net tables,
docs/notes/die-pi-four-nets.md): `pi_meas.die_tables`, the light load with the die's draws, all
64 codes each settled on the four clock nets, none folded; `lane.pi_step_ps` and
`lane.pi_inl_ps` are the worst over the two data nets (ckd, ckd_b), a backward step named, and
the bench prints the edge nets' skew against the data nets (`pi_edge_skew_ps`, cke against ckd
+ 31.25 ps and cke_b against ckd_b + 31.25 ps, the signed value of the largest magnitude), each
odd net against its even net + 62.5 ps, and the edge skew with `cke_b` at the trained trim code
(`pi_edge_skew_trimmed_ps`). The fold of the table below (codes 16 to 63 from the other nets at
codes 0 to 15) moved `cke_b`'s own skew into the data clock's codes 48 to 63; the light run stays
the matched bench model's. The folded figures below are kept as they were measured.

**Mismatch: the interpolators as drawn, dies 1 to 8** (schematic; the light run with each die's
draws, `pi_meas.light(run, folder, draws=pi_meas.deck_draws(mismatch.draws(die), "light"))`,
by a scratch script, not committed, that calls `pi_meas.measure` on codes 0 to 15 and
`pi_meas.step_inl` on the folded table as `light` does and keeps each net's phases; standalone
runs at each corner, KASCADERX_JOBS=2, 2026-12-21, each corner with its own matched run). The
sizing for mismatch (docs/notes/pi-mismatch-sizing.md): the current sources and the slice's bias
diode at l = 80 nm, and the first restoring inverter's feedback resistor at 40 kOhm, which also
ended die 104's stall at ss (docs/notes/pi-die-stall-second-inverter.md); since commit 9742768
also bias_gen's interpolator mirrors (Nref, Nmir, Npdio, Nppid, Nppie) at l = 80 nm. Since commit `fdc1ed6` Nppid and Nppie mirror a diode branch of their own (Nmii, Npdii), 48 fins each, which keeps them 62.9 mV or more in saturation at every corner (`benches/design/bias_sat.py`; docs/notes/bias-gen-pi-mirror-saturation.md); the die rows below are from the earlier cells. Every row
is from commit 9742768's cells. Before the mirrors (commit a92e515's cells) dies 2 to 8 at
ss stepped 8.45 / 4.36 / 6.95 / 2.76 / 5.27 / 7.86 / 5.27 ps with INL 5.63 / 4.66 / 5.81 / 3.37 /
4.40 / 5.65 / 3.80 ps; with them 8.61 / 4.55 / 6.78 / 2.83 / 4.61 / 7.22 / 5.15 ps and 5.71 /
4.72 / 5.73 / 3.31 / 3.94 / 5.22 / 3.50 ps. Die 2's data slice sits about 5 ps from its edge
slice at ss, set by what the mirrors no longer set (each slice's own bias diode and restoring
stage; not split further), and its step grew 0.16 ps. Columns: the largest step with the wrap
63 -> 0 (section 4, `step_inl`); the largest step within a quadrant (the steps 15 -> 16,
31 -> 32, 47 -> 48 and 63 -> 0 left out); the INL; the most negative step and where; each clock
net's mean phase over codes 0 to 15 less the matched run's.

| die, corner | step, largest (where), ps | step within a quadrant, ps | INL, ps | largest backward step (where), ps | nets' offsets ckd / ckd_b / cke / cke_b, ps | codes run again |
|---|---|---|---|---|---|---|
| matched, tt | 2.90 (20 -> 21) | 2.90 | 2.01 | none | 0 | 0 |
| matched, ss | 2.46 (20 -> 21) | 2.46 | 1.62 | none | 0 | 0 |
| matched, ff | 3.79 (54 -> 55) | 3.79 | 3.29 | none | 0 | 0 |
| 1, tt | 3.55 (63 -> 0) | 3.27 | 4.20 | -1.62 at 47 -> 48 | +1.5 / +1.4 / +1.3 / -1.2 | 0 |
| 1, ss | 4.91 (63 -> 0) | 2.82 | 4.41 | -2.64 at 47 -> 48 | +2.4 / +2.0 / +1.6 / -1.6 | 0 |
| 1, ff | 4.00 (21 -> 22) | 4.00 | 4.55 | -0.62 at 47 -> 48 | +0.3 / +0.0 / +0.6 / -1.7 | 0 |
| 2, ss | 8.61 (31 -> 32) | 2.85 | 5.71 | -4.76 at 15 -> 16 | +3.1 / +5.0 / -2.8 / +0.5 | 0 |
| 3, ss | 4.55 (15 -> 16) | 3.28 | 4.72 | -2.62 at 63 -> 0 | -3.6 / +2.7 / -0.3 / +0.4 | 0 |
| 4, ss | 6.78 (47 -> 48) | 2.77 | 5.73 | -3.37 at 63 -> 0 | -1.6 / -2.5 / -5.3 / +3.2 | 0 |
| 5, ss | 2.83 (31 -> 32) | 2.72 | 3.31 | -1.45 at 15 -> 16 | -0.1 / -1.2 / -2.9 / +0.0 | 0 |
| 6, ss | 4.61 (63 -> 0) | 2.71 | 3.94 | -1.80 at 31 -> 32 | +2.3 / -2.8 / +0.5 / -1.0 | 0 |
| 7, ss | 7.22 (63 -> 0) | 2.75 | 5.22 | -3.91 at 47 -> 48 | +4.8 / +3.5 / +1.1 / -1.6 | 0 |
| 8, ss | 5.15 (63 -> 0) | 2.68 | 3.50 | -1.64 at 31 -> 32 | +2.6 / -1.5 / +1.8 / -1.4 | 0 |

Before the sizing (commit a92e10c's cells, the same script): die 1 8.07 / 9.18 ps (step / INL)
at tt, 8.47 / 6.73 ps at ss, 5.70 / 8.84 ps at ff; matched 3.40 / 3.00 ps at tt (2.68 / 2.46 at ss and
4.24 / 4.54 at ff in the cell's earlier light runs); with a92e515's cells (before the mirrors)
die 1 was 4.13 / 4.85 ps at tt, 5.74 / 4.88 ps at ss and 4.12 / 4.81 ps at ff, its largest
backward step -2.10 / -3.07 / -1.01 ps at 47 -> 48, its nets +4.4 / +3.2 / +2.6 / -0.7 ps from
the matched at ss. Every die's INL at ss is within 6 ps (3.3 to 5.7 ps). Within a quadrant the
drawn steps at ss are 2.7 to 3.3 ps against the matched 2.46 ps (die 1: 3.27 / 2.82 / 4.00 ps at
tt / ss / ff against the matched 2.90 / 2.46 / 3.79 ps), each net within
about 1.1 ps of its own mean; what is left of the step and most of the INL is the constant
offset between the four nets, which the light run's fold
(codes 16 to 63 from cke, ckd_b and cke_b at codes 0 to 15) turns into steps at 15 -> 16,
31 -> 32, 47 -> 48 and 63 -> 0. On a die those offsets are the edge slice's spacing error and
the data clock's duty-cycle error rather than steps of the data slice (whose own 64 codes the
light run does not measure); their largest part is the restoring stage's threshold offset
between its first and second inverters (halved by the 40 kOhm resistor), and before commit
9742768 the slices' currents from bias_gen's 20 nm mirrors (with them at l = 80 nm die 1's data
and edge slices differ by at most 0.8 ps at ss, 1.8 ps before; what is left is each slice's
out_p against out_n, 3.2 ps on the edge slice at ss). Rows `pi_step_die` and `pi_inl_die`
(stretch) read die 1's table: INL met at tt, ss and ff, step not (3.55 / 4.91 / 4.00 ps; 4.13 /
5.74 / 4.12 ps before the mirrors). No backward step
is larger than 4.8 ps (die 2 at ss, 15 -> 16: -4.76 ps; -4.69 ps before the mirrors); die 4's at
the wrap is -3.37 ps at ss (-3.51 ps before the mirrors, 6.5 ps in the dies record of commit
5f674b8).

Bench `pi` (matched, the next-stage load, 64 codes each settled; benches/pi.py --corner C --dir
under build/, schematic, commit a92e515's cells, 2026-12-21) with this sizing: step 2.856 / 2.454 /
3.801 ps and INL 1.977 / 1.628 / 3.236 ps at tt / ss / ff, against the sign-off run's 3.406 /
2.671 / 4.399 and 3.006 / 2.444 / 4.532 ps (docs/results.md): `pi_step_ss` and `pi_inl_ss` met,
`pi_step` now met at tt and still missed at ff (stretch). Code-change peak 7.47 / 6.82 / 7.62 ps,
settling 0.50 / 0.58 / 0.39 ns, no code run again, load check within 0.002 ps. The chains'
windows are 5.88 / 6.44 / 5.19 periods a code on average (at ss 6.23 with the 20 kOhm resistor,
3 % fewer time points); the light run's chains take the same 542 to 544 time points a simulated
ns as before.
With bias_gen's interpolator mirrors at l = 80 nm (commit 9742768's cells, the same command,
2026-12-21): step 2.846 / 2.454 / 3.787 ps and INL 1.964 / 1.605 / 3.236 ps at tt / ss / ff,
code-change peak 7.47 / 6.86 / 7.62 ps, settling 0.50 / 0.58 / 0.39 ns, no code run again, load
check within 0.002 ps, windows 5.86 / 6.52 / 5.16 periods a code: `pi_step_ss`, `pi_inl_ss` and
`pi_inl` met, `pi_step` met at tt and missed at ff (stretch), as before.

**The code decoded in the logic** (since commit `9c5cf65`). The slices take the code as the 20
current-cell enables of `kascaderx/pi_code.py` (five one-hot words of four, one a weight), which
the logic decodes from the next code and registers on the code's own clock edge
(`rtl/pi_decode.sv`: no added loop latency, the word changes on one edge); their 102-device
decoders are gone (pi_slice 203 to 101 devices, the lane 1590 to 1386, bench pi's chain deck 749 to
545; with the edge clock's skew trim, four clk_trim cells in place of the four clk_buf, the lane holds
1434 and the chain deck 593). The old decoder gave exactly pi_code's 1280 enables for the 64 codes (one operating point a
code, tt). Bench pi side by side with the binary form (schematic, commits `9c5cf65` against
`dae3399`, docs/notes/lane-decoded-pi-code.md): step 2.873 / 2.438 / 3.773 ps against 2.862 / 2.454 /
3.777 ps at tt / ss / ff, INL within 0.011 ps, every settled phase within 0.075 ps; the code-change
peak 2.89 / 2.95 / 3.82 ps against 7.45 / 6.76 / 7.50 ps (every enable that a change moves now
switches at once; the four changes that move the weight-8 cell are the worst), settling 0.38 /
0.52 / 0.36 ns; 25 to 28 % less CPU for the bench. Not modelled: the skew between the logic's 20
outputs at a change (the bench switches them together).

### Logic (RTL in Icarus 13, cocotb 2.1; benches `logic` and `reset`, no corners)

Bench `logic` closes the RTL's loops around the behavioural lane on the tt pulse, each case with
its own front-end offset (a linear table of 6 mV a code, reach -192 to +186 mV from code 32) and
5.85 mV rms of device noise at every slicer decision (`lane.model_noise_mv_rms` at ff, die 1,
the two-core sign-off run of 7994da6; seeded; the case `edge_off_ss` at that run's ss figure,
4.42 mV); a case fails unless training ends as the table says:

| case | front end at code 32 | training must end |
|---|---|---|
| 0 ppm | +40 mV | done |
| +300 ppm | -75 mV | done |
| -300 ppm | +117 mV | done |
| slicer `ee` beyond its trim | -20 mV | failed at `cal`, slicer `ee` named; the front-end step never runs |
| front end near its reach | +183 mV | done |
| front end beyond its reach | -200 mV | failed at `fecal`, the front end's time-out flag set, no slicer named |
| the line not idle: the far-end transmitter keeps sending during the front end's step | +30 mV | failed at `fecal` with the not-idle flag (TRAIN[2]) set, the time-out flag clear |
| a phase parked on the data's edge: the interpolator code held by OVR_PI at the code nearest the edge | -45 mV | the lock indicator never set (STATUS[12] low at every word), failed at `cdr` (time-out) |
| slicer `do` beyond its trim downward | +35 mV | failed at `cal`, slicer `do` named, its code 0 |
| slicers `de` and `eo` beyond reach at once | -30 mV | failed at `cal`, both flagged, `de` named |
| both edge slicers +4 mV off in operation, 4.42 / 5.85 mV rms (`edge_off_ss`, `edge_off_ff`) | +27.4 / +26.6 mV | done, the not-idle flag clear |
| CDR hang-up: code 0 at 0.02 UI from the data's edge and a 6.5 ps backward step from code 63 to 0 | +25 mV | done after exactly one retry (one kick of 16 codes: from the CDR step on a parked window, or after a failed PRBS step); the ppm cases and the front end near its reach must train with no retry |
| +300 and -300 ppm on the interpolators' measured tables of tt, ss and ff (six cases, `pi_*`) | -91 to +104 mV | done, with no retry, as the ppm cases |
| a cycle slip early in the acquisition: -300 ppm with the sampling aperture at -20 ps (`ppm_slip`) | -62 mV | done; the lock indicator passes no earlier than the phase settles |

The sign-off run's figures: docs/results.md, rows `logic_failures` and `logic_cases` (0 failures,
at least 4 cases), the project's row `logic_pi_table_failures` (0) and `reset_unknowns` (every output bit of rx_logic sampled at every clock edge
after reset is released: none may be x or z). The benches' logs give the rest: `logic`'s words
compared after training (`words_checked`; 1,024 in each ppm case, each equal to the data sent)
and the lock indicator's time after the CDR step at 0, +300 and -300 ppm (`cdr_lock_us_0`,
`cdr_lock_us_p300`, `cdr_lock_us_m300`, and for each `pi_*` case and `ppm_slip`, against the
sequencer's time-out of 2048 words, 4.1 us; in each case under a frequency offset the indicator
must pass no earlier than the sampling phase settles, which bench `logic` checks);
`reset`'s output bits and clock edges checked (`output_bits`, `edges_checked`).

Each case checks that each slicer's residual offset is within 5 mV, that the front end's code is
one that the calibration rule can find on the behavioural lane's own noisy decisions (a reading
within 6 standard deviations of its tie may go either way), and that its residual is within
10 mV. Bench `logic` on commit 1d36f0a (`build/venv/bin/python benches/logic.py`; model): 0
failures over 9 cases, 65.2 CPU s, against 42.6 s for commit a92e10c's 7 cases with no noise run
just before it on the same machine (docs/notes/logic-cal-noise.md,
docs/notes/logic-cdr-edge-lock.md). New in the logic for the noise:
each calibration decision a majority over 16 words, the front end's idle check, the lock indicator
on votes and data, the retry from the CDR step, and rx_regs' TRAIN register (0x15: [0] retried,
[1] the retry taken in the CDR step, [2] the front end's calibration stopped on a line not idle).
The two calibrations read through one majority count (rtl/cal_reader.sv; they never run
together), their counts are kept against their thresholds by the counter's carry, and the rule's
step counters (never the bound that stops it) are gone: the same decisions at every word (the
nine cases' lines unchanged) in 4,612 cells of layout in place of 4,910 (4,210 before the noise
work; bench `flow` on commit 5f291a6, every flow row met; docs/notes/logic-cells-budget.md).
Earlier in the logic:
`rtl/fe_cal.sv` (the front end's calibration: cal low, `tx_idle` high, the majority of the word's
32 data decisions, more than 16 ones reading high), train_seq's step `fecal` after the slicers'
(bounded by its rule, at most 672 words), rx_regs' `OVR_TFE` (0x13, override enabled by OVR[4]) and `TFE`
(0x14, the trained code), the STATUS bit that names the front end's time-out, and rx_logic's
outputs `tfe_0..tfe_5` and `tx_idle` (docs/notes/logic-frontend-cal.md).

### Demultiplexers (schematic, design deck)

Four cells (levels/demux_1to4.sp): `demux_1to4` on de, `demux_1to4_late` on ee,
`demux_1to4_do` on do, `demux_1to4_eo` on eo; their clock inverters and the ck2g buffer are the
leaf cells `inv_3n4p`, `inv_2n3p` and `ckbuf_inv3`, so that the level holds instances only. Each is a 4-deep shift register on its slicer's clock, a load register
clocked once every 500 ps by a local quarter-rate clock (ck2g sampled on ckd, then crossed into
the cell's own clock with half a period or more), and the output register on ck2g's falling edge
(docs/notes/demux-quarter-rate-load.md). All sixteen streams in order, 64 bits, the real divider
chain and clock buffers, at tt, ss and ff (`benches/design/dig_demux.py CORNER 40 div` on commit
`77b72c8`): 0 errors on data and edges at each corner. Since commit `3af570b` do's load
register takes its data from the shift register on the same clock net (`cksb`), so that no
crossing falls on nominally the same instant: with ckd_b skewed -15 to +15 ps against ckd at ff
all sixteen streams stay in order, do's load register keeps 53.4 / 46.6 ps or more of set-up /
hold, and the least margin of any crossing between clocks is 34.7 ps, at ss (`dig_demux.py`
with `skew=PS`, commit `3af570b`, schematic; docs/notes/demux-do-crossing.md).

The same runs (run folders `build/design/dig_demux/CORNER_40d`, each stream loaded by 1 fF) give
the timing at the boundary to the synthesised logic, which the logic's constraints
(`flow/rx_logic.sdc`) take, rounded outward, from the ff and ss columns; every figure lies within
them:

| figure, ps (schematic, 7 ns of each run) | tt | ss | ff | flow/rx_logic.sdc |
|---|---|---|---|---|
| stream clock-to-output, from ck2g's falling vdd/2 crossing, min to max over the 16 streams | 35.0-47.6 | 47.8-65.6 | 27.0-36.7 | 26-66 |
| td, ck2g rising to ck500m rising (two div2 stages) | 45.1-45.3 | 59.6 | 36.7-36.8 | 36-60 |
| ck2g 20-80 % rise / fall | 12.6-12.8 / 9.7 | 18.0-18.1 / 13.3-13.4 | 9.7-9.8 / 7.6-7.7 | 4-19 |
| streams 20-80 % rise / fall | 10.2-10.3 / 8.8 | 15.3-15.4 / 12.6 | 7.4-7.5 / 6.6-6.7 | 6-16 |

The clocks come from jitter-free sources, so the spreads above are not jitter; td is read on three
ck500m edges a run.

## 4. Link model and budget

Bench `model`: it measures its blocks (pulse and step responses at every boost code, the channel
alone over 512 UI, the slicer's light run, the front end's offset and trim over 20 dies, the
interpolator's light run; matched devices but for the 20-die runs) and runs the link model on
them (model figures from schematic inputs). Its one row is `model_eye_height_ss`, so signoff runs
it at ss alone (`make model CORNER=...` runs it at any corner); the model's rows at every corner
judge the sign-off die's model, the one that trained the lane, which bench `lane` prints from die
1's block runs: `model_eye_height` and `model_eye_width` (`lane.model_eye_height_mv`,
`lane.model_eye_width_ui`: the worst case at the picked boost code and the CDR's sampling
instant), `eye_net_noise` (`lane.eye_net_noise_mv`), `device_noise` (`lane.model_noise_mv_rms`),
`timing_margin` (`lane.model_timing_margin_ui`, an estimate at 1e-12) and `cdr_lock`
(`lane.model_cdr_lock_us`, an estimate, the longer of the two lock times; beside it
`lane.model_cdr_lock_us_p300`, `_m300` and `lane.model_cdr_unlocked_runs`). Each bench measures
its own blocks: bench `lane` runs die 1's own for its model (the front end's trim at each boost
code, the pulse and step runs, the front end's ac and noise with the die's draws, its four
slicers, its interpolators as drawn; benches/lane.py names the few runs that stay matched and
why), and the voltage budget is the die's own at the trained codes (the front end's table at the
trained trim, the data slicers measured at their trained trims; docs/notes/lane-die-model.md).
The pulse and step runs (both benches, and so the fault that reruns bench `model`) load the front end
with four `slicer_load` instances (`cells/slicer_load.sp`): each slicer's input side as drawn, with
the same device names so a die's draws land on the same devices (the StrongARM core, the output
inverters as gate load, the calibration switch, the bias diode, trim bit 5), the trim cells at code
32 merged by state into single devices of the same units, the NOR latch and the trim inverters left
out (`kascaderx/slicer_load.py` checks that every device of the slicer is kept, merged or left out
exactly once); 241 devices a deck against 441, 41 % less CPU for the pulse runs and the waveform
within 0.06 mV (docs/notes/pulse-deck-slicer-load.md). Bench `lane` runs one deck with whole
slicers at the picked boost code at every corner against it and fails when they differ by more
than `lane.pulse_load_bound_mv` (0.5 mV, a fifth of the decks' own time-step error):
`lane.pulse_load_error_mv` and `lane.pulse_load_pulse_error_mv` in its log.
The sign-off run's figures are in docs/results.md; beside the rows bench
`model` prints `model.boost_code` (the code picked),
`model.budget_frontend_offset_mv` (the voltage budget's front-end term: the front end's trimmed
offset, the worst of 20 dies), `model.eye_net_mv` (the eye net of the voltage budget, both
sides), `model.noise_mv_rms`, `model.noise_frontend_mv_rms` and `model.noise_slicer_mv_rms`
(device noise at the slicer input, section 10), `model.bathtub_opening_1e12_ui` (the bathtub's
opening at an estimated 1e-12) and `model.cdr_lock_us_p300`, `model.cdr_lock_us_m300` (the lock
at +300 and -300 ppm; a run that does not lock within its 15 us prints a lower bound). The other
terms are in the bench's log (`spec/model/CORNER/command.log`): the worst-case eye, its best
instant, its width and its net eye at each boost code (`eye_codeN_mv`, `eye_best_codeN_mv`,
`eye_width_codeN_ui`, `eye_net_codeN_mv`), the residual slicer offset (one trim step) and the
sensitivity (`budget_residual_offset_mv`, `budget_sensitivity_mv`), the interpolator's light-run
step and INL (`pi_step_ps`, `pi_inl_ps`), the CDR's peak dither (`cdr_dither_peak_ps`), the
single bit's compression against the settled swing (`compression_pct`), the settled swing at the
slicer input (`swing_mv`) and the cursors beyond PRBS7's 7-bit reach (`beyond_prbs7_mv`). The
random jitter is assumed, 0.3 ps rms at every corner (`rj_ps`).

The voltage budget's front-end term is the calibrated front end's: the largest trimmed offset of
bench ctle's 20 dies (before the trim it was the raw offset, and the budget's net eye was
negative at every corner: docs/notes/frontend-offset.md, docs/notes/model-link.md). The model of
the lane's die (bench `lane`) takes die 1's interpolator tables as drawn and its slicers' and
front end's offsets (section 9); bench `model` itself models the matched design. Past the
measured span the responses are the front end's own small-signal transfer applied to the
channel's measured run, with no fitted gain (section 10; docs/notes/model-any-channel.md).

The timing margin takes off the CDR's peak dither, the interpolator's INL and step, and twice
its worst code-change excursion from its light run (codes 0 to 15), as if every sample saw it;
it is judged by the stretch row `timing_margin` (at least 0.25 UI), and the CDR's lock by the
stretch row `cdr_lock` (at most 4 us; at ff see section 10). The margin is an estimate: peak
distortion plus 0.3 ps rms Gaussian random jitter (Q = 7.03 at 1e-12), the CDR's dither from its
own behavioural run; the device noise enters the voltage budget as its own figures
(`noise_mv_rms`, `eye_net_noise_mv`, section 10) and the bathtub plot's second curve, not the
rows' eye; no supply noise or crosstalk.

The margin with device noise (specification, section 9; stretch row `timing_margin_noise`, at
least 0.25 UI, judged on the sign-off die in bench `lane`) is the same margin on a bathtub with the
noise and the voltage budget in its voltage axis: at every instant the picked code's worst-case
eye less the voltage budget (`budget_total_mv`: offsets and sensitivity, as `eye_net_noise_mv`
takes them) less 2 x 7.03 x `noise_mv_rms` (each level moved towards the threshold by Q sigma at an estimated 1e-12), its open
span less 7.03 x 0.3 ps of random jitter at each end, less twice the CDR's peak dither and the
interpolator's code-change transient, twice the INL and one step (`model.timing_margin_noise_ui`).
Bench `lane` prints it from its die's model result with no run of its own: die 1's interpolators
as drawn (the light run with die 1's draws: codes 0 to 15 on the four clock nets, the other codes
by the slices' quadrant symmetry, no slicers or demultiplexers on the clock nets), the CDR's dither
on that table, the die's noise runs; beside it the die's data interpolator
(`lane.pi_step_ps`, `lane.pi_inl_ps` as `pi.step_ps` and `pi.inl_ps` define them, the wrap from 63
to 0 included; `lane.pi_back_step_ps` and `lane.pi_back_step_code`, the largest step backwards and
the code it steps from), `lane.eye_net_noise_mv` (the die's net eye with noise) and, under
`lane.model_*`, the openings and the margin without noise. It counts peak distortion over every
pattern, the front end's and slicer's device noise at Q = 7.03, 0.3 ps rms random jitter, the
CDR's dither, and the interpolator's transient, INL and step as drawn. It leaves out supply and
substrate noise, crosstalk (the channel has no aggressor), the clock's own noise beyond the
0.3 ps rms (the interpolators' and clock buffers' device noise on the instant among it), the joint
tail of noise and jitter (each is taken at 1e-12 alone, which errs safe), the voltage budget's
offsets and sensitivity (they are in `eye_net_noise_mv`, not in the timing axis), the loop's place
within the opening, and frequency offset.

On the current design (the quieter front end, the interpolators sized for mismatch; die 1's model
step, `model.measure_and_model(die=1)` as bench lane calls it, run standalone on commit
`8762589`, 2026-12-21; the sign-off run's own figures are in docs/results.md):

| die 1 (model, from its schematic block runs), commit `8762589` | tt | ss | ff |
|---|---|---|---|
| boost code / `noise_mv_rms` (mV) | 1 / 5.22 | 1 / 4.42 | 2 / 5.85 |
| bathtub opening at 1e-12 without / with noise (UI) | 0.849 / 0.705 | 0.817 / 0.673 | 0.853 / 0.669 |
| `lane.pi_step_ps` / `lane.pi_inl_ps` (ps; at most 3 / 6) | 3.55 / 4.20 | 4.91 / 4.41 | 4.00 / 4.55 |
| margin without noise, `lane.model_timing_margin_ui` (UI) | 0.492 | 0.443 | 0.445 |
| `lane.timing_margin_noise_ui` (UI; at least 0.25) | 0.348 | 0.299 | 0.261 |
| `lane.eye_net_noise_mv` | 186.3 | 169.9 | 132.2 |

The plots `docs/plots/bathtub_die1_<corner>.png` are the sign-off run's, not these design runs':
`python -m kascaderx.results` draws them from the data that bench lane leaves in its run folder
(`plot_bathtub_die.json`), with the figures that run printed (docs/results.md, rows
`timing_margin` and `timing_margin_noise`) and its commit in each title. Before the
redesign (the cells of commit `363d312`), the same figures were:

| die 1 (model, from its schematic block runs), before | tt | ss | ff |
|---|---|---|---|
| boost code / `noise_mv_rms` (mV) | 2 / 12.14 | 1 / 10.18 | 1 / 12.20 |
| bathtub opening at 1e-12 without / with noise (UI) | 0.829 / 0.333 | 0.785 / 0.453 | 0.737 / 0.169 |
| `lane.pi_step_ps` / `lane.pi_inl_ps` (ps; at most 3 / 6) | 8.07 / 9.18 | 10.31 / 8.91 | 5.70 / 8.84 |
| `lane.pi_back_step_ps` / `lane.pi_back_step_code` | 4.64 / 15 | 5.25 / 15 | 3.24 / 15 |
| CDR peak dither / code-change transient (ps) | 1.26 / 5.21 | 0.19 / 4.55 | 0.98 / 5.78 |
| margin without noise, `lane.model_timing_margin_ui` (UI) | 0.199 | 0.183 | 0.146 |
| `lane.timing_margin_noise_ui` (UI; at least 0.25) | -0.297 | -0.149 | -0.422 |
| `lane.eye_net_noise_mv` | 64.9 | 35.7 | 0.33 |

(tt: bench `lane` under `signoff sim signoff/kascaderx.toml lane --corner tt` on commit `363d312`,
2026-12-21; ss and ff: the lane's model call, `model.measure_and_model(die=1)`, run standalone on
the same measurement code, whose tt run gave the lane's figures; the three rows missed at every
corner, docs/notes/lane-margin-noise.md says why: the noise takes 0.33 to 0.57 UI of the opening
and die 1's interpolator 0.56 to 0.60 UI of deductions, the largest steps at the table's quadrant
seams.) A design run draws the same plot with `python -m kascaderx.lane
--plot-bathtub PATH` (kascaderx/run_plots.py), naming its own commit. Bench
`model` prints the matched design's `timing_margin_noise_ui` and `bathtub_opening_noise_1e12_ui`
(no row): 0.172 and 0.509 UI at tt (model; `signoff sim signoff/kascaderx.toml model --corner tt`
on commit `453da31`, 2026-12-21, whose rows gave the sign-off run's figures: `timing_margin_ui`
0.480, `model.eye_height_mv` 268.05); not run at ss and ff.

How the model carries what superposition misses: the worst case is searched over every bit
pattern with the full-swing rising and falling step responses (each edge's own response), so the
front end's compression at full swing and the difference between rising and falling edges come
from the circuit (docs/notes/model-edge-worst-case.md). Past the measured 32 UI the responses
follow the front end's linear response to the channel's own measured run (512 UI), not an
extrapolation or a fitted gain; the 100 nF coupling's slow return (about 10 us) is left out of
the sum as baseline wander and stated (docs/notes/model-pd-eye-agreement.md). Row
`pd_eye_error` holds the worst case and the transistor eye within 20 % of each other (the
wire-load sweep's design run on commit `106a9d9`, section 6, gave 5.0 / 1.5 / 7.0 % at
wsens = 1), partly by two errors of opposite sign: the patterns PRBS7 lacks (the cursors beyond
its seven-bit reach, `beyond_prbs7_mv`) against superposition's optimism at the larger swing of
code 1 (the design runs of docs/notes/model-pd-eye-agreement.md, its third attempt).

Plots: `docs/plots/bathtub_ss.png` and `docs/plots/training_ss.png` (calibration, with
illustrative raw offsets, and the CDR's phase against time at +300 ppm, from the model's
behavioural run with the corner's measured interpolator table), the sign-off run's bench `model`
at ss, drawn by `python -m kascaderx.results` from the data that bench leaves in its run folder
(`plot_bathtub.json`, `plot_training.json`), the run's commit in each title; bench `model`
with `--plots DIR` (`make model`) draws a design run's at any corner, naming its commit.

## 5. Codes: how the lane trains

**Boost.** The link model picks the code (the same on both stages) whose worst-case eye, net of
the voltage budget, is the largest at the CDR's sampling instant (section 4).

**Noise in training.** Bench `lane` trains the logic around a behavioural lane that carries the corner's device noise (`model.noise_mv_rms` of that run, Gaussian, one draw a decision, a fixed seed) on every decision, the data slicers' and the edge slicers', in every step: the slicers' own calibration included, where the physical slicers see only their own noise behind the input short (about 2 mV), so that step is judged under more noise than it has.

**Offset calibration** (rtl/offset_cal.sv; the slicer bench and the model use the same rule).
With `cal` high (every slicer's inputs shorted by its own switch), each slicer in turn starts at
the zero-trim code 32; each reading is the majority of that slicer's decisions over 16 words in
a row (256 decisions, a tie low), after four words for the code to settle: high (the offset lies
below zero) steps the code up by one, low steps it down; the first code whose
decision differs from the previous code's is the result. A code that would leave 0..63, or 64
steps, is a time-out, and the sequencer names the slicer. A higher code moves the input-referred
offset up. The calibration cancels each slicer's own offset (input pair, latch, trim sources),
to within one step; it does not see the front end's offset, which lies before the short: only
about 6 % of the front end's output offset reaches the shorted inputs (`cal_residual_pct`:
5.98 % at tt in the design runs of docs/notes/slicer-cal-switch.md).

**The front end's calibration** (rtl/fe_cal.sv, after the slicers'; bench `ctle` and the model
use the same rule). With `cal` low and `tx_idle` high (the far-end transmitter idle, so that the
pads' differential is zero: section 3, equaliser), the calibrated data slicers decide: the
majority of the 32 data decisions of each of 16 words in a row (more than 256 ones of 512 reads
high) is the sign of the front end's output offset. Sixteen words keep the device noise (12.5 mV
rms taken in this Monte Carlo, above the 4.4 to 5.9 mV the sign-off die's model measures) from stopping the rule early: in a Monte Carlo of the rule (model, 10,000 dies) the
slicers stop within 4.5 mV (2.0 mV with only their own 2.1 mV of noise, the physical case with
their inputs shorted) and the front end within 8.0 / 8.8 / 9.7 mV at trim steps of 5.4 / 6.1 /
6.9 mV (one die of the 10,000 at 10.35 mV, step 6.1, when the slicers too calibrate in 12.5 mV);
with one word a decision the slicers stopped up to 16 mV and the front end up to 16 to 19 mV
from zero (docs/notes/logic-cal-noise.md). Each reading also checks that the line is idle: a
reading in which more than 3/8 of a data slicer's decisions two apart (d[k], d[k+2]) differ and
8 g < 3 r (g: edge decisions that disagree with two equal data neighbours; r: the same triples
with the data pair moved two bits on, whose expectation equals g's on an idle line whatever the
four slicers' thresholds), counted over the reading's first 15 words, is live data, and the step
fails with TRAIN[2] set; over 1,000 seeded calibrations at each of 4.42, 5.22 and 5.85 mV rms with
both edge slicers 4 mV off, the former criterion (edge disagreements under 1/8) read 10.5 to
13.3 % of idle lines as live and this one none (`benches/logic.py --idle-mc 1000`, RTL in Icarus;
docs/notes/logic-idle-check-thresholds.md). From the zero-trim code 32, high steps the code up (a higher code lowers the
output), low steps it down, and the first code whose decision differs is the result; leaving
0..63 or 64 steps is a time-out that names the front end (step `fecal`). The code is a register
of rx_regs (`TFE`, with the override `OVR_TFE`) that changes only on this loop's update.

**CDR** (rtl/cdr_bbpd.sv, rtl/cdr_filter.sv, defaults in rtl/cdr_defaults.svh). An Alexander
detector over the 32-bit data and edge words votes +1 (clock early: raise the code) for each
transition whose edge sample equals the earlier bit, -1 otherwise; every two words the sign of the
votes drives a second-order filter: integ <= integ + KI pd; acc <= acc + KP pd + integ (mod
2^14); the code is acc's top six bits (KP = 48, KI = 2 in 2^-8 codes; four words from a word to
its code taking effect). The interpolator code changes only on the filter's update, or at the
sequencer's one kick of 16 codes (half a UI) when it retries the CDR step. The lock indicator,
over windows of 64 updates (128 words), needs the votes balanced (sum at most 16, runs of equal
pd at most 24) and at most 8 of the window's words failing the PRBS7 self-check; a window with
the votes balanced and 64 or more words failing is parked (the data clock on the data's edge).
The run limit lies between the runs of a loop that tracks +-300 ppm on the interpolators'
measured tables (up to 16 updates: where the step is larger or smaller than 125/64 ps the
integral path takes that long to turn) and those of a window early in an acquisition whose sum
balances on clean data (29 and more); model runs of benches/design/cdr_lock_runs.py,
docs/notes/logic-cdr-lock-run.md.
It reads 1 only on the training pattern.

**The edge clock's skew trim** (rtl/skew_cal.sv, defaults in rtl/skew_defaults.svh; the circuit
cells/clk_trim.sp). The two edge slicers sample the data's transitions on `cke` (ee, the even
edge samples) and `cke_b` (eo, the odd ones); the CDR balances their votes together, so a die
whose `cke_b` is not half a period after `cke` locks with the two split about the transitions.
With the CDR running and at the lane's 0 ppm, each reading sums the Alexander votes of eo less
those of ee over 128 words, after 8 words for a code change to settle: above zero (eo's clock
early) steps the trim code `tsk` up (a higher code delays `cke_b`), else down, from the reset
code 8; the first code whose decision differs is the result (at most 9 readings, 1,233 words).
Leaving 0..15 holds the range's end code and sets TRAIN[3], and training goes on to the PRBS
step: the trim only improves the CDR's lock, and the PRBS step still judges the data. The code is
a register of rx_regs (`TSK`, 0x17, with the override `OVR_TSK`, 0x16, selected by OVR[5]) that
changes only on this loop's update. The trim is a 4-bit binary bank of switched MOS capacitors
inside `cke_b`'s clock buffer (the same cell on the other three nets, held at code 8, so the four
nets keep their loads); its range and largest step (bench `pi`, matched, commit `4fc6a13`): 15.42
/ 20.09 / 12.73 ps and 1.050 / 1.391 / 0.865 ps at tt / ss / ff, sized so that its reach on each
side of code 8 covers dies 1 to 8 plus 1 ps at every corner (docs/notes/pi-skew-trim.md); a finer
step with the same reach needs a fifth bit.

**Sequence** (rtl/train_seq.sv): reset, offset calibration (bounded by its rule: at most 2,640
words), the front end's calibration (at most 672 words, `tx_idle` high only during it; neither
needs a time-out of the sequencer's, docs/notes/logic-cal-timeouts.md), CDR lock (the
filter's lock indicator, 2048-word time-out), the edge clock's skew trim (state 7, at most 1,233
words, skipped under its override, run again from code 8 after a retry), PRBS7 check (rtl/prbs7_chk.sv locks to the word and
counts errors), then done, or failed with the step (and slicer, or the front end) that failed.
The first time the CDR step sees a parked window, or the PRBS step fails (no lock within its
time-out, or a wrong bit after lock), the sequencer instead moves the interpolator code by half a
UI and runs the CDR step again from nothing, once: this frees a loop parked on the data's edge,
the bang-bang loop's second equilibrium (docs/notes/cdr-hangup.md,
docs/notes/logic-cdr-edge-lock.md); a second PRBS failure fails the step. rx_regs' TRAIN register
shows the retry ([0]) and whether it came from the CDR step ([1]).

**In the lane bench** the lane is die 1 (section 9). The real RTL runs in Icarus around the
behavioural lane built from the corner's block runs and die 1's own: the pulse at the picked code
(matched devices), the interpolators' phase tables over all 64 codes on the four clock nets with
die 1's draws (`pi_meas.die_tables`, none folded) and `cke_b`'s skew trim table measured with the
same draws (`skew_meas.die_skew_table`), the
slicer's aperture and trim step (matched), die 1's four slicers' raw offsets and its front end's
output offset at each of the 64 trim codes (at the picked boost code), the transmitter idle while
`tx_idle` is high; at 0 ppm. The codes it holds when training ends go into the transistor deck,
where every transistor carries die 1's draw. The behavioural lane takes each slicer's trim as
even steps of the matched step: on die 1's data slicer, whose major-carry step is 8.56 mV under
its draws, the logic's code is 29 where the transistors' own rule would stop at 31 (-6.9 mV of
residual against about -4.6; design runs on commit `61180c2`'s circuits,
docs/notes/slicer-trim-carry-mismatch.md).

## 6. Wire loads and the wire-load sweep

**Which nets scale with `wsens`.** The equaliser output and the slicer input are one net: stage
2's output (`out_p`/`out_n` in `levels/rx_frontend.sp`) is `slc_p`/`slc_n` in `levels/rx_lane.sp`,
and each of the four slicers' `in_p`/`in_n` (`cells/slicer.sp`) sits on it. Its wire capacitors,
and only they, are written times `wsens`:

| file | capacitor | per side at wsens = 1 | what it stands for |
|---|---|---|---|
| `levels/rx_frontend.sp` | `Cw_out_p`, `Cw_out_n` | 0.85 fF | stage 2 to the first slicer, ~4 um (0.7 fF), and stage 2's own local output end (0.15 fF) |
| `levels/rx_lane.sp` | `Cw_slc_p`, `Cw_slc_n` | 1.5 fF | the net across the four slicers, ~8 um |
| `cells/slicer.sp` (x4) | `Cw_in_p`, `Cw_in_n` | 0.15 fF each | each slicer's local input net |

In all 2.95 fF a side at wsens = 1, 5.9 fF at wsens = 2, against the slicers' own input
capacitance of 0.64 to 1.35 fF each (clock low / high) and the equaliser's drains. Nothing else
scales: stage 1's output (the inter-stage net `e1`, 0.85 fF) and every other wire are fixed, and
`ctle_stage` leaves its output wire to the level that places it, so that a `wsens` inside the
cell does not scale stage 1's output too (it did before this sweep was built). The block benches
that stand in for the lane's load write the same net the same way (`kascaderx/pulse.py`,
`frontend_meas.py`, `slicer_meas.py`: the slicer net's 1.5 fF and the slicers, times wsens).
`tests/test_wire_loads.py` reads every capacitor of `cells/` and `levels/` and checks that
exactly these six scale and that every wire on the net does.

**The sweep** (`make wire-sweep`, kascaderx/wire_sweep.py; record `docs/wire_sweep.md`, generated
by it; plot `docs/plots/wire_sweep.png`). One run on commit `106a9d9`, 2026-12-19 (the commits
made while it ran changed comments and documents only): at each corner and at wsens = 1 and 2,
the script of bench `lane` with its block runs, the link model, the logic trained around it and
the transistor lane on the codes found, all at that wsens. Six points side by side, one ngspice
run each, 124 CPU minutes in all and 22 minutes of wall time on this 8-core machine.

| corner | wsens | bit errors / bits (schematic) | eye mV / UI (schematic) | latency UI (schematic) | energy pJ/bit (schematic) | boost / interpolator code | model eye mV (model) | `pd_eye_error_pct` |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0 / 300 | 259.1 / 0.872 | 15.63 | 0.091 | 1 / 54 | 272.1 | 5.0 |
| tt | 2 | 0 / 300 | 253.8 / 0.888 | 15.68 | 0.091 | 2 / 55 | 240.7 | 5.1 |
| ss | 1 | 0 / 299 | 241.7 / 0.880 | 16.30 | 0.075 | 1 / 15 | 245.2 | 1.5 |
| ss | 2 | 0 / 300 | 210.9 / 0.856 | 16.31 | 0.075 | 2 / 48 | 203.2 | 3.7 |
| ff | 1 | 0 / 300 | 244.4 / 0.920 | 15.17 | 0.117 | 2 / 57 | 227.3 | 7.0 |
| ff | 2 | 0 / 300 | 217.0 / 0.912 | 15.26 | 0.116 | 2 / 60 | 204.4 | 5.8 |

Doubling the net's wire (2.95 to 5.9 fF a side) moves the transistor eye by -5.3 / -30.9 /
-27.4 mV and +0.016 / -0.024 / -0.008 UI, the latency by at most 0.09 UI and the energy by
less than 0.001 pJ/bit, and every point meets every limit of the specification. At tt and ss the
model then picks boost code 2 instead of 1 (the heavier net takes more of the top of the band), so
at tt the transistor eye falls only 5 mV; at ss the larger of the two moves, 31 mV (13 %), comes
with the slowest devices. The model's eye moves by -31 / -42 / -23 mV, and stays within 5.8 % of
the transistors'. The transistor lane carries no mismatch and jitter-free clocks; each point
compared about 300 bits.

## 7. The logic's layout (stock OpenROAD flow, bench `flow`)

`rx_logic` and every module under it (rtl/) through the kit's stock ORFS flow for asap7
(`$FLOW_HOME`, OpenROAD 26Q2) by `flow/flow.py` with `flow/config.mk` and `flow/rx_logic.sdc`:
synthesis in Yosys (slang front end) against the kit's slow library (`CORNER = WC`), floorplan,
placement, clock tree, routing and the flow's final extraction (the platform's OpenRCX rules),
with `CORNERS = slow fast` from the kit's SS and FF Liberty lists, so that repair sees both
corners (setup at slow, hold at fast, 20 ps hold margin and 10 ps setup margin as repair targets).
Then `flow/readback.tcl` reads the routed database and its extracted parasitics into one OpenROAD
timer session with both corners and the committed SDC, and prints the figures below. Slow is the
kit's SS library (0.63 V, 100 C), fast its FF library (0.77 V, 25 C): both beyond the
specification's supply range at the corners' temperatures, so the logic is timed over a wider
spread than the lane's circuits.

The sign-off run's figures: docs/results.md, rows `flow_route_violations` (`route_violations`,
the detailed router after its last iteration, checked against its log: at most 0),
`flow_setup_slack_ss` and `flow_hold_slack_ss` (the worst setup and hold slack at slow, routed
and extracted, 5 % derate: at least 0), `flow_setup_slack_ff` and `flow_hold_slack_ff` (the same
at fast), `flow_derate` (`derate_pct`, the late and early arrival ratios measured on the timer,
less one: at least 5) and `flow_stream_clock`, `flow_word_clock` (ck2g's and ck500m's periods as
the timer holds them: at most 0.5 and 2.0 ns); the bench's CPU minutes are in the benchmark table
there. The bench's log (`spec/flow/tt/command.log`) names the worst setup endpoint at slow and
the worst hold endpoint at fast, and prints the layout's instances, cells without fill and tap
(`cells`), registers, tie cells, cell and core area and utilisation (`design_area_um2`,
`core_area_um2`, `utilisation_pct`) and the power at slow and fast, at the tool's default
activity (`power_ss_mw`, `power_ff_mw`) and with a trained run's activity (`power_act_ss_mw`,
`power_act_ff_mw`, section 10); the flow's final report gives the cells by kind.

How the derate is read back: the timer's worst setup path from a ck2g register at the slow
corner, and its worst hold path at the fast corner, are timed with the SDC's derates and again
with the derate set to 1; the ratio of the data arrivals, less one, is the derate the timer
applied to every delay of the path (clock and data, cells and nets; paths from a port or from
ck500m are left out, because an input's external delay and ck500m's source latency carry none).

The constraints (`flow/rx_logic.sdc`, ps and fF):
- **Clocks.** ck2g, period 500 ps, and ck500m, period 2,000 ps, share their time origin; ck500m
  rises once every four ck2g rises, td after one of them: its source latency is td, 36 ps early
  and 60 ps late (section 3, demultiplexers: 36.7 ps at ff, 59.7 ps at ss). Uncertainty 10 ps for
  setup and 5 ps for hold; 5 % early and late derate on every cell and net.
- **Crossing in rx_deser.** The holding registers load one ck2g cycle in four and the word
  registers take them two ck2g periods later: a multicycle of 2 for setup and 3 for hold, counted
  in ck2g periods, from the 64 holding registers to ck500m (the timer then checks 1,000 ps of
  setup and 1,000 ps of hold separation, as rtl/rx_deser.sv sets them). Setup slack on these
  paths 877 ps at slow, hold slack 925 ps at fast (`report_checks` on the layout of a development
  run, `build/flowdev/w2`).
- **Streams.** d_0..d_7 and e_0..e_7 launch on ck2g's falling edge with 26 to 66 ps of
  clock-to-output (section 3, demultiplexers), 6 to 16 ps edges; sampled on ck2g's rising edge.
- **Register port, word and codes.** Counted from ck500m's arrival at a register of the domain
  (`-reference_pin`): inputs within half the word period, no earlier than 20 ps; outputs within
  half the word period and held for none. Loads 3 fF on a code bit, 1.5 fF on word and read data.
- **Reset.** rst_n is asynchronous: 2 ns bound from the pin to the four reset-release registers,
  no hold check (rtl/rx_logic.sv releases each domain through two registers of that domain).

Nothing is left untimed: the timer's `check_setup` prints no warning on the routed layout, and
flow.py fails on any. Bench `sdc` (`flow/sdc.py`, `flow/sdc_readback.tcl`) reads the same
constraints back before placement: the stock flow's synthesis target alone (the same
configuration), then one timer session with the kit's slow library reads `flow/rx_logic.sdc` on
the synthesised netlist (`1_synth.odb`) and prints each clock's period (rows `sdc_stream_clock`
and `sdc_word_clock`: ck2g at most 0.5 ns, ck500m at most 2 ns) and how many clocks it holds; a
clock on another port, a clock the logic lacks or a `check_setup` warning fails it. It prints no
slack (before placement the clocks are ideal and the wires unknown). It costs about half a CPU
minute, where bench `flow` costs about 20, so the planted slip in the constraints
(`flow_stream_period`) aims at it. The logic's power and energy per bit, at the power tool's default activity
and at a trained run's, are in section 10.

The layout (`docs/plots/layout.png`, metals M1 to M6 of the flow's GDS, drawn by
`flow/layout_png.py`; the picture was committed with `4682904`, before the front end's
calibration and the synchronous resets, so its cell count is not today's): the power grid on M5
and M6, the signal routing on M2 to M4, pins on all four sides.

![layout](plots/layout.png)

## 8. What is not met, and what is not calibrated

Signoff's status of every row in the sign-off run is the last column of docs/results.md; what
the design work leaves open, and why:

- `slicer.trim_range_mv` (at least 45 mV; docs/results.md, row `slicer_trim_range`, beside the
  step row `slicer_trim_step`). Out of reach after three recorded attempts (a replica-biased unit;
  the offsets resolved to 0.01 mV and the unit re-centred, which broke the step row at ff; the
  replica at vdd less a share of the exact reference, kept): the two rows need every step within
  3 % at every corner, and no reference here (vdd +-5 %, resistors +-15 %, the exact 20 uA, MOS
  devices only) holds a step set by current over transconductance that closely; a seventh trim
  bit would (docs/notes/slicer-trim-range-attempt-1.md to -3.md). signoff errors on the row
  rather than standing it as out of reach: it reads the locked `out_of_reach` entries as record
  files, and they are sentences; `signoff/pending` holds it as a `tool:` row.
- Stretch rows. The interpolator's step against 3 ps at ff (row `pi_step`, bench `pi`; met at tt
  and ss since the sizing for mismatch): the restoring stage sets it (docs/notes/cdr-lock-ff.md,
  docs/notes/pi-mismatch-sizing.md). The model's CDR (row `cdr_lock`, die 1's own model): met at
  every corner at both offsets since the die's interpolators are measured over all 64 codes on
  the four nets and the edge clock's skew is trimmed (it did not lock at +300 ppm at ff before;
  docs/notes/die-cdr-lock-plus-300-ppm.md); on the other dies it still misses where the edge
  slice sits off its spacing from the data slice (above). The timing margin, a model estimate,
  has its stretch rows `timing_margin` (the matched design, no device noise) and
  `timing_margin_noise` (die 1, the device noise in the bathtub's voltage axis, its interpolators
  as drawn): met at tt and ss, missed at ff, where the device noise, twice the code-change
  transient over the 64 codes, twice the data interpolator's INL, its step and twice the CDR's
  dither take it (`signoff/pending`, `stretch.timing_margin_noise`, gives each).
- Die 1's interpolator step as drawn (row `pi_step_die`, stretch): open after three recorded
  attempts, the front end's noise, the interpolator's sources and restoring stage, and its bias
  mirrors (docs/notes/timing-margin-noise-attempts.md). The die's INL (row `pi_inl_die`) is within its
  6 ps. What is left is the offset between the four clock nets, which the light run's table shows
  as steps at the quadrants' seams (section 3, interpolators).
- Not calibrated, and seen on die 1: the interpolators' mismatch (die 1's data slice as drawn:
  rows `pi_step_die` and `pi_inl_die`, against the matched rows `pi_step` and `pi_inl`; before the
  sizing for mismatch, the design run of section 9 on commit `9d63e52` gave 8.07 ps of step and
  9.17 ps of INL at tt against 3.3 / 3.0 ps matched); the CDR tracks through it. Each slicer trim's own step errors (die 1's data slicer: an 8.6 mV
  major-carry step, which the behavioural lane's even steps do not carry, so the logic's code
  lies two codes from the transistors' own rule's; docs/notes/slicer-trim-carry-mismatch.md).
- Dies beyond die 1: `make dies` on commit `d3ebbf5` (docs/dies.md, dies 1 to 8 at tt, ss and
  ff): no point stops in a check of the die's model; every point that ran trained and carried its
  bits without error; die 8 at ss stopped in its front end's noise run and was run again alone on
  commit `0acdf6b` (docs/dies-die8-ss.md: every limit met); the model CDR misses row `cdr_lock`
  on 12 of the 24 points, most of them where the edge slice sits 3.8 to 6.3 ps off its spacing from the data
  slice (`signoff/pending`, `make.dies_lock`; docs/notes/die-cdr-lock-plus-300-ppm.md).
- Bench cost and CI's time: each bench's CPU minutes a corner and the whole run's wall and CPU
  time are in docs/results.md (its first line and its benchmark table); the specification keeps
  `.ci/run` within 110 minutes on two cores, and docs/notes/ci-two-cores.md holds each run of it
  and what each cut saved. Bench
  `pi`'s measurement (64 codes, each settled, the lane's clock load) does not allow its aim:
  docs/notes/pi-bench-cost.md says where its CPU goes (2772 CPU s at tt before the cuts, a
  standalone run of commit `21c46bb`'s measurement code).

## 9. Mismatch: the draw table, die 1, and more dies

**The draw table** (`kascaderx/mismatch.py`). Every transistor of `rx_lane` (1776 of them:
`python -m kascaderx.mismatch --die K` prints the table) by its instance path in the lane
(`xfe.xls.ntail_p`, `xsde.<device>`, `xck.xpid.<device>`, ...), with the specification's sigma,
30 mV x sqrt(20 nm / L) / sqrt(nfin x m), and one draw an instance for die k from numpy's
`default_rng([k, crc32(path)])`: a draw depends on the die and the path only, so adding a device
elsewhere changes no other draw. A block bench's sample k is die k's draw for that block (the
slicer bench's sample k is die k's data slicer `xsde`; the front end's, die k's `xfe` and
bias_gen's front-end branch), k = 1 .. 20, applied by ngspice `alter` on the bench's instance of
the same block. The sign-off lane is die 1, fixed before any run (kascaderx/lane.py, `DIE`).

**Die 1 in bench `lane`.** The bench measures die 1's blocks at the corner (its four slicers' raw
offsets, `slicer_meas.die_slicer_offsets`; its front end's output offset at every trim code at the
picked boost code, `frontend_meas.die_frontend`; its interpolators' phase tables as drawn, the
light run with the die's draws), builds the link model and the behavioural lane from them, trains
the RTL around it, and runs the transistor lane with every transistor's draw (an `alter` a device)
on the codes found, its transient starting from the matched lane's operating point on those codes
(the drawn lane's own does not converge: docs/notes/lane-die-operating-point.md). The rows on
`lane.*` judge die 1; docs/results.md gives the sign-off run's figures (section 3 names them).

Die 1's block runs at tt (schematic; bench `lane`'s own runs in a design run on commit `9d63e52`,
2026-12-20): slicers de, do, ee, eo +3.97, +2.28, +14.16, -13.53 mV raw; front end +33.3 mV raw at
boost code 2, -1.8 mV at the trained code 47; the interpolators as drawn (the light run with the
die's draws): step 8.07 ps and INL 9.17 ps against 3.3 / 3.0 ps matched, the largest move that
mismatch makes in any block here (which devices carry it was not analysed; the model's CDR trains
on that table; the bench `pi` rows, on matched devices, do not see it, rows `pi_step_die` and
`pi_inl_die` do). The sign-off run's die 1: docs/results.md, `lane.slicer_raw_de_mv` to
`lane.slicer_raw_eo_mv`, `lane.frontend_raw_mv`, `lane.frontend_trimmed_mv` and the rows
`pi_step_die`, `pi_inl_die`.

**Yield, estimated** (model, from the sigmas and reaches of section 3's design runs, bench `ctle`
on commit `a01a4e6` and bench `slicer` on commit `61180c2`: normal draws, the front end and the
four slicers independent, calibration alone; `dies.yield_estimate`): a die calibrates when its
front end lies within the front-end trim's smaller reach at boost code 0 (133.4 / 100.2 /
165.1 mV against a sigma of 31.1 / 23.5 / 37.0 mV: 4.3 to 4.5 sigma, 1 die in 50,000 to
120,000 beyond) and each slicer within the slicer trim's reach (41.96 / 43.73 / 44.37 mV against
13.8 / 14.4 / 13.3 mV: 3.0 to 3.3 sigma, 0.33 to 0.97 % of dies with one slicer beyond): about
99.1 / 99.0 / 99.7 % of dies at tt / ss / ff. The slicer's trim range, out of reach of its row,
is what limits it; the front end's trim is not. Twenty samples a corner set these sigmas
(an estimate, not a yield measurement), and a die that calibrates can still fail on its eye.

**More dies** (`make dies`, kascaderx/dies.py; the generated record docs/dies.md and
docs/plots/dies.png). The record now in docs/dies.md is of dies 1 to 8 at tt, ss and ff on
commit `d3ebbf5`, 2026-12-22 (the die's model carrying its own level and trim tables, its
interpolators over all 64 codes on the four nets, the edge clock's skew trimmed; 414 CPU
minutes, 77 minutes with six points side by side): each point's eye, codes, offsets, margin with
device noise, lock at +-300 ppm, skew trim code and edge skew before and after the trim are
there, and section 8 says what it left. The records before it (dies 1 to 8 at ss on commit
`8762589`, 8 of 8 points meeting every limit; at tt and ff on commit `6078849`, 16 of 16; at ff on
commit `b4defd3`, 4 of 8, the others stopped in the die model's checks) are in the repository's
history. The earlier record, described next,
was of the design before those changes: dies 1 to 8 at tt, ss and ff, each run as bench `lane`
runs die 1, once, on commit `5f674b8`, 2026-12-20 (922 CPU minutes, 124 minutes on 8 cores). **22 of the 24 points met
every limit; 6 of the 8 dies met every limit at all three corners** (schematic, about 300 PRBS7
bits a point, no bit error on any point that ran: a short run, no low error rate shown). Over the
22 points (schematic): eye height 239.9 to 263.7 mV at tt, 220.6 to 237.5 at ss, 196.5 to 252.1 at
ff; eye width 0.808 to 0.928 UI; latency 15.15 to 16.50 UI; energy 0.068 to 0.121 pJ/b; the front
end's raw offset -12.5 to +50.1 mV trimmed to within 3.7 mV; every slicer's raw offset within
30.6 mV, inside its trim's reach; pd_eye_error up to 19.0 % (die 7 at ss: model 185.5 mV against
229.2 mV), the closest any point came to a limit (20 %). Set beside the sign-off run of the
time, the record's die 1 gave the same figures at tt and ss; at ff it ended training at
interpolator code 59, one code from the sign-off run's (the CDR's dither between two codes at the
end of training), with an eye of 196.5 mV that differed accordingly, while the block runs and the
model agreed to 0.1 mV; what differs between the standalone script and signoff's run of it was
not traced.

Two points failed, each kept in the record with its reason, neither rerun on another seed:
- **Die 4 at ss failed training** at the PRBS step: the CDR's hang-up. The die's interpolator
  table steps 6.5 ps backwards from code 63 to code 0, with code 0 at +0.47 UI from the eye's
  centre, so the bang-bang loop parked on the data's edge, its lock indicator was satisfied, and
  the PRBS checker then counted a wrong bit (docs/notes/cdr-hangup.md). A design failure, of the
  sequencer: it now retries the CDR step once with a kick of half a UI (16 codes) when the PRBS
  step fails. The die's saved training run on the new RTL trains to done (one kick, code 19).
  Design run of the whole point on commit `47eeaa4` (bench `lane`'s script, die 4, ss,
  2026-12-20, beside CI): training retried once (`train_cdr_retried = 1`, the kick from code 0 to
  16) and ended with codes 1 / 18 34 30 49 / 47 / 19; its matched operating point also needed the
  second try with the slicer trims at zero (`lane_op_zero_trims = 1`); **0 bit errors in 303**,
  eye 230.9 mV / 0.856 UI, latency 16.36 UI, 0.077 pJ/b, model eye 234.6 mV, pd_eye_error 1.6 %
  (schematic): every limit met.
- **Die 3 at ff did not run its transistor lane**: the matched operating point on its codes did
  not converge (gmin and source stepping and the transient op failed); a failure of the bench.
  The bench now seeks it again with the slicer trims at zero
  (docs/notes/lane-die-operating-point.md). Design run of the whole point on commit `cd19824`
  (bench `lane`'s script, die 3, ff, 2026-12-20; its last 25 minutes beside CI): the fallback
  taken (`lane_op_zero_trims = 1`), codes as in the record (2 / 49 12 15 29 / 33 / 59), **0 bit
  errors in 300**, eye 238.5 mV / 0.928 UI, latency 15.24 UI, 0.117 pJ/b, model eye 220.7 mV,
  pd_eye_error 7.5 % (schematic): every limit met.

So the dies measured no calibration beyond its reach and no eye below its limit; the one design
failure was the sequencer's, which any die or corner whose code 0 lands on the data edge with a
backward step at the wrap could meet, and it is mended. On the current design `make dies` ran on
commit `d3ebbf5` (docs/dies.md, above). Before the four-net tables and the skew trim (commit
`6078849`'s record at tt and ff) 14 of 16 points' model CDR did not lock at +300 ppm within 15
us, die 1 among them; now die 1 locks at every corner and 12 of the 24 points lock at both
offsets: docs/notes/die-cdr-lock-plus-300-ppm.md.

## 10. Any channel, device noise, the CDR at ff, the logic's energy

### Channels

Every run takes its channel as a file (`runenv.Run.channel`; the bench fixture under signoff,
`--channel FILE` outside it; `make lane CHANNEL=FILE`). The runs are built for a channel delay of
2 to 10 UI (`channel_check.DELAY_RANGE_UI`: the pulse runs' reference window, the transients'
lengths); the run's channel delay, from its own pulse run, sets the window and the lane's
latency. A user's channel of any delay runs with its bulk delay out: its own delay
(`channel_delay_ps`, from its S21dd before any run) is printed apart, and a file is never refused
for it (below, "A long channel"). The test channels' figures: bench
`channel`'s checks run standalone at tt (design runs; schematic, ngspice ac and transient; the
channel has no corner); the bench fixture's are the sign-off run's.

| channel | what it is | loss at 8 GHz (dB) | pulse against FFT of S21 (% of peak) | delay (ps) |
|---|---|---|---|---|
| bench fixture `benches/fixtures/channel.sp` | 100-section RLGC line, skin and dielectric loss, AC coupling, pads | docs/results.md, row `channel_loss` | docs/results.md, row `channel_pulse_check` | `delay_ps` in bench `channel`'s log |
| `tests/cases/channel_stub.sp` | 90-section route, a 40 Ohm via barrel and a 70 Ohm open stub behind 18 Ohm: reflections, S21 dips to -19.1 dB at 11.0 GHz (6.4 dB below the route alone) | 12.49 | 0.072 | 475.4 |
| `tests/cases/channel_10db.sp` | 80-section line, the fixture's laminate with a lighter conductor | 10.00 | 0.077 | 408.1 |
| `tests/cases/channel_long.sp` | the stub channel's route with a 7.5 ns, 46 Ohm lossless cable after its first 45 ps: 128 UI of flight, echoes two flights later | 12.49 | 0.069 (a transient of 11.5 ns, as long as its delay asks) | 7975.3 (127.6 UI; 7975.3 predicted from its ac run first) |
| `tests/cases/channel_long.s4p` fitted (`kascaderx.touchstone --gate-ns 7.8`) | the long channel's 4-port from the channel bench, kept as a network analyser gives it (10 MHz to 40 GHz in 20 MHz steps, 2000 points) with seeded noise on every point; fitted with the bench channel's AC coupling added below 10 MHz, its far-end reflections gated from 7.8 ns (at most 0.042 in \|S\|): 2 real poles and 20 complex pairs, error 0.35 % over the through and 0.85 % over the receiver end, passive after residue perturbation (largest singular value 0.99993) | 12.534 (file 12.517) | 0.077 into 50 Ohm, 0.100 into 75 Ohm, against the file's own | 7975.3 (the file's own, from its S21dd before the fit); the lane's runs see 500.0 ps, 7475.3 ps taken out |
| `tests/cases/channel_bench.s4p` fitted (`kascaderx.touchstone`) | the channel bench's own 4-port of the fixture, fitted: 2 real poles and 40 complex pairs, delay 420 ps in two lossless lines at the transmitter end, made passive (largest singular value 0.99990) | 15.1501 (file 15.1501) | 0.030 against the file's own | 509.8 (the file's own delay) |

The test channels are below the 15 dB of `channel_loss`: they are not sign-off channels, and
the tests check that the stub and 10 dB channels are passive R, L, C four-ports whose loss, solved
from the netlist as written, is the one their headers state, and that the measured-like file
holds the figures its header gives (loss, delay, noise floor).

**The link model on any passive channel.** Past the transient's 32-UI span the model now carries
the front end's own small-signal transfer (ngspice `.ac` at every boost code, the front end loaded
as in the lane, its pads at a settled run of zeros' level) applied by FFT to the channel's 512-UI
pulse: no fitted gain, so a channel whose tail the front end turns over (the stub, the 10 dB line:
the old fit refused both) runs as the fixture does. The transient and the linear form must agree
on the span's last 16 UI within 1 mV at every code (`tail_misfit_mv`); a full-swing step's
large-signal memory (a few mV, decaying in 0.3 to 0.9 ns, at ff passing through zero to a level of
1 to 3 mV) is read from the transient and carried on. What it assumes: the front end linear and
time-invariant in the tail about its settled state (at its compressed gain there), the coupling's
slow return left out as baseline wander, nothing past the channel's 512 UI
(docs/notes/model-any-channel.md).

**The trained lane on each channel** (tt, die 1, trained around the model of the die; design runs,
`python -m kascaderx.lane --corner tt --channel FILE`, beside the sign-off run's lane on the
fixture):

| channel | run | boost | bits, errors (schematic) | transistor eye (mV / UI) | model eye, die 1 (mV) | pd_eye_error (%) |
|---|---|---|---|---|---|---|
| bench fixture | the sign-off run (docs/results.md; section 3 above) | `lane.code_boost` | rows `prbs_bits`, `prbs_tt` | rows `eye_height`, `eye_width` | `lane.model_eye_height_mv` | row `pd_eye_error` |
| channel_stub | commit `8a49673` | 1 | 299, 0 | 359.4 / 0.880 | 303.1 | 15.7 |
| channel_10db | commit `8a49673` | 0 | 298, 0 | 425.5 / 0.928 | 369.0 | 13.3 |
| channel_bench.s4p, fitted (`make lane CHANNEL=tests/cases/channel_bench.s4p`) | commit `e2c9c0b` (the fitted tail gain) | 2 | 300, 0 | 259.2 / 0.880 | 247.7 | 4.4 |

The fitted file's lane (commit `e2c9c0b`) trained to codes 2 / 29 30 21 42 / 47 / 50 (boost /
trims de do ee eo / front end / interpolator), with a latency of 15.59 UI and 0.082 pJ/b, to be
set beside the fixture's lane in docs/results.md (`lane.code_boost` to `lane.code_pi`, rows
`latency`, `energy_tt`): the fit carries the channel as the lane sees it, its loss and pulse
matching the file's (table above). Commit `8a49673` carried the steps' memory at the front end's small-signal pole; the
final form (memory read from the transient) gives the same schematic runs a model eye about 1 mV
higher (relinked without new simulation: pd_eye_error about 15.4 and 13.0 %). On both test
channels the model lies below the transistors: its worst case holds patterns the lane's 300
PRBS7 bits do not, and a lower-loss channel leaves more of the eye to those patterns.

**A long channel, measured-like, at every corner** (die 1, trained around the model of the die;
design runs of commit `ba0b7f5`, schematic, about 300 PRBS7 bits each; not sign-off runs):
`make lane CHANNEL=tests/cases/channel_long.s4p GATE_NS=7.8 CORNER=tt|ss|ff`, and the same cable
as its SPICE subcircuit, `make lane CHANNEL=tests/cases/channel_long.sp GATE_NS=7.8`, whose
127.6-UI delay sends it through the fit of its own ac run (points from 1 Hz, its own coupling;
through 0.28 %, receiver end 0.45 %, pulse 0.114 % and 0.129 %). The channel's 7975 ps of flight
is printed apart (`channel_delay_ps`); the lane ran 500 ps of it. Without `GATE_NS` the fit
refuses the file in one line (best try 40 pairs: 1.05 % over the through, 2.7 % over the receiver
end) that names its far-end reflections (4.2 % of the largest |S| of the through or the receiver
end, one flight after the front) and the gate that cuts them; nothing is gated unasked.

| channel file | corner | boost | bits, errors | transistor eye (mV / UI) | model eye (mV) | pd_eye_error (%) | latency (UI) | energy (pJ/b) |
|---|---|---|---|---|---|---|---|---|
| `channel_long.s4p` | tt | 0 | 298, 0 | 393.4 / 0.904 | 480.9 | 22.2 | 13.67 | 0.182 |
| `channel_long.s4p` | ss | 0 | 295, 0 | 352.8 / 0.888 | 410.6 | 16.4 | 14.35 | 0.146 |
| `channel_long.s4p` | ff | 0 | 298, 0 | 335.3 / 0.880 | 407.4 | 21.5 | 13.24 | 0.240 |
| `channel_long.sp` | tt | 0 | 298, 0 | 356.4 / 0.912 | 382.1 | 7.2 | 13.64 | 0.186 |

The latency is the receiver's, from the pads: the fixture's lane has 13.68 UI at tt
(docs/results.md, row `latency`). The model lies above the transistors on this channel by 16 to
22 %, more than the 20 % that row `pd_eye_error` asks of the bench channel at tt and ff; the
cause is not established (signoff/pending, `channel.long_pd_eye_error`). What the fit assumes:
the file's ports as the channel bench writes them, a matched 50 Ohm source (the transmitter-end
reflections before two line delays are cut), the channel's response below 10 MHz held at its
lowest point behind the bench channel's coupling, and, with a gate, nothing of the channel after
it. What the model assumes on top of its section above: the slow response to the bit's own
large excursion passes at a gain read from the transient (0.59 to 0.67 at tt and ff, 0.84 to
0.92 at ss, every boost code: docs/notes/model-main-gain.md), the later arrivals linear.
Eye at tt: `docs/plots/eye_channel_long_tt.png`.

### Device noise in the voltage budget

Bench `model` measures, at its corner and every boost code, the front end's output noise at the
slicer input (ngspice `.noise`, the Sparse solver: KLU refuses `.noise`; the front end loaded as
in the lane, its pads driven from 50 Ohm a side through the AC coupling), integrated from the
coupling's corner (15.9 kHz) to 1 THz, where the last decade adds under 1 % (the density has
fallen past 45 to 63 GHz); weighting it by the slicer's integration window lowers it by about 1 %,
so no sampling filter is applied (the figure errs high). Where the density has not fallen by
the sweep's end (a front end whose roll-off is broken, as with the zero-capacitor fault) the
slicer's window is the band instead (`noise_band_settled = 0`). The slicer's own input-referred noise is
an estimate: the input pair's `.noise` with its integrating and latch nodes held at their
mid-integration voltages from a transient, averaged over the integration window, plus the 2kT/C
reset noise of its integrating nodes referred to the input through the measured gain. The two add
in power; the eye net of the budget with noise is the voltage budget's net eye less 2 x 7.03 x
sigma (each level moves by Q sigma at an estimated 1e-12).

| figure (model, from schematic `.noise` and transient runs) | tt | ss | ff |
|---|---|---|---|
| front end, rms at codes 0 / 1 / 2 / 3 (mV) | 11.77 / 11.83 / 12.01 / 12.31 | 9.92 / 9.97 / 10.09 / 10.27 | 12.05 / 12.08 / 12.24 / 12.59 |
| slicer: integration window (ps) / gain / node capacitance (fF) | 4.09 / 4.16 / 1.35 | 5.23 / 3.90 / 1.23 | 3.14 / 4.01 / 1.46 |
| slicer, input-referred (mV rms): pair / reset / both | 1.66 / 0.59 / 1.76 | 1.92 / 0.74 / 2.05 | 1.63 / 0.57 / 1.73 |

(Design runs of bench `model`, standalone, commits `958ac97` at tt and `5926a2b` at ss and ff.)
The sign-off run's noise and net eyes: docs/results.md, `model.noise_mv_rms` (at the picked boost
code, `model.boost_code`) with its parts `model.noise_frontend_mv_rms` and
`model.noise_slicer_mv_rms`, rows `device_noise` and `eye_net_noise` (`eye_net_noise_mv`), and
`model.eye_net_mv`, the net eye without noise. The bathtub plot (`docs/plots/bathtub_ss.png`,
the sign-off run's) draws the opening at 1e-12 without and with device noise (without:
`model.bathtub_opening_1e12_ui`). The sign-off die's own (die 1's, bench `lane`'s model)
are `docs/plots/bathtub_die1_<corner>.png`, with its margin with noise (section 4): its net eye
with noise, `lane.eye_net_noise_mv`, is 64.9 / 35.7 / 0.33 mV at tt / ss / ff (model, the runs
named there), the budget of the matched 20-die offsets on die 1's worst-case eye at its own CDR's
instant. The front end's noise is two thirds the level shifter's
(its split tails 28 %, its 2 kOhm loads 27 %, its degeneration 10 %), a fifth the first equaliser
stage's and a tenth the trim DAC's (tt, code 1, a separate `.noise` with each device's share).
What noise takes of the net eye is `model.eye_net_mv` less `eye_net_noise_mv`; row
`eye_net_noise` asks only that some eye be left (at least 0 mV), where `model_eye_height` asks
60 mV of the noiseless eye. Left out: supply and substrate noise, crosstalk, the clock's noise
beyond the 0.3 ps rms random jitter, the interpolators' and bias network's noise, the logic's.

### The CDR at ff

Since the quieter front end and the interpolators' sizing for mismatch
(docs/notes/pi-mismatch-sizing.md; matched INL at ff 3.2 ps where it was 4.5; which of the two
did it was not separated), the model's CDR locks within its 4 us at every corner (row
`cdr_lock` in docs/results.md). What follows is the earlier miss and its analysis, kept as the
record of what set it.

The model's CDR missed its 4 us stretch lock at ff because the sampling phase follows the
interpolator table's INL. Design run: bench `model` standalone at ff on commit `60c3b8c`
(cdr_lock_us_m300 5.08 us), replayed by `benches/design/cdr_lock.py` (docs/notes/cdr-lock-ff.md;
the sign-off run's lock: docs/results.md, row `cdr_lock`). Averaged by code from 2 us on, the
phase error runs -0.073 to +0.087 UI, correlated 0.94 with the table's INL (that run's light
interpolator run: steps 0.40 to 4.24 ps within a quadrant, INL 4.54 ps), and with the loop's
dither and the 0.3 ps jitter it passes 0.125 UI where the INL is largest; over jitter seeds 1 to
4 the lock at -300 ppm ranges from 3.8 us to not locked in 15 us, so one run's figure is largely
where its last excursion fell. Neither loop gain fixes it (KP 32 to 128 and KI 1 to 4 tried: a
larger KP grows the limit cycle; none locked robustly), and the 4-word latency is the logic's pipeline. The table's INL follows the
restoring stage's coupling time constant (Cc x Rf), fastest at ff. Three attempts on
cells/pi_slice.sp, all reverted (docs/notes/cdr-lock-ff.md): coupling 10 fF (ss's code 8 did not
settle after the retry), 7.5 fF with 45 fF integrating capacitors (the same), and 7.5 fF, which
locked at ff in 1.29 us (model, matched light tables: INL 2.63 / 2.07 / 3.69 ps at tt / ss / ff)
and kept bench `pi`'s rows at ss, but left die 1's drawn interpolators at ss with codes 4 and 8
unsettled after the retry, which stops the sign-off lane. Section 8 lists the stretch rows this
leaves (`cdr_lock`, `pi_step`). What would allow a slower coupling: a smaller bias step
when a slice's cell is enabled at a code change.

### The logic's energy

The flow (bench `flow`) replays a trained run's inputs (the logic bench's 0 ppm case, 1,024 word
periods after lock) on the routed netlist, checks every output bit against the RTL's at every
2 GHz cycle, and reads the cells' switching into OpenSTA's power report (14,002 of 14,002 pins
annotated): 1.35 / 2.25 mW at the slow / fast corner, against 2.14 / 3.59 mW at the tool's default
activity (layout, standalone `flow/flow.py` on commit `d9028eb`'s logic). Registers that need no
value before the clocks run now take a synchronous reset on the kit's plain flip-flop; 60 keep the
asynchronous one (the codes at the lane's pins, the synchronisers, the training state): tie cells
548 -> 62, cells 4,428 -> 4,210, area 568 -> 531 um^2 (the routed logic of commit `60c3b8c`
against `d9028eb`'s, docs/notes/logic-tie-cells.md). The activity power did not fall
(1.30 / 2.16 mW on commit `60c3b8c`): the flip-flops' share fell by 0.04 mW and
the clock tree's rose by 0.08 mW (docs/notes/logic-power-activity.md).

| energy per bit at 16 Gb/s | slow | fast |
|---|---|---|
| the logic, trained activity (layout, commit `d9028eb`) | 0.084 pJ | 0.141 pJ |
| the logic, default activity (layout, commit `d9028eb`) | 0.134 pJ | 0.224 pJ |
| the analog lane, tt (schematic, the sign-off run) | docs/results.md, row `energy_tt` | the same |
| the receiver with its logic | the first row plus `energy_tt` | the same |

The last row adds a tt analog figure to a slow or fast logic figure; the lane's own energy at
ss and ff is printed by bench `lane` (`energy_pj_per_bit` in its log; only tt has a row).

## 11. The DFE mode (built; not yet signed off)

The lane's second mode (specification, section 11): a half-rate, one-tap loop-unrolled DFE with
sign-sign LMS behind the same front end. The README's section "The DFE mode" gives the
architecture and why the selection sits in CMOS after the SR latches. Every figure below says
whether it is model or schematic and names its run; none is a sign-off run's unless it says so
(the sign-off run's `lane.dfe_model_*` and `channel.long_*` figures are in docs/results.md).

### The long bench channel

`benches/fixtures/channel_long.sp`: the bench channel's construction (100 sections, 500 ps) with
R_dc, R_s and tan(delta) 1.733 times the bench channel's (8.7 Ohm, 192 Ohm, 0.078;
`benches/design/channel_long_sizing.py`). Bench channel, schematic, tt (commit 0fb1a59): 26.04 dB
at 8 GHz, pulse check 0.041 %, delay 519.5 ps (8.31 UI); pulse peak 58.4 mV into 50 Ohm, cursors
at -1, +1 .. +5 UI 19.6, 40.8, 25.9, 18.4, 14.0, 11.1 mV.

### The threshold DAC (in `slicer`)

Binary-weighted current sources (1-fin nmos_lvt, l = 60 nm) steered by `hs` onto one integrating
node or the other, cut off both nodes and from the bias at code 0. Bench slicer, schematic, no
mismatch (the sign-off run's figures in docs/results.md): reach at code 63 98.3 / 114.1 / 98.4 mV
at tt / ss / ff, largest step 2.70 / 3.92 / 2.64 mV; the steps run from about 0.9 mV to 2.7 mV at
tt, and code 0 to 1 holds the DAC's turn-on (1.23 / 3.82 / 0.12 mV). With a die's draws a major
carry can step back (die 1's `do` at tt: 5.7 mV from code 28 to 32): the model and the
behavioural lane carry the measured tables. Static current 0 at code 0, about 0.46 uA a code at
tt. 52 devices a slicer (docs/notes/slicer-threshold-dac-*.md).

### The selection's timing budget

`benches/design/dfe_sel_timing.py`, schematic, with the data clocks' spacing error of the dies
(ckd_b 8 ps early at ff, 8 ps late at ss):

| | tt | ss | ff |
|---|---|---|---|
| demultiplexer's first capture after its clock (ps) | 97.1 | 109.4 | 89.7 |
| slicer clock-to-output, largest (ps) | 32.2 | 42.4 | 26.0 |
| dfe_sel data path / select path, largest (ps) | 22.3 / 38.5 | 31.0 / 53.0 | 17.2 / 29.5 |
| flip-flop set-up, falling data (ps) | 16.7 | 22.7 | 13.6 |
| set-up / hold slack (ps) | 30.0 / 37.7 | 19.7 / 48.8 | 35.8 / 21.6 |

The data demultiplexers' ckb now comes through seven inverters (one before): with one, ss lost
15 to 21 of 144 bits to the capture flip-flop's set-up (docs/notes/dfe-selection-capture-ss.md).

### h1 against the model, and the eyes with and without the DFE

Model, die 1's schematic block runs on the long channel (`python -m kascaderx.dfe_model --corner C
--h-step-mv 1.5`, commit ce63b2d: a straight 1.5 mV table; the measured table's figures are the
sign-off run's, docs/results.md):

| | tt | ss | ff |
|---|---|---|---|
| boost code picked, DFE on / off | 3 / 3 | 3 / 3 | 3 / 3 |
| p1 / 2 at the pick (mV) | 4.49 | 7.53 | 6.86 |
| h2, h3 (mV) | -8.11, 3.60 | -13.65, -1.04 | 2.24, 5.85 |
| DFE eye, ideal DAC (mV) | 78.22 | 66.77 | 59.17 |
| DFE off (mV) | 73.00 | 53.41 | 39.94 |
| the CDR's lock point after the DFE eye's best instant (ps) | 4.72 | 4.32 | 6.52 |
| the next bit's eye after a wrong decision (mV) | 60.19 | 36.66 | 30.46 |

At the lower boost codes p1 is 34 to 67 mV and the tap cancels it, but h2, h3 and the tail stay
and those codes' DFE eyes are at most 53 mV: on this channel the front end does most of the work
and one tap adds 5 to 18 mV. The error propagation's estimate (a second error given a first, the
device noise and half the budget counted): 4.5e-10 / 8.1e-7 / 2.7e-4 at tt / ss / ff
(docs/notes/dfe-architecture-model.md).

### The adaptation (logic bench, model)

RTL in Icarus around the behavioural lane in its DFE mode, 5.85 mV rms of noise at every
decision (benches/logic.py, commit 0c1859a, 23 cases, 0 failures): on a stand-in pulse with
p1 / 2 = 24.4 mV, h trains to code 17 = 24.6 mV (0.9 %) and is within 20 % from update 16; on the
long bench channel's own pulse (schematic, tt, boost code 2) code 10 = 14.5 mV against 13.8 mV
(5.3 %); the bench channel saturates dlev and is flagged; an h1 beyond the DAC saturates and is
flagged, training goes on; a stuck error decision times out in the step `dfe` after 4,096 words.
No plot of the training trace or of the DFE lane's eye is made yet.

### The DFE lane

Bench dfe at ss (schematic, die 1, one run on a merge of commits 3fd3f15 and e7a449c, 1982 CPU s):
0 errors in 296 bits, DFE eye 80.17 mV (after a one 88.09 mV) and 0.800 UI, latency 14.27 UI,
0.175 pJ/bit; trained boost 3, h code 3 (de 9.04 mV), dlev 37. Missed: dfe.h1_error_pct 178.9 %
and dfe.pd_eye_error_pct 22.26 % (signoff/pending gives the causes as far as found). It is not in
CI yet (docs/notes/dfe-lane-ci-budget.md); `make dfe` runs it at ss, tt and ff.
