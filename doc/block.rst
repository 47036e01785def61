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
utilisation  54.8 % (674.0 of 1230.8 um2, cells and taps over the core)
taps         11, tapcell distance 14.00 um
straps       met4, 1.60 um wide, 19.20 um pitch for each net
===========  ==========================================================

====================  =========  ==========
cell                  instances  area (um2)
====================  =========  ==========
zh33_buf_2            3          41.03
zh33_fill_1           15         29.30
zh33_fill_2           135        527.47
zh33_inv_1            13         76.19
zh33_nand2_1          20         195.36
zh33_nor2_1           2          19.54
zh33_rnand2_c0y1_1    3          52.75
zh33_rnand2_c1y0_1    2          35.16
zh33_schmitt_inv_1    8          125.03
zh33_schmitt_nand2_1  2          46.89
zh33_tap_1            11         64.47
zh33_tiehi_1          2          11.72
zh33_tielo_1          1          5.86
====================  =========  ==========

=========  ==================  ============  ===========
instance   cell                origin (um)   orientation
=========  ==================  ============  ===========
core/_64_  zh33_rnand2_c0y1_1  22.08, 24.42  MX
core/_66_  zh33_rnand2_c1y0_1  24.48, 32.56  MX
core/_67_  zh33_rnand2_c0y1_1  24.48, 28.49  R0
core/_73_  zh33_rnand2_c1y0_1  13.92, 28.49  R0
core/_74_  zh33_rnand2_c0y1_1  13.44, 24.42  MX
=========  ==================  ============  ===========

.. flow figures end

The utilisation is the cell and tap area over the core. By hand from the cell sizes, 3 x 13.675 + 27 x 5.861 +
22 x 9.768 + 5 x 17.582 + 8 x 15.629 + 2 x 23.443 = 674.0 um2 of cells and taps (the NAND2 and the NOR2 share
one size, and the inverter, the tap and both tie cells another), and 33.60 x 36.63 = 1230.8 um2 of core, give
54.8 %.

Run time
--------

In the run of ``bash .ci/run`` on a fresh clone of commit be1e66f held to two cores, the block stage took 15 s.
That stage places, routes and streams the block, runs the flow a second time to compare the DEFs, and draws
the picture. Sign-off's routed check, with both DRC runs and LVS of 246 devices, took 35 s of the
sign-off run.

Layout
------

.. image:: block.png
   :alt: the routed comparator block

``block/png.py`` draws the picture with KLayout in batch mode from ``build/block/comparator.gds``, with the
kit's layer colours and the implant and marker layers hidden (``make block-doc``).

Not checked
-----------

The routed check does not judge the block's timing, antennas or metal density.
