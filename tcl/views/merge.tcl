# The library as a flow reads it: one LEF of every cell (the SITE once,
# each cell's MACRO) and one Liberty per corner (the library header once,
# the templates of every cell, each cell's group), from the cells' own
# views as the writers made them (their layout is regular: groups open on
# a line of their own and close on a line "}" at their indent).

namespace eval fetsize::views::merge {}

# One LEF of the cells' LEF files: the first one's header up to its first
# MACRO (VERSION ... the SITE), every file's MACRO blocks in order, END
# LIBRARY. The SITE of every file must be the same text.
proc fetsize::views::merge::lef {files} {
    set head ""
    set macros {}
    foreach f $files {
        set t [::fetsize::read_file $f]
        set m [string first "\nMACRO " $t]
        set e [string last "\nEND LIBRARY" $t]
        if {$m < 0 || $e < $m} { ::fetsize::fail 0880 "merge: $f has no MACRO or no END LIBRARY" }
        set h [string range $t 0 $m]
        if {$head eq ""} { set head $h } elseif {$h ne $head} {
            ::fetsize::fail 0881 "merge: $f's header and SITE differ from [lindex $files 0]'s"
        }
        lappend macros [string trim [string range $t $m $e]]
    }
    return "$head\n[join $macros \n\n]\n\nEND LIBRARY\n"
}

# The top-level groups of a Liberty library body at indent 4: {kind name
# text} in order, text the group's lines; and the attribute lines between.
proc fetsize::views::merge::groups {body} {
    set out {}
    set lines [split $body \n]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[regexp {^    (\w+) \("([^"]*)"\) \{$} $l -> kind name]} {
            set g [list $l]
            while {[incr i] < [llength $lines]} {
                lappend g [lindex $lines $i]
                if {[lindex $lines $i] eq "    \}"} break
            }
            lappend out [list $kind $name [join $g \n]]
        } else {
            lappend out [list attr "" $l]
        }
    }
    return $out
}

# One Liberty of the cells' Liberty files of a corner, named lib: the first
# file's comment and attributes, the templates of all (one of each name:
# two of one name that differ are an error), every cell group in order.
proc fetsize::views::merge::liberty {files lib} {
    set attrs {}
    set templates {}
    set cells {}
    set first 1
    foreach f $files {
        set t [::fetsize::read_file $f]
        if {![regexp {^(.*?)\nlibrary \("[^"]*"\) \{\n(.*)\n\}\s*$} $t -> comment body]} {
            ::fetsize::fail 0882 "merge: $f is not one library group"
        }
        if {$first} {
            set head "/* $lib: the cells' Liberty files merged by tcl/views/merge.tcl ([join [lmap x $files {file rootname [file rootname [file tail $x]]}] {, }]);\n * how each was characterised is in its own file's header. */"
        }
        foreach g [groups $body] {
            lassign $g kind name text
            switch -- $kind {
                attr { if {$first && [string trim $text] ne ""} { lappend attrs $text } }
                cell { lappend cells $text }
                lu_table_template - power_lut_template {
                    if {[dict exists $templates $name] && [dict get $templates $name] ne $text} {
                        ::fetsize::fail 0883 "merge: template $name of $f differs from another cell's"
                    }
                    dict set templates $name $text
                }
                default { if {$first} { lappend attrs $text } }
            }
        }
        set first 0
    }
    return "$head\nlibrary (\"$lib\") \{\n[join $attrs \n]\n[join [dict values $templates] \n]\n[join $cells \n]\n\}\n"
}
