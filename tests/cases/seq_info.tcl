# A synthetic `info` dict for tests in the sequential form, as the TDC bin
# fe_tdcbin_1 carries it (Z = !D through an inverting element, a
# master-slave flop sampling Z on each rising CLK, so Q = !D as sampled):
# the numbered errors of a bad sequential info run on it.
set seq_info [dict create \
    function {Z "!D" Q "IQ"} \
    inputs   {D CLK} \
    output   {Z Q} \
    ff       {state {IQ IQN} clocked_on CLK next_state "!D"} \
    timing   {
        {from D to Z side {CLK 0} sense negative_unate}
        {from CLK to Q type rising_edge}
    } \
    constraints {
        {pin D related CLK type setup_rising}
        {pin D related CLK type hold_rising}
        {pin CLK type min_pulse_width}
    } \
    peers    {sky130_fd_sc_hd__dfxtp_1 D} \
]
