export PLATFORM = sky130hd
export DESIGN_NAME = $(LOGIC_TOP)
export DESIGN_NICKNAME = logic
export VERILOG_FILES = $(LOGIC_RTL)
export SDC_FILE = $(LOGIC_FLOW)/constraint.sdc

# the stock reader rejects typed function headers, so the RTL goes through read_slang
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# abc wants its delay target in ps, and the stock reading of the SDC would give it ns
export ABC_CLOCK_PERIOD_IN_PS = 390625

# yosys's generic abc pass spends minutes in &fraig on the multipliers, and the
# liberty mapping that follows does the work anyway
export SYNTH_ARGS = -noabc

# the platform's latch map, and set/reset flip-flops for registers loaded under reset
# (override, since the platform sets the variable after this file)
override export LATCH_MAP_FILE = $(LOGIC_FLOW)/register_map.v

# the flow repairs both Liberty corners, not only the typical one
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
# at 1.6 V the cold slow corner is the slower one
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# a sparse core: at 35 % and 0.5 detailed routing started from 10,100 violations and took
# 54 CPU-minutes, at 20 % and 0.3 from 7,400 and 23
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.3

# ripple adders from Yosys's own map; the stock Kogge-Stone map only adds cells at this clock
export SYNTH_OPERATIONS_ARGS = -booth

# timing-driven placement gains nothing at this clock, and routability-driven placement
# left as many violations after the first detailed-routing pass
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# each antenna pass after detailed routing repeats pin access and routing; the diodes
# placed after global routing stay
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# no IR-drop analysis in the final report
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
