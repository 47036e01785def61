Comparator block and its reinforced gates
=========================================

The library's first block is a 4-bit magnitude comparator with the cascade inputs of a 74HC85. Every input
enters through ``zh33_schmitt_inv_1`` and every output leaves through ``zh33_buf_2``, and tie cells hold the
cascade inputs. Between them lies a core of plain NAND2 gates, two NOR2 gates and inverters, in which
``zh33_schmitt_nand2_1`` drives GT and LT. The invariant tool proves logic implications of the core with z3
and uses them to choose the plain NAND2 gates that become ``zh33_rnand2_c0y1_1`` or ``zh33_rnand2_c1y0_1``,
following Sections 3.1 and 5 of "A Noise-immune Sub-threshold Circuit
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
GT         output     A > B
EQ         output     A = B
LT         output     A < B
=========  =========  ===================================================

The core keeps the cascade inputs of the 74HC85, and the top ties them as for the least significant stage of
a chain: EQ in high, GT in and LT in low. The core takes them complemented, so ``tie_eq`` is a
``zh33_tielo_1`` and ``tie_gt`` and ``tie_lt`` are ``zh33_tiehi_1`` cells. Where the words differ, GT or LT
follows them, and where they are equal, EQ alone is high.

Netlist
-------

``block/rtl/comparator_core.v`` holds the core as its own module, marked ``keep_hierarchy`` so that the tie
constants are not folded into it. It takes the complemented inputs that the Schmitt inverters of
``block/rtl/comparator.v`` deliver, and the top passes the core's outputs through the buffers ``out_gt``,
``out_eq`` and ``out_lt``. The core is written as a chain from the least significant bit, which the cascade
inputs start: a bit where the words differ decides GT or LT, and an equal bit passes on the result from
below. EQ is the equality of the words and EQ in.

``block/synth/comparator.ys`` maps the core with ``abc -g NAND`` into NAND2 gates and inverters. ``extract``
then finds each group that forms a NOR2 (an inverter on each input, a NAND2 and an inverter on its output), as
described by ``block/synth/nor2_pattern.v``, and replaces it with one ``zh33_nor2_1``. The comparator holds
two such groups. ``block/synth/cells_map.v`` maps the remaining NAND2 gates onto ``zh33_nand2_1`` and the
inverters onto ``zh33_inv_1``. Last, ``chtype`` turns each ``zh33_nand2_1`` that drives an output of the core
into ``zh33_schmitt_nand2_1``, so GT and LT leave the core through a gate with hysteresis. EQ is driven by
a ``zh33_nor2_1`` whose other input is the tied EQ in. Yosys maps no reinforced cell, and the invariant tool
inserts them.

The core is mapped to NAND2 gates first because only a plain NAND2 can become a reinforced gate. In a trial
run on this core mapped with ``abc -g NAND,NOR`` (9 inverters, 22 plain NAND2 and 12 NOR2 gates), the tool
reinforced four gates, against five here. The NOR2 is therefore taken only where it replaces a whole group of
four cells. The core was first written with ``>`` and ``<`` and mapped the same way. The tool then chose two
c0y1 gates and no c1y0 gate, because every c1y0 candidate had an enable lead of -0.32 ns or less at
tt_025C_3v30.

==========================  =====  ============
Cell                        Count  Module
==========================  =====  ============
``zh33_schmitt_inv_1``      8      top
``zh33_buf_2``              3      top
``zh33_tiehi_1``            2      top
``zh33_tielo_1``            1      top
``zh33_nand2_1``            25     core
``zh33_nor2_1``             2      core
``zh33_inv_1``              13     core
``zh33_schmitt_nand2_1``    2      core
==========================  =====  ============

The mapped netlist is ``block/netlist/comparator.v``, written by Yosys, and the reinforced one is
``block/netlist/comparator_reinforced.v``, written by the invariant tool. The tool's report is
``block/netlist/comparator_invariants.txt``. In the reinforced netlist, three of the 25 ``zh33_nand2_1`` gates
become ``zh33_rnand2_c0y1_1`` and two become ``zh33_rnand2_c1y0_1``.

Implications
------------

