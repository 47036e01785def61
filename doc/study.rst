Upset study of the comparator
=============================

The library exists to keep gate-driver control logic from flipping under noise on its inputs. This study
measures how often the comparator block gives a wrong output when its inputs carry noise, in four versions
that share one set of noisy sources in one ngspice deck, so that every comparison is paired. It follows
Section 4 of "A Noise-immune Sub-threshold Circuit Design based on Selective Use of Schmitt-trigger Logic",
at 3.3 V on the thick-oxide devices rather than below threshold. The result is a finding and gates nothing.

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
reinforced             r       the block as built: Schmitt inputs, ``zh33_schmitt_nand2_1`` driving GT
                               and LT, and the five reinforced NAND2 gates that the invariant tool chose
all-Schmitt            f       ``zh33_schmitt_inv_1`` for every inverter and ``zh33_schmitt_nand2_1``
                               for every NAND2, reinforced ones included
=====================  ======  =====================================================================

The two NOR2 gates and the three ``zh33_buf_2`` output buffers have no Schmitt counterpart in the library,
so they stay plain in all-Schmitt. Schmitt inputs only is the control. It differs from all-plain only in
the input stage, and from the reinforced version only in the core, where the reinforced version has two
Schmitt NAND2 gates and five reinforced gates.

Noise and stimulus
------------------

``study/noise.py`` writes the noise of each input as a PWL file, one sample every 0.1 ns. A sample is white
Gaussian noise plus the random-telegraph noise of two traps of opposite sign. Each trap adds or takes away
the telegraph amplitude while it is captured, and stays captured for 20 ns and empty for 1 us on average,
drawn step by step. The Gaussian sigma is a fifth of the telegraph amplitude, the ratio of the paper's
10 mV of Gaussian noise to its 50 mV of telegraph noise. Python's ``random.Random`` seeded per input gives
byte-identical files for one seed, which ngspice's ``trnoise`` does not. The noise source sits in series
with the clean source of each input, and all four versions take their inputs from the same node.

The inputs loop over ten vectors (A, B): (0, 0), (15, 15), (15, 0), (0, 15), (5, 10), (10, 5), (9, 9),
(6, 6), (8, 7) and (7, 8). The loop toggles every input and reaches GT, EQ and LT, which the deck writer
checks against the netlist's own logic before every run. Each vector holds for one window. Every input edge
is a 1 ns ramp from rail to rail that starts 0.05 ns after the window begins, so that both of its corners lie
half a noise step off the noise grid.

The window is 75 ns, ten times the slowest settling time of the four versions at ss_125C_3v30 rounded up.
The settling run drives the same loop without noise in 20 ns windows and takes, for each version, the
longest time from the 50 % point of an input edge until every output stays within 10 % of VPWR of its rail.
OpenSTA gives a second figure for the reinforced version, the only one with a gate netlist. With the
Liberty, the deck's 15 fF loads and its edge of 0.6 ns between the 20 % and 80 % thresholds, the latest
arrival at EQ is 1.957 ns at tt_025C_3v30 and 2.446 ns at ss_125C_3v30, against settling times of 2.15 ns
and 2.74 ns. The two agree only roughly, because the settling time adds the output's swing from half VPWR
to within a tenth of its rail, and the latest arrival may lie on a path that the loop never takes.
``tests/study/settle_sta.sh`` runs OpenSTA again on every CI run, reads the settling times from the table
below, and fails outside a factor of 2.

Counting
--------

A window is an upset of a version when any of its outputs sits on the wrong side of VPWR/2, against the
comparator's function for the window's vector, for more than 10 % of the window. The time on the wrong side
is taken from the written waveform with linear interpolation between samples, and one window counts once
however many outputs are wrong. A window is a mid-level window of a version when one of its outputs, or in
the reinforced version the Y of a reinforced gate, stays between 0.2 and 0.8 of VPWR for more than 1 ns
without a break. Mid-level windows are counted apart from upsets, and a window can be both.

A batch is one ngspice process of one thread with its own seed, the seed of the run plus the batch's number.
Its transient may take at most 10,000 time points a window. ngspice's ``stop after`` ends it there, and the
batch then fails and is reported, as does a batch that ngspice stops on an error. No failed batch is dropped.
Any failure fails the run, and a run is never counted past a failed batch. Each rate is given with its exact
95 % Clopper-Pearson interval.

Levels and window counts
------------------------

The higher level is a telegraph amplitude of 1.5 V with a Gaussian sigma of 0.3 V, and the lower one is half
of both. 1.5 V lies just below the plain inverter's threshold of 1.514 V at tt_025C_3v30 and 1.571 V at
ss_125C_3v30, and 0.6 V below the Schmitt inverter's VT+ of 2.096 V (the datasheet's threshold table). The
level was chosen from trial runs of the all-plain version alone on seeds 9001 to 9108, which the study's
runs do not use: 0 upsets in 40 windows and 4 in 80 at 1.5 V, 7 in 80 at 1.55 V, and 7 in 80 and 4 in 40
at 1.6 V.

