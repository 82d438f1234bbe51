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
        period      {rel 0.001 abs 0.3e-12} \
        lsb         {rel 0.05 abs 0.2e-12} \
        dnl         {abs 0.1} \
    ]
    # period: the ring's period per code, bench ring against the reported
    # one. Both simulate the same R+C netlists in the same ring, so they agree
    # far closer than an arc does (the bench's 5 ps step bound moves a period
    # by 0.03-0.05% against 1 ps); 0.1% keeps a code's figure apart from its
    # neighbours' (fe_dcotrim4_1's smallest step is 0.6% of its period; test
    # 54 checks the smallest step exceeds twice the tolerance), so a swapped
    # code or code bit is caught, and x2 or unlike edges by far.
    # lsb (the mean step) and dnl (per step, in LSB) follow from the periods;
    # 0.1 LSB holds while the two rings agree within about 0.05% (the same
    # netlists and ring: a 5 ps step bound moved the stand-in's periods by
    # 0.03-0.05% against 1 ps), so a wider disagreement shows here first.
    # A trim cell's per-code order: where the bench puts code i slower than
    # code j by more than max(rel * delay, abs), the Liberty must too. Both
    # sides measure every code the same way, so their errors move together;
    # the margin keeps pairs the bench itself cannot separate out of it.
    variable code_order {rel 0.005 abs 0.5e-12}
    # area is in um2 against the layout boundary, which is exact: the
    # tolerance is half the last digit the datasheet prints (0.01 um2).
    unset arc
    # Full swing: a logic 1 within swing * VDD of VDD, a 0 within swing * VDD of 0.
    variable swing 0.02
    # An arc's output must settle within settle * VDD of its rail before the
    # next edge (else the bench's window is too short: a bench error).
    variable settle 0.002
}

proc bench::order_margin {d} {
    variable code_order
    expr {max([dict get $code_order rel] * abs($d), [dict get $code_order abs])}
}