The tool reads the mapped netlist and the cell functions from the Liberty, and flattens the hierarchy. The
top's eight inputs give 256 vectors, so every vector is simulated. A tie cell's output enters as the constant
that its Liberty function gives. A design with more than 16 inputs is
simulated over a fixed-seed draw whose size is given with ``--vectors``. A candidate is an implication
c = u ⇒ Y = v that every simulated vector upholds, where Y is the output of a plain NAND2 (the cell given with
``--plain``, here ``zh33_nand2_1``), c is any other net, and c = u occurs at least once. Each candidate goes
to z3 as the query c = u and Y = !v over the primary inputs, and counts as proved only when z3 answers unsat.
Every query has a resource limit counted in z3's own steps (``--rlimit``). An answer of unknown stops the
tool, as do a netlist it cannot read, an unknown cell and a combinational loop. A refutation under exhaustive
simulation would mean that the simulator and z3 disagree, so it stops the tool too.

A NAND2 whose output z3 proves constant is listed in the report and not judged, since no implication can
change it. In the comparator these are ``core/_65_`` and ``core/_72_``, whose inputs are both tied, and
both are held high.

For the comparator, 430 candidates were found and all 430 were proved. 199 are of the type c0y1, which
``zh33_rnand2_c0y1_1`` enforces, and 48 are c1y0, which ``zh33_rnand2_c1y0_1`` enforces. 139 are c1y1 and 44
are c0y0, and no cell of this release enforces those.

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
1 ns transition, and every output drives 15 fF. For a c0y1 gate the enable lead is the earliest rising arrival
at A or B less the latest rising arrival at CTRL, since a rising CTRL is what lets Y fall. For a c1y0 gate it
is the earliest falling arrival at A or B less the latest falling arrival at CTRL. A pin on a net driven by
tie cells alone never switches, has no arrival, and is left out. A candidate whose enable lead is
below the margin at either corner is refused, and the gate stays plain unless a later candidate passes
(design review R7). The comparator runs with a margin of 0.1 ns, about a fifth of the cell's delay. When no
gate is left, all accepted gates are timed again together, because later rewrites change the loads and
delays on the paths of earlier ones. A gate that has lost its margin goes back to plain. All five gates
chosen for the comparator kept their margin.

Each rewrite costs three transistors over the plain NAND2 (seven devices against four). The overhead limit is
given with ``--overhead`` and is 30 transistors for the comparator, which did not bind.

Chosen gates
------------

The table is written by the tool. Leads are at tt_025C_3v30 and ss_125C_3v30.

.. chosen gates begin

=========  =============================  =======  ================  =======================
gate       implication                    score    enable lead (ns)  worst disable lead (ns)
=========  =============================  =======  ================  =======================
core/_64_  core/_08_ = 0 ⇒ core/_26_ = 1  64/256   0.175 / 0.287     0.707
core/_66_  a_n[0] = 1 ⇒ core/_28_ = 0     128/256  0.292 / 0.390     0.331
core/_67_  b_n[0] = 0 ⇒ core/_29_ = 1     128/256  0.279 / 0.442     0.642
core/_73_  b_n[0] = 1 ⇒ core/_34_ = 0     128/256  0.283 / 0.362     0.304
core/_74_  a_n[0] = 0 ⇒ core/_35_ = 1     128/256  0.314 / 0.508     0.937
=========  =============================  =======  ================  =======================

5 gates, 15 transistors over the plain NAND2s, enabling margin 0.100 ns, leads at tt_025C_3v30 / ss_125C_3v30.

.. chosen gates end

The three c0y1 gates take nets of the upper bits and of bit 0 as CTRL. ``core/_64_`` drives the NOR2 on EQ,
and its CTRL ``core/_08_`` is low where B[2] is 1 and A[2] is 0, so that the words differ. ``core/_67_`` and
``core/_74_`` take the Schmitt inverter outputs ``b_n[0]`` and ``a_n[0]``.

