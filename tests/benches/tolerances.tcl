# Tolerances of the independent benches, in one place (data, not literals
# scattered through the tests). A figure passes when
#   |liberty - bench| <= max(rel * |liberty|, abs)      (SI units)
# Delay and transition take spec.yaml's tolerances.arc_resimulated. The
# others are the benches' own choice: each is tight enough that a factor of 2
# (rel < 0.5) is caught, loose enough for two independent integrations.
# Needs tests/lib.tcl (spec) loaded first.
namespace eval bench {
    set arc [spec tolerances arc_resimulated]
    variable tol [dict create \
        delay       [list rel [dict get $arc rel] abs [expr {[dict get $arc abs_ns] * 1e-9}]] \
        transition  [list rel [dict get $arc rel] abs [expr {[dict get $arc abs_ns] * 1e-9}]] \
        energy      {rel 0.10 abs 0.2e-15} \
        leakage     {rel 0.10 abs 1e-13} \
        capacitance {rel 0.10 abs 0.05e-15} \
        area        {rel 0.0 abs 0.005} \
    ]
    # area is in um2 against the layout boundary, which is exact: the
    # tolerance is half the last digit the datasheet prints (0.01 um2).
    unset arc
    # Full swing: a logic 1 within swing * VDD of VDD, a 0 within swing * VDD of 0.
    variable swing 0.02
    # An arc's output must settle within settle * VDD of its rail before the
    # next edge (else the bench's window is too short: a bench error).
    variable settle 0.002
}
