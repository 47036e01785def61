Comparator block and its reinforced gates
=========================================

The library's first block is a 4-bit magnitude comparator with the cascade inputs of a 74HC85. Every input
enters through ``zh33_schmitt_inv_1``, and the logic behind the input stage is a core of NAND2 gates and
inverters. The invariant tool proves logic implications of the core with z3 and uses them to choose the NAND2
gates that become ``zh33_rnand2_c0y1_1``, following Sections 3.1 and 5 of "A Noise-immune Sub-threshold
Circuit Design based on Selective Use of Schmitt-trigger Logic".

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
``block/rtl/comparator.v`` deliver. ``block/synth/comparator.ys`` maps the core with ``abc -g NAND`` and
``block/synth/cells_map.v`` onto the library's cells, because ABC's Liberty mapper refuses a library of only
two cell classes. ``zh33_schmitt_nand2_1`` stands for the plain NAND2
until ``zh33_nand2_1`` is drawn, and the reinforced cells are never mapped.

==========================  =====  ============
Cell                        Count  Module
==========================  =====  ============
``zh33_schmitt_inv_1``      11     top
``zh33_schmitt_nand2_1``    27     core
``zh33_inv_1``              22     core
==========================  =====  ============

The mapped netlist is ``block/netlist/comparator.v``, written by Yosys, and the reinforced one is
``block/netlist/comparator_reinforced.v``, written by the invariant tool. The tool's report is
``block/netlist/comparator_invariants.txt``.

Implications
------------

The tool reads the mapped netlist and the cell functions from the Liberty, and flattens the hierarchy. The
top's eleven inputs give 2,048 vectors, so every vector is simulated. A design with more than 16 inputs is
simulated over a fixed-seed draw whose size is given with ``--vectors``. A candidate is an implication
c = u ⇒ Y = v that every simulated vector upholds, where Y is the output of a plain NAND2, c is any other
net, and c = u occurs at least once. Each candidate goes to z3 as the query c = u and Y = !v over the
primary inputs, and counts as proved only when z3 answers unsat. Every query has a resource limit counted in
z3's own steps (``--rlimit``). An answer of unknown stops the tool, as do a netlist it cannot read, an
unknown cell and a combinational loop. A refutation under exhaustive simulation would mean that the
simulator and z3 disagree, so it stops the tool too.

For the comparator, 713 candidates were found and all 713 were proved. 364 are of the type c0y1, which
``zh33_rnand2_c0y1_1`` enforces. 54 are c1y0, which waits for ``zh33_rnand2_c1y0_1``. 215 are c1y1 and 80 are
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
gate is left, all accepted gates are timed again together, because later rewrites change loads and
replace slower Schmitt NAND2 gates on data paths. A gate that has lost its margin goes back to plain.

Each rewrite costs three transistors over the plain NAND2 (seven devices against four). The overhead limit is
given with ``--overhead`` and is 30 transistors for the comparator, which did not bind.

Chosen gates
------------

The table is written by the tool. Leads are at tt_025C_3v30 and ss_125C_3v30.

.. chosen gates begin

=========  =============================  =========  ================  =======================
gate       implication                    score      enable lead (ns)  worst disable lead (ns)
=========  =============================  =========  ================  =======================
core/_64_  core/_09_ = 0 ⇒ core/_18_ = 1  512/2048   0.181 / 0.367     1.201
core/_68_  b_n[1] = 0 ⇒ core/_22_ = 1     1024/2048  0.781 / 1.178     2.850
core/_75_  core/_09_ = 0 ⇒ core/_29_ = 1  512/2048   0.475 / 0.752     1.552
core/_77_  b_n[2] = 0 ⇒ core/_31_ = 1     1024/2048  0.605 / 0.856     1.371
core/_80_  core/_11_ = 0 ⇒ core/_34_ = 1  512/2048   0.612 / 0.994     2.042
core/_86_  core/_15_ = 0 ⇒ core/_40_ = 1  512/2048   0.308 / 0.556     3.312
=========  =============================  =========  ================  =======================

6 gates, 18 transistors over the plain NAND2s, enabling margin 0.100 ns, leads at tt_025C_3v30 / ss_125C_3v30.

.. chosen gates end

The implicants are bit comparisons of the inputs. ``core/_09_`` is low where A[2] is 1 and B[2]
is 0, ``core/_11_`` where A[3] is 1 and B[3] is 0, and ``core/_15_`` where B[3] is 1 and A[3] is 0.
``b_n[1]`` and ``b_n[2]`` are outputs of the input Schmitt inverters, so they are low where B[1] or B[2] is
high.

135 candidates were refused for a late enabling edge, and no candidate was refused for a loop through CTRL.
``core/_82_`` took ``core/_11_`` when it was judged, and lost its margin in the final timing (enable lead
-0.078 ns at tt_025C_3v30) after its data inputs were sped up by other rewrites, so it stays plain. ``core/_90_`` and
``core/_92_``, which drive GT and LT, and ``core/_93_``, which drives EQ through an inverter, stay plain
because every implicant of theirs that passes the structural checks arrives after their data.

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

The report lists the ten c1y0 implications that ``zh33_rnand2_c1y0_1`` could use once it exists, after
leaving out primary inputs, the gate's own inputs and its fan-out. They fall on ``core/_78_``, ``core/_86_``
and the gates that drive GT and LT. The c1y1 and c0y0 types are counted in the report and not listed, since
their cells belong to the next release.

Run
---

The table, the report and the figures above come from ``make netlist`` on the code of commit 2866cb7, which
took 6.4 s of wall time with 143 OpenSTA runs. CI's ``netlist`` stage made the same files on a fresh clone of that commit
on two cores (12 s), and they matched the committed ones.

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
