# A generator that loads but has no _draw (FE-0022).
namespace eval fe_nodraw_1 {
    variable cell {}
}
proc fe_nodraw_1::_defaults {} { return {wn 0.5} }
proc fe_nodraw_1::_check {tech params} { return $params }
