Upset study of the comparator
=============================

The library exists to keep gate-driver control logic from flipping under noise. This study measures how
often the comparator block gives a wrong output when its inputs or its internal nets carry noise, in five
versions that are driven by the same noise sources, so that every comparison is paired window by window. It
follows Section 4 of "A Noise-immune Sub-threshold Circuit Design based on Selective Use of Schmitt-trigger
Logic", at 3.3 V on the thick-oxide devices rather than below threshold. The result is a finding and gates nothing.

Versions
--------

Every version is the block's own gate netlist (``block/netlist/comparator_reinforced.v``) with its cells
swapped, simulated at transistor level from the extracted netlists that ``signoff extract`` writes. Tie
cells are replaced by the version's own rails. Each version has its own supply source, so that its energy
is measured alone, and each output is loaded with 15 fF.

=====================  ======  =====================================================================
Version                Prefix  Cells
=====================  ======  =====================================================================
all-plain              p       ``zh33_inv_1`` at the inputs and in the core, every NAND2 a
                               ``zh33_nand2_1``, no Schmitt or reinforced gate
Schmitt inputs only    s       ``zh33_schmitt_inv_1`` at the inputs, the core as in all-plain
reinforced gates only  g       as all-plain, with the five reinforced NAND2 gates that the invariant
                               tool chose
reinforced             r       the block as built: Schmitt inputs, ``zh33_schmitt_nand2_1`` driving GT
                               and LT, and the five reinforced NAND2 gates
all-Schmitt            f       ``zh33_schmitt_inv_1`` for every inverter and ``zh33_schmitt_nand2_1``
                               for every NAND2, reinforced ones included
=====================  ======  =====================================================================

Schmitt inputs only differs from all-plain in the input stage alone, and reinforced gates only in the
reinforced gates alone, so each effect is measured by itself. The block as built also drives GT and LT
through two ``zh33_schmitt_nand2_1`` gates, so the pair of Schmitt inputs only and reinforced measures the
reinforced gates and those two gates together. The table of paired windows below lists the cells that each
pair changes. The two NOR2 gates and the three ``zh33_buf_2`` output buffers have no Schmitt counterpart in
the library, so they stay plain in all-Schmitt.

Noise and stimulus
------------------

``study/noise.py`` writes the noise of each input as a PWL file, one sample every 0.5 ns. A sample is white
Gaussian noise plus the random-telegraph noise of two traps of opposite sign. Each trap adds or takes away
the telegraph amplitude while it is captured, and stays captured for 20 ns and empty for 1 us on average,
drawn step by step. The Gaussian sigma is a fifth of the telegraph amplitude, the ratio of the paper's
10 mV of Gaussian noise to its 50 mV of telegraph noise. Python's ``random.Random`` seeded per input gives
byte-identical files for one seed, which ngspice's ``trnoise`` does not. The noise source sits in series
with the clean source of each input, and every version takes its inputs from the same waveforms.

Linear interpolation between independent samples T apart has a power spectrum that falls as sinc^4(fT), 3 dB
down at 0.32/T, which is 0.64 GHz on the 0.5 ns grid and 3.2 GHz on the first runs' 0.1 ns grid. Noise that a
gate driver's switching node couples into control logic has edges of a nanosecond or more, whose spectrum
lies below about 0.35 GHz, so the 0.5 ns grid carries it. The finer grid took 4.3 times the time points in
a trial batch of two windows of four versions in one process (7,353 against 1,728), because ngspice sets a
breakpoint at every PWL corner and takes about five time points a noise step whatever the circuit does. A new grid is a new noise model, so the level was chosen again for it.

The inputs loop over ten vectors (A, B): (0, 0), (15, 15), (15, 0), (0, 15), (5, 10), (10, 5), (9, 9),
(6, 6), (8, 7) and (7, 8). The loop toggles every input and reaches GT, EQ and LT, which the deck writer
checks against the netlist's own logic before every run. Each vector holds for one window. Every input edge
is a 1 ns ramp from rail to rail that starts 0.05 ns after the window begins, on any grid, so that neither of
its corners lies on a noise sample. Transients whose edges land on a sample stalled in trial runs.

Node noise
----------

Input noise is what the Schmitt input stage is for. The reinforced gates exist for noise that reaches the nets
inside a block, as charge coupled from a gate driver's switching node does, so the study also injects a
current into every internal net of every version: each of the 50 nets that a gate drives and another gate
reads, primary inputs and outputs and tied nets left out. The generator writes one waveform a net, in uA, as
the voltage of a reference node (1 V for 1 uA), and each version's copy of the net takes it through a
voltage-controlled current source, so the same net carries the same current in every version. The inputs carry
no noise in these runs, and the current rises from zero over the first 2 ns. In a pilot that preceded the
study, batches at 150 uA and 175 uA whose current was present from the start stopped on "Dynamic gmin
stepping failed" at their operating point.

Every version carries the current, so the nets of the block's five reinforced gates are watched for mid-level
pulses in every version, and mid-level windows are paired between versions as upsets are. The injected
current passes through the supplies, so a node-noise run's energy a window is taken from its noiseless loop.

Windows
-------

An output's time on the wrong side of VPWR/2 is counted from the start of its window, so each run's window
is set from a noiseless loop of the vector list on that run's own grid and corner. Every version's longest
wrong-side time must stay within 80 % of the 10 % allowance, and the noiseless loop at the run's window
must count no upset in any version. The slowest version is all-Schmitt, at 5.86 ns at tt_025C_3v30 and
7.72 ns at ss_125C_3v30, which needs windows of at least 73.3 ns and 96.5 ns. The runs take 75 ns at
tt_025C_3v30 and 100 ns at ss_125C_3v30. ``study/run.py run --settled`` refuses a run whose noiseless loop
breaks either rule, and ``make study`` gives every run its own. The first runs' 75 ns window at
ss_125C_3v30 breaks both, which the first-runs section below explains.

Counting
--------

A window is an upset of a version when any of its outputs sits on the wrong side of VPWR/2, against the
comparator's function for the window's vector, for more than 10 % of the window. The time on the wrong side
is taken from the written waveform with linear interpolation between samples, and one window counts once
however many outputs are wrong. A window is a mid-level window of a version when one of its outputs, or in a
version with reinforced gates the Y of a reinforced gate, stays between 0.2 and 0.8 of VPWR for more than
1 ns without a break. Mid-level windows are counted apart from upsets, and a window can be both. Each rate is
given with its exact 95 % Clopper-Pearson interval, and each pair of versions is compared by the exact
two-sided sign test on the windows in which one of the two upset and the other held.

Batches and records
-------------------

A batch is ten windows with its own seed, the seed of the run plus the batch's number. Each version of a
batch is its own deck and its own ngspice process of one thread, and all of them include the batch's noise
files. The transient of each may take at most 10,000 time points a window. ngspice's ``stop after`` ends it
there, and the batch then fails and is reported, as does a batch that ngspice stops on an error. No failed
batch is dropped, and a run is never counted past a failed batch.

A run is recorded batch by batch. ``study/run.py run --record`` appends a line to the run's file in
``study/records`` as each batch ends, with its seed, its counts, its energies, its time and the commit it
ran from, and with a fingerprint of its decks. The fingerprint is a SHA-256 over the batch's noise files,
circuits and control blocks and the extracted cell netlists they include. A record's first line states the
run: corner, level, window, batch, first seed, target, versions, grid, noise place, device bypass and
whether a batch is one process or one a version. The deck writer writes the decks of every record from that
line, the first runs' included. When a run is started again, the batches in its record are not simulated
again. Their decks are written anew and must give the recorded fingerprints, otherwise the run fails,
because a record cannot mix decks. ``--rerun`` simulates recorded batches again and fails unless every
window and energy matches the record, which is how a waveform is brought back for the plot. ``make study``
goes on with every run, and ``make study-report`` writes the tables of the batches recorded so far, each run
counted up to its first batch that has not run.

Cost of a window
----------------

The choices below come from trials run by hand on copies of the decks, side by side on this machine's eight
cores with other trials, so their times are comparisons and not figures of the study. ngspice evaluates every
device of its circuit at every Newton iteration. One process of all five versions took 135 s of analysis for
a batch of five windows where the five versions in processes of their own took 77 s together. The joint
circuit needed 15,090 Newton iterations against 11,584 to 13,810 for each version alone, and more time for
each device in each iteration, which the trial did not explain. Each version therefore runs in a process of
its own. With
``.option bypass=1`` ngspice skips a device whose terminal voltages have not moved since its last
evaluation, which cut a batch of two windows of the five versions in one process from 54.8 s to 39.8 s.
KLU took 303 s on the same batch against Sparse's 48.6 s, with 3,062 time points against 1,778, so the deck
keeps the Sparse solver.

Bypass changes which devices are evaluated, not the circuit, and was checked on the study's own deck. The
1.5 V level pilot below (160 windows of all-plain alone with bypass, seeds 20501 to 20532) was run again by hand
at commit 04fd4ae, with the Makefile and documents changed since, without it (``study/run.py run --bypass 0``,
not recorded). Every window's upset and mid-level flag came out the same, and the energy a window differed by
0.03 %. No batch of the pilots or the runs has failed with bypass.

