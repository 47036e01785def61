Row rules
=========

Every zh33 cell sits on the site ``zh33_site``, 0.48 um wide and 4.07 um high, and is a whole number of sites
wide with its origin at the lower left. Rows are flipped on alternate lines, so cells meet their mirror images
across both rails. Every number below is held in ``tech/rules.tcl``, which the Magic view script, the site LEF
writer and the frame check read. ``lef/zh33_site.lef`` repeats the numbers as LIBRARY properties.

Rails and tracks
----------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value (um)
   * - VGND and VPWR, met1, centred on the bottom and top edges
     - 0.48 wide
   * - li1 rails under them
     - 0.17 wide
   * - rail mcon contacts, centred on the edges
     - x = 0.24 + 0.48 k
   * - met1 tracks, horizontal
     - offset 0.185, pitch 0.37
   * - li1 and met2 tracks, vertical
     - offset 0.24, pitch 0.48
   * - met3, met4, met5 tracks
     - 0.37/0.74, 0.48/0.96, 1.665/3.33

Rail contacts that are off the shared grid overlap their mirror images in flipped rows and break ct.1_b and
ct.2, so every cell places them at the same x. Signal pins are li1 shapes that contain an mcon-sized box on a
crossing of an x track (0.24 + 0.48 k) and a y track (0.185 + 0.37 m), and each pin's label is drawn on that box.
met1 inside a cell carries only the rails.

Wells and devices
-----------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value (um)
     - Reason
   * - n-well lower edge
     - 1.45
     - at least 0.24 + 0.75 + 0.34 = 1.33 above the bottom edge for a 0.75 um NMOS, and 2.9 between facing wells
       across VGND against the 2.0 of nwell.8
   * - n-well overhang past both sides and the top edge
     - 0.19
     - thick-oxide p-diffusion needs 0.33 of n-well around it
   * - diffusion inset from the side edges
     - 0.19
     - MV diffusion spacing of 0.30 to the neighbour, and hvntm grown 0.185 around n-diffusion stays inside the cell
   * - highest n-diffusion
     - 1.11
     - 0.34 under the n-well edge
   * - lowest p-diffusion
     - 1.90
     - 0.76 from the tap cell's p-tap in a neighbour (diff/tap.20), 0.91 with the p-tap's top at 1.32 and its
       inset of 0.515, and 0.33 inside the n-well
   * - tap cell's p-tap inset from its sides
     - 0.30
     - a fill cell's hvntm overhang of 0.11 and the 0.185 that Magic keeps hvntm from a p-tap
   * - tap cell's p-tap bottom
     - 1.045
     - Magic's regrown hvntm cut 0.185 below it, at 0.86, leaves at least 0.7 above the 0.155 where it starts

Implants and the thick-oxide marker
-----------------------------------

Magic grows nsdm, psdm, hvntm and hvi from the thick-oxide device layers when it writes GDS, and the grown
shapes end at different places in different cells. Each cell therefore carries ``MASKHINTS_HVI``,
``MASKHINTS_NSDM``, ``MASKHINTS_PSDM`` and ``MASKHINTS_HVNTM`` properties, in Magic's internal units of
0.005 um, that the frame check holds to the rule table.

.. list-table::
   :header-rows: 1

   * - Layer
     - Logic cells
     - Tap cell
     - Fill cell
   * - hvi
     - the cell grown by 0.19 on every side
     - the same
     - the same
   * - nsdm
     - 0 to 1.45
     - 0 to 0.70 and 2.0 to 3.69
     - 0 to 1.45
   * - psdm
     - 1.45 to 4.07
     - 0.70 to 2.0 and 3.69 to 4.07
     - 1.45 to 4.07
   * - hvntm
     - 0 to 1.45
     - 0 to 0.70
     - 0 to 1.45, and 0.11 past both sides

