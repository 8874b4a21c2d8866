# clk_buf: edges too slow on the ckd load

Symptom (tt, code 0): with a 3-fin first stage and a 12-fin second stage, ckd rose in 27.7 ps
and fell in 22.8 ps (10-90 %) on its load (slicer, demultiplexer and div2 clock pins, 10 fF of
wire), against the 15 ps wanted.

Cause: the ~17 fF load needs about twice the output stage.

Fix: first stage 6 fins each, second stage 24 NMOS fins and 30 PMOS fins: see the figures in
the cell's comments. Supply current about 100 uA a buffer at 8 GHz.
