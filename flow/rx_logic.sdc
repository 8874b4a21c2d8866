# rx_logic.sdc: timing constraints of rx_logic, the synthesised logic of kascaderx.
# Units are the asap7 libraries': ps and fF. Read by the stock flow at every step (flow/config.mk)
# and again by flow/readback.tcl on the routed layout, which prints the figures.
current_design rx_logic

# ------------------------------------------------------------------------------------ the lane's
# Measured on the lane's own circuits at the specification's corners (schematic, ngspice):
# `benches/design/dig_demux.py CORNER 40 div`, the four demultiplexers (levels/demux_1to4.sp)
# with ck2g and ck500m from a chain of four div2 cells, each stream loaded by 1 fF; the figures
# of each corner are in the datasheet's section "Demultiplexers". Each bound below is the
# fastest (ff) or slowest (ss) figure, rounded outward to the ps.
#   stream clock-to-output, from ck2g's falling vdd/2 crossing to the stream's: 26.9 ps (ff,
#   a rising output) to 65.7 ps (ss, a falling output)
set tco_min       26
set tco_max       66
#   td, from a rising crossing of ck2g to the rising crossing of ck500m in that ck2g cycle (the
#   two div2 stages): 36.7 ps (ff) to 59.7 ps (ss)
set td_min        36
set td_max        60
#   20-80 % transition times at the logic's pins: clocks 4.4 ps (ck500m falling, ff) to 18.1 ps
#   (ck2g rising, ss); streams 6.6 ps (ff) to 15.4 ps (ss)
set tr_clk_min    4
set tr_clk_max    19
set tr_stream_min 6
set tr_stream_max 16
# (The libraries the flow times with are the kit's SS at 0.63 V and FF at 0.77 V, both beyond
# the specification's 0.665 and 0.735 V: the logic's side of each path is timed wider than
# the lane's side was measured.)

# ---------------------------------------------------------------------------------------- clocks
# ck2g: the 2 GHz stream clock, ck500m: the 500 MHz word clock. Both come out of the lane's one
# divide-by-two chain (ckd / 4 = ck2g, ck2g / 4 = ck500m), so they are synchronous: ck500m rises
# once every four rising edges of ck2g, td after one of them. The two clocks below share their
# time origin, and td is ck500m's source latency, early td_min and late td_max: that states the
# relation the logic relies on (rtl/rx_deser.sv), and nothing else.
set t_stream 500.0
set t_word   2000.0
create_clock -name ck2g   -period $t_stream -waveform [list 0 [expr {$t_stream / 2}]] [get_ports ck2g]
create_clock -name ck500m -period $t_word   -waveform [list 0 [expr {$t_word / 2}]]   [get_ports ck500m]
set_clock_latency -source -early $td_min [get_clocks ck500m]
set_clock_latency -source -late $td_max [get_clocks ck500m]
# Jitter of the divided clocks (the interpolator's dither and the dividers' own noise are a few
# ps; this keeps 10 ps for setup and 5 ps for hold).
set_clock_uncertainty -setup 10 [all_clocks]
set_clock_uncertainty -hold 5 [all_clocks]
set_input_transition -min $tr_clk_min [get_ports {ck2g ck500m}]
set_input_transition -max $tr_clk_max [get_ports {ck2g ck500m}]

# On-chip variation: every cell and net delay, data and clock, 5 % early and 5 % late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ------------------------------------------------------------------- the crossing inside rx_deser
# The holding registers hold_d, hold_e and hold_x (ck2g) load only when ld is high, one ck2g cycle in
# four, at the ck2g edge two edges after the one that ck500m follows; the word registers (ck500m)
# take them at the next ck500m edge, two ck2g periods later, and the holding registers change
# again two ck2g periods after that (rtl/rx_deser.sv, "Clock relation relied on"). So setup has
# two ck2g periods from the launch, not one (-setup 2 counted in the launch clock's periods), and
# the hold check belongs to the load four ck2g edges after the launch, not the next edge (-hold 3
# in the launch clock's periods). The paths are these 80 registers' Q to the 80 word, edge and
# error-word registers and nothing else (no other ck2g register reaches a ck500m register). The
# logic bench's order checks (benches/logic.py) show that the word carries the bits of the
# holding register (and its DFE cases that the error word carries the error samples).
set hold_regs [get_cells {u_deser.hold_d* u_deser.hold_e* u_deser.hold_x*}]
set_multicycle_path -setup 2 -start -from $hold_regs -to [get_clocks ck500m]
set_multicycle_path -hold 3 -start -from $hold_regs -to [get_clocks ck500m]

