Design review
=============

The design review of the library's plan took place once, before any layout was drawn, and hunted failures of
ordinary operation, of limits and mode changes, and of budgets. Its cases were simulated in ngspice on the kit's
combined models at schematic level with the plan's initial sizes, not on extracted netlists. Each finding below is kept open in ``signoff/pending`` under
``review:RN`` until the test or run that covers it exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Two reinforced gates, each legal alone, close a loop through their CTRL pins. In one comparator
       mapping a c0y1 gate on n24 (CTRL on n36) and a c1y0 gate on n36 (CTRL on n35, which depends on n24)
       hold EQ high after A steps from 0 to 4 with B at 0, the held output sitting at 2.09 to 2.33 V.
     - high
     - CTRL edges count as fan-in, cones are recomputed after every accepted rewrite, and the final netlist
       is proved loop-free with CTRL pins as inputs.
     - ``tests/cases/invariants_loop.v`` holds such a pair of c0y1 rewrites, and ``tests/invariants/tool.sh``
       shows that the tool takes the first and refuses the second through CTRL of the first. The same
       script shows that the final proof refuses the netlist with both rewrites in place. The tool proves
       the reinforced comparator loop-free on every run, in CI's ``netlist`` stage.
   * - R2
     - The c1y0 twin sized as the mirror of the c0y1 cell (NP 0.75/0.5) lets Y reach 0.41 of VPWR at
       tt_125C_3v30 and 0.30 at ss_125C_3v30 under a 10 ns low glitch, against a limit of 0.1.
     - medium
     - NP starts at 1.5/0.5, which held Y below 0.03 of VPWR at every corner.
     - Spec row ``rnand2_c1y0_hold`` at every corner after extraction. NP is drawn at 1.5/0.5 as two fingers
       of 0.75/0.5. The failure was not reproduced with the drawn topology: with NP at 0.84 um, the least that
       two fingers allow, the schematic's highest Y under the glitch was 0.000 of VPWR at every corner (see the
       datasheet).
   * - R3
     - ``trnoise`` does not repeat from a seed (maxima of 0.4387 V and 0.4516 V in two runs with
       ``seed=7``), so upset counts are neither repeatable nor paired.
     - medium
     - Noise comes from PWL files written by a seeded generator (``study/noise.py``), and the five versions of
       the study include the same noise files, each version of a batch in its own deck.
     - ``tests/study/smoke.sh``, in CI's ``study-sims`` stage, runs a recorded batch of all-plain again with
       its seed and finds the recorded windows and energy, finds the same noise file in a batch of every
       version, and another seed gives another noise file. ``tests/study/deck.sh`` shows the generator's
       byte-identical files for one seed and every version's deck including the same noise files.
   * - R4
     - Under ``ngbehavior=hsa``, which the sign-off tool sets as the kit's start-up file does, a DC sweep of
       the Schmitt inverter lands on the wrong branch (VT+ 1.08 V, VT- 2.11 V at tt, 25 C).
     - high
     - The sign-off bench ramps the input 0 V to VPWR and back in 20 us each way and fails unless the output
       crosses VPWR/2 exactly once in each direction. The DC sweep stays in the threshold study with the
       same crossing check.
     - ``tests/benches/thresholds_sim.sh``: halving the ramp rate moves no threshold by more than 5 mV, and
       the study agrees with the bench within 10 mV at tt_025C_3v30. The study refuses to run under any
       compatibility mode, and ``tests/benches/thresholds.sh`` holds the crossing checks.
   * - R5
     - The trailing edge of the glitch couples the plain NAND2 output to about -56 mV, so a whole-run minimum
       over VPWR is -0.017 and a row with a lone maximum refuses it.
     - high
     - Every glitch figure is taken from the glitch's leading edge to its trailing edge, and the locked rows
       ``nand2_glitch_upsets`` and ``rnand2_c1y0_hold`` have a minimum of -0.1.
     - ``benches/glitch.py`` takes every figure from the start of the leading edge to the start of the
       trailing edge, and ``tests/benches/glitch.sh`` shows that a dip on the trailing edge is left out, as
       is a rise of the twin's output on the trailing edge of its low glitch.
       The rows ``rnand2_c0y1_hold`` and ``nand2_glitch_upsets`` are met at every corner after
       extraction. ``rnand2_c1y0_hold`` waits for zh33_rnand2_c1y0_1.
   * - R6
     - Characterisation with one ngspice process for each cell and corner costs about 16 minutes on two
       cores, 2.7 times the budget, because each process loads the models for 7.4 to 10.1 s.
     - medium
     - One ngspice session for each corner loads the models once and sweeps every cell with
       ``alterparam``, and make runs the corners in parallel.
     - The ``characterise`` stage time that CI prints, given in the README.
   * - R7
     - A static implication does not keep CTRL legal while the inputs move. With A = B = 1 and a c0y1 CTRL
       falling 0.5 ns before A, Y rises to 1.68 V at tt_025C_3v30 before A moves. A CTRL rising after
       A & B makes Y wait, which the Liberty (no CTRL arc) cannot show.
     - medium
     - The invariant tool times each candidate with OpenSTA and keeps it only where the enabling edge of
       CTRL leads the data edges it releases by a reported margin. Gates whose disabling edge leads are
       listed with their lead time.
     - ``tests/cases/invariants_late.v``, whose only implicant settles after the gate's inputs, stays plain
       in ``tests/invariants/tool.sh``, and a margin 1 ps either side of a measured lead accepts and refuses
       the candidate of ``tests/cases/invariants_early.v``. The report of the comparator lists every
       refused candidate with its lead, and every chosen gate with its disabling lead.
   * - R8
     - Characterisation, a CI-sized upset run, the sign-off benches and the logic and arcs checks sum to
       58.9 minutes before DRC, LVS, abutment, the block and the faults.
     - high
     - The full upset study runs outside the gating CI. CI prints every stage's time and fails when the
       total passes 50 minutes.
     - ``tools/test.sh``, which ``.ci/run`` calls, times each stage and enforces the 50-minute total. CI runs
       one window of every version and the record and rerun tests on all-plain alone (``study-sims``) and the
       noiseless loops at the runs' windows (``study-windows``), and ``make study`` runs the study itself.
   * - R9
     - At 200 windows a version, 10 plain and 2 reinforced upsets give overlapping 95 % intervals
       (2.4 to 9.0 % and 0.1 to 3.6 %).
     - high
     - The window count is chosen from the target interval before the run (about 1,000 a version near a
       5 % plain rate), and the study records counts, intervals and run time.
     - ``doc/study.rst`` gives every count with its interval and the command, commit and run time of each
       run, and ``tests/study/count.sh`` holds the Clopper-Pearson bounds to hand calculations, this row's
       among them. The first runs were stopped by the clock at 160, 80 and 80 windows and then given targets
       from intervals. The repaired study sizes every run from a pilot by the sign test's power instead
       (R20), 1,170 windows each, and every batch is kept in ``study/records`` so that a run goes on over
       several sessions (``tests/study/record.sh`` and the smoke run). All three runs reached their 1,170
       windows at commit bfee778, with no failed batch, and the row left ``signoff/pending`` then.
   * - R10
     - Transients with noise stall where an input edge lands on a noise sample (6 of 7 runs with edges on
       multiples of 30 ns and noise every 0.1 ns).
     - medium
     - Every input edge starts 0.05 ns into its window on any grid, so that both of its corners lie off the
       noise grid (R19), and a watchdog whose expiry fails the batch guards every run.
     - The CI smoke run of the study deck (``tests/study/smoke.sh``), whose watchdog of 30 time points a
       window stops a batch that then fails and is reported. ``tests/study/deck.sh`` finds every input edge
       of a written deck from 0.05 ns to 1.05 ns into its window on the 0.1 ns and the 0.5 ns grid, and ``tests/study/count.sh`` shows that a batch stopped
       by the watchdog or by ngspice's timestep too small fails.
   * - R11
     - The first bound on the n-well edge (1.0 um from the bottom edge) ignored the device stack. A 0.75 um
       NMOS and a 1.5 um PMOS with the thick-oxide spacings need the edge at 1.33 um or higher.
     - medium
     - The rule table places the edge at 1.45 um, which is above the 0.24 um NMOS floor plus 0.75 um plus
       the 0.34 um n-diffusion to n-well spacing and leaves 2.9 um between facing wells across VGND.
     - Sign-off ``drc`` and ``abutment`` on every cell, and the frame check of ``magic/frame.tcl`` that
       holds each layout's n-well to the rule table.
   * - R17
     - Two easy fixes of the hvntm spacing error beside the tap cell are wrong. A hinted hvntm band run
       through the tap covers its thick-oxide p-tap (1.045 to 1.32 um above VGND), which Magic otherwise
       clears by 0.185 um, and the kit's deck does not flag hvntm over a p-tap inside hvi. A band cut around
       the p-tap of the 1.44 um tap leaves a 0.66 um strip between two abutted taps, under the 0.7 um of
       hvntm.1.
     - medium
     - The tap cell is five sites wide. Its hvntm band is cut around the p-tap grown by 0.185 um, and the
       p-tap's inset of 0.885 um leaves 0.81 um of band on each side of the cut, enough alone at the end of
       a row. Every other cell's band runs to its sides, and the fill cells no longer overhang.
     - The test arrangement ``tests/cases/block_hvntm.def`` in CI's ``arrangement`` and ``arrangement-routed``
       stages, tap beside tap in every flip in sign-off's ``abutment`` check, and the wide block's ``routed``
       check. ``block/hvntm.py`` refuses a band through the p-tap and a cut 5 nm short
       (``tests/block/hvntm.sh``). The frame check refuses a band through the p-tap and a p-tap 5 nm inside its
       inset (``tests/magic/frame.sh``).
   * - R18
     - CI's budget had no share for the study's smoke run, which took 454 s on two cores in a clean clone of
       ddf4ffa, against 300 s left under the 3,000 s stop.
     - high
     - A row of 120 s for the smoke runs, out of the studies' 400 s. Each noise place's deck runs one window
       of every version once, and the record and rerun tests run on all-plain alone.
     - ``tests/study/smoke.sh`` in CI's ``study-sims`` stage, and the README's two-core run with that stage
       and ``study-windows`` against the row.
   * - R19
     - An edge placed half a noise step into the window moves with the grid. On the 0.5 ns grid it starts at
       0.25 ns, and all-Schmitt's noiseless wrong-side time at tt_025C_3v30 reaches 6.10 ns against 80 % of
       7.5 ns.
     - medium
     - Every edge starts 0.05 ns into its window on any grid, and each run's window comes from a noiseless
       loop on its own grid and corner that holds every version within 80 % of the allowance and counts no
       upset. ``study/run.py run --settled`` refuses a run whose loop breaks either rule.
     - ``tests/study/windows.sh`` in CI's ``study-windows`` stage runs the noiseless loops at the runs'
       windows (75 ns at tt_025C_3v30, 100 ns at ss_125C_3v30), which count no upset in any version, and the
       first runs' 75 ns window at ss_125C_3v30, which counts the all-Schmitt windows. ``tests/study/deck.sh``
       finds every edge 0.05 ns into its window on both grids, and ``tests/study/report.sh`` holds the rule
       to a version just over and just under 80 % of the allowance.
   * - R20
     - A run sized so that a twofold difference would reach p < 0.01 reaches it about half the time (54 % of
       4,000 drawn runs of 550 windows at the first run's rates).
     - medium
     - Runs are sized for 80 % power from a pilot's fraction d of one-sided windows, the pilot runs until
       about ten such windows appear, and each run states its CPU hours.
     - ``count.sign_power`` gives the exact power, and ``tests/study/count.sh`` holds it to the review's
       54 % and to a seeded draw of its own, and ``count.windows_for_power`` to the plan's 900 windows at
       d = 7.6 %. ``doc/study.rst`` gives the pilot (300 windows, d = 9.33 %), the size of 1,170 windows and
       the CPU hours of each run, and for node noise the pilot at 120 uA (300 windows, d = 11.67 %), the size
       of 930 windows and the CPU hours stated before its runs.
   * - R21
     - The block as built holds a change that no version isolates: the reinforced version drives GT and LT
       through two ``zh33_schmitt_nand2_1`` gates, so every pair with the reinforced version mixes two
       changes.
     - medium
     - The reinforced gates only version isolates the reinforced gates, and the report names the pair of
       Schmitt inputs only and reinforced as the reinforced gates and those two gates together.
     - The paired table of ``doc/study.rst`` with all-plain against reinforced gates only, and the table of
       the cells that each pair changes, which ``tests/study/report.sh`` holds to hand counts.
   * - R22
     - Under node noise, mid-level windows could be counted only in the versions with reinforced gates, although
       every version's copy of those nets carries the injected current.
     - low
     - Under node noise the nets of the block's reinforced gates are watched in every version, and mid-level
       windows are paired between versions as upsets are.
     - ``tests/study/deck.sh`` finds the five reinforced gates' nets in the written waveforms of all five
       versions under node noise and of the versions with reinforced gates under input noise, and
       ``tests/study/report.sh`` holds the paired table of mid-level windows of a node-noise run to a hand count.
