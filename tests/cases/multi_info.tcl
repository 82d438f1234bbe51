# A synthetic `info` dict for tests in the multi-output form, as the NAND
# delay-line unit fe_dcdlnand_1 carries it (/work/brief: FO = IN & S,
# RO = S ? RI : IN; a timing group per record, each with its side levels
# and `when`): the views of a cell with several outputs and per-arc timing
# records run on it with made-up tables before such a cell is drawn.
set multi_info [dict create \
    function {FO "(IN&S)" RO "((RI&S)|(IN&!S))"} \
    inputs   {IN S RI} \
    output   {FO RO} \
    timing   {
        {from IN to FO side {S 1 RI 0} when "S"      sense positive_unate}
        {from IN to RO side {S 0 RI 0} when "!S"     sense positive_unate}
        {from RI to RO side {S 1 IN 0} when "S"      sense positive_unate}
        {from S  to FO side {IN 1 RI 0} when "IN"    sense positive_unate}
        {from S  to RO side {IN 0 RI 1} when "!IN&RI" sense positive_unate}
        {from S  to RO side {IN 1 RI 0} when "IN&!RI" sense negative_unate}
    } \
    peers    {sky130_fd_sc_hd__dlygate4sd3_1 A sky130_fd_sc_hd__clkdlybuf4s50_1 A} \
]