The first runs were started at commit d0124bd with counts set from the compute of one session (240, 120
and 120 windows), and were stopped by the clock after 160, 80 and 80 windows. No batch had failed. A batch of
five windows took 16 to 19 minutes, about 210 s of ngspice time a window. Their counts then set the target of
each run, before any further batch was started:

=========================  ======  =========================================================================
Run                        Target  Reason
=========================  ======  =========================================================================
tt_025C_3v30, 1.5 V        550     the 95 % intervals of the first runs' all-plain rate (8.1 %) and of half
                                   that rate no longer overlap
ss_125C_3v30, 1.5 V        720     the same for the all-plain rate of 6.25 %
tt_025C_3v30, 0.75 V       370     a run without upsets bounds the rate below 1 %
=========================  ======  =========================================================================

Each target is the smallest whole number of loops of the vector list that meets its reason, and the first
windows count towards it. At 1,000 windows a version, design review R9's figure for a rate near 5 %, the
three runs would take about 175 CPU hours at 210 s a window. The targets take about 96, of which the first
runs had done 19.

The tt_025C_3v30 run at 1.5 V reached its target in a second session, seven and then eight batches side by
side from commits c85a370 and 814e7a7. Fifteen batches were stopped and started again when the number side
by side was changed, and their lost minutes are in no table. Its 550 windows took 1,750 minutes of ngspice
time, 191 s a window. The two other runs are still at their first 80 windows. They need 186 more batches,
about 54 CPU hours, which ``make study`` runs from their records in later sessions.

A run is recorded batch by batch. ``study/run.py run --record`` appends a line to the run's file in
``study/records`` as each batch ends, with its seed, its counts, its energies, its time and the commit it
ran from, and with a fingerprint of its deck. The fingerprint is a SHA-256 over the batch's noise files,
circuit and control block and the extracted cell netlists they include. When a run is started again, the
batches in its record are not simulated again. Their decks are written anew and must give the recorded
fingerprints, otherwise the run fails, because a record cannot mix decks. A failed batch is recorded as
failed, and the run is then counted only up to that batch. ``--rerun`` simulates recorded batches again and
fails unless every window and energy matches the record, which is how a waveform is brought back for the
plot. The first runs' batches were added from their folders by ``study/run.py collect --record``, after
their files were checked against the decks of this tree. ``make study`` goes on with all three runs, and
``make study-report`` writes the tables of the batches recorded so far. A run that has not reached its
target is counted up to its first batch that has not run, and the table gives its windows as a fraction of
the target.

The noise sets the cost of a window. Every PWL corner is a breakpoint, and ngspice cuts its first step after
a breakpoint to a tenth of the interval, so a batch of five windows takes about 17,970 time points for its
3,750 noise steps, 4.8 a step. The deck keeps ngspice's default Sparse solver. Four settings were run by hand
on batch 0 of the tt_025C_3v30 run at 1.5 V, side by side in one folder each. KLU took 602 s against
Sparse's 808 s and 17,884 time points against 17,972, and KLU with device bypass took 548 s. A change of
solver would change the time steps of every later batch against the recorded ones for a gain of a quarter,
and KLU had stopped one trial batch on a timestep too small, so it was not taken up. Sparse run again on
that batch gave the recorded 17,972 points and the same charge of every version to six digits.

The paired sign test below uses the windows in which exactly one version of a pair upset, and it is
stronger than comparing the intervals.

Results
-------

.. generated by study/report.py, do not edit by hand: make study writes it again

Cost of each version, from the extracted cells and the Liberty areas, tie cells included:

===================  ===========  ==============  ==========  ==============  =======================
version              transistors  over all-plain  area (um2)  over all-plain  left plain
===================  ===========  ==============  ==========  ==============  =======================
all-plain            182          0.0 %           465.0       0.0 %           none
Schmitt inputs only  214          17.6 %          543.1       16.8 %          none
reinforced           246          35.2 %          609.5       31.1 %          none
all-Schmitt          428          135.2 %         1039.3      123.5 %         zh33_buf_2, zh33_nor2_1
===================  ===========  ==============  ==========  ==============  =======================

Settling time of each version without noise, from the 50 % point of the input edge until every output stays within 10 % of VPWR of its rail, over one loop of the vector list, and the longest time that an output spends on the wrong side of VPWR/2 from the start of its window, with the vectors whose windows that alone makes upsets:

