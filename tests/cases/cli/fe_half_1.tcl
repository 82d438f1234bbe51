# A generator that fails half way through its namespace: line 5 is a bad
# expression inside the namespace eval of line 4 (FE-0021, line 5, and no
# namespace fe_half_1 left behind).
namespace eval fe_half_1 {
    variable cell [expr {1 +}]
}