``make study-cost`` runs one batch of ten windows at tt_025C_3v30 (seed 11) twice side by side: in the first
runs' deck (four versions in one process, 0.1 ns grid, no bypass, telegraph amplitude 1.5 V) and in this
study's deck (five versions in a process each, 0.5 ns grid, bypass, 1.5 V). Its run at commit c5d3334, with
the work tree differing from it only in the test scripts and the records, took 67.1 s of ngspice time a
window for the first deck and 11.9 s for the five versions, 0.177 of it (``study/run.py cost``). The two
decks took 3,620 and 3,818 time points a window, the latter summed over the five processes.

Levels and sizes
----------------

The level was chosen from pilots of all-plain alone at tt_025C_3v30 on the 0.5 ns grid, 160 windows of 75 ns
at each telegraph amplitude, each on 32 seeds of its own between 20001 and 20832, which the study's runs do
not use. The pilot table
below gives their counts. All-plain held in every window up to 1.3 V, upset in 8 windows at 1.4 V (5.0 %)
and 10 at 1.5 V (6.25 %), and in 23 to 25 at 1.6 V to 1.8 V. The higher level is 1.5 V (sigma 0.3 V),
whose rate lies nearest the middle of the 2 % to 10 % band that the level must give, and which is also the
first runs' level, so that the two grids compare at one amplitude. The lower level is half of it, 0.75 V.

Each run is sized for 80 % power at p < 0.01 in the pair all-plain against Schmitt inputs only, the pair
that input noise is for. A pilot of those two versions at 1.5 V on seeds 30001 to 30030 ran 300 windows,
past the ten one-sided windows that the sizing needs. Only all-plain upset in 23 of them and only Schmitt
inputs only in 5, a fraction d of 9.33 %. The exact power of the sign test (``count.sign_power``) reaches
80 % at 1,170 windows for a split of 2 to 1, a twofold difference, and at 700 windows for 2.5 to 1
(``study/run.py size``). Every run takes 1,170 windows, the tt_025C_3v30 run at 0.75 V and the
ss_125C_3v30 run at 1.5 V the same as the run they are set beside. At 11.9 s of ngspice time a window the
two tt_025C_3v30 runs take 3.9 CPU hours each, and the ss_125C_3v30 run, whose windows are 100 ns, about
5.2, about 13 CPU hours together. They took 232.6, 214.2 and 292.0 minutes of ngspice time, 12.3 CPU hours
in all (run table). Their batches ran over two sessions from commits 62ddb41 and 04fd4ae, with changes to the
study's code and documents uncommitted, and from 880033b. When a run goes on, the deck writer writes every
recorded batch's decks again and they must give the recorded fingerprints, so the decks of all 351 batches
are the ones that commit 880033b writes.
``count.sign_power`` gives 54.2 % for 550 windows at the first run's split of 30 to 12, where the design
review's 4,000 drawn runs reached p < 0.01 in 54 %.

Node-noise levels and sizes
---------------------------

The node level was chosen in the same way, from pilots of all-plain alone at tt_025C_3v30 with the current
injected into every internal net and no input noise, 160 windows of 75 ns at each level on 16 seeds of its own
(40001 to 40016 at 80 uA, 40101 to 40116 at 100 uA, and so on to 40401 at 160 uA, and 40501 to 40516 at
60 uA). All-plain held in every window at 80 uA, upset in 6 windows at 100 uA (3.75 %), 21 at 120 uA
(13.1 %), 44 at 140 uA (27.5 %) and 50 at 160 uA (31.3 %). The level is 120 uA, whose rate lies nearest the
middle of the 2 % to 20 % band that the level must give. The lower level is half of it, 60 uA, where the
pilot of all-plain held in all 160 windows.

A pilot of all-plain against Schmitt inputs only at 120 uA on seeds 50001 to 50030 ran 300 windows.
All-plain upset in 27 (9.0 %) and Schmitt inputs only in 62 (20.7 %). Every window in which all-plain upset
was one in which Schmitt inputs only upset too, so only Schmitt inputs only upset in 35 windows and only
all-plain in none, a fraction d of 11.67 %. The sign test's power reaches 80 % at p < 0.01 at 930 windows
for a split of 2 to 1 and at 560 for 2.5 to 1 (``study/run.py size``), so each node-noise run takes 930
windows: 120 uA and 60 uA at tt_025C_3v30 and 120 uA at ss_125C_3v30, on the input runs' windows of 75 ns
and 100 ns. In the pilots, all-plain alone took 1.64 s of ngspice time a window and all-plain with Schmitt
inputs only 3.92 s. Scaled by each version's transistors, five versions take about 13 s a window, so the
tt_025C_3v30 runs take about 3.3 and 3.1 CPU hours and the ss_125C_3v30 run, whose windows are longer, about
4.2, about 10.6 CPU hours together. That estimate was made from the pilots before the runs started, and
written here while they ran. They took 205.9, 177.7 and 274.4 minutes of ngspice time, 11.0 CPU hours in all
(run table). Their first batches ran from commit b28e290 and the rest from 7bfd950, the last 24 batches of the
ss_125C_3v30 run with this document edited and not yet committed, which the record marks as uncommitted
changes.

Holding current of the cells
----------------------------

The current that a cell's output can take before it leaves its rail is what node noise works against. The
tables below are those of the datasheet's section "Holding current", written here by the same bench
(``benches/holding.py --datasheet doc/study.rst``, which ``make datasheet`` runs, and which CI holds to a fresh
run at both corners): for every logic cell at tt_025C_3v30 and ss_125C_3v30, the largest current that a source
on the output gives while it moves the output from its rail to VPWR/2 in a DC sweep, the inputs at their rails,
at the input vector of each state that needs the least, and whether each Schmitt output comes back once that
current is removed.

.. generated by benches/holding.py, do not edit by hand: make datasheet writes it again

Made with ngspice-45 by ``python3 benches/holding.py --netlists build/extracted --datasheet doc/study.rst`` at commit ba0c674.

.. list-table:: Largest current that a source on the output gives while it moves the output from its rail to VPWR/2 in a DC sweep of 1 mV steps, the inputs at their rails, at the input vector of each output state that needs the least, netlists in ``build/extracted``. Where several vectors need the same current, the first in binary order of A, B and CTRL is named
   :header-rows: 1

   * - Cell
     - Output
     - Corner
     - Weakest inputs
     - Current (uA)
   * - zh33_inv_1
     - Y high
     - tt_025C_3v30
     - A = 0
     - 202
   * - zh33_inv_1
     - Y high
     - ss_125C_3v30
     - A = 0
     - 161
   * - zh33_inv_1
     - Y low
     - tt_025C_3v30
     - A = 1
     - 244
   * - zh33_inv_1
     - Y low
     - ss_125C_3v30
     - A = 1
     - 181
   * - zh33_schmitt_inv_1
     - Y high
     - tt_025C_3v30
     - A = 0
     - 105
   * - zh33_schmitt_inv_1
     - Y high
     - ss_125C_3v30
     - A = 0
     - 81.7
   * - zh33_schmitt_inv_1
     - Y low
     - tt_025C_3v30
     - A = 1
     - 151
   * - zh33_schmitt_inv_1
     - Y low
     - ss_125C_3v30
     - A = 1
     - 105
   * - zh33_nand2_1
     - Y high
     - tt_025C_3v30
     - A = 0, B = 1
     - 202
   * - zh33_nand2_1
     - Y high
     - ss_125C_3v30
     - A = 0, B = 1
     - 161
   * - zh33_nand2_1
     - Y low
     - tt_025C_3v30
     - A = 1, B = 1
     - 143
   * - zh33_nand2_1
     - Y low
     - ss_125C_3v30
     - A = 1, B = 1
     - 99.7
   * - zh33_schmitt_nand2_1
     - Y high
     - tt_025C_3v30
     - A = 0, B = 1
     - 70.2
   * - zh33_schmitt_nand2_1
     - Y high
     - ss_125C_3v30
     - A = 0, B = 1
     - 53.5
   * - zh33_schmitt_nand2_1
     - Y low
     - tt_025C_3v30
     - A = 1, B = 1
     - 84.8
   * - zh33_schmitt_nand2_1
     - Y low
     - ss_125C_3v30
     - A = 1, B = 1
     - 56.4
   * - zh33_nor2_1
     - Y high
     - tt_025C_3v30
     - A = 0, B = 0
     - 88.4
   * - zh33_nor2_1
     - Y high
     - ss_125C_3v30
     - A = 0, B = 0
     - 68.4
   * - zh33_nor2_1
     - Y low
     - tt_025C_3v30
     - A = 0, B = 1
     - 285
   * - zh33_nor2_1
     - Y low
     - ss_125C_3v30
     - A = 0, B = 1
     - 212
   * - zh33_buf_2
     - X high
     - tt_025C_3v30
     - A = 1
     - 404
   * - zh33_buf_2
     - X high
     - ss_125C_3v30
     - A = 1
     - 322
   * - zh33_buf_2
     - X low
     - tt_025C_3v30
     - A = 0
     - 488
   * - zh33_buf_2
     - X low
     - ss_125C_3v30
     - A = 0
     - 362
   * - zh33_rnand2_c0y1_1
     - Y high
     - tt_025C_3v30
     - A = 0, B = 1, CTRL = 0
     - 135
   * - zh33_rnand2_c0y1_1
     - Y high
     - ss_125C_3v30
     - A = 0, B = 1, CTRL = 0
     - 106
   * - zh33_rnand2_c0y1_1
     - Y low
     - tt_025C_3v30
     - A = 1, B = 1, CTRL = 1
     - 86.3
   * - zh33_rnand2_c0y1_1
     - Y low
     - ss_125C_3v30
     - A = 1, B = 1, CTRL = 1
     - 58.0
   * - zh33_rnand2_c0y1_1
     - Y held high (glitch state)
     - tt_025C_3v30
     - A = 1, B = 1, CTRL = 0
     - 13.8
   * - zh33_rnand2_c0y1_1
     - Y held high (glitch state)
     - ss_125C_3v30
     - A = 1, B = 1, CTRL = 0
     - 9.44
   * - zh33_rnand2_c1y0_1
     - Y high
     - tt_025C_3v30
     - A = 0, B = 1, CTRL = 0
     - 70.6
   * - zh33_rnand2_c1y0_1
     - Y high
     - ss_125C_3v30
     - A = 0, B = 1, CTRL = 0
     - 54.2
   * - zh33_rnand2_c1y0_1
     - Y low
     - tt_025C_3v30
     - A = 1, B = 1, CTRL = 0
     - 153
   * - zh33_rnand2_c1y0_1
     - Y low
     - ss_125C_3v30
     - A = 1, B = 1, CTRL = 0
     - 107
   * - zh33_rnand2_c1y0_1
     - Y held low (glitch state)
     - tt_025C_3v30
     - A = 0, B = 0, CTRL = 1
     - 17.5
   * - zh33_rnand2_c1y0_1
     - Y held low (glitch state)
     - ss_125C_3v30
     - A = 0, B = 0, CTRL = 1
     - 17.6