============  ===================  =============  ==================  ===============  ===========
corner        version              settling (ns)  slowest output      wrong side (ns)  over 7.5 ns
============  ===================  =============  ==================  ===============  ===========
ss_125C_3v30  all-plain            2.03           EQ at A = 0, B = 0  2.45             0 of 10
ss_125C_3v30  Schmitt inputs only  2.45           EQ at A = 0, B = 0  2.86             0 of 10
ss_125C_3v30  reinforced           2.74           EQ at A = 0, B = 0  3.15             0 of 10
ss_125C_3v30  all-Schmitt          7.35           EQ at A = 0, B = 0  7.76             2 of 10
tt_025C_3v30  all-plain            1.57           EQ at A = 0, B = 0  2.01             0 of 10
tt_025C_3v30  Schmitt inputs only  1.92           EQ at A = 0, B = 0  2.37             0 of 10
tt_025C_3v30  reinforced           2.15           EQ at A = 0, B = 0  2.59             0 of 10
tt_025C_3v30  all-Schmitt          5.46           EQ at A = 0, B = 0  5.90             0 of 10
============  ===================  =============  ==================  ===============  ===========

Upsets with their 95 % Clopper-Pearson intervals, mid-level windows and energy per window:

============  =======  ===================  ==========  ======  =======  ==================  =========  ===========  ==============
corner        RTS (V)  version              windows     upsets  rate     interval            mid-level  energy (pJ)  over all-plain
============  =======  ===================  ==========  ======  =======  ==================  =========  ===========  ==============
tt_025C_3v30  1.5      all-plain            550 of 550  35      6.36 %   4.47 % to 8.74 %    0          5.08         0.0 %
tt_025C_3v30  1.5      Schmitt inputs only  550 of 550  17      3.09 %   1.81 % to 4.90 %    0          4.08         -19.7 %
tt_025C_3v30  1.5      reinforced           550 of 550  17      3.09 %   1.81 % to 4.90 %    0          4.37         -14.0 %
tt_025C_3v30  1.5      all-Schmitt          550 of 550  17      3.09 %   1.81 % to 4.90 %    0          7.85         54.4 %
tt_025C_3v30  0.75     all-plain            80 of 370   0       0.00 %   0.00 % to 4.51 %    0          1.93         0.0 %
tt_025C_3v30  0.75     Schmitt inputs only  80 of 370   0       0.00 %   0.00 % to 4.51 %    0          2.72         40.8 %
tt_025C_3v30  0.75     reinforced           80 of 370   0       0.00 %   0.00 % to 4.51 %    0          3.00         55.1 %
tt_025C_3v30  0.75     all-Schmitt          80 of 370   0       0.00 %   0.00 % to 4.51 %    0          6.47         234.8 %
ss_125C_3v30  1.5      all-plain            80 of 720   5       6.25 %   2.06 % to 13.99 %   0          4.71         0.0 %
ss_125C_3v30  1.5      Schmitt inputs only  80 of 720   3       3.75 %   0.78 % to 10.57 %   0          3.99         -15.4 %
ss_125C_3v30  1.5      reinforced           80 of 720   3       3.75 %   0.78 % to 10.57 %   0          4.27         -9.4 %
ss_125C_3v30  1.5      all-Schmitt          80 of 720   20      25.00 %  15.99 % to 35.94 %  0          7.79         65.2 %
============  =======  ===================  ==========  ======  =======  ==================  =========  ===========  ==============

Paired windows, where one version of a pair upset and the other held, with the exact two-sided sign test of the split:

============  =======  ======================================  ==========  ===========  =======
corner        RTS (V)  pair                                    first only  second only  p
============  =======  ======================================  ==========  ===========  =======
tt_025C_3v30  1.5      all-plain against Schmitt inputs only   30          12           0.0079
tt_025C_3v30  1.5      Schmitt inputs only against reinforced  0           0            1
tt_025C_3v30  1.5      all-plain against reinforced            30          12           0.0079
tt_025C_3v30  1.5      reinforced against all-Schmitt          1           1            1
tt_025C_3v30  0.75     all-plain against Schmitt inputs only   0           0            1
tt_025C_3v30  0.75     Schmitt inputs only against reinforced  0           0            1
tt_025C_3v30  0.75     all-plain against reinforced            0           0            1
tt_025C_3v30  0.75     reinforced against all-Schmitt          0           0            1
ss_125C_3v30  1.5      all-plain against Schmitt inputs only   4           2            0.69
ss_125C_3v30  1.5      Schmitt inputs only against reinforced  0           0            1
ss_125C_3v30  1.5      all-plain against reinforced            4           2            0.69
ss_125C_3v30  1.5      reinforced against all-Schmitt          0           17           1.5e-05
============  =======  ======================================  ==========  ===========  =======

Runs, with the ngspice time summed over batches and the time they took side by side:

