# KLayout XOR of diffusion, poly and met1 against every sky130_fd_sc_hd
# cell: none may equal any of the project's cells. The gate's two sides, without copying
# any kit cell: a library made of the cell's own GDS is found equal (and a
# one-row library cell cut from it, row by row), while copies with one
# diffusion, poly or met1 shape moved by a grid step are not. Its input
# removed or garbled (a GDS missing, cut, not a GDS, without the cell; the
# kit library missing) is a numbered error.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $root tests tools gds_edit.tcl]


each_cell cell {
    set dir [fetsize::run_dir $cell xor]
    set painted [fetsize::extract::paint $cell {} $dir]
    set gds [file join $dir $cell.gds]
    set grid [spec kit manufacturing_grid]

    set r [fetsize::klayout::xor_run $gds $cell]
    check {[dict get $r compared] > 0} "the kit library has [dict get $r compared] cells of a size to compare"
    check {[fetsize::klayout::xor_kit $gds $cell] eq {}} \
        "no [spec kit std_lib] cell equals $cell in diffusion, poly and met1"

    # Caught: a library holding the cell itself.
    set found [fetsize::klayout::xor_run $gds $cell -lib $gds]
    check {[lsearch -index 0 [dict get $found equal] $cell] >= 0} "gate side: self-library found equal"
    puts "caught: a library made of $cell's own GDS is equal ([join [dict get $found equal] {, }])"

    # Caught: a one-row library cell made from each row of the cell.
    set w [dict get $painted shapes frame width]
    set row [spec template row_height]
    foreach {name y1 y2} [list bottom 0 $row top $row [spec template cell_height]] {
        set lib [file join $dir xor_$name.gds]
        gds_edit $gds $cell $lib clip 0 $y1 $w $y2 row_$name
        set found [fetsize::klayout::xor_run $gds $cell -lib $lib]
        check {[lsort -unique [lmap e [dict get $found equal] { lindex $e 0 }]] eq "row_$name"} \
            "gate side: a one-row cell equal to the $name row is found"
        puts "caught: the $name row as a library cell of its own ([join [dict get $found equal] {, }])"
    }

    # The gate's input removed or garbled: the cell's GDS missing, cut in
    # half, text that is no GDS, a GDS without the cell; the kit library
    # missing. Each is a numbered error (the XOR did not run), never "no kit
    # cell equal".
    set half [file join $dir xor_half.gds]
    set fh [open $gds rb]; set data [read $fh]; close $fh
    set fh [open $half wb]; puts -nonewline $fh [string range $data 0 [expr {[string length $data] / 2}]]; close $fh
    set text [file join $dir xor_text.gds]
    fetsize::write_file $text "not a GDS stream\n"
    foreach {what args why} [list \
            "the cell's GDS missing" [list [file join $dir xor_nosuch.gds] $cell] "*Unable to open file*xor_nosuch.gds*" \
            "the cell's GDS cut in half" [list $half $cell] "*Unexpected end-of-file*xor_half.gds*" \
            "the cell's GDS replaced by text" [list $text $cell] "*unknown format*xor_text.gds*" \
            "a GDS without the cell (top fe_nosuch_1)" [list $gds fe_nosuch_1] "*no cell fe_nosuch_1 in*" \
            "the kit library missing" [list $gds $cell -lib [file join $dir xor_nokit.gds]] "*Unable to open file*xor_nokit.gds*"] {
        must_fail "FE-0801: klayout/xor_kit.py failed:$why" [list fetsize::klayout::xor_kit {*}$args] "kit XOR with $what"
    }

    # Not equal: one shape moved by one grid step, on each compared layer.
    foreach {layer what} {66/20 poly 65/20 diffusion 68/20 met1} {
        set lib [file join $dir xor_moved_[string map {/ _} $layer].gds]
        puts [gds_edit $gds $cell $lib move $layer 0 $grid 0]
        check {[fetsize::klayout::xor_kit $gds $cell -lib $lib] eq {}} \
            "a copy with one $what shape moved $grid um is not equal"
    }
}
