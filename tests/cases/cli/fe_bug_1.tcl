# A generator whose _check has a bug (a key the tech data does not have):
# not bad input but an internal error, FE-0000, its trace in
# build/last_error.txt.
namespace eval fe_bug_1 {
    variable cell {}
}
proc fe_bug_1::_defaults {} { return {wn 0.5} }
proc fe_bug_1::_check {tech params} {
    dict get $tech rules no_such_rule
    return $params
}
proc fe_bug_1::_draw {p} { return {} }
