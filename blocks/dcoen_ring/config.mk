# dcoen_ring: the DCO start gate fe_dcoen_1 and four fe_dcotrim4_1 trim
# stages in a ring with kit inverters and a kit-flop divider, over the ORFS sky130hd platform. Numbers only: the scripts
# in tcl/openroad/ read these (and the platform's config.mk) from the
# environment, as ORFS does. BLOCK_DIR and FE_ROOT are set by tcl/block.tcl.
export DESIGN_NAME         = dcoen_ring
export PLATFORM            = sky130hd
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/dcoen_ring.v
export SDC_FILE            = $(BLOCK_DIR)/dcoen_ring.sdc

# The project's cells used here: LEF and Liberty from cells/<c>/, GDS
# rebuilt from source into build/<c>/ (ADDITIONAL_LEFS/LIBS/GDS follow).
export FE_CELLS            = fe_dcoen_1 fe_dcotrim4_1
export ADDITIONAL_SITES    = fe_dh

# Floorplan: the core is CORE_ROWS hd rows (even, so double-height rows
# pair up) and as wide as keeps the cells' area at CORE_UTILIZATION percent.
export CORE_UTILIZATION    = 90
export CORE_ROWS           = 8
export CORE_MARGIN_SITES   = 6
export CORE_MARGIN_ROWS    = 1
# Taps in aligned columns (notes/pnr.md): 60 sites = 27.6 um apart.
export TAP_PITCH_SITES     = 60
export TAP_OFFSET_SITES    = 0
export PLACE_DENSITY       = 0.95

# Power grid (tcl/openroad/pdn.tcl): met1 rails, met4 straps, met5 pins,
# sized for this block; nets are the template's rails VPWR and VGND.
export PDN_TCL             = $(FE_ROOT)/tcl/openroad/pdn.tcl
export PDN_RAIL_WIDTH      = 0.48
export PDN_M4_WIDTH        = 1.6
export PDN_M4_PITCH        = 13.8
export PDN_M4_OFFSET       = 2.3
export PDN_M5_WIDTH        = 1.6
export PDN_M5_PITCH        = 21.76
export PDN_M5_OFFSET       = 4.08

# Timing corners read by sta, each with its own SPEF from the OpenRCX
# rules of its RC corner (the corner -> rc pairing is tech/corners.tcl's);
# openroad places and routes with the Liberty of PNR_CORNER.
export STA_CORNERS         = tt_025C_1v80 ss_100C_1v60
export PNR_CORNER          = tt_025C_1v80
export RCX_RULES_MIN       = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre
export RCX_RULES_NOM       = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre
export RCX_RULES_MAX       = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre

# Fixed seed and at most two threads.
export OR_SEED             = 1
export NUM_CORES           = 2