.. list-table:: Schmitt cells at the weakest inputs of each state: the current of the first table drawn from a high output, or driven into a low one, for 20 ns with 0.1 ns edges into 10fF, and whether the output is back within 10 % of VPWR of its rail 20 ns after the current has fallen to zero
   :header-rows: 1

   * - Cell
     - Output
     - Corner
     - Current (uA)
     - Furthest output (V)
     - Output 20 ns after release (V)
     - Back at the rail
   * - zh33_schmitt_inv_1
     - Y high
     - tt_025C_3v30
     - 105
     - 1.65
     - 3.30
     - yes, after 0.25 ns
   * - zh33_schmitt_inv_1
     - Y high
     - ss_125C_3v30
     - 81.7
     - 1.65
     - 3.30
     - yes, after 0.34 ns
   * - zh33_schmitt_inv_1
     - Y low
     - tt_025C_3v30
     - 151
     - 1.65
     - 0.00
     - yes, after 0.14 ns
   * - zh33_schmitt_inv_1
     - Y low
     - ss_125C_3v30
     - 105
     - 1.65
     - 0.00
     - yes, after 0.22 ns
   * - zh33_schmitt_nand2_1
     - Y high
     - tt_025C_3v30
     - 70.2
     - 1.65
     - 3.30
     - yes, after 0.40 ns
   * - zh33_schmitt_nand2_1
     - Y high
     - ss_125C_3v30
     - 53.5
     - 1.65
     - 3.30
     - yes, after 0.55 ns
   * - zh33_schmitt_nand2_1
     - Y low
     - tt_025C_3v30
     - 84.8
     - 1.65
     - 0.00
     - yes, after 0.31 ns
   * - zh33_schmitt_nand2_1
     - Y low
     - ss_125C_3v30
     - 56.4
     - 1.65
     - 0.00
     - yes, after 0.49 ns

.. end of the generated holding current table

A Schmitt cell drives its output through two devices in series, so at the same widths it holds a net with
about half the current of the plain cell, or less: 105 uA against 202 uA for the inverter's output high, and
70.2 uA against 202 uA for the NAND2's. The node level of 120 uA lies between the two.

First runs
----------

The first runs used the 0.1 ns grid, four versions (no reinforced gates only) in one ngspice process a
batch, every device evaluated at every iteration, and edges half a noise step into the window. They were
started at commit d0124bd and stopped by the clock at 160, 80 and 80 windows, after which their counts set
targets of 550, 720 and 370 windows from the intervals they must give. Only the tt_025C_3v30 run at 1.5 V
reached its target. Its 550 windows took 1,750 minutes of ngspice time, 191 s a window. The three records
stay in the report as runs of their own and are not extended, because their deck is no longer the study's.

The first ss_125C_3v30 run's rate of all-Schmitt upsets is not a noise figure. Without noise, its EQ output
spends 7.56 ns and 7.76 ns on the wrong side of VPWR/2 in the windows of (9, 9) and (0, 0), over the 7.5 ns
that a 75 ns window allows, so 2 of every 10 of its windows are upsets before any noise. Its run table row
names the rule that the window breaks, and the noiseless loop at that window counts those two upsets.

Results
-------

.. generated by study/report.py, do not edit by hand: make study writes it again

Cost of each version, from the extracted cells and the Liberty areas, tie cells included:

=====================  ===========  ==============  ==========  ==============  =======================
version                transistors  over all-plain  area (um2)  over all-plain  left plain
=====================  ===========  ==============  ==========  ==============  =======================
all-plain              182          0.0 %           465.0       0.0 %           none
Schmitt inputs only    214          17.6 %          543.1       16.8 %          none
reinforced gates only  202          11.0 %          504.0       8.4 %           none
reinforced             246          35.2 %          609.5       31.1 %          none
all-Schmitt            428          135.2 %         1039.3      123.5 %         zh33_buf_2, zh33_nor2_1
=====================  ===========  ==============  ==========  ==============  =======================

Noiseless runs of one loop of the vector list at each run's corner, grid and window. The settling time runs from the 50 % point of the input edge until every output stays within 10 % of VPWR of its rail. The wrong-side time is the longest that an output spends on the wrong side of VPWR/2 from the start of its window, and the limit is 80% of the 10% allowance:

============  =========  ===========  =====================  =============  ==================  ===============  ==========  =======
corner        grid (ns)  window (ns)  version                settling (ns)  slowest output      wrong side (ns)  limit (ns)  upsets
============  =========  ===========  =====================  =============  ==================  ===============  ==========  =======
tt_025C_3v30  0.5        75           all-plain              1.56           EQ at A = 0, B = 0  2.01             6           0 of 10
tt_025C_3v30  0.5        75           Schmitt inputs only    1.90           EQ at A = 0, B = 0  2.34             6           0 of 10
tt_025C_3v30  0.5        75           reinforced gates only  1.76           EQ at A = 0, B = 0  2.20             6           0 of 10
tt_025C_3v30  0.5        75           reinforced             2.13           EQ at A = 0, B = 0  2.58             6           0 of 10
tt_025C_3v30  0.5        75           all-Schmitt            5.42           EQ at A = 0, B = 0  5.86             6           0 of 10
ss_125C_3v30  0.5        100          all-plain              2.02           EQ at A = 0, B = 0  2.43             8           0 of 10
ss_125C_3v30  0.5        100          Schmitt inputs only    2.43           EQ at A = 0, B = 0  2.84             8           0 of 10
ss_125C_3v30  0.5        100          reinforced gates only  2.25           EQ at A = 0, B = 0  2.67             8           0 of 10
ss_125C_3v30  0.5        100          reinforced             2.73           EQ at A = 0, B = 0  3.14             8           0 of 10
ss_125C_3v30  0.5        100          all-Schmitt            7.32           EQ at A = 0, B = 0  7.72             8           0 of 10
tt_025C_3v30  0.1        75           all-plain              1.57           EQ at A = 0, B = 0  2.01             6           0 of 10
tt_025C_3v30  0.1        75           Schmitt inputs only    1.92           EQ at A = 0, B = 0  2.37             6           0 of 10
tt_025C_3v30  0.1        75           reinforced             2.15           EQ at A = 0, B = 0  2.59             6           0 of 10
tt_025C_3v30  0.1        75           all-Schmitt            5.46           EQ at A = 0, B = 0  5.90             6           0 of 10
ss_125C_3v30  0.1        75           all-plain              2.03           EQ at A = 0, B = 0  2.45             6           0 of 10
ss_125C_3v30  0.1        75           Schmitt inputs only    2.45           EQ at A = 0, B = 0  2.86             6           0 of 10
ss_125C_3v30  0.1        75           reinforced             2.74           EQ at A = 0, B = 0  3.15             6           0 of 10
ss_125C_3v30  0.1        75           all-Schmitt            7.35           EQ at A = 0, B = 0  7.76             6           2 of 10
============  =========  ===========  =====================  =============  ==================  ===============  ==========  =======