# ---------------------------------------------------------------------------------------- inputs
# The streams d_0..d_7 and e_0..e_7 (and the DFE mode's error streams x_0..x_3, from a
# demux_1to4 like d's) are launched by the demultiplexers' output registers on
# ck2g's falling edge (levels/demux_1to4.sp) from the same ck2g net that reaches the ck2g pin
# here, and are sampled on ck2g's rising edge.
set streams [get_ports {d_* e_* x_*}]
set_input_delay -clock ck2g -clock_fall -max $tco_max $streams
set_input_delay -clock ck2g -clock_fall -min $tco_min $streams
set_input_transition -min $tr_stream_min $streams
set_input_transition -max $tr_stream_max $streams

# The register port's master, the word's user and the register read-back sit beside this
# block on the chip's balanced word clock: their registers see ck500m when this block's do. So
# their delays count from the clock's arrival at this block's registers (at each corner, after
# the tree), not from its edge at the pin: -reference_pin names one register clock pin of the
# domain (the first by name; the tree keeps every leaf within its skew of it). Before the tree
# the clock is ideal and the reference is its edge.
set ref500 {}
foreach pin [all_registers -clock ck500m -clock_pins] { lappend ref500 [get_full_name $pin] }
set ref500 [get_pins [lindex [lsort $ref500] 0]]
# The master's registers use up to half the period for their clock-to-output and the wire, and
# change no earlier than a register's fastest clock-to-output (20 ps) after the clock.
set reg_in [get_ports {reg_wr reg_addr* reg_wdata*}]
set_input_delay -clock ck500m -reference_pin $ref500 -max [expr {$t_word / 2}] $reg_in
set_input_delay -clock ck500m -reference_pin $ref500 -min 20 $reg_in
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $reg_in

# rst_n is asynchronous: it clears two registers of each domain at once, which reset the rest
# (some asynchronously, most at their clock edges), and its release reaches each domain through
# those two (rtl/rx_logic.sv), so only those four registers' reset pins see it. Its release is bounded to one word period from the pin, and it keeps no hold
# check (a release at any time is resolved by the two registers).
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports rst_n]
set_input_delay -clock ck500m 0 [get_ports rst_n]
set_max_delay $t_word -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# --------------------------------------------------------------------------------------- outputs
# The word goes to the port's user, who registers it on the same word clock: half the period is
# left for the wire and that register's set-up; its hold is taken as zero.
# The codes (boost, the slicers' trims, the front end's trim tfe, the edge clock's skew trim tsk,
# cal, and the interpolator code decoded into its 20 current-cell enables pi_ip_0 .. pi_qm_e) go to the lane's analog blocks,
# which have no clock: a code must settle within half a word period, and the lane takes any order
# of its bits (a code changes at most once every cdr_filter update or calibration step, many words
# apart; the 20 enables come from one register of ck500m, rtl/pi_decode.sv).
# tx_idle (the front end's calibration runs) goes to the link layer beside this block, on the
# word clock, like the word.
# reg_rdata goes back to the register port's master, on the word clock.
set outs [all_outputs]
set_output_delay -clock ck500m -reference_pin $ref500 -max [expr {$t_word / 2}] $outs
set_output_delay -clock ck500m -reference_pin $ref500 -min 0 $outs
# Loads: a code bit drives about 10 um of wire (2 fF, levels/rx_clocks.sp) and the gates it sets
# (an enable's current-cell switch in each of the two interpolator slices, a slicer's trim
# switches, or the skew trim's switches on cke_b, about 1 fF; the DFE mode's codes alike: h and
# the trims of ne, no, xe a slicer's DAC switches, lv the error slicer's, dfe_en the two dfe_sel
# cells' enables); the word and the read data drive a register's pin and a short wire.
set_load 3.0 [get_ports {b1_* b2_* cal tde_* tdo_* tee_* teo_* tfe_* tsk_* pi_* dfe_en h_* lv_*
                         tne_* tno_* txe_*}]
set_load 1.5 [get_ports {word* reg_rdata* tx_idle}]
