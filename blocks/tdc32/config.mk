# tdc32 through the stock ORFS Makefile on sky130hd with the library's
# fragment (orfs/fetsize.mk), nothing else:
#     make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file>
# (tcl/block.tcl runs it so and judges the result: make block BLOCK=tdc32).
export DESIGN_NAME   = tdc32
export PLATFORM      = sky130hd
export VERILOG_FILES = $(dir $(DESIGN_CONFIG))tdc32.v
export SDC_FILE      = $(dir $(DESIGN_CONFIG))tdc32.sdc

FETSIZE_HOME := $(abspath $(dir $(DESIGN_CONFIG))../..)
include $(FETSIZE_HOME)/orfs/fetsize.mk

# The core: 107 sites x 20 hd rows (49.22 x 54.4 um; an even count of
# rows, so double-height rows pair up) at the site and row grid, 6 sites
# and a row of margin; the cells fill at least spec.yaml's 90 % of it.
export DIE_AREA  = 0 0 54.74 59.84
export CORE_AREA = 2.76 2.72 51.98 57.12
export PLACE_DENSITY = 0.95
# global placement counts each tap at the double-height site's height and
# adds pin-density area
export GLOBAL_PLACEMENT_ARGS = -disable_pin_density_adjust
# the ports are driven and loaded as the SDC says: no port buffers
export DONT_BUFFER_PORTS = 1
# three tap columns (sites 0, 53, 106): no site more than 14 um from a
# tap, and two free stretches of 52 sites in each row
export TAP_OFFSET_SITES = 0
export TAP_PITCH_SITES  = 53
export OR_SEED = 1
export NUM_CORES = 2
# the utilisation the flow's gate holds the block to (spec.yaml's;
# tests/00_format/02_spec.tcl compares): cells without taps over the core
export FETSIZE_UTILISATION = 90
# the bins of the line (spec.yaml's; tests/00_format/02_spec.tcl
# compares): the skew gate wants STOP and START at every one of them
export FETSIZE_TDC_BINS = 32