Upsets with their 95 % Clopper-Pearson intervals, mid-level windows and energy per window. Noise is the telegraph amplitude at the inputs in V, or the current into every internal net in uA, and a node-noise run's energy comes from its noiseless loop:

============  =========  ======  =====================  ============  ======  =======  ==================  =========  ===========  ==============
corner        grid (ns)  noise   version                windows       upsets  rate     interval            mid-level  energy (pJ)  over all-plain
============  =========  ======  =====================  ============  ======  =======  ==================  =========  ===========  ==============
tt_025C_3v30  0.5        1.5 V   all-plain              1170 of 1170  76      6.50 %   5.15 % to 8.06 %    0          4.84         0.0 %
tt_025C_3v30  0.5        1.5 V   Schmitt inputs only    1170 of 1170  29      2.48 %   1.67 % to 3.54 %    0          4.07         -16.0 %
tt_025C_3v30  0.5        1.5 V   reinforced gates only  1170 of 1170  75      6.41 %   5.08 % to 7.97 %    4          4.99         3.1 %
tt_025C_3v30  0.5        1.5 V   reinforced             1170 of 1170  28      2.39 %   1.60 % to 3.44 %    0          4.36         -10.0 %
tt_025C_3v30  0.5        1.5 V   all-Schmitt            1170 of 1170  32      2.74 %   1.88 % to 3.84 %    0          7.74         60.0 %
tt_025C_3v30  0.5        0.75 V  all-plain              1170 of 1170  0       0.00 %   0.00 % to 0.31 %    0          1.96         0.0 %
tt_025C_3v30  0.5        0.75 V  Schmitt inputs only    1170 of 1170  0       0.00 %   0.00 % to 0.31 %    0          2.67         36.6 %
tt_025C_3v30  0.5        0.75 V  reinforced gates only  1170 of 1170  0       0.00 %   0.00 % to 0.31 %    0          2.09         7.0 %
tt_025C_3v30  0.5        0.75 V  reinforced             1170 of 1170  0       0.00 %   0.00 % to 0.31 %    0          2.94         50.2 %
tt_025C_3v30  0.5        0.75 V  all-Schmitt            1170 of 1170  0       0.00 %   0.00 % to 0.31 %    0          6.30         222.2 %
ss_125C_3v30  0.5        1.5 V   all-plain              1170 of 1170  64      5.47 %   4.24 % to 6.93 %    0          5.43         0.0 %
ss_125C_3v30  0.5        1.5 V   Schmitt inputs only    1170 of 1170  26      2.22 %   1.46 % to 3.24 %    0          4.10         -24.4 %
ss_125C_3v30  0.5        1.5 V   reinforced gates only  1170 of 1170  65      5.56 %   4.31 % to 7.03 %    21         5.51         1.5 %
ss_125C_3v30  0.5        1.5 V   reinforced             1170 of 1170  28      2.39 %   1.60 % to 3.44 %    0          4.41         -18.8 %
ss_125C_3v30  0.5        1.5 V   all-Schmitt            1170 of 1170  32      2.74 %   1.88 % to 3.84 %    0          7.91         45.7 %
tt_025C_3v30  0.5        120 uA  all-plain              930 of 930    101     10.86 %  8.93 % to 13.04 %   261        1.90         0.0 %
tt_025C_3v30  0.5        120 uA  Schmitt inputs only    930 of 930    211     22.69 %  20.03 % to 25.52 %  274        2.54         33.5 %
tt_025C_3v30  0.5        120 uA  reinforced gates only  930 of 930    124     13.33 %  11.21 % to 15.69 %  260        2.03         6.8 %
tt_025C_3v30  0.5        120 uA  reinforced             930 of 930    310     33.33 %  30.31 % to 36.47 %  280        2.81         48.0 %
tt_025C_3v30  0.5        120 uA  all-Schmitt            930 of 930    608     65.38 %  62.22 % to 68.44 %  215        6.14         223.4 %
tt_025C_3v30  0.5        60 uA   all-plain              930 of 930    0       0.00 %   0.00 % to 0.40 %    0          1.90         0.0 %
tt_025C_3v30  0.5        60 uA   Schmitt inputs only    930 of 930    1       0.11 %   0.00 % to 0.60 %    0          2.54         33.5 %
tt_025C_3v30  0.5        60 uA   reinforced gates only  930 of 930    0       0.00 %   0.00 % to 0.40 %    100        2.03         6.8 %
tt_025C_3v30  0.5        60 uA   reinforced             930 of 930    14      1.51 %   0.83 % to 2.51 %    109        2.81         48.0 %
tt_025C_3v30  0.5        60 uA   all-Schmitt            930 of 930    141     15.16 %  12.92 % to 17.63 %  258        6.14         223.4 %
ss_125C_3v30  0.5        120 uA  all-plain              930 of 930    318     34.19 %  31.15 % to 37.34 %  290        1.91         0.0 %
ss_125C_3v30  0.5        120 uA  Schmitt inputs only    930 of 930    432     46.45 %  43.21 % to 49.72 %  287        2.50         30.7 %
ss_125C_3v30  0.5        120 uA  reinforced gates only  930 of 930    349     37.53 %  34.40 % to 40.73 %  530        2.03         6.2 %
ss_125C_3v30  0.5        120 uA  reinforced             930 of 930    490     52.69 %  49.42 % to 55.94 %  537        2.75         44.1 %
ss_125C_3v30  0.5        120 uA  all-Schmitt            930 of 930    714     76.77 %  73.92 % to 79.45 %  772        6.19         224.2 %
tt_025C_3v30  0.1        1.5 V   all-plain              550 of 550    35      6.36 %   4.47 % to 8.74 %    0          5.08         0.0 %
tt_025C_3v30  0.1        1.5 V   Schmitt inputs only    550 of 550    17      3.09 %   1.81 % to 4.90 %    0          4.08         -19.7 %
tt_025C_3v30  0.1        1.5 V   reinforced             550 of 550    17      3.09 %   1.81 % to 4.90 %    0          4.37         -14.0 %
tt_025C_3v30  0.1        1.5 V   all-Schmitt            550 of 550    17      3.09 %   1.81 % to 4.90 %    0          7.85         54.4 %
tt_025C_3v30  0.1        0.75 V  all-plain              80 of 370     0       0.00 %   0.00 % to 4.51 %    0          1.93         0.0 %
tt_025C_3v30  0.1        0.75 V  Schmitt inputs only    80 of 370     0       0.00 %   0.00 % to 4.51 %    0          2.72         40.8 %
tt_025C_3v30  0.1        0.75 V  reinforced             80 of 370     0       0.00 %   0.00 % to 4.51 %    0          3.00         55.1 %
tt_025C_3v30  0.1        0.75 V  all-Schmitt            80 of 370     0       0.00 %   0.00 % to 4.51 %    0          6.47         234.8 %
ss_125C_3v30  0.1        1.5 V   all-plain              80 of 720     5       6.25 %   2.06 % to 13.99 %   0          4.71         0.0 %
ss_125C_3v30  0.1        1.5 V   Schmitt inputs only    80 of 720     3       3.75 %   0.78 % to 10.57 %   0          3.99         -15.4 %
ss_125C_3v30  0.1        1.5 V   reinforced             80 of 720     3       3.75 %   0.78 % to 10.57 %   0          4.27         -9.4 %
ss_125C_3v30  0.1        1.5 V   all-Schmitt            80 of 720     20      25.00 %  15.99 % to 35.94 %  0          7.79         65.2 %
============  =========  ======  =====================  ============  ======  =======  ==================  =========  ===========  ==============

Paired windows, where one version of a pair upset and the other held, with the exact two-sided sign test of the split and the exact 95 % interval of the ratio of first only to second only:

