# A synthetic `info` dict for tests, as the DCO trim cell fe_dcotrim4_1 will
# carry it (its folder is not in this branch yet): a ring inverter with a
# 4-bit binary-weighted tristate trim, T0 the LSB, Y = !A at every code.
set trim_info [dict create \
    function  "!A" \
    inputs    {A T0 T1 T2 T3} \
    output    Y \
    arcs      {A {}} \
    when      {A {T0 T1 T2 T3}} \
    sense     negative_unate \
    widths    {nfet wn pfet wp} \
    peers     {sky130_fd_sc_hd__einvp_1 A} \
    ring      {start fe_dcoen_1 stages 4} \
    kit_stage {sky130_fd_sc_hd__inv_1   {A A Y Y}
               sky130_fd_sc_hd__einvp_1 {A A TE T0 Z Y}
               sky130_fd_sc_hd__einvp_2 {A A TE T1 Z Y}
               sky130_fd_sc_hd__einvp_4 {A A TE T2 Z Y}
               sky130_fd_sc_hd__einvp_8 {A A TE T3 Z Y}} \
]
