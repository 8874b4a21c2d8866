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

RESULTS_TABLE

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