============  =========  ======  =======================================  ==========  ===========  =======  ===================
corner        grid (ns)  noise   pair                                     first only  second only  p        ratio
============  =========  ======  =======================================  ==========  ===========  =======  ===================
tt_025C_3v30  0.5        1.5 V   all-plain against Schmitt inputs only    68          21           6e-07    2 to 5.6
tt_025C_3v30  0.5        1.5 V   all-plain against reinforced gates only  2           1            1        0.1 to 1.2e+02
tt_025C_3v30  0.5        1.5 V   Schmitt inputs only against reinforced   1           0            1        0.026 or more
tt_025C_3v30  0.5        1.5 V   all-plain against reinforced             68          20           2.8e-07  2 to 5.9
tt_025C_3v30  0.5        1.5 V   reinforced against all-Schmitt           1           5            0.22     0.0042 to 1.8
tt_025C_3v30  0.5        0.75 V  all-plain against Schmitt inputs only    0           0            1        no one-sided window
tt_025C_3v30  0.5        0.75 V  all-plain against reinforced gates only  0           0            1        no one-sided window
tt_025C_3v30  0.5        0.75 V  Schmitt inputs only against reinforced   0           0            1        no one-sided window
tt_025C_3v30  0.5        0.75 V  all-plain against reinforced             0           0            1        no one-sided window
tt_025C_3v30  0.5        0.75 V  reinforced against all-Schmitt           0           0            1        no one-sided window
ss_125C_3v30  0.5        1.5 V   all-plain against Schmitt inputs only    56          18           1.1e-05  1.8 to 5.6
ss_125C_3v30  0.5        1.5 V   all-plain against reinforced gates only  2           3            1        0.056 to 5.8
ss_125C_3v30  0.5        1.5 V   Schmitt inputs only against reinforced   0           2            0.5      0 to 5.3
ss_125C_3v30  0.5        1.5 V   all-plain against reinforced             55          19           3.4e-05  1.7 to 5.2
ss_125C_3v30  0.5        1.5 V   reinforced against all-Schmitt           0           4            0.12     0 to 1.5
tt_025C_3v30  0.5        120 uA  all-plain against Schmitt inputs only    0           110          1.5e-33  0 to 0.034
tt_025C_3v30  0.5        120 uA  all-plain against reinforced gates only  4           27           3.4e-05  0.038 to 0.43
tt_025C_3v30  0.5        120 uA  Schmitt inputs only against reinforced   4           103          6.6e-26  0.01 to 0.1
tt_025C_3v30  0.5        120 uA  all-plain against reinforced             2           211          3.5e-60  0.0011 to 0.035
tt_025C_3v30  0.5        120 uA  reinforced against all-Schmitt           1           299          3e-88    8.4e-05 to 0.019
tt_025C_3v30  0.5        60 uA   all-plain against Schmitt inputs only    0           1            1        0 to 39
tt_025C_3v30  0.5        60 uA   all-plain against reinforced gates only  0           0            1        no one-sided window
tt_025C_3v30  0.5        60 uA   Schmitt inputs only against reinforced   0           13           0.00024  0 to 0.33
tt_025C_3v30  0.5        60 uA   all-plain against reinforced             0           14           0.00012  0 to 0.3
tt_025C_3v30  0.5        60 uA   reinforced against all-Schmitt           1           128          3.8e-37  0.0002 to 0.044
ss_125C_3v30  0.5        120 uA  all-plain against Schmitt inputs only    2           116          4.2e-32  0.0021 to 0.064
ss_125C_3v30  0.5        120 uA  all-plain against reinforced gates only  4           35           3.4e-07  0.03 to 0.32
ss_125C_3v30  0.5        120 uA  Schmitt inputs only against reinforced   5           63           7.7e-14  0.025 to 0.2
ss_125C_3v30  0.5        120 uA  all-plain against reinforced             5           177          5.3e-46  0.0091 to 0.067
ss_125C_3v30  0.5        120 uA  reinforced against all-Schmitt           0           224          7.4e-68  0 to 0.017
tt_025C_3v30  0.1        1.5 V   all-plain against Schmitt inputs only    30          12           0.0079   1.2 to 5.4
tt_025C_3v30  0.1        1.5 V   Schmitt inputs only against reinforced   0           0            1        no one-sided window
tt_025C_3v30  0.1        1.5 V   all-plain against reinforced             30          12           0.0079   1.2 to 5.4
tt_025C_3v30  0.1        1.5 V   reinforced against all-Schmitt           1           1            1        0.013 to 78
tt_025C_3v30  0.1        0.75 V  all-plain against Schmitt inputs only    0           0            1        no one-sided window
tt_025C_3v30  0.1        0.75 V  Schmitt inputs only against reinforced   0           0            1        no one-sided window
tt_025C_3v30  0.1        0.75 V  all-plain against reinforced             0           0            1        no one-sided window
tt_025C_3v30  0.1        0.75 V  reinforced against all-Schmitt           0           0            1        no one-sided window
ss_125C_3v30  0.1        1.5 V   all-plain against Schmitt inputs only    4           2            0.69     0.29 to 22
ss_125C_3v30  0.1        1.5 V   Schmitt inputs only against reinforced   0           0            1        no one-sided window
ss_125C_3v30  0.1        1.5 V   all-plain against reinforced             4           2            0.69     0.29 to 22
ss_125C_3v30  0.1        1.5 V   reinforced against all-Schmitt           0           17           1.5e-05  0 to 0.24
============  =========  ======  =======================================  ==========  ===========  =======  ===================

Paired mid-level windows under node noise, where one version of a pair held an output or a reinforced gate's net between 0.2 and 0.8 of VPWR for more than 1 ns and the other did not:

============  =========  ======  =======================================  ==========  ===========  =======
corner        grid (ns)  noise   pair                                     first only  second only  p
============  =========  ======  =======================================  ==========  ===========  =======
tt_025C_3v30  0.5        120 uA  all-plain against Schmitt inputs only    5           18           0.011
tt_025C_3v30  0.5        120 uA  all-plain against reinforced gates only  58          57           1
tt_025C_3v30  0.5        120 uA  Schmitt inputs only against reinforced   59          65           0.65
tt_025C_3v30  0.5        120 uA  all-plain against reinforced             56          75           0.12
tt_025C_3v30  0.5        120 uA  reinforced against all-Schmitt           170         105          0.00011
tt_025C_3v30  0.5        60 uA   all-plain against Schmitt inputs only    0           0            1
tt_025C_3v30  0.5        60 uA   all-plain against reinforced gates only  0           100          1.6e-30
tt_025C_3v30  0.5        60 uA   Schmitt inputs only against reinforced   0           109          3.1e-33
tt_025C_3v30  0.5        60 uA   all-plain against reinforced             0           109          3.1e-33
tt_025C_3v30  0.5        60 uA   reinforced against all-Schmitt           12          161          1.8e-34
ss_125C_3v30  0.5        120 uA  all-plain against Schmitt inputs only    16          13           0.71
ss_125C_3v30  0.5        120 uA  all-plain against reinforced gates only  54          294          4.2e-41
ss_125C_3v30  0.5        120 uA  Schmitt inputs only against reinforced   57          307          1.5e-42
ss_125C_3v30  0.5        120 uA  all-plain against reinforced             53          300          5.4e-43
ss_125C_3v30  0.5        120 uA  reinforced against all-Schmitt           54          289          5.8e-40
============  =========  ======  =======================================  ==========  ===========  =======

What the second version of each pair has in place of the first's cells:

=======================================  ========================================================================================================================================================================
pair                                     cells changed
=======================================  ========================================================================================================================================================================
all-plain against Schmitt inputs only    8 zh33_inv_1 to zh33_schmitt_inv_1
all-plain against reinforced gates only  3 zh33_nand2_1 to zh33_rnand2_c0y1_1, 2 zh33_nand2_1 to zh33_rnand2_c1y0_1
Schmitt inputs only against reinforced   3 zh33_nand2_1 to zh33_rnand2_c0y1_1, 2 zh33_nand2_1 to zh33_rnand2_c1y0_1, 2 zh33_nand2_1 to zh33_schmitt_nand2_1
all-plain against reinforced             8 zh33_inv_1 to zh33_schmitt_inv_1, 3 zh33_nand2_1 to zh33_rnand2_c0y1_1, 2 zh33_nand2_1 to zh33_rnand2_c1y0_1, 2 zh33_nand2_1 to zh33_schmitt_nand2_1
reinforced against all-Schmitt           13 zh33_inv_1 to zh33_schmitt_inv_1, 20 zh33_nand2_1 to zh33_schmitt_nand2_1, 3 zh33_rnand2_c0y1_1 to zh33_schmitt_nand2_1, 2 zh33_rnand2_c1y0_1 to zh33_schmitt_nand2_1
=======================================  ========================================================================================================================================================================

Pilots on seeds that the study's runs do not use. A pilot of one version sets a level. A pilot of a pair gives the fraction d of windows in which only one of the two upset, and the windows that give the sign test 80% power at p < 0.01 for a split of 2 to 1, in whole batches of 10 windows and loops of the vector list:

============  =========  ======  =======  =====================================  ===========================  =======  ==============  ====================
corner        grid (ns)  noise   windows  versions                               upsets or one-sided windows  d        windows needed  ngspice (s a window)
============  =========  ======  =======  =====================================  ===========================  =======  ==============  ====================
tt_025C_3v30  0.5        1 V     160      all-plain                              0 (0.0 %)                                             2.1
tt_025C_3v30  0.5        1.1 V   160      all-plain                              0 (0.0 %)                                             2.1
tt_025C_3v30  0.5        1.2 V   160      all-plain                              0 (0.0 %)                                             1.7
tt_025C_3v30  0.5        1.3 V   160      all-plain                              0 (0.0 %)                                             1.7
tt_025C_3v30  0.5        1.4 V   160      all-plain                              8 (5.0 %)                                             2.1
tt_025C_3v30  0.5        1.5 V   160      all-plain                              10 (6.2 %)                                            1.9
tt_025C_3v30  0.5        1.6 V   160      all-plain                              25 (15.6 %)                                           2.0
tt_025C_3v30  0.5        1.7 V   160      all-plain                              23 (14.4 %)                                           1.9
tt_025C_3v30  0.5        1.8 V   160      all-plain                              23 (14.4 %)                                           2.0
tt_025C_3v30  0.5        100 uA  160      all-plain                              6 (3.8 %)                                             1.7
tt_025C_3v30  0.5        120 uA  160      all-plain                              21 (13.1 %)                                           1.6
tt_025C_3v30  0.5        140 uA  160      all-plain                              44 (27.5 %)                                           1.9
tt_025C_3v30  0.5        160 uA  160      all-plain                              50 (31.2 %)                                           2.1
tt_025C_3v30  0.5        60 uA   160      all-plain                              0 (0.0 %)                                             1.5
tt_025C_3v30  0.5        80 uA   160      all-plain                              0 (0.0 %)                                             1.5
tt_025C_3v30  0.5        120 uA  300      all-plain against Schmitt inputs only  0 and 35                     11.67 %  930             3.9
tt_025C_3v30  0.5        1.5 V   300      all-plain against Schmitt inputs only  23 and 5                     9.33 %   1170            3.5
============  =========  ======  =======  =====================================  ===========================  =======  ==============  ====================

