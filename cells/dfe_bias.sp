* dfe_bias: the bias of the DFE mode's three slicers (ne, no, xe in levels/rx_lane.sp), a copy of
* one slicer's bias current from bias_gen's ib_slc, mirrored three times into ib_out.
*
* Ports: ib_ref  bias_gen's ib_slc (the gate and drain of the first four slicers' bias diodes;
*                this cell only puts a gate on it)
*        ib_out  the three DFE slicers' shared ib (each ends it in its own bias diode)
*        vdd vss
*
* Why a copy and not bias_gen's own branch: ib_slc comes from a mirror of bias_gen's replica
* diode sized for four slicers (cells/bias_gen.sp, branch 3: 6 fins against the 3-fin diode,
* 1.5 fins of output a slicer), so seven slicers on it would each get 4/7 of their current, and
* three more would need 4.5 fins of output: no whole number. Here an nmos of one slicer's bias
* diode (cells/slicer.sp: nmos_lvt l=80n nfin=1 m=30 over its 30-unit switch, gate on vdd) with
* its gate on ib_slc carries the current one of those diodes carries, a pmos diode takes it and a
* pmos of three times its fins gives three such currents to the three slicers' diodes. bias_gen
* and the four slicers on ib_slc are as before but for this cell's gate on ib_slc.
*
* Topology and sizes (four transistor instances, two of them m=30 and one m=3):
*   Ncp    nmos_lvt l=80n nfin=1 m=30, gate ib_ref: the slicer diode's copy; its drain sits on the
*          pmos diode (about vdd less 0.3 V) where the slicer's diode sits at its own gate
*          voltage: the copy's longer drain voltage costs a few % of current through its output
*          conductance at l=80n. Measured (benches/design/dfe_bias_op.py CORNER, schematic,
*          operating point, no mismatch, commit 995197e's cells): the four slicers on ib_slc
*          10.970 / 7.083 / 16.253 uA each, the three on ib_dfe 11.116 / 7.260 / 16.562 uA, 1.33 /
*          2.50 / 1.90 % more, at tt / ss / ff (their trim and threshold steps so that much
*          larger).
*   Ncs    nmos_lvt l=20n nfin=1 m=30, gate vdd: the copy of the slicer diode's switch.
*   Npd    pmos_lvt l=80n nfin=4: the diode, about 3 uA a fin at tt (11 uA), so its source-gate
*          voltage stays near threshold and the mirror's output (ib_out at the slicers' diode
*          voltage) keeps it in saturation.
*   Npm    pmos_lvt l=80n nfin=4 m=3: three times the diode, one for each slicer.
* Every internal net carries its 0.15 fF local wire load; the ports' wires are the level above's.
.subckt dfe_bias ib_ref ib_out vdd vss
Ncp pd ib_ref e_c vss nmos_lvt l=80n nfin=1 m=30 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ncs e_c vdd vss vss nmos_lvt l=20n nfin=1 m=30 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npd pd pd vdd vdd pmos_lvt l=80n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Npm ib_out pd vdd vdd pmos_lvt l=80n nfin=4 m=3 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Cw_pd pd vss 0.15f
Cw_e_c e_c vss 0.15f
.ends dfe_bias
