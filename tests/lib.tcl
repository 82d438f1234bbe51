# Shared by the tests: the package, the spec, and small assertions.
set ::root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $::root tcl]
package require fetsize
package require yaml

# The sign-off spec lives beside the project (../shared/spec/spec.yaml).
proc spec {args} {
    if {![info exists ::spec]} {
        set f [expr {[info exists ::env(FETSIZE_SPEC)] ? $::env(FETSIZE_SPEC)
                     : [file join $::root .. shared spec spec.yaml]}]
        if {![file exists $f]} { error "spec.yaml not found at $f" }
        set ::spec [yaml::yaml2dict -file $f]
    }
    return [dict get $::spec {*}$args]
}

proc check {cond msg} {
    if {![uplevel 1 [list expr $cond]]} { error "check failed: $msg" }
    puts "ok: $msg"
}

# The body must fail with an error whose message matches pattern.
proc must_fail {pattern body msg} {
    if {![catch {uplevel 1 $body} err]} { error "not caught: $msg" }
    if {![string match $pattern $err]} { error "$msg: wrong error: $err" }
    puts "caught: $msg"
}

proc near {a b rel abs} { expr {abs($a - $b) <= max($rel * abs($b), $abs)} }
