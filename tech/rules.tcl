# zh33 row rule table, um, origin at the cell's lower left

# site and rails
set zh33(site_width) 0.48
set zh33(row_height) 4.07
set zh33(rail_width) 0.48
set zh33(li_rail_width) 0.17
set zh33(rail_contact_x0) 0.24
set zh33(rail_contact_pitch) 0.48

# routing tracks, offset and pitch
set zh33(track_li1) {0.24 0.48}
set zh33(track_met1) {0.185 0.37}
set zh33(track_met2) {0.24 0.48}
set zh33(track_met3) {0.37 0.74}
set zh33(track_met4) {0.48 0.96}
set zh33(track_met5) {1.665 3.33}

# pins sit on li1 over a crossing of an li1/met2 x track and a met1 y track
set zh33(pin_x0) 0.24
set zh33(pin_x_pitch) 0.48
set zh33(pin_y0) 0.185
set zh33(pin_y_pitch) 0.37

# n-well: lower edge across the whole row, overhang past the sides and the top edge
# 0.24 + 0.75 nmos + 0.34 is the least edge; 1.0 keeps facing rows 2.0 apart across VGND
set zh33(nwell_edge) 1.45
set zh33(nwell_overhang) 0.19

# device diffusion: held diff_inset off the side edges, n-diffusion below ndiff_top,
# p-diffusion above pdiff_bottom, which keeps 0.76 from the tap cell's p-tap in a neighbour
set zh33(diff_inset) 0.19
set zh33(ndiff_top) 1.11
set zh33(pdiff_bottom) 1.9

# thick-oxide marker, the whole cell grown by this much on every side
set zh33(hvi_overhang) 0.19

# implants: nsdm below the edge, psdm above, each band running to its rail edge
set zh33(implant_edge) 1.45

# tap cell: nsdm and hvntm keep a band of tap_bottom_band along VGND and psdm one of
# tap_top_band along VPWR, so every rail edge has the same implant in every cell and
# taps placed corner to corner across a rail leave no checkerboard; the p-tap's psdm
# patch sits between the bottom band and tap_swap_y, the n-tap's nsdm patch between
# tap_swap_y and the top band
set zh33(tap_bottom_band) 0.7
set zh33(tap_top_band) 0.38
set zh33(tap_swap_y) 2.0

# tap cell: its p-tap stays tap_ptap_inset in from both sides, so the hvntm band keeps
# tap_hvntm_clear from it and still leaves 0.7 of hvntm.1 beside it at the end of a row
set zh33(tap_ptap_inset) 0.885

# tap cell: its p-tap starts tap_ptap_bottom above VGND. Magic's DRC regrows hvntm from
# the n-devices and cuts it 0.185 around every p-tap; where two neighbours diagonally
# across VGND bridge into the tap's corner, a cut below 0.855 leaves a stub under 0.7
set zh33(tap_ptap_bottom) 1.045

# hvntm band from the bottom edge up to this y, over the whole cell width
set zh33(hvntm_top) 1.45

# tap cell: hvntm kept this far from its p-tap, as Magic's GDS writer cuts it
set zh33(tap_hvntm_clear) 0.185