Runs, with the ngspice time summed over batches, the time they took side by side, the ngspice time of a window, the CPU hours that the whole target takes at that rate, and each run's window against its noiseless run:

====================================================  =============  ==========  ==========  ===================  ========================================================================================================================================  =============================================================================  ====================================================================================================================================================================================================================================================
run                                                   ngspice (min)  wall (min)  s a window  CPU hours at target  window                                                                                                                                    commit                                                                         command
====================================================  =============  ==========  ==========  ===================  ========================================================================================================================================  =============================================================================  ====================================================================================================================================================================================================================================================
tt_025C_3v30, 0.5 ns grid, 75 ns windows, noiseless   0.9            0.9                                          holds                                                                                                                                     fc078f0, with uncommitted changes                                              ``python3 study/run.py settle --corner tt_025C_3v30 --grid 0.5 --window 75 --jobs 8 --work build/study/noiseless_tt_025C_3v30_0p5_75``
ss_125C_3v30, 0.5 ns grid, 100 ns windows, noiseless  1.1            1.1                                          holds                                                                                                                                     fc078f0, with uncommitted changes                                              ``python3 study/run.py settle --corner ss_125C_3v30 --grid 0.5 --window 100 --jobs 8 --work build/study/noiseless_ss_125C_3v30_0p5_100``
tt_025C_3v30, 0.1 ns grid, 75 ns windows, noiseless   2.5            2.5                                          holds                                                                                                                                     fc078f0, with uncommitted changes                                              ``python3 study/run.py settle --corner tt_025C_3v30 --grid 0.1 --window 75 --versions p,s,r,f --bypass 0 --process batch --jobs 8 --work build/study/noiseless_tt_025C_3v30_0p1_75``
ss_125C_3v30, 0.1 ns grid, 75 ns windows, noiseless   2.5            2.5                                          upsets                                                                                                                                    fc078f0, with uncommitted changes                                              ``python3 study/run.py settle --corner ss_125C_3v30 --grid 0.1 --window 75 --versions p,s,r,f --bypass 0 --process batch --jobs 8 --work build/study/noiseless_ss_125C_3v30_0p1_75``
tt_025C_3v30, 0.5 ns grid, RTS 1 V                    5.5            1.4         2.1         0.1                                                                                                                                                            c5d3334                                                                        ``python3 study/run.py run --record study/records/pilot_level_tt_025C_3v30_1p0.txt --corner tt_025C_3v30 --amplitude 1 --window 75 --batch 5 --seed 20001 --windows 160 --grid 0.5 --versions p --place input --bypass 1 --process version``
tt_025C_3v30, 0.5 ns grid, RTS 1.1 V                  5.7            1.5         2.1         0.1                                                                                                                                                            c5d3334, with uncommitted changes                                              ``python3 study/run.py run --record study/records/pilot_level_tt_025C_3v30_1p1.txt --corner tt_025C_3v30 --amplitude 1.1 --window 75 --batch 5 --seed 20101 --windows 160 --grid 0.5 --versions p --place input --bypass 1 --process version``
tt_025C_3v30, 0.5 ns grid, RTS 1.2 V                  4.6            1.2         1.7         0.1                                                                                                                                                            c5d3334, with uncommitted changes                                              ``python3 study/run.py run --record study/records/pilot_level_tt_025C_3v30_1p2.txt --corner tt_025C_3v30 --amplitude 1.2 --window 75 --batch 5 --seed 20201 --windows 160 --grid 0.5 --versions p --place input --bypass 1 --process version``
tt_025C_3v30, 0.5 ns grid, RTS 1.3 V                  4.5            1.1         1.7         0.1                                                                                                                                                            c5d3334, with uncommitted changes                                              ``python3 study/run.py run --record study/records/pilot_level_tt_025C_3v30_1p3.txt --corner tt_025C_3v30 --amplitude 1.3 --window 75 --batch 5 --seed 20301 --windows 160 --grid 0.5 --versions p --place input --bypass 1 --process version``
tt_025C_3v30, 0.5 ns grid, RTS 1.4 V                  5.6            1.5         2.1         0.1                                                                                                                                                            c5d3334, with uncommitted changes                                              ``python3 study/run.py run --record study/records/pilot_level_tt_025C_3v30_1p4.txt --corner tt_025C_3v30 --amplitude 1.4 --window 75 --batch 5 --seed 20401 --windows 160 --grid 0.5 --versions p --place input --bypass 1 --process version``
tt_025C_3v30, 0.5 ns grid, RTS 1.5 V                  5.0            1.3         1.9         0.1                                                                                                                                                            c5d3334, with uncommitted changes                                              ``python3 study/run.py run --record study/records/pilot_level_tt_025C_3v30_1p5.txt --corner tt_025C_3v30 --amplitude 1.5 --window 75 --batch 5 --seed 20501 --windows 160 --grid 0.5 --versions p --place input --bypass 1 --process version``
tt_025C_3v30, 0.5 ns grid, RTS 1.6 V                  5.3            1.4         2.0         0.1                                                                                                                                                            c5d3334, with uncommitted changes                                              ``python3 study/run.py run --record study/records/pilot_level_tt_025C_3v30_1p6.txt --corner tt_025C_3v30 --amplitude 1.6 --window 75 --batch 5 --seed 20601 --windows 160 --grid 0.5 --versions p --place input --bypass 1 --process version``
tt_025C_3v30, 0.5 ns grid, RTS 1.7 V                  5.1            1.3         1.9         0.1                                                                                                                                                            c5d3334, with uncommitted changes                                              ``python3 study/run.py run --record study/records/pilot_level_tt_025C_3v30_1p7.txt --corner tt_025C_3v30 --amplitude 1.7 --window 75 --batch 5 --seed 20701 --windows 160 --grid 0.5 --versions p --place input --bypass 1 --process version``
tt_025C_3v30, 0.5 ns grid, RTS 1.8 V                  5.3            1.4         2.0         0.1                                                                                                                                                            c5d3334, with uncommitted changes                                              ``python3 study/run.py run --record study/records/pilot_level_tt_025C_3v30_1p8.txt --corner tt_025C_3v30 --amplitude 1.8 --window 75 --batch 5 --seed 20801 --windows 160 --grid 0.5 --versions p --place input --bypass 1 --process version``
tt_025C_3v30, 0.5 ns grid, node noise 100 uA          4.5            1.7         1.7         0.1                                                                                                                                                            880033b                                                                        ``python3 study/run.py run --record study/records/pilot_node_level_tt_025C_3v30_100.txt --corner tt_025C_3v30 --amplitude 100 --window 75 --batch 10 --seed 40101 --windows 160 --grid 0.5 --versions p --place node --bypass 1 --process version``
tt_025C_3v30, 0.5 ns grid, node noise 120 uA          4.4            1.6         1.6         0.1                                                                                                                                                            880033b                                                                        ``python3 study/run.py run --record study/records/pilot_node_level_tt_025C_3v30_120.txt --corner tt_025C_3v30 --amplitude 120 --window 75 --batch 10 --seed 40201 --windows 160 --grid 0.5 --versions p --place node --bypass 1 --process version``
tt_025C_3v30, 0.5 ns grid, node noise 140 uA          5.2            1.9         1.9         0.1                                                                                                                                                            880033b                                                                        ``python3 study/run.py run --record study/records/pilot_node_level_tt_025C_3v30_140.txt --corner tt_025C_3v30 --amplitude 140 --window 75 --batch 10 --seed 40301 --windows 160 --grid 0.5 --versions p --place node --bypass 1 --process version``
tt_025C_3v30, 0.5 ns grid, node noise 160 uA          5.6            2.1         2.1         0.1                                                                                                                                                            bfee778, with uncommitted changes                                              ``python3 study/run.py run --record study/records/pilot_node_level_tt_025C_3v30_160.txt --corner tt_025C_3v30 --amplitude 160 --window 75 --batch 10 --seed 40401 --windows 160 --grid 0.5 --versions p --place node --bypass 1 --process version``
tt_025C_3v30, 0.5 ns grid, node noise 60 uA           4.1            1.5         1.5         0.1                                                                                                                                                            9693151                                                                        ``python3 study/run.py run --record study/records/pilot_node_level_tt_025C_3v30_60.txt --corner tt_025C_3v30 --amplitude 60 --window 75 --batch 10 --seed 40501 --windows 160 --grid 0.5 --versions p --place node --bypass 1 --process version``
tt_025C_3v30, 0.5 ns grid, node noise 80 uA           4.0            1.5         1.5         0.1                                                                                                                                                            880033b                                                                        ``python3 study/run.py run --record study/records/pilot_node_level_tt_025C_3v30_80.txt --corner tt_025C_3v30 --amplitude 80 --window 75 --batch 10 --seed 40001 --windows 160 --grid 0.5 --versions p --place node --bypass 1 --process version``
tt_025C_3v30, 0.5 ns grid, node noise 120 uA          19.6           6.6         3.9         0.3                                                                                                                                                            880033b                                                                        ``python3 study/run.py run --record study/records/pilot_node_size_tt_025C_3v30_120.txt --corner tt_025C_3v30 --amplitude 120 --window 75 --batch 10 --seed 50001 --windows 300 --grid 0.5 --versions p,s --place node --bypass 1 --process version``
tt_025C_3v30, 0.5 ns grid, RTS 1.5 V                  17.4           2.4         3.5         0.3                                                                                                                                                            02a6def, with uncommitted changes                                              ``python3 study/run.py run --record study/records/pilot_size_tt_025C_3v30_1p5.txt --corner tt_025C_3v30 --amplitude 1.5 --window 75 --batch 10 --seed 30001 --windows 300 --grid 0.5 --versions p,s --place input --bypass 1 --process version``
tt_025C_3v30, 0.5 ns grid, RTS 1.5 V                  232.6          103.6       11.9        3.9                  holds                                                                                                                                     62ddb41, with uncommitted changes, 880033b                                     ``python3 study/run.py run --record study/records/tt_025C_3v30_0p5_1p5.txt --corner tt_025C_3v30 --amplitude 1.5 --window 75 --batch 10 --seed 1 --windows 1170 --grid 0.5 --versions p,s,g,r,f --place input --bypass 1 --process version``
tt_025C_3v30, 0.5 ns grid, RTS 0.75 V                 214.2          107.9       11.0        3.6                  holds                                                                                                                                     62ddb41, with uncommitted changes, 880033b                                     ``python3 study/run.py run --record study/records/tt_025C_3v30_0p5_0p75.txt --corner tt_025C_3v30 --amplitude 0.75 --window 75 --batch 10 --seed 1 --windows 1170 --grid 0.5 --versions p,s,g,r,f --place input --bypass 1 --process version``
ss_125C_3v30, 0.5 ns grid, RTS 1.5 V                  292.0          102.4       15.0        4.9                  holds                                                                                                                                     04fd4ae, with uncommitted changes, 62ddb41, with uncommitted changes, 880033b  ``python3 study/run.py run --record study/records/ss_125C_3v30_0p5_1p5.txt --corner ss_125C_3v30 --amplitude 1.5 --window 100 --batch 10 --seed 1 --windows 1170 --grid 0.5 --versions p,s,g,r,f --place input --bypass 1 --process version``
tt_025C_3v30, 0.5 ns grid, node noise 120 uA          205.9          72.4        13.3        3.4                  holds                                                                                                                                     7bfd950, b28e290                                                               ``python3 study/run.py run --record study/records/tt_025C_3v30_0p5_node_120.txt --corner tt_025C_3v30 --amplitude 120 --window 75 --batch 10 --seed 1 --windows 930 --grid 0.5 --versions p,s,g,r,f --place node --bypass 1 --process version``
tt_025C_3v30, 0.5 ns grid, node noise 60 uA           177.7          89.1        11.5        3.0                  holds                                                                                                                                     7bfd950, b28e290                                                               ``python3 study/run.py run --record study/records/tt_025C_3v30_0p5_node_60.txt --corner tt_025C_3v30 --amplitude 60 --window 75 --batch 10 --seed 1 --windows 930 --grid 0.5 --versions p,s,g,r,f --place node --bypass 1 --process version``
ss_125C_3v30, 0.5 ns grid, node noise 120 uA          274.4          83.0        17.7        4.6                  holds                                                                                                                                     7bfd950, 7bfd950, with uncommitted changes, b28e290                            ``python3 study/run.py run --record study/records/ss_125C_3v30_0p5_node_120.txt --corner ss_125C_3v30 --amplitude 120 --window 100 --batch 10 --seed 1 --windows 930 --grid 0.5 --versions p,s,g,r,f --place node --bypass 1 --process version``
tt_025C_3v30, 0.1 ns grid, RTS 1.5 V                  1749.5         296.3       190.9       29.2                 holds                                                                                                                                     814e7a7, c85a370, d0124bd                                                      ``python3 study/run.py run --record study/records/tt_025C_3v30_1p5.txt --corner tt_025C_3v30 --amplitude 1.5 --window 75 --batch 5 --seed 1 --windows 550 --grid 0.1 --versions p,s,r,f --place input --bypass 0 --process batch``
tt_025C_3v30, 0.1 ns grid, RTS 0.75 V                 267.6          134.2       200.7       20.6                 holds                                                                                                                                     d0124bd                                                                        ``python3 study/run.py run --record study/records/tt_025C_3v30_0p75.txt --corner tt_025C_3v30 --amplitude 0.75 --window 75 --batch 5 --seed 1 --windows 370 --grid 0.1 --versions p,s,r,f --place input --bypass 0 --process batch``
ss_125C_3v30, 0.1 ns grid, RTS 1.5 V                  285.4          143.6       214.1       42.8                 all-Schmitt spends 7.76 ns on the wrong side without noise, over 80% of the 7.5 ns allowance; all-Schmitt upsets 2 windows without noise  d0124bd                                                                        ``python3 study/run.py run --record study/records/ss_125C_3v30_1p5.txt --corner ss_125C_3v30 --amplitude 1.5 --window 75 --batch 5 --seed 1 --windows 720 --grid 0.1 --versions p,s,r,f --place input --bypass 0 --process batch``
====================================================  =============  ==========  ==========  ===================  ========================================================================================================================================  =============================================================================  ====================================================================================================================================================================================================================================================

