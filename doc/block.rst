Routed comparator block
=======================

The comparator of "Comparator block and its reinforced gates" is the library's routed block. OpenROAD places
and routes its reinforced netlist on ``zh33_site`` rows, and Magic streams the result to GDS from the cells'
own layouts. The block holds every row cell of the library, each with a function: the Schmitt inverters at
the eight inputs, the tie cells on the cascade inputs of the core, the plain NAND2 gates, the NOR2 gates and
the inverters of the core, the Schmitt NAND2 gates that drive GT and LT, the three c0y1 and two c1y0
reinforced NAND2 gates chosen by the invariant tool, the buffers at the three outputs, the tap cells and both
fill cells. Sign-off's routed check runs Magic's full DRC, the kit's KLayout DRC deck
and LVS on the GDS.

Flow
----

``block/flow/flow.tcl`` reads the kit's ``sky130_fd_sc_hd__nom.tlef`` in place from ``$PDK_ROOT``, then
``lef/zh33_site.lef`` and the cell LEFs, and links ``build/block/comparator_reinforced.v``. A netlist cell with
no LEF stops the flow with its name. So do two nets whose names differ in case alone, because LVS reads the
block as SPICE, whose readers fold case. The comparator's top met this with its wires gt, eq and lt beside the
ports GT, EQ and LT, and LVS then counted three nets fewer in the schematic than in the layout. The steps are:

============================  ==================================================================================
Step                          Settings
============================  ==================================================================================
floorplan                     core sized for 50 % cell area in whole rows and sites, 10 sites and 1 row to the die edge
tracks                        every layer from ``tech/rules.tcl``
taps                          ``tapcell`` with ``zh33_tap_1`` at a distance of 14 um
power                         met1 followpin rails, met4 straps with the block's VPWR and VGND pins, VPB on VPWR and VNB on VGND
pins                          signal pins on met2 and met3
placement                     global placement at density 0.6, then detailed placement
fill                          ``filler_placement`` with ``zh33_fill_2``, and ``zh33_fill_1`` where one site is left
routing                       met1 to met4, cell pins reached from met1 through mcon, seed 1 and 4 threads
============================  ==================================================================================

Taps stand 28 um apart along a row, and alternate rows are shifted by 14 um, so a tap on the row that shares
each well lies within about 14 um of every cell. Magic's latch-up rules (15 um from diffusion to a tap of its
well) hold this in the routed DRC. ``block/gds.tcl`` reads the same tech LEF, the layouts of the cells that the
DEF places and the DEF itself, and writes ``build/block/comparator.gds``. It checks the DEF's sections and
counts first, because Magic crashes on a DEF that ends inside its component list, and then that the top cell
holds every instance and a label for every pin.

Figures
-------

The tables below are written by the flow. ``make block-doc`` puts them here, and CI compares them with a fresh
run.

.. flow figures begin

===========  ==========================================================
figure       value
===========  ==========================================================
die          43.20 x 44.77 um
core         33.60 x 36.63 um, 9 rows of 70 sites
utilisation  58.3 % (717.0 of 1230.8 um2, cells and taps over the core)
taps         11, tapcell distance 14.00 um
straps       met4, 1.60 um wide, 19.20 um pitch for each net
===========  ==========================================================

====================  =========  ==========
cell                  instances  area (um2)
====================  =========  ==========
zh33_buf_2            3          41.03
zh33_fill_1           17         33.21
zh33_fill_2           123        480.59
zh33_inv_1            13         76.19
zh33_nand2_1          20         195.36
zh33_nor2_1           2          19.54
zh33_rnand2_c0y1_1    3          52.75
zh33_rnand2_c1y0_1    2          35.16
zh33_schmitt_inv_1    8          125.03
zh33_schmitt_nand2_1  2          46.89
zh33_tap_1            11         107.45
zh33_tiehi_1          2          11.72
zh33_tielo_1          1          5.86
====================  =========  ==========

=========  ==================  ============  ===========
instance   cell                origin (um)   orientation
=========  ==================  ============  ===========
core/_64_  zh33_rnand2_c0y1_1  21.60, 16.28  MX
core/_66_  zh33_rnand2_c1y0_1  25.92, 12.21  R0
core/_67_  zh33_rnand2_c0y1_1  22.56, 20.35  R0
core/_73_  zh33_rnand2_c1y0_1  26.88, 16.28  MX
core/_74_  zh33_rnand2_c0y1_1  26.88, 20.35  R0
=========  ==================  ============  ===========

.. flow figures end

The utilisation is the cell and tap area over the core. By hand from the cell sizes, 3 x 13.675 + 27 x 5.861 +
22 x 9.768 + 5 x 17.582 + 8 x 15.629 + 2 x 23.443 = 674.0 um2 of cells and taps (the NAND2 and the NOR2 share
one size, and the inverter, the tap and both tie cells another), and 33.60 x 36.63 = 1230.8 um2 of core, give
54.8 %.

Run time
--------

