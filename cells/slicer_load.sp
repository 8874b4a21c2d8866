* slicer_load: the slicer's input side, as a bench load for the pulse and step runs of channel
* and front end (kascaderx/pulse.py write_deck). Not a cell of the IP: rx_lane instantiates the
* whole slicer (cells/slicer.sp), and so does every other bench; this file is a bench's load,
* as bench pi's clock-pin load of the slicers is (kascaderx/pi_meas.py slicer_clock_pins), made of
* the slicer's own transistors as cells/slicer.sp draws them, under the same device names, so that
* a die's draws under rx_lane's xsde. .. xseo. land on the same devices
* (kascaderx/slicer_load.py maps them: kept, merged, dropped).
*
* Ports: in_p in_n (data, the equaliser output), ck (from clk_buf), cal (the calibration line,
* low in the pulse runs), ib (the slicer's own leg of bias_gen), vdd, vss. The trim code is fixed at the zero
* trim, 32 (t_5 high, t_0..t_4 low): the code the pulse runs give every slicer.
*
* Topology: the slicer's StrongARM core, its output inverters, its calibration switch with its
* inverter and its bias diode, each as drawn; the trim DAC at code 32 with its cells merged by
* state. The pulse decks read the slicer input (in_p, in_n: the equaliser's output net), never
* the slicer's decision; what reaches the input from a slicer is its gate and junction load and
* the StrongARM's kickback through the input pair, which depend on the core's nodes (tl, di_p,
* di_n, so_p, so_n), on what loads them and on the currents the trim DAC draws from di_p and
* di_n while ck is low and during the evaluation. So:
*
* Kept as drawn (29 devices, lines equal to the cell's but for the trim gates tied below):
* - the StrongARM core (13: tail, input pair, cross-coupled pairs, precharge, equalisers):
*   every node the kickback comes from;
* - the output inverters (Nbu_*, 4): the gate load on so_p/so_n, and their drains on sb_p/sb_n
*   with the cell's wires, so that their gate-drain charge moves with the decision as in the
*   cell;
* - the calibration switch and its inverter (Ncal_*, 4): the switch's gate, junction and
*   overlap load on in_p/in_n, off as in the pulse runs (cal low, calb high from its inverter);
* - the bias diode (Nib, Nib_s) and its decoupling capacitor Cdec: each of bias_gen's slicer legs
*   ends in one, as in the lane, so the trim sources' gate voltage is the cell's;
* - bit 5 of the trim DAC (Ntr_5p, Ntr_5n and their switches and parks, 6): at code 32 it is
*   one cell a side, nothing to merge; its gates on the code lines (t_5, tb_5) are tied to the
*   levels code 32 puts there (t_5 = vdd, tb_5 = vss).
* Merged by state (36 devices of the cell into 6, kascaderx/slicer_load.py MERGED): at code 32
* the fixed cell and bits 0..4 sink 1 + 31 = 32 units from di_p and are parked on the di_n side.
* Each group of parallel devices in one state becomes one device of the summed multiplier, same
* l, nfin and diffusion a unit, the same gate level:
* - Nmtr_p: the six sources on di_p (Ntr_fp, Ntr_0p..Ntr_4p; 1+1+2+4+8+16 = 32 units, on),
*   Nmtr_sp their switches (Ntr_sfp, Ntr_s0p..Ntr_s4p; 32 units, gate vdd: on) and Nmtr_kp their
*   parks (Ntr_kfp, Ntr_k0p..Ntr_k4p; 6 fins, gate vss: off), on one node e_mp;
* - Nmtr_n: the six sources on di_n (Ntr_fn, Ntr_0n..Ntr_4n; 32 units, parked: source held near vdd
*   by Nmtr_kn, Ntr_kfn and Ntr_k0n..Ntr_k4n, 6 fins, gate vdd), Nmtr_sn their switches (Ntr_sfn,
*   Ntr_s0n..Ntr_s4n; 32 units, gate vss: off), on one node e_mn.
*   The load on di_p and di_n is kept: the same 64 units of drain junction and overlap on each
*   (32 merged + 32 of bit 5), the same 32 units of current from each at code 32 (the sources
*   and their switches scale together, unit for unit, so the merged source node sits where each
*   cell's did and the summed current is the cell's), the same 64 units of gate on ib, the same
*   park fins from the parked nodes to vdd. The six source nodes of a side become one, with the
*   six wires' 0.9 fF (6 x 0.15 fF): that node only carries the switches' static current.
*   A die's draws on the merged devices: each carries the unit-weighted mean of its parts' draws
*   (kascaderx/slicer_load.py load_draws), which holds their summed current to first order.
* The threshold DAC at code 0 (h_0..h_5 low, so its enable en low): its two switches onto di_p
*   and di_n (Nh_ap, Nh_an, nmos_slvt 2 fins each, off) kept as drawn with en tied to vss, their far nodes
*   hxp, hxn with the cell's wires; the rest of the DAC lies behind those off switches (its
*   sources, their switches and parks on static nodes, the sign switches, the code logic) and is
*   dropped (38 devices).
* Dropped (20 devices of the core's cell and 50 of the threshold DAC; their draws dropped by name,
* kascaderx/slicer_load.py DROPPED):
* - the NOR latch (Nnr_*, 8): it sits behind the output inverters and only holds the decision,
*   which the pulse runs do not read; what it gave the core was the gate load on sb_p/sb_n,
*   two stages from the input, reaching so_p/so_n only through the inverters' 1- and 2-fin
*   gate-drain overlap;
* - the trim code inverters (Ntb_*, 12): their outputs are static at code 32; the switch and
*   park gates they drove are tied to the same levels here, and t_0..t_5 lose their ports.
* Wires: the cell's 0.15 fF on every node kept (in_p, in_n scaled with wsens, as in the cell);
* 0.9 fF on e_mp and e_mn (the six merged nodes' wires a side); none on the nodes dropped.
*
* Devices: 37 against the cell's 125, so a pulse deck holds 249 against 649 (35 against 85 before
* the threshold DAC: the figures below are of that load).
* Figures (schematic, ngspice; design note "Pulse decks: the slicers' input-side load"), this
* load (commits 8ca6e35, 468ea62) against four whole slicers (commit dae3399), side by side:
*   die 1 at tt, boost codes 0..3 (bench lane's pulse runs, driven by the same calls): 136.0
*   against 229.5 CPU s, 6325 time points a deck in both; the slicer-input waveform over the
*   reference window and the pulse at most 0.059 mV apart, the extracted pulse 0.069 mV;
*   bench model at ss (make sim BENCH=model CORNER=ss): bench_cpu_s 235.3 against 298.1,
*   cpu_pulse_s 98.5 against 159.6; eye_height_mv 240.069 against 240.017; the waveform at most
*   0.030 mV apart, the pulse 0.039 mV.
* The decks' own time-step error is 2.6 to 3.8 mV (design note "Link model: what the pulse runs
* cost, and the cheaper runs that were tried"). Bench lane checks the load at one boost code at
* each corner against whole slicers (pulse_load_error_mv, bound pulse_load_bound_mv = 0.5 mV;
* kascaderx/pulse.py load_check), die 1 at the picked code: tt, code 1, 0.052 mV (pulse
* 0.067 mV); ss, code 1, 0.034 (0.048); ff, code 2, 0.073 (0.091); 22 to 29 CPU s each.
.subckt slicer_load in_p in_n ck cal ib vdd vss

* StrongARM core, as drawn.
Ntail tl ck vss vss nmos_lvt l=20n nfin=12 aseo=8.748e-15 adeo=8.748e-15 pseo=7.02e-07 pdeo=7.02e-07
Nin_p di_p in_p tl vss nmos_slvt l=20n nfin=16 aseo=1.166e-14 adeo=1.166e-14 pseo=9.18e-07 pdeo=9.18e-07
Nin_n di_n in_n tl vss nmos_slvt l=20n nfin=16 aseo=1.166e-14 adeo=1.166e-14 pseo=9.18e-07 pdeo=9.18e-07
Ncc_p so_p so_n di_p vss nmos_lvt l=20n nfin=10 aseo=7.29e-15 adeo=7.29e-15 pseo=5.94e-07 pdeo=5.94e-07
Ncc_n so_n so_p di_n vss nmos_lvt l=20n nfin=10 aseo=7.29e-15 adeo=7.29e-15 pseo=5.94e-07 pdeo=5.94e-07
Npc_p so_p so_n vdd vdd pmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npc_n so_n so_p vdd vdd pmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npr_sp so_p ck vdd vdd pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Npr_sn so_n ck vdd vdd pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Npr_dp di_p ck vdd vdd pmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npr_dn di_n ck vdd vdd pmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Neq_d di_p ck di_n vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Neq_s so_p ck so_n vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07

* Output inverters, as drawn (the latch they drive is dropped).
Nbu_pn sb_p so_p vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nbu_pp sb_p so_p vdd vdd pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nbu_nn sb_n so_n vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nbu_np sb_n so_n vdd vdd pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07

* Calibration switch and its inverter, as drawn.
Ncal_in calb cal vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ncal_ip calb cal vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ncal_sn in_p cal in_n vss nmos_slvt l=20n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Ncal_sp in_p calb in_n vdd pmos_lvt l=20n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07

* Bias diode, as drawn.
Nib ib ib e_d vss nmos_lvt l=80n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nib_s e_d vdd vss vss nmos_lvt l=20n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Cdec ib vss {300f*cfac}

* Trim DAC bit 5 at code 32 (t_5 = vdd, tb_5 = vss): parked on di_p, sinking 32 units from di_n.
Ntr_5p di_p ib e_5p vss nmos_lvt l=80n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_5n di_n ib e_5n vss nmos_lvt l=80n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s5p e_5p vss vss vss nmos_lvt l=20n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s5n e_5n vdd vss vss nmos_lvt l=20n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k5p e_5p vss vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k5n e_5n vdd vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07

* Trim DAC fixed cell and bits 0..4 at code 32, merged by state: 32 units sinking from di_p,
* 32 units parked on di_n.
Nmtr_p di_p ib e_mp vss nmos_lvt l=80n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nmtr_sp e_mp vdd vss vss nmos_lvt l=20n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nmtr_kp e_mp vdd vdd vdd pmos_lvt l=20n nfin=1 m=6 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nmtr_n di_n ib e_mn vss nmos_lvt l=80n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nmtr_sn e_mn vss vss vss nmos_lvt l=20n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nmtr_kn e_mn vss vdd vdd pmos_lvt l=20n nfin=1 m=6 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07

* Threshold DAC at code 0: its switches onto di_p and di_n (Nh_ap, Nh_an), off with the code's
* enable en low (tied to vss here); what lies behind them is static and dropped, their far
* nodes hxn, hxp left with their wires (the decks' 1 GOhm shunts hold them).
Nh_an di_n vss hxn vss nmos_slvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nh_ap di_p vss hxp vss nmos_slvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07

* Wire loads: the cell's, on the nodes kept.
Cw_in_p in_p vss {0.15f*wsens}
Cw_in_n in_n vss {0.15f*wsens}
Cw_ck ck vss 0.15f
Cw_cal cal vss 0.15f
Cw_calb calb vss 0.15f
Cw_tl tl vss 0.15f
Cw_di_p di_p vss 0.15f
Cw_di_n di_n vss 0.15f
Cw_so_p so_p vss 0.15f
Cw_so_n so_n vss 0.15f
Cw_sb_p sb_p vss 0.15f
Cw_sb_n sb_n vss 0.15f
Cw_ib ib vss 0.15f
Cw_e_d e_d vss 0.15f
Cw_e_5p e_5p vss 0.15f
Cw_e_5n e_5n vss 0.15f
Cw_e_mp e_mp vss 0.9f
Cw_e_mn e_mn vss 0.9f
Cw_hxn hxn vss 0.15f
Cw_hxp hxp vss 0.15f
.ends slicer_load
