Comparator block and its reinforced gates
=========================================

The library's first block is a 4-bit magnitude comparator with the cascade inputs of a 74HC85. Every input
enters through ``zh33_schmitt_inv_1`` and every output leaves through ``zh33_buf_2``. Between them lies a core
of plain NAND2 gates, one NOR2 and inverters, in which ``zh33_schmitt_nand2_1`` drives GT and LT. The
invariant tool proves logic implications of the core with z3 and uses them to choose the plain NAND2 gates
that become ``zh33_rnand2_c0y1_1``, following Sections 3.1 and 5 of "A Noise-immune Sub-threshold Circuit
Design based on Selective Use of Schmitt-trigger Logic". The Schmitt gate on the last stage is the approach
that Section 4 of the paper compares against and finds not robust enough by itself. Here it is combined with
the reinforced gates.

Ports
-----

=========  =========  ===================================================
Port       Direction  Function
=========  =========  ===================================================
A[3:0]     input      first word
B[3:0]     input      second word
GT_IN      input      cascade input, A > B of the less significant stage
EQ_IN      input      cascade input, A = B of the less significant stage
LT_IN      input      cascade input, A < B of the less significant stage
GT         output     A > B
EQ         output     A = B
LT         output     A < B
=========  =========  ===================================================

Where the words differ, GT or LT follows them and the cascade inputs are ignored. Where they are equal, the
outputs follow the 74HC85: EQ_IN high gives EQ alone, GT_IN alone gives GT, LT_IN alone gives LT, GT_IN and
LT_IN together give neither, and all three low give GT and LT together. The cascade inputs are ports of the
top until the tie cells exist, when they are tied inside it (EQ_IN high, GT_IN and LT_IN low).

Netlist
-------

``block/rtl/comparator_core.v`` holds the core as its own module, marked ``keep_hierarchy`` so that the tie
constants cannot be folded into it later. It takes the complemented inputs that the Schmitt inverters of
``block/rtl/comparator.v`` deliver, and the top passes the core's outputs through the buffers ``out_gt``,
``out_eq`` and ``out_lt``.

``block/synth/comparator.ys`` maps the core with ``abc -g NAND`` into NAND2 gates and inverters. ``extract``
then finds each group that forms a NOR2 (an inverter on each input, a NAND2 and an inverter on its output), as
described by ``block/synth/nor2_pattern.v``, and replaces it with one ``zh33_nor2_1``. The comparator holds
one such group. ``block/synth/cells_map.v`` maps the remaining NAND2 gates onto ``zh33_nand2_1`` and the
inverters onto ``zh33_inv_1``. Last, ``chtype`` turns each ``zh33_nand2_1`` that drives an output of the core
into ``zh33_schmitt_nand2_1``, so GT and LT leave the core through a gate with hysteresis. EQ is driven by
``zh33_inv_1``. Yosys maps no reinforced cell, and the invariant tool inserts them.

The core is mapped to NAND2 gates first because only a plain NAND2 can become a reinforced gate. Mapped with
``abc -g NAND,NOR``, it held 9 plain NAND2 gates, 16 NOR2 gates and 8 inverters besides the two Schmitt NAND2
gates on GT and LT. The tool proved 179 implications in that netlist, 72 of them c0y1, but no c0y1 candidate
that reached the timing check kept the margin. The best enable lead was 0.003 ns at tt_025C_3v30 and -0.017 ns
at ss_125C_3v30. Mapping with ``abc -g AND,NAND,OR,NOR`` and then ``abc -g NAND,NOR`` gave 17 plain NAND2
gates, 14 NOR2 gates and 9 inverters, and again no reinforced gate, with a best lead of 0.054 ns at
tt_025C_3v30. The NOR2 is therefore taken only where it replaces a whole group of four cells.

==========================  =====  ============
Cell                        Count  Module
==========================  =====  ============
``zh33_schmitt_inv_1``      11     top
``zh33_buf_2``              3      top
``zh33_nand2_1``            24     core
``zh33_nor2_1``             1      core
``zh33_inv_1``              19     core
``zh33_schmitt_nand2_1``    2      core
==========================  =====  ============

The mapped netlist is ``block/netlist/comparator.v``, written by Yosys, and the reinforced one is
``block/netlist/comparator_reinforced.v``, written by the invariant tool. The tool's report is
``block/netlist/comparator_invariants.txt``. In the reinforced netlist, two of the 24 ``zh33_nand2_1`` gates
become ``zh33_rnand2_c0y1_1``.

