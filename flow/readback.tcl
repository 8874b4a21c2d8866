# readback.tcl: the routed rx_logic read back into OpenROAD's timer, one session, both corners.
# flow/flow.py runs it after the stock flow has finished:
#   openroad -exit -no_init flow/readback.tcl
# with, in the environment: RESULTS (the flow's results folder), SDC (flow/rx_logic.sdc),
# SLOW_LIBS and FAST_LIBS (the kit's SS and FF Liberty lists, as the flow read them),
# PLATFORM_TCL (the platform's Liberty message settings).
# It prints one line a figure, "readback NAME VALUE", and nothing it prints is a default: a
# value the timer cannot give stops the script with an error, which flow.py reports as a failure.
# Times from the timer are in the library's ps, power in W, area in um2.

proc figure {name value} { puts "readback $name $value" }

foreach var {RESULTS SDC SLOW_LIBS FAST_LIBS PLATFORM_TCL} {
    if {![info exists ::env($var)] || $::env($var) eq ""} { error "readback: $var is not set" }
}
source $::env(PLATFORM_TCL)

define_corners slow fast
foreach f $::env(SLOW_LIBS) { read_liberty -corner slow $f }
foreach f $::env(FAST_LIBS) { read_liberty -corner fast $f }
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
# The routed layout's parasitics, extracted by the flow's last step with the platform's OpenRCX
# rules (the kit has one RC set, so both corners read the same file).
set spef $::env(RESULTS)/6_final.spef
if {![file exists $spef]} { error "readback: no extracted parasitics ($spef)" }
read_spef -corner slow $spef
read_spef -corner fast $spef

# The two clock periods the timer holds.
foreach clk {ck2g ck500m} {
    set c [get_clocks $clk]
    if {[llength $c] != 1} { error "readback: clock $clk not defined" }
    figure period_$clk [get_property $c period]
}

# Worst slack at each corner, setup (max) and hold (min), over every path group.
foreach corner {slow fast} {
    foreach {kind mm} {setup max hold min} {
        set paths [find_timing_paths -path_delay $mm -corner $corner -group_path_count 1 -sort_by_slack]
        if {[llength $paths] == 0} { error "readback: no $kind path at $corner" }
        figure ${kind}_slack_$corner [get_property [lindex $paths 0] slack]
        figure ${kind}_endpoint_$corner [get_full_name [get_property [lindex $paths 0] endpoint]]
    }
}
# Nothing may be left untimed: the timer's own set-up checks (unconstrained endpoints, clocks
# without a source, loops, multiply-clocked registers) print nothing when all is timed.
puts "readback_check_setup_begin"
check_setup -verbose
puts "readback_check_setup_end"

# The derate the timer applies, measured on it: the worst setup path's data arrival at the slow
# corner, then the same endpoint's arrival with the late derate taken back to 1, and likewise the
# worst hold path's arrival at the fast corner with the early derate at 1. The ratio of the two
# arrivals, less one, is the derate on every delay of the path (clock and data, cells and nets).
# The paths read start at a register of ck2g: a port's external delay and ck500m's source
# latency (td) carry no derate and would dilute the ratio.
proc reg_path {mm corner} {
    foreach p [find_timing_paths -path_delay $mm -corner $corner -group_path_count 500 -sort_by_slack] {
        set sp [get_full_name [get_property $p startpoint]]
        set ck [get_property $p startpoint_clock]
        if {[string first / $sp] < 0 || $ck eq "" || [get_full_name $ck] ne "ck2g"} { continue }
        return $p
    }
    error "readback: no path from a ck2g register ($mm, $corner)"
}
proc arrival_to {endpoint mm corner} {
    set p [lindex [find_timing_paths -to $endpoint -path_delay $mm -corner $corner -group_path_count 1] 0]
    set pts [get_property $p points]
    if {[llength $pts] == 0} { error "readback: a path to $endpoint has no points" }
    return [get_property [lindex $pts end] arrival]
}
set p [reg_path max slow]
set end [get_property $p endpoint]
set a_late [arrival_to $end max slow]
set p [reg_path min fast]
set end_h [get_property $p endpoint]
set a_early [arrival_to $end_h min fast]
set_timing_derate -late 1.0
set_timing_derate -early 1.0
set a_late_0 [arrival_to $end max slow]
set a_early_0 [arrival_to $end_h min fast]
figure derate_late_pct [expr {100.0 * ($a_late / $a_late_0 - 1.0)}]
figure derate_early_pct [expr {100.0 * (1.0 - $a_early / $a_early_0)}]
# Restore the SDC's derates for the power and any later report.
read_sdc $::env(SDC)

# Size and power. Power at each corner first from the timer's activity defaults (the flow's
# report does the same), then, with ACTIVITY_VCD set, from the switching of a trained run: the
# gate-level replay's VCD (flow/activity.py) of every cell pin over the window, ACTIVITY_SCOPE
# its scope of the netlist.
set cells 0
set stdcells 0
set ties 0
set area 0.0
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    incr cells
    # tie cells: the kit's TIEHI / TIELO, which hold a constant input (an asynchronous
    # flip-flop's unused set or reset among them)
    if {[string match TIE* [$m getName]]} { incr ties }
    set a [expr {double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
    set area [expr {$area + $a}]
}
figure instances $cells
figure tie_cells $ties
figure instance_area_um2 $area
set core [$block getCoreArea]
figure core_area_um2 [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set die [$block getDieArea]
figure die_area_um2 [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]
foreach corner {slow fast} {
    puts "readback_power_begin $corner"
    report_power -corner $corner
    puts "readback_power_end $corner"
}
if {[info exists ::env(ACTIVITY_VCD)] && $::env(ACTIVITY_VCD) ne ""} {
    set vcd $::env(ACTIVITY_VCD)
    if {![file readable $vcd] || [file size $vcd] == 0} { error "readback: no activity file ($vcd)" }
    if {![info exists ::env(ACTIVITY_SCOPE)] || $::env(ACTIVITY_SCOPE) eq ""} {
        error "readback: ACTIVITY_SCOPE is not set"
    }
    read_vcd -scope $::env(ACTIVITY_SCOPE) $vcd
    # The share of the design's pins that the file annotated: the timer's own count of the pins
    # of every cell and every port that take an activity, by where it came from (vcd: the file;
    # unannotated: the timer's propagation). flow.py reads the rows.
    puts "readback_activity_annotation_begin"
    report_activity_annotation
    puts "readback_activity_annotation_end"
    foreach corner {slow fast} {
        puts "readback_power_activity_begin $corner"
        report_power -corner $corner
        puts "readback_power_activity_end $corner"
    }
}
puts "readback_area_begin"
report_design_area
puts "readback_area_end"
puts "readback_cell_usage_begin"
report_cell_usage
puts "readback_cell_usage_end"
puts "readback done"
