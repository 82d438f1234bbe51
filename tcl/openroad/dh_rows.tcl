# The double-height rows hidden from pdngen (PRE_PDN_TCL and POST_PDN_TCL of
# orfs/fetsize.mk: orfs/pdn_pre.tcl, orfs/pdn_post.tcl).
#
# pdngen takes the 5.44 um rows of the double-height cells for ordinary rows
# and puts VDD on every second VGND rail of them, with no warning; only the
# rail check and LVS of the merged GDS see it (notes/pnr.md, pitfall 1). So
# those rows are taken out while pdngen runs and put back as they were; the
# follow-pin rails then come from the hd rows alone, whose edges are the
# double-height cells' rails too (tests/04_blocks/04_lvs.tcl and
# 05_orfs_small.tcl run a copy without the hook, which must fail both).

namespace eval fetsize::or {}

# Remove the rows of ADDITIONAL_SITES: what dh_rows_restore needs to make
# them again, one list per row.
proc fetsize::or::dh_rows_hide {} {
    set block [ord::get_db_block]
    set saved {}
    foreach r [$block getRows] {
        if {[[$r getSite] getName] ni [env ADDITIONAL_SITES]} continue
        lappend saved [list [$r getName] [$r getSite] {*}[$r getOrigin] \
                           [$r getOrient] [$r getDirection] [$r getSiteCount] [$r getSpacing]]
        odb::dbRow_destroy $r
    }
    return $saved
}

proc fetsize::or::dh_rows_restore {saved} {
    set block [ord::get_db_block]
    foreach s $saved { odb::dbRow_create $block {*}$s }
}