.. end of the generated study tables

Findings under input noise
--------------------------

These findings are read from the tables above, which ``make study-report`` wrote from the three records of the
0.5 ns grid at commit bfee778, each run at its full 1,170 windows with no failed batch.

At the higher level at tt_025C_3v30 all-plain upset in 76 windows (6.50 %, 5.15 % to 8.06 %), inside the 2 %
to 10 % that the level was chosen for. Schmitt inputs only upset in 29 (2.48 %, 1.67 % to 3.54 %), and the two
intervals do not overlap. Paired, all-plain alone upset in 68 windows and Schmitt inputs only alone in 21
(p = 6e-07), a ratio of 2 to 5.6 at 95 %. At ss_125C_3v30 the same level gave 64 windows (5.47 %) against 26
(2.22 %), paired 56 to 18 (p = 1.1e-05, ratio 1.8 to 5.6). The Schmitt input stage therefore cuts the upsets
under input noise by a factor of about 3 at both corners.

The gain comes from the Schmitt input stage and not from the reinforced gates. Reinforced gates only upset in
75 windows at tt_025C_3v30 and 65 at ss_125C_3v30, against all-plain's 76 and 64. Paired with all-plain, the
reinforced gates alone changed 3 windows of 1,170 at tt_025C_3v30 (2 to 1 for all-plain) and 5 at
ss_125C_3v30 (2 to 3), p = 1 at both. The ratio's 95 % intervals, 0.1 to 120 and 0.056 to 5.8, are wide
because so few windows differ, so the runs do not bound the ratio itself; what they bound is the number of
windows that the reinforced gates change, at most 5 in 1,170 here. The pair of Schmitt inputs only and
reinforced, which differ in the five reinforced gates and the two ``zh33_schmitt_nand2_1`` gates together,
differed in 1 window at tt_025C_3v30 and 2 at ss_125C_3v30. All-Schmitt upset in 32 windows at both corners,
against 28 for reinforced, paired 1 to 5 (p = 0.22) and 0 to 4 (p = 0.12): a Schmitt cell for every gate of
the core bought nothing over the Schmitt inputs, and the runs were not sized to tell whether it costs a little.

