# ORFS design configuration of rx_logic, the synthesised logic of kascaderx, on the kit's stock
# asap7 platform. flow/flow.py runs the stock flow with it:
#   make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<run folder> finish
# Paths count from this file's folder, so the flow runs from any folder (a copy of the project too).
FLOW_DIR              := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR           := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export PLATFORM        = asap7
export DESIGN_NAME     = rx_logic
export DESIGN_NICKNAME = rx_logic

# SystemVerilog through Yosys's built-in slang front end; every module under rtl/ is the logic's.
export SYNTH_HDL_FRONTEND  = slang
export VERILOG_FILES       = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(PROJECT_DIR)/rtl
export SDC_FILE            = $(FLOW_DIR)/rx_logic.sdc

# The plain flip-flop: the registers without an asynchronous reset map, by the mapper's own
# choice, onto the kit's only flip-flop with a true output, DFFHQx4 (area 0.365 um2, clock-pin
# energy 0.48 fJ a cycle at the slow corner's smallest table entry), where DFFHQNx1 (0.292 um2,
# 0.39 fJ) and an inverter do the same work; nothing here needs the x4 drive. So DFFHQx4 is not
# used. The platform sets its list of cells not to use after this file is read, so the list is
# the platform's own (its config.mk) with that cell added, held with override.
#
# AO221x1 and AO221x2 are not used either: the detailed router's M2 end-of-line keep-out between
# the wires that reach their adjacent input pins B2, B1 and C was the last thing it cleared. With
# them (bench flow on the configuration of commit 0866504) its iterations ended at
# 878 / 134 / 81 / 6 / 6 markers, and a stubborn-tiles iteration then took 8.5 CPU minutes and
# 3.7 GB to clear the last 6, all at AO221x1 cells; the detailed router took 19.7 of the bench's
# 25.7 CPU minutes. Without them (AOI221 takes their place; `make sim BENCH=flow CORNER=tt` on
# commit a917436): 4,769 cells, 827 / 99 / 50 / 4 / 4 / 0 markers, the stubborn iteration 106 CPU s,
# the detailed router 9:56 of CPU, the bench 1,002 CPU s, 0 violations and every slack met. Leaving OA211x2 out too ends the routing without a stubborn iteration but costs
# as much again in the repair after global routing and 27 ps of setup slack: not taken
# (docs/notes/flow-route-cost.md).
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* DFFHQx4_ASAP7_75t_R \
                                 AO221x1_ASAP7_75t_R AO221x2_ASAP7_75t_R

# Synthesis maps and sizes against the slow library (the kit's SS, 0.63 V, 100 C): the paths are
# short, and the slow corner is where setup binds. (The platform's default corner is the fast one.)
export CORNER              = WC

# Placement, tree and repair see both corners at once: setup is repaired at the slow library and
# hold at the fast one (the kit's FF, 0.77 V, 25 C). read_liberty.tcl reads <NAME>_LIB_FILES for
# each name in CORNERS.
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)

# Hold is repaired to 20 ps of margin (the library's units, ps), so that the routed layout's hold
# slack at the fast corner stays above zero after extraction moves the wire loads; setup keeps
# 10 ps. Both are slack the repair aims for, not part of the checks the figures report.
export HOLD_SLACK_MARGIN   = 20
export SETUP_SLACK_MARGIN  = 10

# Size: some 510 flip-flops and 1,500 gates, about 400 um2 of cells; a square core at 40 %
# utilisation leaves room for the hold buffers and the two clock trees. Pins on all four sides.
export CORE_UTILIZATION    = 40
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = 2
export PLACE_DENSITY       = 0.60
