# sdc_readback.tcl: flow/rx_logic.sdc read by OpenROAD's timer on the synthesised rx_logic.
# flow/sdc.py (bench sdc) runs it after the stock flow's synthesis target:
#   openroad -exit -no_init flow/sdc_readback.tcl
# with, in the environment: RESULTS (the flow's results folder, holding 1_synth.odb), SDC
# (flow/rx_logic.sdc), SLOW_LIBS (the kit's SS Liberty list, as the flow read it) and
# PLATFORM_TCL (the platform's Liberty message settings).
# It prints "sdc_clock NAME PERIOD PORT..." for each clock the timer holds (the period in the
# library's ps, the ports the clock is defined on), the timer's own set-up check between two
# marks, and "sdc_readback done" last. A value the timer cannot give stops it with an error.

foreach var {RESULTS SDC SLOW_LIBS PLATFORM_TCL} {
    if {![info exists ::env($var)] || $::env($var) eq ""} { error "sdc_readback: $var is not set" }
}
source $::env(PLATFORM_TCL)
foreach f $::env(SLOW_LIBS) { read_liberty $f }
set odb $::env(RESULTS)/1_synth.odb
if {![file exists $odb]} { error "sdc_readback: no synthesised netlist ($odb)" }
read_db $odb
read_sdc $::env(SDC)

foreach c [all_clocks] {
    set ports {}
    foreach s [get_property $c sources] { lappend ports [get_full_name $s] }
    puts "sdc_clock [get_full_name $c] [get_property $c period] [join [lsort $ports] { }]"
}
# Nothing may be left untimed: unconstrained endpoints, clocks without a source, loops and
# multiply-clocked registers print here; nothing is printed when all is timed.
puts "sdc_check_setup_begin"
check_setup -verbose
puts "sdc_check_setup_end"
puts "sdc_readback done"
