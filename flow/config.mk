flow_dir := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
project_dir := $(abspath $(flow_dir)..)

export DESIGN_NAME = nqc_control
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(project_dir)/rtl/*.sv))
export SDC_FILE = $(flow_dir)nqc_control.sdc
export SYNTH_HDL_FRONTEND = slang

# abc's target is clk's period in ps, since the sdc's first period is ref's
export ABC_CLOCK_PERIOD_IN_PS = 32000

# corners
# ss at 100 C and 1.60 V is the kit's nearest to the slow corner (ss, 105 C, 1.71 V), with the lower
# supply, and ff at -40 C and 1.95 V the nearest to the fast one (ff, -40 C, 1.89 V), with the higher
kit_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# the resizer would buffer every port with the delay cell clkdlybuf4s15_1, which puts about
# 0.5 ns at ss on hold and fb_rst on their way to the retimer
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# timing repair once the tree is built, with the sdc sourced again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)post_cts.tcl
export NQC_SDC = $(SDC_FILE)

# timing at each corner on the final database
export POST_FINAL_REPORT_TCL = $(flow_dir)report.tcl