The two c1y0 gates form the bit-0 stage of the chain. Each has one input driven by a NAND2 whose inputs are
both tied (``core/_65_`` and ``core/_72_``), so each works as an inverter of its other input.
``core/_66_`` gives A[0] high and B[0] low with CTRL on ``a_n[0]``, and ``core/_73_`` gives A[0] low and B[0]
high with CTRL on ``b_n[0]``. Their implications hold only because the cascade inputs are tied, and in a stage
whose cascade inputs switch, these gates would stay plain. No c1y0 candidate with both data inputs switching
kept the margin. The best, ``core/_23_`` = 1 ⇒ ``core/_28_`` = 0 on ``core/_66_``, had enable leads of
-0.295 ns and -0.314 ns. A CTRL that holds both data inputs of a NAND2 high must carry a stronger condition
than either of them, and in this core every such net is as deep as those inputs or deeper.

53 candidates were refused for a late enabling edge, and no candidate was refused for a loop through CTRL. Of
the 25 NAND2 gates, 18 stay plain after judging. Among them are ``core/_70_`` and ``core/_76_``, which feed
the Schmitt NAND2 gates on GT and LT. The plain gates are fast (``zh33_nand2_1`` is about three times faster
than ``zh33_schmitt_nand2_1`` at tt_025C_3v30), so few implicants reach CTRL well ahead of a gate's data. The
Schmitt NAND2 gates and the NOR2 gates are not plain NAND2 cells, and the tool does not judge them.

Every chosen gate also has a positive disable lead. For a c0y1 gate the disable lead is the latest falling
arrival at A or B less the earliest falling arrival at CTRL, which bounds how long the pass device can fight
the pull-down stack before the data lets Y rise. A c1y0 gate's disable lead is taken from the rising edges in
the same way. It is taken over all paths, so it is pessimistic. The upset study
counts the mid-level pulses that such a fight can cause.

Proofs of the reinforced netlist
--------------------------------

The tool reads back the netlist it has written and proves three properties with z3. Each reinforced gate's
legal condition holds for every input, CTRL | !(A & B) for a c0y1 gate and !CTRL | (A & B) for a c1y0 gate.
The netlist has no combinational loop when every CTRL pin is counted as an input. Each output equals the
original's, with every reinforced gate modelled as holding Y at its forced value whenever CTRL is at the
implicant's value, so a CTRL that could ever act would show up as a difference.

Unused implications
-------------------

Both implication types of this release have their cell, so the report lists no implication left for want of
one. The c1y1 and c0y0 types are counted in the report and not listed, since their cells belong to the next
release.

Run
---

The table and the report come from ``make netlist``. Run from the command line on the committed mapped
netlist, the tool wrote the same reinforced netlist and report, apart from the file names in their first
lines. It made 59 OpenSTA runs and took 5.6 s and 6.4 s of wall time in two runs on an eight-core machine.
In the run of ``bash .ci/run`` on a fresh clone of commit be1e66f held to two cores, the netlist stage, which
maps and reinforces the comparator afresh and compares the results with the committed files, took 7 s.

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
- the final proofs refuse an illegal CTRL, a changed connection and a CTRL loop, and pass a correct rewrite;
- in ``invariants_tied.v``, a NAND2 with a tied input is listed as held at 1 and not judged, and a NAND2
  whose other input is tied takes a CTRL timed against its one switching input;
- the lead figures come from the one data pin that has an arrival, and a candidate with no arrival at CTRL
  or at both data pins stops the tool.

As a second method, ``tests/invariants/second_sim.py`` runs the mapped and reinforced comparators in Icarus
Verilog with the cells' own models over all 256 vectors. Every net agrees with the tool's simulator. The
script then draws 32 vectors, so that some candidates are false, and checks every implication z3 proves
against all vectors and every refuted one against its counterexample. CI's ``netlist`` stage builds the
netlists again and compares them, the report and the table above with the committed ones.

