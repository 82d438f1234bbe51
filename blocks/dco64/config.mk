# dco64 through the stock ORFS Makefile on sky130hd with the library's
# fragment (orfs/fetsize.mk), nothing else:
#     make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file>
# (tcl/block.tcl runs it so and judges the result: make block BLOCK=dco64).
export DESIGN_NAME   = dco64
export PLATFORM      = sky130hd
export VERILOG_FILES = $(dir $(DESIGN_CONFIG))dco64.v
export SDC_FILE      = $(dir $(DESIGN_CONFIG))dco64.sdc

FETSIZE_HOME := $(abspath $(dir $(DESIGN_CONFIG))../..)
include $(FETSIZE_HOME)/orfs/fetsize.mk

# The core: 58 sites x 10 hd rows (26.68 x 27.2 um; an even count of rows,
# so double-height rows pair up) at the site and row grid, 6 sites and a
# row of margin; the cells fill at least spec.yaml's 90 % of it.
export DIE_AREA  = 0 0 32.2 32.64
export CORE_AREA = 2.76 2.72 29.44 29.92
export PLACE_DENSITY = 0.95
# global placement counts each tap at the double-height site's height and
# adds pin-density area: with two taps in 58 sites that is over 100 % here
export GLOBAL_PLACEMENT_ARGS = -disable_pin_density_adjust
# the ports are driven and loaded as the SDC says: no port buffers
export DONT_BUFFER_PORTS = 1
# a tap column at each end of the rows: no site more than 14 um from a tap,
# and each row one free stretch
export TAP_OFFSET_SITES = 0
export TAP_PITCH_SITES  = 57
# straps for a 27 um core (the platform's 27 um pitch needs 29 um)
export PDN_TCL = $(FETSIZE_HOME)/orfs/pdn.tcl
export FETSIZE_PDN_MET4_PITCH  = 13.8
export FETSIZE_PDN_MET4_OFFSET = 2.3
export FETSIZE_PDN_MET5_PITCH  = 13.6
export FETSIZE_PDN_MET5_OFFSET = 3.4
export OR_SEED = 1
export NUM_CORES = 2
# the utilisation the flow's gate holds the block to (spec.yaml's;
# tests/00_format/02_spec.tcl compares): cells without taps over the core
export FETSIZE_UTILISATION = 90