In the run of ``bash .ci/run`` on a fresh clone of commit 0e104c9 held to two cores, the block stage took 23 s.
That stage places, routes and streams the block, runs the flow a second time to compare the DEFs, checks the
GDS with ``block/hvntm.py`` and draws the picture. Sign-off's routed check, with both DRC runs and LVS of 246
devices, took 43 s of the sign-off run.

Layout
------

.. image:: block.png
   :alt: the routed comparator block

``block/png.py`` draws the picture with KLayout in batch mode from ``build/block/comparator.gds``, with the
kit's layer colours and the implant and marker layers hidden (``make block-doc``).

Wide block
----------

The 16-bit comparator ``comparator_wide`` of ``block/rtl/comparator_wide.v`` is a second routed block, built
to place many more cells beside one another than the comparator does. It joins four comparator cores in
cascade, ``core0`` on bits 3 to 0 and ``core3`` on bits 15 to 12. As in the comparator, every input passes
through ``zh33_schmitt_inv_1``, GT, EQ and LT leave through ``zh33_buf_2``, and tie cells hold the cascade
inputs of ``core0`` at EQ in high, GT in and LT in low. A core gives its outputs true and takes its cascade
inputs complemented, so each of the upper three cores takes those of the core below through three
``zh33_inv_1`` of the top. The comparator stays the library's main block.

``block/synth/comparator_wide.ys`` maps the block with the comparator's steps and files, and each of the
four cores maps to exactly the comparator's core netlist. The invariant tool refuses a netlist in which one
module is instantiated more than once, because it rewrites modules in place and a CTRL that is legal in one
core need not be legal in another. Only ``core0`` has tied cascade inputs. The script therefore gives each
core a module of its own (``comparator_core_0`` to ``comparator_core_3``) with Yosys's ``uniquify`` before it
writes the netlist. The 32 inputs are too many to enumerate, so the tool simulates a draw of 4096 vectors with
seed 1, with the comparator's plain cell, Liberty files, overhead limit of 30 transistors and margin of
0.1 ns. It found 1863 candidates, of which z3 proved 1817 and refuted 46, and reinforced seven gates with 21
transistors, so the limit did not bind. ``core0`` takes two c0y1 and two c1y0 gates, and each upper core one
c0y1 gate. ``core0/_64_``, a c0y1 gate in the comparator, stays plain. Its best candidate,
``core0/_12_`` = 0 ⇒ ``core0/_26_`` = 1, has an enable lead of 0.099 ns at tt_025C_3v30, 1 ps under the
margin, and its next one lost its margin when the chosen gates were timed together. ``core3/_64_`` takes
``core3/_08_`` for the same reason. The c1y0 gates of ``core0`` rely on its tied cascade inputs, and
the upper cores, whose cascade inputs switch, have none. The mapped netlist
``block/netlist/comparator_wide.v`` is written by Yosys, and the reinforced netlist
``block/netlist/comparator_wide_reinforced.v`` and the report ``block/netlist/comparator_wide_invariants.txt``
by the invariant tool. ``make netlist-wide`` builds them and ``make netlist-wide-update`` copies them over the
committed ones.

