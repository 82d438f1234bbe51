# OpenRCX on a block's final database: openroad -exit rcx.tcl, run by
# tcl/block_sta.tcl with the config in the environment. A SPEF for each
# corner sta times, FE_RUN_DIR/<design>.<corner>.spef, extracted from
# FE_ODB with the rules of the RC corner it pairs with (tech/corners.tcl;
# FE_RCX_RULES_<corner>).
set dir [file dirname [file normalize [info script]]]
source [file join $dir common.tcl]
namespace eval fetsize::or {}

proc fetsize::or::rcx {} {
    read_db [env FE_ODB]
    define_process_corner -ext_model_index 0 X
    foreach corner [env STA_CORNERS] {
        extract_parasitics -ext_model_file [env FE_RCX_RULES_$corner]
        write_spef [out [env DESIGN_NAME].$corner.spef]
    }
}

fetsize::or::rcx
