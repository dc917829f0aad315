# Phasmid output logic on sky130hd

# Paths count from this file, so the flow may run in any folder
PHASMID_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = phasmid_out
export PLATFORM = sky130hd
export VERILOG_FILES = $(PHASMID_ROOT)/rtl/phasmid_out.sv
export SDC_FILE = $(PHASMID_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Time and repair at both Liberty corners: ss 1.60 V 100 C and ff 1.95 V -40 C, the kit's
# nearest to the specification's 1.62 V 125 C and 1.98 V -40 C
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Repair hold to 0.1 ns above the derated requirement
export HOLD_SLACK_MARGIN = 0.1

# About 50 cells: a fixed die that holds two met4 and two met5 straps of the stock grid
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10.12 10.88 59.8 59.84
export PLACE_DENSITY = 0.4
