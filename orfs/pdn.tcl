# A PDN_TCL orfs/fetsize.mk offers a design: the sky130hd platform's grid
# (nets VDD and VSS, met1 follow-pin rails, met4 and met5 straps, met5 the
# block's power pins) with the straps' width, pitch and offset from
# FETSIZE_PDN_<layer>_{WIDTH,PITCH,OFFSET}, the platform's by default. A
# block narrower than the platform's straps (27 um pitch: PDN-0185 below
# about 29 um) sets its own. The double-height rows are hidden around it by
# PRE_PDN_TCL and POST_PDN_TCL as around any PDN_TCL.
foreach {net power ground} {VDD {^VDD$ VPWR VPB} {} VSS {} {^VSS$ VGND VNB}} {
    foreach p [concat $power $ground] {
        set kind [expr {$p eq {^VDD$} ? "-power" : ($p eq {^VSS$} ? "-ground" : "")}]
        add_global_connection -net $net -inst_pattern {.*} -pin_pattern $p {*}$kind
    }
}
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins met5
add_pdn_stripe -grid grid -layer met1 -width 0.48 -pitch 5.44 -offset 0 -followpins
foreach layer {met4 met5} {
    set L [string toupper $layer]
    add_pdn_stripe -grid grid -layer $layer -width $::env(FETSIZE_PDN_${L}_WIDTH) \
        -pitch $::env(FETSIZE_PDN_${L}_PITCH) -offset $::env(FETSIZE_PDN_${L}_OFFSET)
}
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