The enable leads come from OpenSTA alone, so ``benches/lead.py`` measures two of them again in ngspice on
the extracted cells, at tt_025C_3v30. They are the leads of ``core/_64_``, the first gate of the report, and of
``core/_66_``. Each path that sets a lead in OpenSTA, the latest enabling edge at CTRL and the earliest edge
at A or B, is launched from its primary input by a linear ramp from rail to rail of 1 ns / 0.6, which is the
tool's 1 ns transition between the Liberty's slew thresholds of 20 % and 80 %. The other inputs are held
where every net of the path switches. No single step launches both paths of ``core/_64_``, because the
earliest rise of ``core/_14_`` needs ``core/_08_`` high already, so each input vector drives a copy of its
own. Every instance of the reinforced netlist is simulated, so each net carries its real load, and the tie
nets are held at their levels. A lead is the difference of the two arrivals at half VPWR, each taken from
the 50 % point of its launching input. ``tests/benches/lead_sim.sh`` checks that the bench's paths are the
ones that OpenSTA reports with the tool's settings, and that each lead is within 20 % of the report's or
30 ps, whichever is larger. The figures below come from that script's run on commit d0725ea.

=========  =============  ==============  ===============  ==========
gate       OpenSTA (ns)   ngspice (ns)    difference (ns)  limit (ns)
=========  =============  ==============  ===============  ==========
core/_64_  0.175          0.186           +0.011           0.035
core/_66_  0.292          0.293           +0.001           0.058
=========  =============  ==============  ===============  ==========

Both simulated leads are longer than OpenSTA's, which is the safe side for the margin of 0.1 ns, and the
lead of ``core/_64_`` is 24 ps inside its limit.

Stage by stage
--------------

``benches/stages.py`` times each stage of the four lead paths with OpenSTA, as the invariant tool does, and
sets it beside the same stage in the lead bench's ngspice session. ``make lead-doc`` runs the bench and writes
the table below, and ``tests/benches/lead_sim.sh`` compares it with a fresh run and holds every stage's delay
within 5 % of ngspice's, or lists the stage in ``signoff/pending`` as ``target:sta_stage_agreement``.

.. generated by benches/stages.py, do not edit by hand: make lead-doc writes it again

Made with OpenSTA and the lead bench's ngspice log by ``python3 benches/stages.py --log build/lead/ngspice.log --work build/stages --doc doc/invariants.rst`` at commit d0725ea.

.. list-table:: Each stage of the lead paths at tt_025C_3v30: OpenSTA on ``lib/zh33__tt_025C_3v30.lib`` with the invariant tool's settings, and ngspice on the extracted cells with every instance of the block, from half VPWR at the stage's input to half VPWR at its output. Slews run from 20% to 80% of VPWR. A difference is OpenSTA's figure over ngspice's, less one.
   :header-rows: 1

   * - Path
     - Stage
     - Cell
     - OpenSTA delay (ps)
     - ngspice delay (ps)
     - Difference (%)
     - OpenSTA slew (ps)
     - ngspice slew (ps)
     - Difference (%)
   * - core/_64_ ctrl
     - word[2].in_b/Y rise
     - zh33_schmitt_inv_1
     - 809.5
     - 803.4
     - +0.8
     - 301.9
     - 306.9
     - -1.6
   * - core/_64_ ctrl
     - core/_45_/Y fall
     - zh33_inv_1
     - 87.3
     - 85.9
     - +1.6
     - 91.7
     - 94.4
     - -2.9
   * - core/_64_ ctrl
     - core/_47_/Y rise
     - zh33_nand2_1
     - 143.9
     - 142.9
     - +0.7
     - 168.5
     - 135.7
     - +24.2
   * - core/_64_ data
     - word[3].in_a/Y fall
     - zh33_schmitt_inv_1
     - 691.0
     - 688.9
     - +0.3
     - 207.7
     - 231.7
     - -10.4
   * - core/_64_ data
     - core/_51_/Y rise
     - zh33_nand2_1
     - 197.9
     - 208.7
     - -5.2
     - 150.4
     - 194.0
     - -22.5
   * - core/_64_ data
     - core/_52_/Y fall
     - zh33_nand2_1
     - 97.4
     - 99.4
     - -2.0
     - 86.7
     - 96.1
     - -9.7
   * - core/_64_ data
     - core/_79_/Y rise
     - zh33_nor2_1
     - 229.7
     - 221.0
     - +4.0
     - 265.2
     - 255.9
     - +3.6
   * - core/_66_ ctrl
     - word[0].in_a/Y fall
     - zh33_schmitt_inv_1
     - 790.5
     - 785.9
     - +0.6
     - 283.6
     - 325.7
     - -12.9
   * - core/_66_ data
     - word[0].in_a/Y fall
     - zh33_schmitt_inv_1
     - 790.5
     - 785.9
     - +0.6
     - 283.6
     - 325.7
     - -12.9
   * - core/_66_ data
     - core/_42_/Y rise
     - zh33_inv_1
     - 137.9
     - 141.7
     - -2.7
     - 108.6
     - 121.7
     - -10.8
   * - core/_66_ data
     - core/_59_/Y fall
     - zh33_nand2_1
     - 153.8
     - 151.6
     - +1.4
     - 153.0
     - 177.6
     - -13.9