At half the amplitude, 0.75 V, no version upset in any of 1,170 windows (0 % to 0.31 %). All-plain's rate
therefore moves from below 0.31 % to 6.5 % between the two levels, and the pilots place the step between
1.3 V and 1.4 V. The Schmitt input stage fails where its hysteresis holds a wrong state. The plot below shows
window 6 of the tt_025C_3v30 run at 1.5 V (A = 9, B = 9). From about 33 ns to 67 ns a trap holds a[1], a low
input, near 1.5 V, and its Gaussian part crosses the plain inverter's threshold again and again, so the
all-plain GT and EQ outputs switch throughout. The Schmitt inverter's upper threshold lies above that band,
so the reinforced version holds. A Schmitt input upsets once noise takes it past VT+, after which the inverter
stays flipped while its input stays above VT-. In window 27 of the first tt_025C_3v30 run (A = 6, B = 6),
read from its written inputs, a trap kept b[0], a low input, above VT- for all but 3.8 ns of the window, and
Gaussian peaks took it above VT+ for 0.61 ns in all. The other windows in which a Schmitt version upset were
not read.

Mid-level windows appeared only in reinforced gates only: 4 at tt_025C_3v30 and 21 at ss_125C_3v30, none in
reinforced or in any other version. Of the 25, 10 were upsets of both all-plain and reinforced gates only,
one (window 1091 at ss_125C_3v30) an upset of reinforced gates only alone, and none an upset of Schmitt inputs
only or reinforced (labelled by reading each window's flags in the records). Window 960 of the tt_025C_3v30 run (A = 0, B = 0), read from the waveform of batch 96, shows one:
a trap holds b[0] at 1.3 V to 1.9 V from about 30 ns to 33 ns, the plain inverter's output b_n[0] is the CTRL of the c1y0 gate
``_73_``, and that gate's Y, normally low, rose to 2.57 V (0.78 of VPWR) and stayed between 0.2 and 0.8 of
VPWR for 1.31 ns, with no output upset. Behind plain inputs the CTRL of a reinforced gate carries the input
noise, and its disabling edge lifts Y as the design review's R7 describes; behind Schmitt inputs it does not.

The costs, from the cost table: Schmitt inputs only adds 17.6 % transistors and 16.8 % area to all-plain,
reinforced gates only 11.0 % and 8.4 %, reinforced 35.2 % and 31.1 %, and all-Schmitt 135.2 % and 123.5 %. At
1.5 V the Schmitt input versions drew less energy a window than all-plain (Schmitt inputs only 16.0 % less at
tt_025C_3v30 and 24.4 % less at ss_125C_3v30), while at 0.75 V they drew 36.6 % more, and reinforced gates
only drew 3.1 % and 7.0 % more. The likely cause of the lower figure at 1.5 V is a plain input inverter held
near its threshold by a trap, which conducts through both devices, but the supply current was not split by
cell, so this is not shown.

The paper reports a reduction from 6.5 % to 0 % with two implications, at 18.75 % more transistors and 24 %
more power (Section 4). Here the five reinforced gates alone (11.0 % more transistors) changed no more than 5
windows in 1,170 under input noise, while the Schmitt input stage cut the rate from 6.50 % to 2.48 % at 17.6 %
more transistors. The two are not like for like. The paper's noise acts below threshold on every node of its
circuit, whereas here it acts on the data inputs only, so a reinforced gate inside the core sees only what
passes the input stage. Noise on the internal nets is the case that the reinforced gates exist for, and the
findings under node noise below give its runs.

The first runs, on the 0.1 ns grid, agree at tt_025C_3v30 and 1.5 V: all-plain 35 of 550 (6.36 %), Schmitt
inputs only and reinforced 17 each (3.09 %), paired 30 to 12 (p = 0.008), and the reinforced gates and the
two Schmitt NAND2 gates changed no window.

.. image:: study.png
   :alt: window 6 at tt_025C_3v30 and 1.5 V: the inputs, the all-plain outputs and the reinforced outputs

Findings under node noise
-------------------------

These findings are read from the tables above, which ``make study-report`` wrote from the three node-noise
records at commit fc078f0, each run at its full 930 windows with no failed batch. The energies of the
node-noise rows are those of the noiseless loops, as the section on node noise says.

At 120 uA at tt_025C_3v30 all-plain upset in 101 windows (10.86 %, 8.93 % to 13.04 %), inside the 2 % to 20 %
that the level was chosen for. Every other version upset more often: reinforced gates only in 124 (13.33 %),
Schmitt inputs only in 211 (22.69 %), reinforced in 310 (33.33 %) and all-Schmitt in 608 (65.38 %). Paired,
all-plain against Schmitt inputs only split 0 to 110 (p = 1.5e-33), and all-plain against reinforced gates only
4 to 27 (p = 3.4e-05), a ratio of 0.038 to 0.43 at 95 %: the five reinforced gates alone raised the windows in
which the two differ by a factor of 2.3 to 26, and no gain of them is left open. At ss_125C_3v30 the same
current upset all-plain in 318 windows (34.19 %) and ranked the versions in the same order, reinforced gates
only 349, Schmitt inputs only 432, reinforced 490 and all-Schmitt 714, with all-plain against reinforced gates
only at 4 to 35 (p = 3.4e-07, ratio 0.03 to 0.32). At 60 uA all-plain and reinforced gates only held in all 930
windows (0 % to 0.40 %), Schmitt inputs only upset in 1, reinforced in 14 (1.51 %) and all-Schmitt in 141
(15.16 %).

The ranking follows the holding currents. The 120 uA level lies above what the Schmitt inverter's output high
(105 uA), both outputs of the Schmitt NAND2 (70.2 uA and 84.8 uA), the c0y1 gate's output low (86.3 uA) and
the c1y0 gate's output high (70.6 uA) hold at tt_025C_3v30, and below what the plain inverter (202 uA and
244 uA) and the plain NAND2 (202 uA and 143 uA) hold, so a cell that replaces a plain one lets the same current
move its net further. In a trial by hand, not committed, on the waveforms of the tt_025C_3v30 run at 120 uA,
the 27 windows in which reinforced gates only upset and all-plain held were read net by net against
all-plain. In 15 of them the output of a reinforced gate stood more than VPWR/2 away from all-plain's for 2 ns
or more: the c0y1 gate ``_64_``, whose output ``_26_`` feeds the NOR2 that drives EQ, in 12, and ``_73_``,
``_67_``, or ``_66_`` with ``_67_``, in one each of the other 3. In the other 12 no reinforced gate's output was apart for 2 ns, and their path was not traced.
At 60 uA the level lies below every holding current of the table except the guarded glitch states of the
reinforced cells (13.8 uA and 17.5 uA), but its Gaussian part (sigma 12 uA) reaches beyond 90 uA, and a net and
the inputs of its driver carry current at the same time, which the table, taken with the inputs at their
rails, does not cover.

Mid-level windows pair the same way. At 60 uA reinforced gates only held a reinforced gate's net or an
output between 0.2 and 0.8 of VPWR for more than 1 ns in 100 windows, where all-plain, watching the same nets,
did so in none (0 to 100, p = 1.6e-30). In the same trial by hand, the longest such stretch of each of those
100 windows lay on a reinforced gate's output: ``_26_`` in 31, ``_34_`` in 30, ``_28_`` in 19, ``_29_`` in 12
and ``_35_`` in 8. At 120 uA the two versions split 58 to 57 at tt_025C_3v30 and 54 to 294 at ss_125C_3v30.

The costs are those of the input-noise runs (cost table), and the energy a window of the noiseless loops at
tt_025C_3v30 is 33.5 % over all-plain for Schmitt inputs only, 6.8 % for reinforced gates only, 48.0 % for
reinforced and 223.4 % for all-Schmitt, within 3.5 points of the 0.75 V input-noise run's figures.

What to put where
-----------------

Against noise on a block's data inputs, as a voltage in series with them, put ``zh33_schmitt_inv_1`` at the
inputs and plain cells inside. The Schmitt input stage cut upsets by a factor of about 3 at 1.5 V at both
corners, at 17.6 % more transistors, and neither the reinforced gates nor Schmitt cells inside the block
changed more than 5 windows in 1,170.

Against charge injected into the nets inside a block, put plain cells inside, and choose them from the
holding current table of the datasheet, so that each net's driver holds more than the current expected. At
these widths every Schmitt cell and both reinforced NAND2 cells hold their outputs with less current than the
plain cell they replace, and each raised the upsets: the reinforced gates alone from 10.86 % to 13.33 %, the
Schmitt inputs to 22.69 %, and a Schmitt cell for every gate to 65.38 %, at 120 uA at tt_025C_3v30. The
library's noise-immune cells guard against a wrong input, not against a current into their own output, and a
reinforced gate wider than the plain one was not tried.

A block that meets both kinds of noise trades one against the other with this library. The Schmitt inputs
gave a threefold gain at 1.5 V on the inputs and cost a doubling at 120 uA on the nets, but only 1 window in
930 at 60 uA, so where the injected current stays well below the Schmitt inverter's holding current they are
close to free. The reinforced gates raised the upsets at 120 uA and the mid-level windows at 60 uA, and gained
nothing measurable under input noise.

The paper reports a gain from its reinforced gates under noise on every node of a sub-threshold circuit
(Section 4). Here, at 3.3 V and with a current injected into every internal net, the same gates at the
library's widths made the block worse. Above threshold the current that a cell holds off is set by its
drive, and the holding current table and the trial above point to the split networks of the reinforced cells,
which drive less than a plain NAND2, as the cause.
