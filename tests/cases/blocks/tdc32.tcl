# tdc32 in the block tests (tests/04_blocks, tests/blocks.tcl block_case);
# the keys as tests/cases/blocks/dco64.tcl says, and
#   clock_cut a bin whose CLK a damaged copy takes off STOP's tree (the
#             skew gate: not reached by the clock)
#   sim trim  a trim code other than 0 the gate-level bench runs at too
#             (1010: two of the offset stage's four bits on)
# It runs none of the fragment's flow copies (dco64 does).
dict create \
    syntax {fe_dcotrim4_1 u_offset } \
    swap {u_bin7 Q Z} \
    rail_up u_start \
    rail_out {arm_q$_DFF_P_} \
    clock_cut u_bin13 \
    sim {plusargs {} trim 10 damage {u_bin10 Q u_bin11 Q}
         want {gatesim: dt * ps: code * where the corrected bins count *}}
