# Lane deck: the supply port read as a parameter past the hundredth node

**Symptom.** With the DFE mode's ports rx_lane has 121 ports. The first lane decks on it (the
first mode at ss, `kascaderx.lane.write_deck(op_only=True)`, and the DFE mode's design run on the
long channel, benches/design/dfe_lane_run.py ss, commit 820f7c7) converged to an operating point
with every node of the lane below 1 uV but the bench's own codes and the reference current's
node; the transient then had no ck2g edge ("fewer than two stream clock edges"). The supply
source delivered only the 20 uA reference.

**Cause.** ngspice 45's expanded netlist (`listing e`) named the lane's supply "{vdd}": every
device on the lane's vdd port sat on a node of that name, which nothing drove. On an instance of
more than 100 nodes, ngspice reads a node token from the 101st on as a parameter reference where
a parameter of that name exists; the deck's supply node was called vdd, as the header's
`.param vdd` is. A 121-node instance of a resistor divider on its 120th node showed it alone: the
divider's mid-point 0 V with the node named vdd, 0.35 V of 0.7 V with it named vsup; 100 nodes or
fewer read vdd as a node (ngspice 45 here, by hand).

**Fix.** The lane deck's supply node is `vsup` (kascaderx/lane.py SUPPLY; the source keeps its
name Vdd, so i(vdd) is as before). tests/test_lane_codes.py checks that no node past the 100th
on the lane's instance carries a parameter's name, and runs the 121-node case both ways.
