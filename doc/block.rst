Routed comparator block
=======================

The comparator of "Comparator block and its reinforced gates" is the library's routed block. OpenROAD places
and routes its reinforced netlist on ``zh33_site`` rows, and Magic streams the result to GDS from the cells'
own layouts. The block holds every row cell of the library, each with a function: the Schmitt inverters at
the eleven inputs, the Schmitt NAND2 (which stands in for the plain NAND2 until ``zh33_nand2_1`` exists) and
the inverters of the core, the six reinforced NAND2 gates chosen by the invariant tool, the tap cells and the
fill cells. Sign-off's routed check runs Magic's full DRC, the kit's KLayout DRC deck and LVS on the GDS.

Flow
----

``block/flow/flow.tcl`` reads the kit's ``sky130_fd_sc_hd__nom.tlef`` in place from ``$PDK_ROOT``, then
``lef/zh33_site.lef`` and the cell LEFs, and links ``build/block/comparator_reinforced.v``. A netlist cell with
no LEF stops the flow with its name. The steps are:

============================  ==================================================================================
Step                          Settings
============================  ==================================================================================
floorplan                     core sized for 50 % cell area in whole rows and sites, 10 sites and 1 row to the die edge
tracks                        every layer from ``tech/rules.tcl``
taps                          ``tapcell`` with ``zh33_tap_1`` at a distance of 14 um
power                         met1 followpin rails, met4 straps with the block's VPWR and VGND pins, VPB on VPWR and VNB on VGND
pins                          signal pins on met2 and met3
placement                     global placement at density 0.6, then detailed placement
fill                          ``filler_placement`` with ``zh33_fill_1`` in every gap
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
die          49.92 x 52.91 um
core         40.32 x 44.77 um, 11 rows of 84 sites
utilisation  52.6 % (949.4 of 1805.1 um2, cells and taps over the core)
taps         13, tapcell distance 14.00 um
straps       met4, 1.60 um wide, 19.20 um pitch for each net
===========  ==========================================================

====================  =========  ==========
cell                  instances  area (um2)
====================  =========  ==========
zh33_fill_1           438        855.68
zh33_inv_1            22         128.94
zh33_rnand2_c0y1_1    6          105.49
zh33_schmitt_inv_1    11         171.92
zh33_schmitt_nand2_1  21         492.31
zh33_tap_1            13         50.79
====================  =========  ==========

=========  ==================  ============  ===========
instance   cell                origin (um)   orientation
=========  ==================  ============  ===========
core/_64_  zh33_rnand2_c0y1_1  22.08, 32.56  MX
core/_68_  zh33_rnand2_c0y1_1  12.48, 20.35  R0
core/_75_  zh33_rnand2_c0y1_1  20.16, 20.35  R0
core/_77_  zh33_rnand2_c0y1_1  13.92, 36.63  R0
core/_80_  zh33_rnand2_c0y1_1  21.60, 24.42  MX
core/_86_  zh33_rnand2_c0y1_1  30.24, 28.49  R0
=========  ==================  ============  ===========

.. flow figures end

The utilisation is the cell and tap area over the core. By hand from the cell sizes, 22 x 5.861 + 6 x 17.582 +
11 x 15.629 + 21 x 23.443 + 13 x 3.907 = 949.4 um2 of cells and taps, and 40.32 x 44.77 = 1805.1 um2 of core,
give 52.6 %.

Run time
--------

In the run of ``bash .ci/run`` on a fresh clone of commit 3e1996b held to two cores, the block stage took
11 s. That stage places, routes and streams the block, runs the flow a second time to compare the DEFs, and
draws the picture. Sign-off's routed check, with both DRC runs and LVS of 368 devices, took 41 s of the
sign-off run. On this session's eight-core machine, ``make block`` took 3.8 s and 5.9 s in two runs.

Layout
------

.. image:: block.png
   :alt: the routed comparator block

``block/png.py`` draws the picture with KLayout in batch mode from ``build/block/comparator.gds``, with the
kit's layer colours and the implant and marker layers hidden (``make block-doc``).

Not yet in the block
--------------------

The outputs leave the core without ``zh33_buf_2``, and the cascade inputs GT_IN, EQ_IN and LT_IN are ports
rather than tie cells, because those cells are not drawn yet. The routed check does not judge the block's
timing, antennas or metal density.
