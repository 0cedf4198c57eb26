# ==========================================================================
# padding.tcl  Site padding of the tie cells before legalisation
# ==========================================================================
# conb_1 beside some cells breaks the npc.2 spacing rule, so each tie cell
# keeps one free site on either side. The padding lives in the placer and
# not in the database, so every step that legalises sets it again.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
