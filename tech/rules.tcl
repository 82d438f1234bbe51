# sky130A layout rules used by the painter (um). Values are the kit's DRM
# minimums (rule names in comments); Magic drc(full) and the KLayout deck
# remain the judges, these only steer the drawing.
set rules [dict create]
dict set rules grid            0.005 ;# manufacturing grid
dict set rules diff_width      0.15  ;# difftap.1
dict set rules diff_space      0.27  ;# difftap.3
dict set rules diff_sd_ext     0.25  ;# poly.7: diffusion beyond a gate
dict set rules poly_width      0.15  ;# poly.1a (also the channel length)
dict set rules poly_space      0.21  ;# poly.2
dict set rules poly_endcap     0.13  ;# poly.8: poly beyond diffusion
dict set rules poly_diff_space 0.075 ;# poly.4
dict set rules licon           0.17  ;# licon.1: contact size
dict set rules licon_space     0.17  ;# licon.2
dict set rules licon_gate      0.05  ;# licon.11a: diff contact to standard-cell gate
dict set rules diff_surround   0.04  ;# licon.5a: diffusion surrounds contact
dict set rules diff_surround_end 0.06 ;# licon.5c: ... in one direction
dict set rules poly_surround   0.05  ;# licon.8: poly surrounds contact
dict set rules poly_surround_end 0.08 ;# licon.8a: ... in one direction
dict set rules polycont_diff   0.19  ;# licon.14: poly contact to diffusion
dict set rules npc_surround    0.10  ;# licon.17/npc: NPC surrounds poly contact
dict set rules li_width        0.17  ;# li.1
dict set rules li_space        0.17  ;# li.3
dict set rules li_surround_end 0.08  ;# li.5: li1 surrounds licon in one direction
dict set rules mcon            0.17  ;# ct.1: li1-met1 contact size
dict set rules mcon_space      0.19  ;# ct.2
dict set rules met1_width      0.14  ;# m1.1
dict set rules met1_space      0.14  ;# m1.2
dict set rules met1_surround   0.03  ;# m1.4: met1 surrounds mcon
dict set rules met1_surround_end 0.06 ;# m1.5: ... on two opposite sides
dict set rules nwell_pdiff     0.18  ;# difftap.8: n-well surrounds pdiff
dict set rules nwell_ndiff     0.34  ;# difftap.9: ndiff to n-well
dict set rules hvtp_pfet_space 0.36  ;# hvtp.4: a kit neighbour's HVTP to our pFET
dict set rules npc_space       0.27  ;# npc.2: a kit neighbour's npc reaches its cell edge
dict set rules polycont_pdiff  0.235 ;# licon.9 + psdm.5a: poly contact to p-diffusion (Magic)
