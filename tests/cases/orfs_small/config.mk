# fe_small through the stock ORFS Makefile on sky130hd, as a user's
# design: the platform's defaults (its power grid, its placer, its clock
# tree) and the library's fragment, included in one line.
export DESIGN_NAME   = fe_small
export PLATFORM      = sky130hd
export VERILOG_FILES = $(dir $(DESIGN_CONFIG))fe_small.v
export SDC_FILE      = $(dir $(DESIGN_CONFIG))fe_small.sdc

include $(FETSIZE_HOME)/orfs/fetsize.mk

export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.65
