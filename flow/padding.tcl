# Tie cell padding

# Keep a site free on each side of conb_1, because its npc shape breaks the
# npc.2 spacing rule against some neighbours.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
