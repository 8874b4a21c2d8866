# Operating point of the flip-flops did not converge

**Symptom.** A bench with four demultiplexers (sixty-odd flip-flops) stopped before the first
time point: "Transient op failed, timestep too small", after dynamic and true gmin stepping and
source stepping had all failed. Two flip-flops alone converged. More iterations, a larger gmin,
looser tolerances and KLU did not help.

**Cause.** Nodes that a switched-off stack or transmission gate leaves with no DC path at the
operating point (stacked devices of a dynamic stage, a multiplexer's middle node), many of them
in one matrix.

**Fix.** `.option rshunt=1e9 itl1=500`: 1 GOhm from every node to ground gives each such node a
DC path (1 nA at 1 V, far below any device current here), and the operating point converges. The
lane and the digital design benches use it; it is a simulator option, not a part of the circuit.

**Follow-on: ten Newton iterations a time point.** With the 1 GOhm shunts in, the first 300 ps
of the lane took 2721 iterations for 277 time points (measured with `rusage`): every node now
carries a nanoampere-scale current, and the default absolute tolerances (1 pA, 1 uV) held Newton
to far below anything the figures read. With `abstol=1e-10 vntol=1e-5` (reltol left at 1e-3) the
same window took 746 iterations for 210 time points, a quarter of the time.