Implications
------------

The tool reads the mapped netlist and the cell functions from the Liberty, and flattens the hierarchy. The
top's eleven inputs give 2,048 vectors, so every vector is simulated. A design with more than 16 inputs is
simulated over a fixed-seed draw whose size is given with ``--vectors``. A candidate is an implication
c = u ⇒ Y = v that every simulated vector upholds, where Y is the output of a plain NAND2 (the cell given with
``--plain``, here ``zh33_nand2_1``), c is any other net, and c = u occurs at least once. Each candidate goes
to z3 as the query c = u and Y = !v over the primary inputs, and counts as proved only when z3 answers unsat.
Every query has a resource limit counted in z3's own steps (``--rlimit``). An answer of unknown stops the
tool, as do a netlist it cannot read, an unknown cell and a combinational loop. A refutation under exhaustive
simulation would mean that the simulator and z3 disagree, so it stops the tool too.

For the comparator, 669 candidates were found and all 669 were proved. 333 are of the type c0y1, which
``zh33_rnand2_c0y1_1`` enforces. 52 are c1y0, which waits for ``zh33_rnand2_c1y0_1``. 222 are c1y1 and 62 are
c0y0, and no cell of this release enforces those.

Choice of gates
---------------

Candidates are ranked by the number of vectors in which the implicant holds, as in Section 5 of the paper.
Gates are judged from the outputs backwards, nearest first, and within one distance the gate with the best
implicant goes first. Once a gate takes a CTRL net, the gate that drives that net is judged next, so that
each accepted rewrite extends a chain towards the inputs. For each gate, the candidates are tried in ranked
order. A candidate is skipped when its implicant is a primary input, an input of the gate, or a net in the
gate's fan-out cone. It is refused when the implicant lies in the cone only through the CTRL pins of gates
already reinforced, because taking it would close a loop through CTRL (design review R1). The cone is
recomputed with every accepted CTRL edge before the next gate is judged.

A candidate that passes these checks is timed with OpenSTA on the Liberty of tt_025C_3v30 and ss_125C_3v30.
The netlist timed holds every rewrite accepted so far and the candidate. Every input switches at 0 ns with a
1 ns transition, and every output drives 15 fF. The enable lead is the earliest rising arrival at A or B less
the latest rising arrival at CTRL, since a rising CTRL is what lets Y fall. A candidate whose enable lead is
below the margin at either corner is refused, and the gate stays plain unless a later candidate passes
(design review R7). The comparator runs with a margin of 0.1 ns, about a fifth of the cell's delay. When no
gate is left, all accepted gates are timed again together, because later rewrites change the loads and
delays on the paths of earlier ones. A gate that has lost its margin goes back to plain. Both gates chosen
for the comparator kept their margin.

Each rewrite costs three transistors over the plain NAND2 (seven devices against four). The overhead limit is
given with ``--overhead`` and is 30 transistors for the comparator, which did not bind.

Chosen gates
------------

The table is written by the tool. Leads are at tt_025C_3v30 and ss_125C_3v30.

.. chosen gates begin

=========  =============================  =========  ================  =======================
gate       implication                    score      enable lead (ns)  worst disable lead (ns)
=========  =============================  =========  ================  =======================
core/_61_  b_n[1] = 0 ⇒ core/_19_ = 1     1024/2048  0.237 / 0.392     0.652
core/_68_  core/_13_ = 0 ⇒ core/_26_ = 1  512/2048   0.132 / 0.238     0.567
=========  =============================  =========  ================  =======================

2 gates, 6 transistors over the plain NAND2s, enabling margin 0.100 ns, leads at tt_025C_3v30 / ss_125C_3v30.

.. chosen gates end

``b_n[1]`` is the output of the Schmitt inverter on B[1], so it is low where B[1] is high. A low ``b_n[1]``
holds ``core/_17_`` high and ``core/_18_``, the B input of ``core/_61_``, low. ``core/_13_`` is the output of
``core/_56_`` and is low where B[2] is 1 and A[2] is 0. A low ``core/_13_`` holds ``core/_15_`` high and the
NOR2 output ``core/_16_`` low, and ``core/_16_`` is the A input of ``core/_68_``. ``core/_16_`` is high where
A[3:2] equals B[3:2]. ``core/_68_`` tried ``core/_09_`` and ``core/_11_`` first, which have the same score,
but their leads fell just short of the margin at tt_025C_3v30 (the report rounds them to 0.099 and 0.100 ns).

