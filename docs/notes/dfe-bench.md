# Bench dfe: its runs, their cost, and what its first runs met

Bench dfe (benches/dfe.py, kascaderx/dfe_bench.py) runs die 1 in the DFE mode on the long
bench channel at signoff's corner; CI holds its rows at ss alone (specification, section 11).
Its parts, in order, each in its own folder of the run: die 1's model on the long channel
(model.measure_and_model with the die on runenv.long_channel_run), the DFE slicers ne, no, xe on
the slicer bench with die 1's draws, the five threshold DAC tables (slicer_meas.h_table), the
DFE pick (dfe_eq.pick on de's measured codes), training (train.train with dfe=True), the trained
h code measured where its table lacks it, and the transistor lane (lane.run_dfe_lane).

## Where the CPU goes (ss)

`signoff sim signoff/kascaderx.toml dfe --corner ss` on a merge made for the run, on no
branch: this branch's commit 3fd3f15 with the DFE lane's branch at commit e7a449c (rx_lane with
the DFE's slicers, dfe_sel and the x streams, and the slicer's threshold DAC), the [[bench]]
entry's cells with dfe_sel and dfe_bias added; KASCADERX_JOBS 2, on the shared eight-core
machine. CPU seconds (user and system, the bench and every process it ran):

| part | CPU s |
|---|---|
| die 1's model on the long channel (`model`) | 901.7 |
| ne, no, xe on the slicer bench (`dfe_slicers`) | 51.6 |
| the five h tables, 18 codes each on de, do, ne, no and 39 on xe (`h_tables`) | 329.8 |
| the DFE pick on the model's runs (`dfe_pick`) | 0.2 |
| training in Icarus (`train`) | 11.0 |
| the transistor lane: matched operating point and transient (`lane`; the transient 651.6) | 682.2 |
| all (`bench_cpu_s`; 1532.3 s of wall time) | 1982.4 |

The model's part is bench lane's measure_and_model of die 1 with the long channel in its decks:
pulse 175.6, frontend_ac 178.4, pi 178.2, skew 117.8, die_slicers 93.0, pulse_load_check 72.1,
die_frontend 28.4, noise 25.5, die_frontend_trims 16.7, channel 10.7, the link 5.1 CPU s. The
bench is at 33.0 CPU minutes, over the 25 aimed at; what could go: the pulse load check (72 s,
a check bench lane prints and judges, not a figure of this bench), fewer h codes on do, ne and
no (their codes above 8 carry only training's lane), and the transient (651.6 CPU s for 362 UI,
1.80 CPU s a UI against bench lane's 1.16 at ss on the first mode's lane).

The figures of that run (schematic, die 1, ss; the model's are model figures on die 1's block
runs): bit_errors 0 of bits_checked 296 (48 bits of settling), eye_height_mv 80.17 (after a
one 88.09, after a zero 80.17), eye_width_ui 0.800, latency_ui 14.27, energy_pj_per_bit 0.175,
pd_eye_error_pct 22.26 (the model's DFE eye at the trained codes 62.32 mV, at its best
instant 6 ps before the pulse's peak; 46.42 mV at the trained phase), h1_error_pct 178.9: h
9.04 mV (de at h code 3) against p1 / 2 = 3.24 mV at the trained phase (1.69 ps after the
peak, interpolator code 4; p1 there 6.49 mV, where the model's pick reads 18.22 mV 6 ps before
the peak: p1 falls about 1.5 mV a ps there). Trained codes: boost 3, h 3, dlev 37, lv 40, pi 4,
tsk 11, tfe 42, trims de 31, do 30, ee 23, eo 42, ne 14, no 45, xe 23, in 5300 words. The DFE
pick on de's measured codes: h code 3, eye 62.32 mV (off: 53.94 mV).

Two rows missed there, each for a reason outside this bench's code:
- h1: the loop settles the error slicer's codes (lv = dlev + or - h, xe's table) on the data
  levels, and the speculative slicers read the same code on their own tables, which differ
  from xe's and from each other: at code 3, de +9.04, do +11.05, ne -3.04, no -6.52 mV, while
  xe's table steps 0.8 to 5 mV a code about code 37. H(dlev + h) - H(dlev - h) on xe equal to
  p1 does not make H(h) on de p1 / 2 unless the tables are one straight line.
- pd_eye_error: the model's worst-case eye is below the transistors' on the long channel in
  both modes (off: 53.94 model against the transistors' eye about 0 V in the same DFE run,
  70.37 mV; on: 62.32 against 80.17), about 22 %: PRBS7's 127 bits do not hold the worst
  pattern of a tail as long as the long channel's, which peak distortion assumes.

## What the first runs met

- The h tables first took 24 codes on every slicer at the slicer bench's sweep resolution
  (0.01 mV) and cost about 850 CPU s for five slicers (the searches start far from a code
  whose neighbour is not measured). Now the speculative slicers take every code 0 to 16 and 63,
  xe every code 20 to 56 and 0 and 63 (the codes training's loop visits), searched to 0.05 mV:
  329.8 CPU s above.
- With the first threshold DAC (a one-sided DAC with its switches onto both integrating nodes
  on at every code but 0), die 1's -h slicer shifted the wrong way at code 1 (+0.691 mV,
  schematic, the slicer bench with die 1's draws at ss) and slicer_meas.h_shifts refused the
  table. The bench carries a low code's wrong-way shift as measured and counts it
  (dfe_h_table_SLICER_wrong_way_codes); the highest code must shift the slicer's way, as the
  behavioural lane asks. The DAC of the run above has none (0 on each of the five).
- The [[bench]] entry names the cells the run's netlist holds: without dfe_sel and dfe_bias the
  lane's deck met `unknown subckt ... dfe_bias` at its operating point. They join the entry when
  the DFE lane's cells are on this branch.