Each band runs to its rail edge, where it merges with the mirror image. The tap cell keeps an nsdm and hvntm
band of 0.70 along VGND and a psdm band of 0.38 along VPWR, so that every rail edge has the same implant in every
cell and two taps placed corner to corner across a rail leave no checkerboard of implant (nsdm.1, nsdm.2,
hvntm.1, hvntm.2). Its p-tap (1.045 to 1.32, 0.515 in from both sides) sits between that band and 2.0, and its
n-tap between 2.0 and the top band. The p-tap is only 0.275 high, so the 0.12 contact enclosure of licon.7 runs
across it and makes it 0.41 wide. With the inset of 0.30 on both sides that needs three sites, and the tap cell
is 1.44 um wide with the p-tap in its middle.

The fill cell zh33_fill_1 is one site wide, which is narrower than the 0.7 um of hvntm.1 (zh33_fill_2 is two
sites wide and carries the same overhang). Between two tap cells
its hvntm band would stand alone, so the band overhangs both sides by 0.11 to make 0.70. A tap cell between two
fill cells then keeps a gap of 1.22 in its band (hvntm.2), and the overhang stays 0.405 from the tap's p-tap. In
every other neighbour the overhang lies on the same band and merges with it.

Magic's full DRC style does not check the hvntm written from the mask hints. It grows hvntm again from the
n-diffusion by 0.185, bridges gaps under 0.7 and cuts out every p-tap grown by 0.185. Two cells that sit
diagonally across a rail, with a tap cell beside one of them, can get a bridge of regrown hvntm across the
rail that the tap's p-tap cuts into a sliver narrower than 0.7 um (hvntm.1). A trial of zh33_schmitt_nand2_1 at
11 sites, with its last n-diffusion 0.24 um from the right edge, failed sign-off's abutment check this way
(one NAND2 ending 0.48 um before the start of another in the flipped row below, with tap cells beside both). At 12 sites, 0.72 um from the edge, it
passes, as zh33_inv_1 and zh33_schmitt_inv_1 do with 0.42 um. The diffusion inset of 0.19 is therefore a least
value for the left edge only. No rule table entry holds the right-hand figure yet, because the least passing
value between 0.24 and 0.42 um was not searched for.

The same sliver appeared in sign-off's abutment check once zh33_fill_1 joined the library, with a
zh33_schmitt_inv_1 turned by 180 degrees, a tap cell to its right and a mirrored zh33_rnand2_c0y1_1 in the row
above. The tap cell's p-tap was then 0.48 um wide (0.24 to 0.72). Narrowed to 0.36 um (0.30 to 0.66) and made
taller for the 0.12 um contact enclosure of licon.7, it cuts no sliver there, and the abutment check passes. The
mechanism is the same, so another arrangement of cells can still meet it, and the routed block's DRC is the
wider test.

It did meet it again once zh33_nand2_1, zh33_nor2_1 and zh33_buf_2 joined the library and the abutment check drew
a new sample. Two rows facing across VGND held a tap cell each, the lower one a site or two to the left. The
cell left of the upper tap and the cell right of the lower tap, which reaches under the upper tap, have
n-diffusion 0.19 from their edges. Magic's bridge of 0.7 joins their regrown hvntm diagonally across the rail,
and the closing that follows fills the corner of the upper tap from 0.155 above VGND and up to 0.59 from its
left edge. The p-tap of the 0.96 um tap cell (then 0.885 to 1.295), grown by 0.185, cut that fill at 0.70 and
left a stub 0.595 um wide and 0.545 um high. The written hvntm was clean there, because the tap's own band
covers the stub, and KLayout's hvntm.1 on the GDS passed. Magic's rule does not read the mask hints, though,
and it regrows hvntm only from devices, so neither a hint nor a dummy n-diffusion in the tap changes it.

The p-tap now starts at 1.045, so the cut starts at 0.86 and whatever fill reaches the corner is at least
0.705 high. A run of this session composed two rows in KLayout and ran Magic's full DRC on each of 140
arrangements around a pair of taps: four cells or flips left of the upper tap, seven offsets of the lower tap
from four sites left to two sites right, and five cells or flips right of the lower tap. The 0.96 um tap
failed hvntm.1 in 18 of them and the 1.44 um tap in none. Sign-off's abutment check passes with the new tap,
and the check of the routed block is the wider test. The script of that run was not kept.
