# pdn.tcl: the power grid of rx_logic (PDN_TCL in flow/config.mk), the kit's asap7 standard-cell
# grid (its openRoad/pdn/grid_strategy-M1-M2-M5-M6.tcl: the same nets, layers, widths, pitches
# and offsets) with one change: the cuts that join each row's M1 rail to the M2 rail drawn over
# it are spaced 0.54 um apart along the rail, not packed at the cut layer's minimum pitch
# (0.036 um).
#
# Why: packed, the two rails of each of the 66 rows carry 988 cuts each, 130,000 fixed cuts in a
# 36 um core, ten times the cells' 13,800 pins; the detailed router and its pin access check every
# cut near every via they try (docs/notes/flow-route-cost.md). At 0.54 um (the rails'
# own pitch, two rows, a multiple of the 0.036 um M1 track) a rail keeps 66 cuts; a cell's
# current runs at most 0.27 um along its M1 rail to the next cut, and the whole logic draws 3 to
# 5 mA (2.25 to 3.59 mW at the fast library, 0.77 V, bench flow's power report), so the
# resistance this adds is small beside the rails' own.

add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDDPE$}
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDDCE$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VSSE$}
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Rails on M1 and M2 along the rows, stripes on M5 (vertical) and M6 (horizontal), pins on M6.
define_pdn_grid -name {top} -voltage_domains {CORE} -pins {M6}
add_pdn_stripe -grid {top} -layer {M1} -width {0.018} -pitch {0.54} -offset {0} -followpins
add_pdn_stripe -grid {top} -layer {M2} -width {0.018} -pitch {0.54} -offset {0} -followpins
add_pdn_stripe -grid {top} -layer {M5} -width {0.12} -spacing {0.072} -pitch {5.4} -offset {0.300}
add_pdn_stripe -grid {top} -layer {M6} -width {0.288} -spacing {0.096} -pitch {5.4} -offset {0.513}
add_pdn_connect -grid {top} -layers {M1 M2} -cut_pitch {0.54}
add_pdn_connect -grid {top} -layers {M2 M5}
add_pdn_connect -grid {top} -layers {M5 M6}