148 candidates were refused for a late enabling edge, and no candidate was refused for a loop through CTRL. Of
the 22 NAND2 gates that stay plain, 19 had every candidate that reached the timing check refused. Among them
are ``core/_82_`` and ``core/_84_``, which feed the Schmitt NAND2 gates on GT and LT, and ``core/_86_``, which
drives the inverter on EQ. Their enable leads are -0.135 ns or less at tt_025C_3v30. ``core/_58_``,
``core/_64_`` and ``core/_71_`` have no c0y1 implicant apart from their own inputs and nets in their fan-out.
The plain gates are fast (``zh33_nand2_1`` is about three times faster than ``zh33_schmitt_nand2_1`` at
tt_025C_3v30), so few implicants reach CTRL well ahead of a gate's data. The Schmitt NAND2 gates and the NOR2
are not plain NAND2 cells, and the tool does not judge them.

Every chosen gate also has a positive disable lead. The disable lead is the latest falling arrival at A or B
less the earliest falling arrival at CTRL, which bounds how long the pass device can fight the pull-down
stack before the data lets Y rise. It is taken over all paths, so it is pessimistic. The upset study
counts the mid-level pulses that such a fight can cause.

Proofs of the reinforced netlist
--------------------------------

The tool reads back the netlist it has written and proves three properties with z3. Each reinforced gate's
legal condition, CTRL | !(A & B), holds for every input. The netlist has no combinational loop when every
CTRL pin is counted as an input. Each output equals the original's, with every reinforced gate modelled as
holding Y high whenever CTRL is low, so a CTRL that could ever act would show up as a difference.

Unused implications
-------------------

The report lists the seven c1y0 implications that ``zh33_rnand2_c1y0_1`` could use once it exists, after
leaving out primary inputs, the gate's own inputs and its fan-out. Six fall on ``core/_71_`` and one on
``core/_79_``, which feeds the Schmitt NAND2 on GT. The c1y1 and c0y0 types are counted in the report and not
listed, since their cells belong to the next release.

Run
---

The table and the report come from ``make netlist``. Run from the command line on the committed mapped
netlist, the tool wrote the same reinforced netlist, report and table, apart from the file names in their first
lines. It made 151 OpenSTA runs and took 14.0 s and 15.5 s of wall time in two runs on an eight-core machine. In
the run of ``bash .ci/run`` on a fresh clone of commit f33204e held to two cores, the netlist stage, which maps
and reinforces the comparator afresh and compares the results with the committed files, took 13 s.

Tests
-----

``tests/invariants/tool.sh`` runs the tool on the small netlists of ``tests/cases`` and checks:

- the higher-scoring implicant and the gate with the better implicant are chosen, with the names in both
  orders;
- overhead limits of 2, 3, 5 and 6 transistors give no gate, one, one and two;
- ``invariants_loop.v`` takes one rewrite and refuses the other through the first one's CTRL, and the final
  proof refuses the netlist that holds both (R1);
- the only implicant of ``invariants_late.v`` arrives after the data, so its gate stays plain, and a margin
  1 ps below and above the measured lead of ``invariants_early.v`` accepts and refuses its candidate (R7);
- an implication that holds for every vector but one is listed from a draw of four vectors and refuted by
  z3 at that vector;
- a missing or truncated netlist, an unknown cell, a loop, an undriven input, 17 inputs without a draw, a
  missing or truncated Liberty, a corner given twice, z3 out of resources, a plain cell that is not a NAND2,
  a negative margin and a missing OpenSTA each stop the tool with an error and no report;
- the final proofs refuse an illegal CTRL, a changed connection and a CTRL loop, and pass a correct rewrite.

As a second method, ``tests/invariants/second_sim.py`` runs the mapped and reinforced comparators in Icarus
Verilog with the cells' own models over all 2,048 vectors. Every net agrees with the tool's simulator. The
script then draws 32 vectors, so that some candidates are false, and checks every implication z3 proves
against all vectors and every refuted one against its counterexample. CI's ``netlist`` stage builds the
netlists again and compares them, the report and the table above with the committed ones.
