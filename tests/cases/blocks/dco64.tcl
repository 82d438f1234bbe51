# dco64 in the block tests (tests/04_blocks, tests/blocks.tcl block_case):
# the instances and nets each damaged copy changes, and what it must say.
#   fragment  1: the fragment's own damaged flow copies (a LEF obstruction,
#             the hooks left out, the RTL with a syntax error) run on this
#             block (they judge the fragment, which is the same for every
#             block, and cost an ORFS run each)
#   syntax    an instance statement of the routed netlist whose semicolon a
#             crash copy removes (the bench fails: not caught)
#   rewire    {from to what}: a string of the routed netlist replaced, an
#             input fed from the wrong net (LVS: badnets)
#   swap      {inst pin pin}: two pins of one cell swapped (LVS: badnets)
#   rail_up   an instance moved up one hd row (rails: on the other supply)
#   rail_out  a kit flop moved below the core (rails: on no rail)
#   sim       the gate-level bench's plusargs (tests/benches/gatesim/<block>_tb.v),
#             the damaged copy's two {inst pin} whose nets are swapped, and
#             what the bench's judge must say of it
dict create \
    fragment 1 \
    syntax {fe_dcotrim4_1 u_trim2 } \
    rewire {{u_trim3 (.A(r2)} {u_trim3 (.A(r1)} {u_trim3 fed from r1 instead of r2}} \
    swap {u_trim2 T0 T1} \
    rail_up u_start \
    rail_out {en_q$_DFF_P_} \
    sim {plusargs {} damage {{code_q[0]$_DFF_P_} D {code_q[1]$_DFF_P_} D}
         want {gatesim: the period does not fall from code 1 to 2 *}}
