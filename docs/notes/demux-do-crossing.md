# Demultiplexer do: a retiming crossing on one instant, moved to a half-period

- Symptom: in demux_1to4_late as the do demultiplexer used it (ck = ckd_b, cks = ckd), gl
  sampled ga on cksb = not ckd and gl2 sampled gl on ckd_b. ckd_b rises at nominally the instant
  cksb does, so gl2's hold was only gl's clock-to-output and cksb's delay less the skew of ckd_b
  against ckd's fall: 13.3 ps at ff with no skew, and nothing protected it against a late ckd_b.
  The design bench now prints every flip-flop input's set-up and hold and can skew ckd_b
  (`benches/design/dig_demux.py ff 40 div skew=15`, the flip-flops read from the level file,
  measure.setup_hold). Circuit of commit a5a0cf0, schematic, ff, real divider chain:

  | ckd_b skew | do's gl2 set-up / hold, ps | do's load register | streams |
  |---|---|---|---|
  | 0 | 102.1 / 13.3 | 61.9 / 53.2 | in order, 0 errors |
  | +15 ps | 1.7 / 7.9 | 61.8 / 53.4 | in order, 0 errors, with 1.7 ps of set-up |

  At +15 ps gl's change arrived 1.7 ps before ckd_b's edge: one more picosecond and do loads its
  group a cycle early (the odd data streams one group out of order).
- Cause: two clocks of nominally equal phase (ckd's local inverse and ckd_b from its own
  interpolator output and buffer) met at one flip-flop with a whole step's timing resting on
  their skew.
- Fix (levels/demux_1to4.sp): a fourth cell, demux_1to4_do, with gl2 on cksb as well, a plain
  shift pair on one net; lck = not gl2 as before. The only crossing from ckd's domain into
  ckd_b's is then the load register's (lck against the shift register's ckb), half a period from
  the shift register's edges, so a skew of ckd_b moves that margin by as much out of about 45 ps
  on either side. demux_1to4_late stays ee's (gl2 on cke, about 94 ps after cksb). The cksb
  inverter (inv_2n3p) now clocks two flip-flops (fan-out 2.4). The lane's do instance and the
  interpolator bench's clock-pin stand-in follow.
- After (commit 3af570b, schematic, `dig_demux.py CORNER 40 div [skew=PS]`), all sixteen
  streams in order with 0 errors on data and edges and lag 22 in every run:

  | run | do's gl2 (shift pair), ps | do's load register, ps | least crossing set-up / hold, ps |
  |---|---|---|---|
  | tt | 101.9 / 10.9 | 69.9 / 42.4 | 45.5 (ee gl) / 42.4 (do l) |
  | ss | 93.5 / 14.9 | 72.3 / 34.7 | 39.2 (ee gl) / 34.7 (do l) |
  | ff | 107.2 / 8.5 | 68.5 / 46.6 | 49.5 (ee gl) / 37.8 (de ga) |
  | ff, ckd_b +5 ps | 107.3 / 8.5 | 63.5 / 51.7 | 49.5 (ee gl) / 37.7 (de ga) |
  | ff, ckd_b +10 ps | 107.4 / 8.5 | 58.3 / 56.8 | 49.5 (ee gl) / 37.8 (de ga) |
  | ff, ckd_b +15 ps | 107.2 / 8.5 | 53.4 / 61.6 | 49.5 (ee gl) / 37.8 (de ga) |
  | ff, ckd_b -15 ps | 107.2 / 8.5 | 83.4 / 31.7 | 49.3 (ee gl) / 31.7 (do l) |

  The load register of do is now about 7 ps later against its shift register than before (cksb's
  inverter against ckd_b's buffer); the other cells' figures are unchanged. The boundary to the
  logic is unchanged: tco 27.0 to 65.6 ps, as before at tt, ss and ff.
- The whole lane on given codes (`build/venv/bin/python -m kascaderx.lane --corner C --dir DIR
  --codes ...`, die 1, schematic), against the last sign-off run of the main line
  (the eight-core clean-clone sign-off run of commit 44a03b0, same codes):

  | figure | tt before | tt, 3af570b | tt, fdc1ed6 | ss before | ss, fdc1ed6 | ff before | ff, fdc1ed6 |
  |---|---|---|---|---|---|---|---|
  | bit errors / bits | 0 / 298 | 0 / 298 | 0 / 298 | 0 / 297 | 0 / 297 | 0 / 298 | 0 / 298 |
  | latency, UI | 13.679 | 13.654 | 13.649 | 14.365 | 14.318 | 13.180 | 13.162 |
  | eye height, mV | 272.30 | 272.29 | 274.70 | 235.42 | 237.84 | 246.83 | 249.22 |
  | eye width, UI | 0.872 | 0.872 | 0.864 | 0.864 | 0.864 | 0.936 | 0.936 |
  | energy, pJ/b | 0.1861 | 0.1861 | 0.1980 | 0.1506 | 0.1598 | 0.2428 | 0.2585 |

  The latency moves by no whole UI (0.02 to 0.05 UI less: the demultiplexer's clock inverters
  now sit in leaf cells, so die 1's draws on those 32 devices, keyed by their paths, are new
  draws). fdc1ed6 also carries the level shifter's bias diode (docs/notes/frontend-bias-pole.md)
  and bias_gen's interpolator mirrors (docs/notes/bias-gen-pi-mirror-saturation.md), whose
  currents are the energy's rise.
- The level's own 32 transistors (the ckb, lck and cksb inverters and the ck2g buffer) moved into
  leaf cells first (cells/inv_3n4p.sp, inv_2n3p.sp, ckbuf_inv3.sp; commit c590ce3), same
  devices, sizes and wires: 1588 transistors in the lane, 177 under xddo, as before
  (`python -m kascaderx.mismatch --die 1 --under xddo.`), and the design bench at ff (no skew)
  gave the same figures to the printed digit (supply power 380.41068 uW, every set-up, hold, tco
  and edge) on a5a0cf0's bench against the circuit before.
