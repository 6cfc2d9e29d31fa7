# run.sh copies this file, the rtl and the constraints into one folder and points DESIGN_CONFIG at it
RUN_SOURCES := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = range_ctl
export DESIGN_NICKNAME = range_ctl
export PLATFORM = sky130hd

export VERILOG_FILES = $(RUN_SOURCES)/range_ctl.sv
export SDC_FILE = $(RUN_SOURCES)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing repair at both ends of the kit
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# the tree's own repair is replaced by post_cts.tcl, which rereads the constraints once the tree exists
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(RUN_SOURCES)/post_cts.tcl
export RANGE_CTL_SDC = $(SDC_FILE)

export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5
