# The fetsize library in an OpenROAD-flow-scripts design on sky130hd. A
# design's config.mk includes it in one line, after DESIGN_NAME, PLATFORM,
# VERILOG_FILES and SDC_FILE:
#
#     include $(FETSIZE_HOME)/orfs/fetsize.mk
#
# (FETSIZE_HOME: the clone, where `make lib` has built build/lib/). It adds
# the library's views (the merged LEF with the SITE fe_dh, the Liberty of
# FETSIZE_CORNER, every cell's GDS) and the hooks that double-height cells
# need in the stock flow (notes/pnr.md):
#   TAPCELL_TCL           the kit's taps in aligned columns, one per hd row
#                         in each (the stock staggered taps cut every row
#                         pair twice as often, and 90 % no longer packs);
#   PRE_PDN_TCL and       the double-height rows hidden while pdngen runs and
#   POST_PDN_TCL          put back after it: its follow-pin rails take the
#                         5.44 um rows for ordinary ones and put VDD on every
#                         second VGND rail of them, without a word;
#   PRE_DETAIL_PLACE_TCL  the project's legalizer on the global placement,
#                         so that the stock detailed placement (DPL-0036
#                         above about 75 % with mixed heights) only polishes;
#   CTS_ARGS              the clock tree without dummy loads, of clkbuf_4
#                         (at 90 % the default tree of clkbuf_8 and dummy
#                         loads takes the room placement needs).
# The cells are dont_use: synthesis keeps the instances the design makes
# and never maps logic onto them; the resizer never swaps them. A flow
# that needs a view build/lib/ lacks stops with FE-0650 (run `make lib`).
# A design sets its own PDN_TCL, floorplan and the rest as it would without
# the library; the hooks replace any TAPCELL_TCL, PRE/POST_PDN_TCL and
# PRE_DETAIL_PLACE_TCL it set before this line.

# The clone this file is in (FETSIZE_HOME is the design's to set and is
# left as it is: ORFS's Makefile takes every variable a makefile sets out
# of the environment of the make it starts for each step, which then reads
# the design's config.mk again, so an environment FETSIZE_HOME redefined
# here would be gone there).
FETSIZE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
export FETSIZE_ROOT
export FETSIZE_LIB    ?= $(FETSIZE_ROOT)/build/lib
export FETSIZE_CORNER ?= tt_025C_1v80
# the library: every cell of the clone (cells/<c>/<c>.tcl), as make lib builds it
export FETSIZE_LIB_CELLS := $(sort $(foreach f,$(wildcard $(FETSIZE_ROOT)/cells/*/*.tcl),$(if $(filter $(notdir $(f)),$(notdir $(patsubst %/,%,$(dir $(f)))).tcl),$(notdir $(patsubst %/,%,$(dir $(f)))))))
ifeq ($(FETSIZE_LIB_CELLS),)
$(error FE-0650: $(FETSIZE_ROOT) has no cells/<cell>/<cell>.tcl: not a fetsize clone)
endif

# A view the flow needs that build/lib/ does not have stops the flow when the
# flow first needs it (synthesis reads the Liberty), with this, not make's
# "No rule to make target".
$(FETSIZE_LIB)/%:
	$(error FE-0650: the fetsize library is not built: $@ is missing; run `make lib` in $(FETSIZE_ROOT))

export ADDITIONAL_LEFS  += $(FETSIZE_LIB)/fetsize.lef
export ADDITIONAL_LIBS  += $(FETSIZE_LIB)/fetsize.$(FETSIZE_CORNER).lib
export ADDITIONAL_GDS   += $(foreach c,$(FETSIZE_LIB_CELLS),$(FETSIZE_LIB)/$(c)/$(c).gds)
export ADDITIONAL_SITES += fe_dh
export DONT_USE_CELLS   += $(FETSIZE_LIB_CELLS)

# taps: a column every TAP_PITCH_SITES sites (60 x 0.46 = 27.6 um, the
# stock tapcell's 14 um reach either side), the first TAP_OFFSET_SITES in
export TAP_PITCH_SITES  ?= 60
export TAP_OFFSET_SITES ?= 0
export TAPCELL_TCL          = $(FETSIZE_ROOT)/orfs/tapcell.tcl
export PRE_PDN_TCL          = $(FETSIZE_ROOT)/orfs/pdn_pre.tcl
export POST_PDN_TCL         = $(FETSIZE_ROOT)/orfs/pdn_post.tcl
export PRE_DETAIL_PLACE_TCL = $(FETSIZE_ROOT)/orfs/detail_place_pre.tcl
# orfs/pdn.tcl, the platform's grid with straps a design may size: the
# platform's numbers unless the design sets its own (a design that wants it
# sets PDN_TCL = $(FETSIZE_HOME)/orfs/pdn.tcl)
export FETSIZE_PDN_MET4_WIDTH  ?= 1.6
export FETSIZE_PDN_MET4_PITCH  ?= 27.14
export FETSIZE_PDN_MET4_OFFSET ?= 13.57
export FETSIZE_PDN_MET5_WIDTH  ?= 1.6
export FETSIZE_PDN_MET5_PITCH  ?= 27.2
export FETSIZE_PDN_MET5_OFFSET ?= 13.6
# OpenRCX rules of each RC corner (tech/corners.tcl pairs them with the
# Liberty corners): the project's gates extract a SPEF per corner with them
export RCX_RULES_MIN ?= $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre
export RCX_RULES_NOM ?= $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre
export RCX_RULES_MAX ?= $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre
export CTS_ARGS            ?= -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -buf_list sky130_fd_sc_hd__clkbuf_4
