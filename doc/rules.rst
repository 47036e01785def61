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
     - 0.76 from the tap cell's p-tap in a neighbour (diff/tap.20), 1.32 with the p-tap's top at 1.32 and its
       inset of 0.995, and 0.33 inside the n-well
   * - hvntm kept from the tap cell's p-tap
     - 0.185
     - the cut that Magic's GDS writer makes around every thick-oxide p-tap, and the spacing of hvntm.6a,
       which the kit's deck applies only outside hvi
   * - tap cell's p-tap inset from its sides
     - 0.885
     - 0.185 of hvntm clearance plus the 0.7 of hvntm.1, so the hvntm beside the p-tap is wide enough alone
       at the end of a row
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
     - 0 to 1.45, less the p-tap grown by 0.185
     - 0 to 1.45

Each band runs to both sides and to its rail edge, where it merges with the mirror image. The tap cell keeps
an nsdm band of 0.70 along VGND and a psdm band of 0.38 along VPWR, so that every rail edge has the same
implant in every cell and two taps placed corner to corner across a rail leave no checkerboard of implant
(nsdm.1, nsdm.2). Its p-tap (1.045 to 1.32, 0.995 to 1.405 across) sits between the nsdm band and 2.0, and its
n-tap between 2.0 and the top band. The p-tap is only 0.275 high, so the 0.12 contact enclosure of licon.7 runs
across it and makes it 0.41 wide.

hvntm at the cell edges
-----------------------

Every cell, the tap and both fills included, meets its neighbours with the same hvntm band, 0 to 1.45 above
VGND, at both sides. In the tap cell the band is cut around the p-tap grown by 0.185, which leaves a notch 0.78
wide from 0.86 upward and a strip of 0.81 on each side of it. A strip of at least 0.7 keeps hvntm.1 at the end of a
row, where nothing lies beyond the tap, and the p-tap's inset of 0.885 follows from that. The tap cell is
therefore five sites (2.40 um) wide. The fill cells end their band at their sides.

The band has to cover every place where Magic may grow hvntm in a row. Magic writes a placed block
hierarchically. Each cell's GDS holds the hvntm that Magic grows for that cell alone: n-diffusion grown by
0.185, bridged across gaps under 0.7, closed, cut 0.185 around every thick-oxide p-tap, and the mask hints
added. Where cells meet, Magic grows hvntm again over the flattened area and writes whatever the cells do not
already hold into the top cell. Grown n-diffusion stays below 1.30 and the bridges and closing stay inside the
band, so a band over the whole width, cut only where Magic cuts it, leaves nothing for the top cell.

The 1.44 um tap used before kept hvntm only from 0 to 0.70, and the fill cells' band overhung both sides by
0.11 to make 0.70 when a fill_1 stood between two taps. In a placed row, the flattened growth from the cell
beside the tap and the cells in the row across VGND then reached into the tap above its band, and Magic wrote a
sliver 0.155 high (0.70 to 0.855 above VGND) into the top cell at the tap's right edge. Beside a fill on the
tap's left, the sliver and the fill's overhang stood 0.665 apart above the tap's band. The kit's
``sky130A_mr.drc`` deck checks hvntm.2 as space, which counts notches in one polygon, and flagged it, while
Magic's own DRC passed. The hand-written arrangement ``tests/cases/block_hvntm.def`` holds this case: zh33_fill_2,
zh33_tap_1 and zh33_nand2_1 in one row, a cell boundary in the row above one site left of the tap's right
edge, every other row cell, a tap at each end of a row and two taps side by side.

Two simpler fixes fail. A hinted band run straight through the tap covers its thick-oxide p-tap, which no
deck flags, and ``block/hvntm.py`` refuses it. A band cut around the p-tap in the 1.44 um tap leaves strips of
0.33 beside the notch, which make 0.66 between two abutted taps and 0.33 at the end of a row. Sign-off's
``drc`` and ``abutment`` checks with that tap reported hvntm.1 in the tap at (0.165, 0.846) and 231 times in
the composed rows.

``block/hvntm.py`` reads a GDS written by Magic and fails where the top cell holds hvntm or where hvntm comes
within 0.185 of a thick-oxide p-tap. CI runs it on the comparator, the wide block and the test arrangement,
and sign-off's ``routed`` check judges all three.

.. list-table:: Runs of the repair
   :header-rows: 1

   * - Run
     - 1.44 um tap, fills with overhang (a396379)
     - 2.40 um tap, band to the sides
   * - test arrangement, sign-off ``routed`` check
     - hvntm.2 at (1.88, 3.18), on a copy with the 1.44 um tap and the rows shortened to keep every cell
       abutted
     - 16 of 16 items pass
   * - top-cell hvntm shapes in the comparator
     - 1
     - 0
   * - 300 drawn three-row arrangements, kit's FEOL deck
     - 25 with top-cell hvntm, 1 failing hvntm.2
     - 0 and 0

The 300 arrangements were drawn with a fixed seed: rows of equal length made of every row cell in random flips,
with taps and fills drawn more often, streamed by ``block/gds.tcl`` and checked with the kit's
``sky130A_mr.drc`` on its FEOL rules. The script of that run is not kept, and Magic's DRC was not run on them.

Magic's DRC and the tap's p-tap height
--------------------------------------

Magic's full DRC style does not check the hvntm written from the mask hints. It grows hvntm again from the
n-diffusion by 0.185, bridges gaps under 0.7 and cuts out every p-tap grown by 0.185. Two cells that sit
diagonally across a rail, with a tap cell beside one of them, can get a bridge of regrown hvntm across the
rail that the tap's p-tap cuts into a sliver narrower than 0.7 um (hvntm.1). A trial of zh33_schmitt_nand2_1 at
11 sites, with its last n-diffusion 0.24 um from the right edge, failed sign-off's abutment check this way
(one NAND2 ending 0.48 um before the start of another in the flipped row below, with tap cells beside both). At
12 sites, 0.72 um from the edge, it passes, as zh33_inv_1 and zh33_schmitt_inv_1 do with 0.42 um. The diffusion
inset of 0.19 is therefore a least value for the left edge only. No rule table entry holds the right-hand
figure yet, because the least passing value between 0.24 and 0.42 um was not searched for.

The same mechanism cut a stub from the corner of an earlier, 0.96 um tap cell: two rows facing across VGND
held a tap cell each, the lower one a site or two to the left, and the cells beside them had n-diffusion 0.19
from their edges. Magic's bridge joined their regrown hvntm diagonally across the rail, and the p-tap (then
0.885 to 1.295), grown by 0.185, cut that fill at 0.70 and left a stub 0.595 um wide and 0.545 um high. Magic's
rule does not read the mask hints, and it regrows hvntm only from devices, so neither a hint nor a dummy
n-diffusion in the tap changes it. With the p-tap starting at 1.045, the cut starts at 0.86 and whatever fill
reaches the corner is at least 0.705 high. A run composed two rows in KLayout and ran Magic's full DRC on each
of 140 arrangements around a pair of taps: the 0.96 um tap failed hvntm.1 in 18 of them and the 1.44 um tap in
none. The script of that run was not kept, and it was not repeated with the 2.40 um tap, whose p-tap lies
further from its sides. Sign-off's abutment check and the routed checks of the three blocks run Magic's full
DRC on the present cells.
