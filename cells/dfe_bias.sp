* dfe_bias: the bias of the DFE mode's three slicers (ne, no, xe in levels/rx_lane.sp): bias_gen's
* fifth slicer leg ended in a copy of a slicer's bias diode, and that diode's current mirrored
* three times into ib_out.
*
* Ports: ib_ref  bias_gen's ib_sdf (one mirror leg, the same as each first-mode slicer's own)
*        ib_out  the three DFE slicers' shared ib (each ends it in its own bias diode)
*        vdd vss
*
* Why a copy and not three more legs of bias_gen: each first-mode slicer has a leg of its own
* (cells/bias_gen.sp, branch 3), so that no slicer's evaluation reaches another's trim sources;
* the DFE mode's three share ib_dfe as they did (the DFE mode's own bias is left as it was built:
* one line for the three). Here Ncd, the slicer's bias diode as cells/slicer.sp draws it
* (nmos_lvt l=80n nfin=1 m=32 over its 32-unit switch Ncds, gate on vdd), takes a leg's current
* and sits at a slicer diode's voltage; Ncp, the same device with its gate on that node, carries
* the same current into a pmos diode, and a pmos of three times its fins gives three such
* currents to the three slicers' diodes.
*
* Topology and sizes (six transistor instances, four of them m=32 and one m=3):
*   Ncd    nmos_lvt l=80n nfin=1 m=32, diode on ib_ref; Ncds its switch (l=20n, m=32, gate vdd).
*   Ncp    nmos_lvt l=80n nfin=1 m=32, gate ib_ref: the diode's copy; its drain sits on the
*          pmos diode (about vdd less 0.3 V) where Ncd sits at its own gate voltage: the copy's
*          longer drain voltage costs a few % of current through its output conductance at
*          l=80n (the DFE slicers' trim and threshold steps so much larger than the first
*          mode's; 1.3 to 2.5 % measured on the first form of this cell, whose Ncp took its gate
*          from the four slicers' shared line: benches/design/dfe_bias_op.py, commit 995197e).
*   Ncs    nmos_lvt l=20n nfin=1 m=32, gate vdd: the copy of the slicer diode's switch.
*   Npd    pmos_lvt l=80n nfin=4: the diode, about 2 uA a fin at tt, so its source-gate voltage
*          stays near threshold and the mirror's output (ib_out at the slicers' diode voltage)
*          keeps it in saturation.
*   Npm    pmos_lvt l=80n nfin=4 m=3: three times the diode, one for each slicer.
* Every internal net carries its 0.15 fF local wire load; the ports' wires are the level above's.
.subckt dfe_bias ib_ref ib_out vdd vss
Ncd ib_ref ib_ref e_d vss nmos_lvt l=80n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ncds e_d vdd vss vss nmos_lvt l=20n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ncp pd ib_ref e_c vss nmos_lvt l=80n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ncs e_c vdd vss vss nmos_lvt l=20n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npd pd pd vdd vdd pmos_lvt l=80n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Npm ib_out pd vdd vdd pmos_lvt l=80n nfin=4 m=3 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Cw_pd pd vss 0.15f
Cw_e_d e_d vss 0.15f
Cw_e_c e_c vss 0.15f
.ends dfe_bias
