# Sign-off corners: model section, temperature, supply and the RC corner each
# one pairs with (Magic extract style for cells, OpenRCX rules for blocks).
set corners [dict create]
dict set corners tt_025C_1v80 {models tt temp 25  vdd 1.80 magic_ext ngspice()     rcx nom kit_lib sky130_fd_sc_hd__tt_025C_1v80.lib phase 1}
dict set corners ss_100C_1v60 {models ss temp 100 vdd 1.60 magic_ext ngspice(hrhc) rcx max kit_lib sky130_fd_sc_hd__ss_100C_1v60.lib phase 1}
dict set corners ff_n40C_1v95 {models ff temp -40 vdd 1.95 magic_ext ngspice(lrlc) rcx min kit_lib sky130_fd_sc_hd__ff_n40C_1v95.lib phase 2}
dict set corners ss_n40C_1v60 {models ss temp -40 vdd 1.60 magic_ext ngspice(hrhc) rcx max kit_lib sky130_fd_sc_hd__ss_n40C_1v60.lib phase 2}
dict set corners ff_125C_1v95 {models ff temp 125 vdd 1.95 magic_ext ngspice(lrlc) rcx min kit_lib none phase 2}
