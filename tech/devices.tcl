# Devices the cells may use, with their standard-cell minimum widths.
set devices [dict create]
dict set devices nfet {model sky130_fd_pr__nfet_01v8 l 0.15 w_min 0.36 magic scnfet}
dict set devices pfet {model sky130_fd_pr__pfet_01v8 l 0.15 w_min 0.42 magic scpfet}
# Below this an nFET extracts as sky130_fd_pr__special_nfet_01v8 (kit CDL does the same)
dict set devices nfet_special_below 0.42
