# Double-height template: two 2.72 um hd rows, the top one flipped, so VGND
# is on both outer rails and VPWR on the shared middle rail.
set template [dict create]
dict set template cell_height  5.44  ;# two sky130_fd_sc_hd rows
dict set template row_height   2.72
dict set template site_width   0.46  ;# unithd site pitch
dict set template site_name    fe_dh ;# own SITE, 0.46 x 5.44, SYMMETRY X Y
dict set template rail_width   0.48  ;# met1, centred on the cell edge or middle
dict set template rails        {bottom VGND middle VPWR top VGND}
dict set template nwell_bottom 1.305 ;# n-well edge in a bottom row, as the hd cells
dict set template nwell_over   0.19  ;# n-well beyond the cell side, as the hd cells
dict set template nsdm_top     1.015 ;# implant bands as the hd cells: no nsdm/psdm
dict set template psdm_bottom  1.355 ;#   notch between abutted cells
dict set template sdm_over     0.19  ;# implant beyond the outer rails
dict set template pin_layer    li1
dict set template bulk_pins    {VPB nwell VNB pwell}
dict set template tap_cell     sky130_fd_sc_hd__tapvpwrvgnd_1
# met1 routing tracks of the sky130hd platform (make_tracks.tcl)
dict set template tracks li1  {x_offset 0.23 x_pitch 0.46 y_offset 0.17 y_pitch 0.34}
dict set template tracks met1 {x_offset 0.17 x_pitch 0.34 y_offset 0.17 y_pitch 0.34}
