# Logic power: the activity of a trained run

The flow's power report took the power tool's default activity (3.11 / 5.29 mW at ss / ff, more
than the lane's analog part). Four failures met while taking the activity of a trained run
instead, each with its cause and fix. Runs in `build/power/` (not committed), 2026-12-20.

1. **The RTL's names do not meet the routed netlist's.** Symptom: `read_vcd` of the logic
   bench's RTL record (scope `tb_rx_logic/u_rx`) on the routed layout of commit 60c3b8c
   annotated 131 of the design's 14,489 pins (0.9 %): the ports alone. Cause: the timer finds a
   VCD variable by the pin path `instance/pin`; the netlist is flat, its cells are the synthesis
   tool's and the flow's (the clock tree, the hold and repair buffers have no RTL name at all),
   and an RTL signal is a net, not a cell pin. Fix: the record is replayed on the routed netlist
   (`flow/activity.py`, `flow/activity_tb.v`): the RTL's inputs cycle by cycle from reset drive
   `6_final.v` in Icarus at zero delay, every output bit the RTL knew is compared with the
   netlist's at every 2 GHz cycle, and the replay's VCD of every cell pin over the window is what
   the timer reads. It annotated 14,489 of 14,489 pins on the same layout, and one input bit
   flipped in the window made the comparison fail (4,664 bits differed).

2. **The kit's flip-flop models in a zero-delay replay.** Not met, avoided: the kit's models
   build each flip-flop from a table primitive whose output changes as an active event, so at
   zero delay a flip-flop at the end of a deeper clock-tree branch could take its neighbour's
   new value on the same edge. The replay uses `flow/sim_seq.v` instead (the same cells, the
   output through a non-blocking assignment): the whole clock tree settles before any output
   moves. The combinational cells are the kit's models unchanged.

3. **No dump from the logic bench.** Symptom: the 0 ppm case ran and wrote no VCD; its log
   said "VCD info: dumping is suppressed". Cause: cocotb's Icarus runner ends vvp's arguments
   with `-none` when its waves option is off, which turns every `$dumpfile` off (its waves
   option writes FST from a top of its own instead). Fix: `kascaderx/train.py` runs Icarus
   through a subclass of the runner that leaves `-none` out when the run is given `+vcd=FILE`.

4. **Values before the first time stamp, and unknown bits beside known ones.** Symptom: the
   reader refused the bench's VCD ("a value change before the first time stamp"), and then the
   replay of the synchronous-reset netlist reported 8 differing bits in its first cycles. Cause:
   Icarus lists the parameters' values in a `$dumpall` before `#0`; and the replay wrote its
   outputs in hex, where one unknown bit (the read data before its first word clock edge) made
   its whole digit unknown, hiding the boost code beside it that the RTL knew. Fix: values
   before the first time stamp count from time 0 (tested); the outputs are written in binary.

5. **An x that the reset cannot clear at zero delay.** Symptom: the replay of the routed
   netlist with DFFHQNx1 (`build/power/flow_nx1/`, commit 47b1fb6) differed from the RTL in
   595,456 bits, the slicer trims unknown from cycle 72 on. Cause: offset_cal's `steps[6]`
   (a synchronous reset on a plain flip-flop) came out of synthesis as gates that also read the
   register's own output: for a stored 0 or 1 the reset decides the next value, but with the
   model's power-up x the gates give x, and it spread once the calibration ran. The silicon is
   right; the models were not. Fix: `flow/sim_seq.v`'s flip-flops power up at a stated value
   (`-DPOWERUP`), and the replay runs twice, from every flip-flop at 0 and from every one at 1;
   each run must give the RTL's outputs (both did: 1,002,048 bits each), and the first one's VCD
   is the activity.

The power with the activity (commit a0509bb's read-back on the layout of 60c3b8c, the window
1,024 words after training of the logic bench's 0 ppm case, model lane): 1.30 / 2.16 mW at
ss / ff against 3.11 / 5.29 mW at the default activity. The default takes every net toggling at
the tool's default rate; after training, most of the logic (the calibration loops, the
sequencer, the register block) holds still, and the clock tree and the flip-flops' clock pins
carry most of what is left (at ss: clock tree 0.47 mW, flip-flops 0.57 mW, gates 0.26 mW).