``make block-wide`` places, routes and fills the block with ``block/flow/flow.tcl`` and streams it with
``block/gds.tcl``. The flow takes ``BLOCK_NETLIST`` and ``BLOCK_TOP``, a utilisation target of 0.75 given by
``BLOCK_UTILISATION`` and two router threads given by ``BLOCK_THREADS``. The comparator keeps the defaults of
0.5 and four threads, and every other setting is the comparator's. The denser rows put more logic cells beside one another and beside taps. With the 1.44 um tap cell of commit
a51ecf3, the block at 0.5 held 546 fill cells among 799 instances and its top cell no hvntm written by Magic,
and trial runs at 0.55, 0.6, 0.65 and 0.7 held 9, 2, 2 and 3 such shapes without a DRC error. 0.75 was
kept because it was the first of those runs to fail hvntm.2, so the wide block samples the arrangement that the
repair of Row rules (hvntm at the cell edges) had to cure. ``signoff/zh33_wide.toml`` is the library's
configuration with this block as its routed block. It shares ``signoff/zh33_library.toml`` (cells, paths, legal
inputs, corners' Liberty, benches, rebuilt views and faults) with ``signoff/zh33.toml``, since included files
cannot override one another. CI runs ``signoff run signoff/zh33_wide.toml --only routed``, whose last line is
``SIGNOFF PARTIAL`` when every item passes, and fails on any other verdict.

The tables below are written by the flow. ``make block-wide-doc`` puts them here, and CI compares them with a
fresh run.

.. wide flow figures begin

===========  ===========================================================
figure       value
===========  ===========================================================
die          61.44 x 65.12 um
core         51.84 x 56.98 um, 14 rows of 108 sites
utilisation  83.5 % (2467.4 of 2953.8 um2, cells and taps over the core)
taps         26, tapcell distance 14.00 um
straps       met4, 1.60 um wide, 19.20 um pitch for each net
===========  ===========================================================

====================  =========  ==========
cell                  instances  area (um2)
====================  =========  ==========
zh33_buf_2            3          41.03
zh33_fill_1           49         95.73
zh33_fill_2           100        390.72
zh33_inv_1            61         357.51
zh33_nand2_1          93         908.42
zh33_nor2_1           8          78.14
zh33_rnand2_c0y1_1    5          87.91
zh33_rnand2_c1y0_1    2          35.16
zh33_schmitt_inv_1    32         500.12
zh33_schmitt_nand2_1  8          187.55
zh33_tap_1            26         253.97
zh33_tiehi_1          2          11.72
zh33_tielo_1          1          5.86
====================  =========  ==========

==========  ==================  ============  ===========
instance    cell                origin (um)   orientation
==========  ==================  ============  ===========
core0/_66_  zh33_rnand2_c1y0_1  22.56, 4.07   R0
core0/_67_  zh33_rnand2_c0y1_1  22.56, 8.14   MX
core0/_73_  zh33_rnand2_c1y0_1  22.08, 16.28  MX
core0/_74_  zh33_rnand2_c0y1_1  22.56, 12.21  R0
core1/_64_  zh33_rnand2_c0y1_1  36.00, 20.35  R0
core2/_64_  zh33_rnand2_c0y1_1  18.24, 40.70  MX
core3/_64_  zh33_rnand2_c0y1_1  36.00, 48.84  MX
==========  ==================  ============  ===========

.. wide flow figures end

The cells and taps cover 2467.4 um2, and 51.84 x 56.98 = 2953.8 um2 of core gives 83.5 %. Of the 390
instances, 149 are fill cells. Of the 100 NAND2 gates of the four cores, 93 stay plain.

With the present cells, ``signoff run signoff/zh33_wide.toml --only routed`` passes all 16 items of the routed
check: every row cell is used as now drawn, LVS matches 878 devices, and neither Magic's full DRC nor the kit's
KLayout deck finds a violation. ``block/hvntm.py`` finds no hvntm in the top cell. With the cells of commit
a51ecf3, whose tap cell was 1.44 um wide, 15 of the 16 items passed. The kit's KLayout deck found one hvntm.2
error (0.7 um spacing) at (32.60, 43.88). Magic had written a 0.665 x 0.155 um hvntm sliver into the top cell
from x 32.935 to 33.600 at y 43.915, at the right edge of the tap, and the fill cell's hvntm, which then
overhung its right edge by 0.11 um, ended at x 32.27, 0.665 um away. The top cell held seven hvntm shapes
written by Magic, and KLayout flagged only this one. The cells involved were:

====================  ====================  ===========  ================  ===========
instance              cell                  x (um)       row y (um)        orientation
====================  ====================  ===========  ================  ===========
FILLER_9_56           zh33_fill_1           31.68-32.16  40.70-44.77       FS
TAP_TAPCELL_ROW_9_15  zh33_tap_1            32.16-33.60  40.70-44.77       FS
core3/_65_            zh33_nand2_1          33.60-36.00  40.70-44.77       FS
core3/_73_            zh33_nand2_1          30.72-33.12  44.77-48.84       N
core3/_80_            zh33_nor2_1           33.12-35.52  44.77-48.84       N
====================  ====================  ===========  ================  ===========

The mapping and invariant stages also run the mapped and the reinforced netlist in Icarus Verilog with the
cells' own models, and compare GT, EQ and LT with A > B, A = B and A < B over 2048 vectors. They are equal
words, words one bit apart, words equal above each bit and random below it, and 2000 random pairs (seed 1). A
copy whose GT buffer takes LT must fail.

In the same CI run of commit 0e104c9, the wide block's stages took:

=====================================================================  =======
Stage                                                                  Seconds
=====================================================================  =======
mapping, compared with the committed netlist, both netlists in Icarus  1
invariant tool, compared with the committed netlist and report         34
flow, compared with the figures above, and run again for the DEF       24
GDS, and ``block/hvntm.py`` on it                                      6
routed check                                                           12
=====================================================================  =======

The figures above come from that commit's ``make netlist-wide block-wide``, which CI repeats and compares.

Test arrangement
----------------

``tests/cases/block_hvntm.def`` is a hand-written placement of three rows that holds the arrangement in which
the 1.44 um tap cell failed hvntm.2 (Row rules, hvntm at the cell edges), every other row cell, a tap at each
end of a row and two taps side by side. Two met2 stripes with vias on the rails join each power net across the
rows, so that LVS sees one VPWR and one VGND. ``make arrangement`` streams it with ``block/gds.tcl``, and
``signoff/zh33_arrangement.toml`` is the library's configuration with it as the routed block. In the CI run of
commit 0e104c9 its routed check passed all 16 items, with LVS of 70 devices, in 10 s.

Not checked
-----------

The routed check does not judge the block's timing, antennas or metal density.
