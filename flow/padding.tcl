# Tie cell padding

# Pad conb_1 by one site each side before every legalisation, because the
# tie cell beside some cells breaks the kit's rule npc.2.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
