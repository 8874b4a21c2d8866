# kascaderx

kascaderx is the receive half of a 16 Gb/s NRZ serial port: from the differential pad to eight
2 Gb/s data streams (and eight edge streams) that a synthesised 1:4 stage turns into a 32-bit word
at 500 MHz. It is a pre-layout design on the ASAP7 predictive FinFET models at 0.7 V +-5 %, 0 to
100 C, with hand-written SPICE circuits simulated in ngspice 45.

**The technique that sets it apart: negative-capacitance neutralisation of the equaliser output.**
The equaliser output is the slicer input, the node most sensitive to parasitics: four slicers,
their calibration switches and their kickback sit on it at 0.7 V. Each equaliser stage carries a
cross-coupled NMOS pair with a capacitor between its sources (`cells/ctle_stage.sp`), which looks
into the node as a negative capacitance of about twice that capacitor and cancels part of the
node's own, so the stage keeps its 8 GHz peaking without more current. Its gain loop (gm x Rl 0.46
to 0.62 over corners) stays below one and the capacitor blocks DC, so it can't latch. What it does,
from the front end's ac design deck with and without the pair (schematic):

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
           rx_term -> lvl_shift -> ctle_stage -> ctle_stage --+-> slicer de (ckd)   -> demux_1to4 -> d_0 d_2 d_4 d_6
   pad_n --+              (b1_*)        (b2_*)   [neg. C]    +-> slicer do (ckd_b) -> demux_1to4 -> d_1 d_3 d_5 d_7
                                                             +-> slicer ee (cke)   -> demux_1to4 -> e_0 e_2 e_4 e_6
                                                             +-> slicer eo (cke_b) -> demux_1to4 -> e_1 e_3 e_5 e_7
   ckd -> div2 -> 4 GHz -> div2 -> ck2g (2 GHz) -> div2 -> 1 GHz -> div2 -> ck500m (500 MHz)
```

## Results

Figures of the sign-off run that `.ci/run` made on a clean clone of commit `4d16db2`
(`signoff run signoff/kascaderx.toml`, 2026-12-19), whose circuits, benches and codes are those of
this tree. Every figure is **schematic**: ngspice 45 on the hand-written transistor netlists with
their stated wire loads (nothing on this kit is an extracted layout). Nothing here comes from the
link model, which is not built yet. Verdict of that run: the lane's rows below all met; it failed only on four
open-list rows that its own results had made stale, which this tree removes.

| figure (bench.name) | tt | ss | ff | limit | row |
|---|---|---|---|---|---|
| `lane.bit_errors` (PRBS7, 16 Gb/s, through the channel) | 0 | 0 | 0 | 0 | `prbs_tt`, `prbs`: met |
| `lane.bits_checked` (after 64 bits of settling) | 295 | 291 | 297 | at least 254 | `prbs_bits`: met |
| `lane.eye_height_mv` at the slicer input | 173.5 | 164.9 | 163.9 | at least 60 at ss | `eye_height_ss`: met |
| `lane.eye_width_ui` | 0.792 | 0.760 | 0.832 | at least 0.40 at ss | `eye_width_ss`: met |
| `lane.latency_ui`, pad to the 2 Gb/s streams | 15.45 | 16.30 | 14.91 | at most 24 at ss | `latency_ss`: met |
| `lane.energy_pj_per_bit` | 0.089 | 0.074 | 0.112 | at most 1.0 at tt | `energy_tt`: met |
| `channel.loss_8g_db` (the bench's channel, off chip) | 15.15 | | | at least 15 | `channel_loss`: met |
| `channel.pulse_error_pct` | 0.062 | | | at most 5 | `channel_pulse_check`: met |

A transistor run proves no low error rate: each corner compared the stated count of bits
(about 290), with jitter-free clocks and ngspice's noiseless devices. The codes are fixed in the
bench (`kascaderx/lane.py`, each with its rule): boost code 3 on both stages, trim code 32 on all
four slicers, interpolator code 11. Every other row of the specification (equaliser, slicer and
interpolator block benches, link model, logic, flow, faults) is not built yet and stands in
`signoff/pending`, which CI prints.

The technique, with and without (`make negcap-plot`, `benches/negcap.py`, schematic, front end at
boost code 3 with four real slicers as its load): 8 GHz peaking over 1 MHz is 15.9 dB with the
negative-capacitance pairs and 13.5 dB without at tt, 15.6 dB and 12.5 dB at ss; the bandwidth
above the peak is 17.8 GHz against 16.8 GHz at tt.

![eye at tt](docs/plots/eye_tt.png) ![channel loss](docs/plots/channel_loss.png)

**Benchmark (not a timed test).** One corner of the lane simulates 22.6 ns (362 UI) with about
2,000 BSIM-CMG devices and the 200-section channel; at tt it took about 30 CPU minutes (the
process's own CPU time as `ps` read it, with the other two corners running beside it on this
8-core machine): about 5 CPU seconds a simulated bit. The whole `signoff run` took 32 minutes of
wall time, the three corners side by side.

## Set-up and use

Two commands do everything on a machine with the tools listed below:

    make lane CORNER=tt     # the main job: the transistor lane at one corner (tt, ss or ff)
    make test               # the tests of the measurement code

`make lane` builds the Python environment (`build/venv`: numpy, scipy, scikit-rf, matplotlib,
pytest from PyPI) on first use, runs PRBS7 through the bench transmitter, channel and pads into
the transistor lane, prints bit errors, bits compared, eye height and width, latency and energy,
and writes `docs/plots/eye_CORNER.png`. Other targets:

    make sim BENCH=lane CORNER=ss   # one signoff bench at one corner (signoff sim)
    make channel-plot               # docs/plots/channel_loss.png from a channel run
    make signoff                    # signoff run on every configuration in signoff/

CI is `.ci/run`: it builds the environment, runs `make test`, runs `signoff run` whole on each
configuration in `signoff/`, and prints `signoff/pending`.

### Tools the project needs

- **signoff**, the machine's sign-off command. It is the project's sign-off: `signoff run
  signoff/kascaderx.toml` judges every row of the specification's limits
  (`signoff/kascaderx.limits.toml`, an unchanged copy of the locked file) at every corner. Its
  last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all
  that failed is on the open list, `signoff/pending`.
- ngspice 45 with the OSDI BSIM-CMG model, and the ASAP7 kit under `$PDK_ROOT` (`/opt/pdk`).
- Python 3.11 with venv; GNU make.

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | the leaf blocks, one hand-written SPICE subcircuit a file, with topology and sizing in its comments |
| `levels/` | the levels above: `rx_frontend`, `rx_clocks`, `rx_lane`, with the wires between blocks |
| `benches/` | signoff command benches (`lane.py`, `channel.py`), bench fixtures (`fixtures/`: transmitter and channel) and design decks (`design/`) |
| `kascaderx/` | Python: measurement code (`measure.py`, `channel_check.py`), the lane (`lane.py`), PRBS7 and transmitter (`prbs.py`) |
| `tests/` | pytest tests of the measurement code |
| `docs/` | datasheet, design conventions, design notes (one a failure: cause and fix), plots |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
