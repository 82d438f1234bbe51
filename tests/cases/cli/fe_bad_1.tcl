# A generator with a syntax error: the proc that starts on line 7 never
# closes its body (tests/00_format/00_errors.tcl expects FE-0021, line 7).
namespace eval fe_bad_1 {
    variable cell {}
}
proc fe_bad_1::_defaults {} { return {wn 0.5} }
proc fe_bad_1::_check {tech params} {
    if {[dict size $params] {
        return $params
    }
proc fe_bad_1::_draw {p} { return {} }
