# Logic flow: constraints that the first runs got wrong

Four failures met while bringing rx_logic through the stock asap7 flow (`flow/flow.py`), each with
its cause and fix. Runs in `build/flowdev/` (not committed), 2026-12-19.

1. **Clock latency on one line.** Symptom: synthesis stopped reading the SDC, "STA-0567" at the
   `set_clock_latency -source -early ... -late ...` line. Cause: the timer takes one delay a
   command; `-early` and `-late` are flags for that one value. Fix: two commands, one with
   `-early td_min`, one with `-late td_max`.

2. **Register-port inputs counted from the pin's clock edge.** Symptom: the first routed run met
   every slack (setup 21.8 ps at the slow corner, hold 18.5 ps at the fast one) but held 497 hold
   buffers, about one for each of the 511 registers; the worst setup path was a register-port
   address bit through fifteen of them. Cause: the register port's inputs had `-min 0` against
   ck500m at its pin, while the registers they reach see the clock after the tree (150 ps at the
   fast corner): the repair had to delay every port input by the tree's insertion. The master
   that drives the port runs on the chip's balanced word clock, so its outputs change a
   register's clock-to-output after its own registers' clock, not after the pin's edge. Fix: the
   register-port inputs and every output count from the clock's arrival at a register of the
   domain (`-reference_pin`), with `-min 20` ps for the master's fastest clock-to-output. The next
   run (which also took the demultiplexers' measured timing in place of first estimates for the
   streams and td) inserted 49 hold buffers at the clock tree step, and met setup by 90.5 ps at
   the slow corner and hold by 18.5 ps at the fast one.

3. **rst_n with no input delay.** Symptom: the read-back's `check_setup` reported "1 input port
   missing set_input_delay: rst_n" (which `flow.py` treats as a failure). Cause: the reset is
   asynchronous and had only its `set_max_delay` bound and a hold false path, so the timer had
   no clock to start its paths from. Fix: `set_input_delay 0 -clock ck500m` on rst_n, under the
   same bound and false path (the bound, 2 ns from the pin, is what its paths are held to).

4. **Endpoint names read as numbers.** Symptom: the read-back failed with "read-back figure
   setup_endpoint_slow is not a number" on a run whose timing was clean. Cause: `parse_readback`
   recognised endpoint lines by a name ending in `_endpoint`, but readback.tcl names them
   `setup_endpoint_slow` and so on. Found by the test `test_readback_known_values` written for
   the parser, before the run. Fix: any name holding `_endpoint_` is text.

Tried and not taken: a core at 30 % utilisation and placement density 0.45 in place of 40 % and
0.60, to shorten detailed routing (8 to 9 minutes at three threads). It routed clean in the
same time (9.1 minutes), so the denser floorplan stays.
