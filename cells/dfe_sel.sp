* dfe_sel: the DFE's speculative selection after the SR latches, one a half (levels/rx_lane.sp:
* xsle after de and ne on ckd, xslo after do and no on ckd_b).
*
* Ports: a_n   the +h slicer's q_n (de or do: its threshold at +h, right where the previous bit is 1)
*        b_n   the -h slicer's q_n (ne or no: threshold at -h, right where the previous bit is 0)
*        s     the other half's selected decision, the previous bit (rail to rail)
*        en    dfe_en (static): low passes a whatever s is, so the first mode's data path is the
*              +h slicer's with the DFE's devices in place
*        q     the selected decision, to the half's demultiplexer and to the other half's s
*        vdd vss
* The blocks page "kascaderx blocks and ports" suggests `a_p a_n b_p b_n s q`: this cell takes
* the two q_n alone (an AOI gate on the q_n gives the q_p polarity in one stage, so q_p is not
* needed) and adds en.
*
* Function: q = a if (s or not en) else b, with a = not a_n, b = not b_n.
*
* Topology (16 transistors, static CMOS):
*   enb = not en            inverter (static; 1n/1p)
*   sb  = nor(s, enb)       the select's low side: high only with en high and s low
*   sh  = not sb            the select's high side
*   q   = aoi22(a_n, sh, b_n, sb) = not(a_n.sh + b_n.sb): with sh high q = not a_n = a, with sb
*         high q = not b_n = b.
* The data path (slicer q_n to q) is the one AOI stage, since it is the budget's path: the
* selected output for bit n settles the slicer's clock-to-output plus this stage after its clock
* and must be captured by the demultiplexer's shift register about half a period after that
* clock's rise (the timing note "DFE selection timing"). The select path (s to q: nor, inverter,
* AOI) takes two stages more, and has about one UI of slack: the other half's decision settles
* half a period before this half's data, and a change of s ends this half's valid window rather
* than starting it. While s changes, sb moves one inverter before sh, so for that inverter's delay
* both are low (q high) or both high; either happens only as s changes, at the end of the
* window, never inside it.
*
* Sizes: the AOI22 drives one flip-flop input (cells/dff.sp: 1 + 1 fins), the other half's nor
* input (1 + 2 fins) and about 1.2 fF of wire: 2 fins on every AOI device, so that each pull-down
* stack of two and each pull-up pair in series have about one 1-fin device's drive into about
* 2 fF, for a stage delay near a slicer output inverter's. Its a_n / b_n input is 2n + 2p fins on
* the slicer's q_n, the flip-flop input (1n + 1p) that q_p drove in the first mode plus 2 fins.
* Measured (benches/design/dfe_sel_timing.py, schematic, commit ba44159's cells; design note "DFE
* selection timing"): the slicer's clock-to-output into it, largest, 32.2 / 42.4 / 26.0 ps at tt /
* ss / ff; the data path (q_n to q) 22.3 / 31.0 / 17.2 ps; the select path (s to q) 38.5 / 53.0 /
* 29.5 ps. The nor (1-fin nmos, 2-fin pmos in series for the rise) and
* the sh inverter (2n/2p) drive the AOI's select gates (4 fins each side). All lvt, l = 20 nm
* (the slicer's latch is lvt; the data path sits in the budget).
* Every internal net carries its 0.15 fF local wire load; the ports' wires are the level above's.
.subckt dfe_sel a_n b_n s en q vdd vss
Nenb_n enb en vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
* sb = nor(s, enb)
Nsb_n1 sb s vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nsb_n2 sb enb vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nsb_p1 sb_m s vdd vdd pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nsb_p2 sb enb sb_m vdd pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
* sh = not sb
Nsh_n sh sb vss vss nmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nsh_p sh sb vdd vdd pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
* q = not(a_n.sh + b_n.sb)
Nq_na q a_n q_ma vss nmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nq_nsh q_ma sh vss vss nmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nq_nb q b_n q_mb vss nmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nq_nsb q_mb sb vss vss nmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nq_pa q_mp a_n vdd vdd pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nq_psh q_mp sh vdd vdd pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nq_pb q b_n q_mp vdd pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nq_psb q sb q_mp vdd pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Cw_enb enb vss 0.15f
Cw_sb sb vss 0.15f
Cw_sb_m sb_m vss 0.15f
Cw_sh sh vss 0.15f
Cw_q_ma q_ma vss 0.15f
Cw_q_mb q_mb vss 0.15f
Cw_q_mp q_mp vss 0.15f
.ends dfe_sel