========================  =============  ==========  =========================  =============================================================================================================================================================
run                       ngspice (min)  wall (min)  commit                     command
========================  =============  ==========  =========================  =============================================================================================================================================================
ss_125C_3v30, settling    2.4            2.4         f95a068                    ``python3 study/run.py settle --corner ss_125C_3v30 --work build/study/settle_ss_125C_3v30``
tt_025C_3v30, settling    2.6            2.6         f95a068                    ``python3 study/run.py settle --corner tt_025C_3v30 --work build/study/settle_tt_025C_3v30``
tt_025C_3v30, RTS 1.5 V   1749.5         296.3       814e7a7, c85a370, d0124bd  ``python3 study/run.py run --record study/records/tt_025C_3v30_1p5.txt --corner tt_025C_3v30 --amplitude 1.5 --window 75 --batch 5 --seed 1 --windows 550``
tt_025C_3v30, RTS 0.75 V  267.6          134.2       d0124bd                    ``python3 study/run.py run --record study/records/tt_025C_3v30_0p75.txt --corner tt_025C_3v30 --amplitude 0.75 --window 75 --batch 5 --seed 1 --windows 370``
ss_125C_3v30, RTS 1.5 V   285.4          143.6       d0124bd                    ``python3 study/run.py run --record study/records/ss_125C_3v30_1p5.txt --corner ss_125C_3v30 --amplitude 1.5 --window 75 --batch 5 --seed 1 --windows 720``
========================  =============  ==========  =========================  =============================================================================================================================================================

.. end of the generated study tables

Findings
--------

At the higher level at tt_025C_3v30 the all-plain version upset in 35 of 550 windows (6.4 %, 4.5 % to
8.7 %), inside the 2 % to 10 % that the level was chosen for and below the 8.1 % of the first 160 windows
that set the target. The three other versions upset in 17 windows each (3.1 %, 1.8 % to 4.9 %). The two
intervals still overlap by 0.4 points, because the all-plain rate came out lower than the target assumed.
The paired windows do separate them. All-plain alone upset in 30 windows and Schmitt inputs only alone in
12 (p = 0.008). Every window in which the Schmitt inputs only version upset was one in which the reinforced
version upset, and no other, so the five reinforced gates and the two Schmitt NAND2 gates of the core
changed no window in 550. The gain comes from the Schmitt input stage. All-Schmitt differed from the
reinforced version in two windows, one each way.

The Schmitt input stage fails where its hysteresis holds a wrong state. In window 27 (A = 6, B = 6), read
from the written inputs, a trap kept B[0], a low input, above VT- for all but 3.8 ns of the window, and
Gaussian peaks took it above VT+ for 0.61 ns in all. Once flipped, the Schmitt inverter stays flipped while
its input stays above VT-. At half the amplitude no version upset in the first 80 of the run's 370 windows
(0 % to 4.5 %).

At ss_125C_3v30, in the first 80 of the run's 720 windows, the all-plain version upset in 5 and the Schmitt
input versions in 3 each (p = 0.69 for the split). The all-Schmitt version upset in 20. Without noise its
EQ output already spends 7.56 ns and 7.76 ns on the wrong side of VPWR/2 in the windows of (9, 9) and
(0, 0), over the 7.5 ns that a 75 ns window allows, so 2 of every 10 windows are upsets before any noise.
The window rule of ten settling times does not cover this, because settling is counted from the input's
50 % point and the wrong side from the window's start. The all-Schmitt rate at ss_125C_3v30 therefore
measures its delay more than its noise immunity. No version showed a mid-level window in any run, which
includes the Y of every reinforced gate.

The reinforced version costs 35.2 % more transistors and 31.1 % more area than all-plain, and all-Schmitt
135.2 % and 123.5 %. At the higher level at tt_025C_3v30 the Schmitt inputs only and reinforced versions
drew 19.7 % and 14.0 % less energy a window than all-plain, while at half the amplitude they drew 41 % and
55 % more. The likely cause is a plain input inverter held near its threshold by a trap, which conducts
through both devices, but the supply current was not split by cell. The paper reports a reduction from
6.5 % to 0 % with two implications at 18.75 % more transistors and 24 % more power (Section 4). That
comparison is not like for like. The paper's noise acts below threshold on every node of its circuit,
whereas here it acts on the data inputs only, and a reinforced gate inside the core sees only what passes
the input stage.

The plot (``doc/study.png``, drawn by ``study/report.py``) shows window 50 of the run at tt_025C_3v30 and
1.5 V, with A = 0 and B = 0. A[3] is held near 1.5 V by a trap from about 6 ns on, and the all-plain outputs
switch between EQ and GT throughout, while the reinforced version's outputs hold.

.. image:: study.png
   :alt: window 50 at tt_025C_3v30 and 1.5 V: the inputs, the all-plain outputs and the reinforced outputs