.. end of the generated stage table

With the Liberty of commit 763c3ab, whose pin capacitance was the input's charge over the whole swing, OpenSTA
was slower than ngspice on every stage, by 1 % to 19 %, and 6 of the 11 stages lay outside 5 %
(``core/_45_/Y`` +15 %, ``core/_52_/Y`` +8 %, ``core/_79_/Y`` +17 %, ``core/_59_/Y`` +19 %, both rows of
``word[0].in_a/Y`` +5.0 %). The lead of ``core/_64_`` came out 0.232 ns in OpenSTA against 0.186 ns in
ngspice, 0.3 ps inside the limit. In separate ngspice runs on the extracted cells, whose decks are not kept in
the repository, each stage was then simulated alone, driven by its input's waveform from the session, into
either its real load gates, each with its own other inputs as in the session, or a capacitor of the Liberty's
value. The capacitor made the stage 3 % to 22 % slower than its real loads. A straight ramp of the same slew
in place of the real waveform moved a stage by 5 % or less either way, and the interpolation of the tables by
3 % or less. By their own half swing the real loads had drawn 7 % to 28 % less charge than the Liberty's
capacitance gave (2.99 fF against 4.07 fF on ``core/_06_``, 7.5 fF against 10.3 fF on ``core/_14_``), because
a load gate's Miller charge comes mostly after its input has passed half VPWR. The characteriser now takes a
pin's capacitance from the input's charge up to its own half swing, over half VPWR, for each edge. The Schmitt
cells keep the whole swing, as ``char/cells.tcl`` explains, and load none of these paths.

``core/_51_/Y`` stays 5.2 % faster in OpenSTA than in ngspice. It is driven by a Schmitt inverter whose output
slew OpenSTA gives 10 % short, because the same capacitance also sets a driver's slew, and the loads' Miller
charge after half swing stretches the real edge between 50 % and 80 %. One capacitance per edge cannot serve
both, and six of the eleven rows give slews 10 % to 14 % short. The real Schmitt output also reaches the
NAND2's switching point about 3 % later than a straight ramp of the same slew. The slews of ``core/_47_/Y``
(+24 %) and ``core/_51_/Y`` (-22 %) are not those of the path's own arc: OpenSTA keeps one slew a pin, the
largest over the gate's input arcs on a late path and the smallest on an early one, and the other input of
each gate has the slower or the faster edge.

A swapped edge shows at either gate. The arrivals that follow come from OpenSTA on the reinforced netlist
and the tt_025C_3v30 Liberty of commit d0725ea, with the tool's settings, and each lead is judged as the
check would judge a report that gave it, against the ngspice lead and the larger of 20 % of the reported
lead and 30 ps. At ``core/_64_`` a lead taken from the falling edges would be 0.144 ns (0.042 ns from ngspice, limit
0.030 ns), from falling data edges 0.106 ns, from the earliest CTRL arrival 0.332 ns and from the latest
data arrival 0.580 ns, and each is outside its limit. At ``core/_66_`` the rising edges give 0.026 ns, rising
data edges 0.183 ns (0.110 ns from ngspice, limit 0.037 ns) and the latest data arrival 0.370 ns (0.077 ns
from ngspice, limit 0.074 ns), so each is caught there as well, the last by 3 ps. An earliest CTRL arrival
taken for the latest makes no difference at ``core/_66_``, whose CTRL has a single arrival, and only
``core/_64_`` catches that error.
