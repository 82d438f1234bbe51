# Block power grid (PDN_TCL): met1 rails on the row edges, met4 straps, met5
# straps that are the block's power pins; sizes from the block's config.mk.
# Nets are the template's rails, VPWR and VGND.
#
# pdngen takes the 5.44 um rows of the double-height cells for ordinary rows
# and puts VPWR on every second VGND rail of them, with no warning; only LVS
# of the merged GDS sees it (notes/pnr.md, pitfall 1). So those rows are
# taken out while pdngen runs and put back as they were (the block's LVS
# test, tests/04_blocks/04_lvs.tcl, runs a copy without this and must fail).

namespace eval fetsize::or {}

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

proc fetsize::or::pdn {} {
    add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
    add_global_connection -net VPWR -pin_pattern {^VPB$}
    add_global_connection -net VGND -pin_pattern {^VGND$} -ground
    add_global_connection -net VGND -pin_pattern {^VNB$}
    global_connect
    set_voltage_domain -name CORE -power VPWR -ground VGND
    define_pdn_grid -name grid -voltage_domains CORE -pins met5
    add_pdn_stripe -grid grid -layer met1 -width [env PDN_RAIL_WIDTH] -followpins
    foreach l {met4 met5} {
        set L [string toupper [string map {met M} $l]]
        add_pdn_stripe -grid grid -layer $l -width [env PDN_${L}_WIDTH] \
            -pitch [env PDN_${L}_PITCH] -offset [env PDN_${L}_OFFSET]
    }
    add_pdn_connect -grid grid -layers {met1 met4}
    add_pdn_connect -grid grid -layers {met4 met5}
    set saved [dh_rows_hide]
    pdngen
    dh_rows_restore $saved
}

fetsize::or::pdn
