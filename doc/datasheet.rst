zh33 datasheet
==============

Every cell is 4.07 um high and a whole number of 0.48 um sites wide, and is made of thick-oxide devices
(``sky130_fd_pr__nfet_g5v0d10v5`` and ``sky130_fd_pr__pfet_g5v0d10v5``) at L of 0.5 um. Timing, pin capacitance,
energy and leakage are given at five corners in ``lib/zh33__CORNER.lib``.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Width (um)
     - Devices (W/L, um)
   * - zh33_inv_1
     - Y = !A
     - 1.44
     - NMOS 0.75/0.5, PMOS 1.5/0.5
   * - zh33_schmitt_inv_1
     - Y = !A
     - 3.84
     - pull-down N1, N2 and feedback N3 (gate Y, VPWR to the stack's middle node) at 0.75/0.5; pull-up P1,
       P2 and feedback P3 (gate Y, stack's middle node to VGND) at 1.5/0.5
   * - zh33_schmitt_nand2_1
     - Y = !(A & B)
     - 5.76
     - pull-down of two series pairs and feedback NF at 0.75/0.5; pull-up of two parallel pairs and feedback PF
       at 1.0/0.5
   * - zh33_rnand2_c0y1_1
     - Y = !(A & B), legal where CTRL | !(A & B)
     - 4.32
     - pull-down of two series pairs at 0.75/0.5; pull-up PA and PB at 1.0/0.5; pass device PP (gate CTRL,
       VPWR to the pull-down's middle node) at 2.0/0.5 in two fingers of 1.0/0.5
   * - zh33_nand2_1
     - Y = !(A & B)
     - 2.40
     - NA (next to Y) at 0.6/0.5 and NB at 0.875/0.5 in series, PA and PB at 1.5/0.5
   * - zh33_nor2_1
     - Y = !(A | B)
     - 2.40
     - NA and NB at 0.875/0.5, PA (next to VPWR) at 1.85/0.5 and PB at 0.95/0.5 in series
   * - zh33_buf_2
     - X = A
     - 3.36
     - first stage NMOS 0.7/0.5 and PMOS 1.4/0.5, output stage of two fingers of NMOS 0.75/0.5 and PMOS 1.5/0.5
   * - zh33_rnand2_c1y0_1
     - Y = !(A & B), legal where !CTRL | (A & B)
     - 4.32
     - pull-down NA (next to Y) and NB in series at 0.75/0.5; pull-up of two parallel pairs at 1.0/0.5; pass
       device NP (gate CTRL, the pull-up's middle node to VGND) at 1.5/0.5 in two fingers of 0.75/0.5
   * - zh33_tiehi_1
     - HI = 1
     - 1.44
     - MP (VPWR to HI, gate n) at 1.0/0.5, MN (VGND to n, gate HI) at 0.75/0.5
   * - zh33_tielo_1
     - LO = 0
     - 1.44
     - MN (VGND to LO, gate m) at 0.75/0.5, MP (VPWR to m, gate LO) at 1.0/0.5
   * - zh33_tap_1
     - none
     - 2.40
     - n-tap to VPWR, p-tap to VGND
   * - zh33_fill_1
     - none
     - 0.48
     - none (wells, implants, thick-oxide marker and rails)
   * - zh33_fill_2
     - none
     - 0.96
     - none, as zh33_fill_1

The Schmitt inverter and the Schmitt NAND2 follow Figures 2 and 3 of "A Noise-immune Sub-threshold Circuit
Design based on Selective Use of Schmitt-trigger Logic" (Section 2.3). In the NAND2 the series pair next to Y
has B above A and the pair next to VGND has A above B, so the two A devices sit in the middle of the pull-down
stack and the two B devices at its ends. This order lets the pull-down and pull-up networks share straight gate
columns in the layout, and it gives the two inputs different thresholds (table below). zh33_buf_2 takes seven sites. Its three gate columns, with contacted diffusion between them and at both ends,
need 2.68 um at the least pitches, and six sites leave 2.50 um inside the diffusion inset of 0.19 um on each
side. None of the logic cells ties its wells, and a row needs zh33_tap_1 within 15 um of every cell. The tap
cell takes five sites because its hvntm band is cut around the p-tap and must still be 0.7 um wide on each side
of the cut (Row rules, hvntm at the cell edges).
zh33_fill_2 and zh33_fill_1 fill the gaps of a placed row, which would otherwise break the well spacing of
the thick-oxide rows and leave pieces of well untied.

The tie cells drive their output through a device whose gate is held by the other device of the pair, never
by a rail. In zh33_tiehi_1 the PMOS drives HI and its gate is held low by an NMOS that HI turns on, and
zh33_tielo_1 is the same drawing with the pin on the other node. The pair has one stable state, so the cells
start at their constant from the operating point. Their Liberty gives the constant as the
function, with leakage and no arc.

Input thresholds
----------------

The Schmitt-trigger cells zh33_schmitt_inv_1 and zh33_schmitt_nand2_1 have two input thresholds. The output
falls when the input rises through VT+ and rises when the input falls through VT-, so noise on an input moves
the output only if it spans the hysteresis VT+ - VT-. The plain inverter zh33_inv_1 has a single threshold near
VPWR/2 and is listed for comparison. The NAND2 is given for each input with the other input held at VPWR.

A threshold is the input level at which the output crosses VPWR/2. The table below comes from DC sweeps in
which one input at a time is stepped up from 0 V to VPWR and back down, and every point starts from the
solution of the point before it. The sign-off testbench measures the same thresholds with a triangular input
ramp of 20 us each way, and the two methods must agree within 10 mV at tt_025C_3v30. Note that a DC sweep run
under ngspice's ``ngbehavior=hsa``, which the kit's start-up file sets, does not follow one branch and gives
no usable threshold.

``make datasheet`` runs the sweeps at every corner and writes the table. CI runs them at tt_025C_3v30 and at
ss_n40C_3v30, which has the highest VT+ and the lowest VT- of every Schmitt row, and the table's rows of those
two corners must equal the fresh run. The rows of the other three corners are not compared in CI.

For the NAND2, the sign-off figures are the higher VT+, the lower VT- and the smaller hysteresis of its two
inputs.

.. generated by benches/threshold_study.py, do not edit by hand: make datasheet writes it again

Made with ngspice-45 by ``python3 benches/threshold_study.py --netlists build/extracted --datasheet doc/datasheet.rst`` at commit 917a819.

.. list-table:: Input thresholds from DC sweeps in 1 mV steps, netlists in ``build/extracted``
   :header-rows: 1

   * - Cell
     - Input
     - Corner
     - VT+ (V)
     - VT- (V)
     - Hysteresis (V)
   * - zh33_inv_1
     - A
     - tt_025C_3v30
     - 1.514
     - 1.514
     - 0.000
   * - zh33_inv_1
     - A
     - tt_n40C_3v30
     - 1.494
     - 1.494
     - 0.000
   * - zh33_inv_1
     - A
     - tt_125C_3v30
     - 1.559
     - 1.559
     - 0.000
   * - zh33_inv_1
     - A
     - ss_n40C_3v30
     - 1.503
     - 1.503
     - 0.000
   * - zh33_inv_1
     - A
     - ss_125C_3v30
     - 1.571
     - 1.571
     - 0.000
   * - zh33_schmitt_inv_1
     - A
     - tt_025C_3v30
     - 2.096
     - 1.111
     - 0.986
   * - zh33_schmitt_inv_1
     - A
     - tt_n40C_3v30
     - 2.114
     - 1.077
     - 1.038
   * - zh33_schmitt_inv_1
     - A
     - tt_125C_3v30
     - 2.071
     - 1.165
     - 0.907
   * - zh33_schmitt_inv_1
     - A
     - ss_n40C_3v30
     - 2.130
     - 1.070
     - 1.061
   * - zh33_schmitt_inv_1
     - A
     - ss_125C_3v30
     - 2.092
     - 1.158
     - 0.935
   * - zh33_schmitt_nand2_1
     - A (B high)
     - tt_025C_3v30
     - 2.243
     - 1.102
     - 1.142
   * - zh33_schmitt_nand2_1
     - A (B high)
     - tt_n40C_3v30
     - 2.248
     - 1.073
     - 1.176
   * - zh33_schmitt_nand2_1
     - A (B high)
     - tt_125C_3v30
     - 2.224
     - 1.150
     - 1.075
   * - zh33_schmitt_nand2_1
     - A (B high)
     - ss_n40C_3v30
     - 2.250
     - 1.065
     - 1.186
   * - zh33_schmitt_nand2_1
     - A (B high)
     - ss_125C_3v30
     - 2.237
     - 1.142
     - 1.096
   * - zh33_schmitt_nand2_1
     - B (A high)
     - tt_025C_3v30
     - 2.141
     - 1.102
     - 1.040
   * - zh33_schmitt_nand2_1
     - B (A high)
     - tt_n40C_3v30
     - 2.147
     - 1.073
     - 1.075
   * - zh33_schmitt_nand2_1
     - B (A high)
     - tt_125C_3v30
     - 2.129
     - 1.151
     - 0.979
   * - zh33_schmitt_nand2_1
     - B (A high)
     - ss_n40C_3v30
     - 2.160
     - 1.066
     - 1.095
   * - zh33_schmitt_nand2_1
     - B (A high)
     - ss_125C_3v30
     - 2.145
     - 1.143
     - 1.003

.. list-table:: Sign-off limits at every corner, from the locked specification
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - schmitt_inv_hysteresis
     - schmitt_inv_hysteresis_v
     - at least 0.6 V
   * - schmitt_inv_vt_rise
     - schmitt_inv_vt_rise_v
     - at most 2.4 V
   * - schmitt_inv_vt_fall
     - schmitt_inv_vt_fall_v
     - at least 0.9 V
   * - schmitt_nand2_hysteresis
     - schmitt_nand2_hysteresis_v
     - at least 0.6 V
   * - schmitt_nand2_vt_rise
     - schmitt_nand2_vt_rise_v
     - at most 2.4 V
   * - schmitt_nand2_vt_fall
     - schmitt_nand2_vt_fall_v
     - at least 0.9 V
   * - inv_hysteresis
     - inv_hysteresis_v
     - at most 0.05 V

.. end of the generated thresholds table

Performance
-----------

The table below gives the delay, the energy per cycle and the input capacitance of each edge of every logic cell
on the extracted netlists at tt_025C_3v30, from one ngspice session. Each input is driven in turn by a linear ramp of
0.25 ns from 0 V to VPWR and back down 5 ns later, into 10 fF on the output. Meanwhile the other input of a
NAND2 is held at VPWR and that of the NOR2 at 0 V, and CTRL is held at VPWR in zh33_rnand2_c0y1_1 and at 0 V in
zh33_rnand2_c1y0_1. Every instance has its own supply and input sources, so no figure includes another cell's
current. A cell's mean delay is taken over both edges of every input, and its energy is that of the input that
draws more.

The feedback nodes of the Schmitt cells and the node x of the reinforced NAND2 keep drifting for tens of
nanoseconds after the output has settled, so their energies depend slightly on the window. A window twice as
long adds at most 0.1 %. The 10 fF load adds C VPWR^2 (108.9 fJ) per cycle to the energy of each static gate,
which ``tests/benches/performance_sim.sh`` checks within 3 % against a session without load (in its run at
commit 97759bf the shares lay between -1.7 % and +1.1 %). The load adds 1.5 to 1.6 times that to the Schmitt
cells, whose feedback devices keep conducting into the switching stack until the slower output has moved.

Each input capacitance is taken as the Liberty takes it. A driver's delay to half VPWR depends on the charge that
its load has drawn by then, so the charge that the input's source delivers on the rising edge, or takes back on
the falling edge, is counted up to the input's half swing and divided by half VPWR. The Schmitt cells keep the
charge of the whole edge over VPWR, because their feedback devices draw much of the input's charge past half
swing, as the cell switches, and the driver must still deliver it.

``tests/benches/performance_sim.sh`` compares the table with ``lib/zh33__tt_025C_3v30.lib``. Each delay must
agree within 10 % with the cell_rise or cell_fall table, interpolated at 10 fF and at 0.15 ns (the 20 % to 80
% time of the ramp), and the rising and falling input capacitances within 15 % with the Liberty's
rise_capacitance and fall_capacitance. The Liberty averages each capacitance over its grid of transitions and
loads, while the table takes it at one point. In the run of ``tests/benches/performance_sim.sh`` at commit
af422c7 the delays agreed within 4.2 %, except the rises of Y of zh33_rnand2_c1y0_1 from A and B, which were
10.4 % and 9.9 % faster than the Liberty because the table leaves z at VPWR (see the section Reinforced
NAND2). The check lists the one from A as a known miss. The rising capacitances lay from 0.0 % to 11.9 % below
the Liberty's, zh33_rnand2_c0y1_1 A the furthest, and the falling ones from 0.6 % to 5.9 % below. The
Liberty's rising and falling capacitances of zh33_inv_1, zh33_nand2_1, zh33_nor2_1, zh33_buf_2 and
zh33_rnand2_c1y0_1 differ by 18.7 % to 28 %, and with the two exchanged the check fails on each of their
inputs. Those of the other cells differ by 1.2 % at most.

.. generated by benches/performance.py, do not edit by hand: make datasheet writes it again

Made with ngspice-45 by ``python3 benches/performance.py --netlists build/extracted --datasheet doc/datasheet.rst`` at commit af422c7.

.. list-table:: Each input driven in turn at tt_025C_3v30 by 0.25 ns ramps from 0 V to VPWR and back 5 ns later, the other inputs at their non-controlling level, 10 fF on the output, netlists in ``build/extracted``. Delay runs from half VPWR at the input to half VPWR at the output. Energy per cycle is the charge drawn from the cell's VPWR from 0.5 ns before the rising edge to 5 ns after the falling edge, times VPWR, the load's share included. Input capacitance, as the Liberty takes it, is the charge drawn from the input's source from 0.5 ns before each edge up to the input's half swing, over half VPWR. For zh33_schmitt_inv_1 and zh33_schmitt_nand2_1 it is the charge from 0.5 ns before each edge to 5 ns after the edge's start, over VPWR.
   :header-rows: 1

   * - Cell
     - Input
     - Delay, input rising (ps)
     - Delay, input falling (ps)
     - Energy per cycle (fJ)
     - Input capacitance, rising (fF)
     - Input capacitance, falling (fF)
   * - zh33_inv_1
     - A
     - 132.0
     - 152.9
     - 140.2
     - 3.91
     - 3.35
   * - zh33_schmitt_inv_1
     - A
     - 325.0
     - 394.9
     - 329.9
     - 9.35
     - 9.30
   * - zh33_schmitt_nand2_1
     - A
     - 546.8
     - 569.9
     - 357.8
     - 7.15
     - 7.09
   * - zh33_schmitt_nand2_1
     - B
     - 546.5
     - 532.5
     - 369.2
     - 7.83
     - 7.77
   * - zh33_rnand2_c0y1_1
     - A
     - 327.4
     - 225.0
     - 162.0
     - 3.87
     - 4.15
   * - zh33_rnand2_c0y1_1
     - B
     - 298.5
     - 207.4
     - 152.5
     - 4.58
     - 4.71
   * - zh33_nand2_1
     - A
     - 192.4
     - 155.2
     - 142.8
     - 3.57
     - 3.01
   * - zh33_nand2_1
     - B
     - 180.3
     - 164.7
     - 153.7
     - 4.09
     - 3.47
   * - zh33_nor2_1
     - A
     - 129.3
     - 272.8
     - 156.3
     - 4.49
     - 3.81
   * - zh33_nor2_1
     - B
     - 117.5
     - 269.8
     - 138.2
     - 3.16
     - 2.90
   * - zh33_buf_2
     - A
     - 207.7
     - 228.0
     - 278.9
     - 3.65
     - 3.12
   * - zh33_rnand2_c1y0_1
     - A
     - 187.4
     - 348.2
     - 145.8
     - 4.94
     - 4.14
   * - zh33_rnand2_c1y0_1
     - B
     - 185.8
     - 377.6
     - 157.2
     - 5.07
     - 4.14

.. list-table:: Mean of the delays of each cell, both edges of every input, and its energy per cycle at the input that draws more, against the targets, and the product of the two
   :header-rows: 1

   * - Cell
     - Mean delay (ps)
     - Delay target (ps)
     - Energy per cycle, larger input (fJ)
     - Energy target (fJ)
     - Energy-delay product (fJ ns)
   * - zh33_inv_1
     - 142.4
     - 144, met
     - 140.2
     - 142, met
     - 19.96
   * - zh33_schmitt_inv_1
     - 360.0
     - none
     - 329.9
     - none
     - 118.75
   * - zh33_schmitt_nand2_1
     - 548.9
     - none
     - 369.2
     - none
     - 202.68
   * - zh33_rnand2_c0y1_1
     - 264.6
     - none
     - 162.0
     - none
     - 42.87
   * - zh33_nand2_1
     - 173.1
     - 175, met
     - 153.7
     - 154, met
     - 26.61
   * - zh33_nor2_1
     - 197.3
     - 198, met
     - 156.3
     - 157, met
     - 30.84
   * - zh33_buf_2
     - 217.8
     - 280, met
     - 278.9
     - 280, met
     - 60.76
   * - zh33_rnand2_c1y0_1
     - 274.7
     - none
     - 157.2
     - none
     - 43.20

.. end of the generated performance table

The plain gates meet their delay and energy targets. Of the energy at 10 fF, 108.9 fJ charges the load, and
the rest charges the cell's own nodes, so each gate is sized to keep diffusion, gate overlap and li1 off its
switching nodes while its drive still meets the delay target.

In a two-input gate the input at the far end of the series stack draws more (B of the NAND2, next to VGND, and
A of the NOR2, next to VPWR), because in each of its cycles the stack's middle node follows the output through
the other, conducting device and is charged again from VPWR. The device next to the output is therefore the
narrower one (NA at 0.6 um in the NAND2, PB at 0.95 um in the NOR2), and the device next to the rail is wider
(NB at 0.875 um, PA at 1.85 um). The middle node has no contact, and where the two widths differ its diffusion
is stepped, 0.325 um long beside the narrower device and 0.25 um beyond the gate of the wider one, the least
that the 0.25 um diffusion overhang and the 0.075 um spacing of poly to diffusion allow. The PMOS drain of the
NAND2 has two contacts in the lower half of its 1.5 um and the NMOS drain of the NOR2 a single contact, which
keeps the li1 of Y short beside the gates. The extraction is capacitive only, so the figures leave out the diffusion
resistance that a drain contacted over part of its width adds.

zh33_buf_2 draws most of its energy in its output stage, whose gates its first stage charges. The first stage
is 0.7/0.5 and 1.4/0.5 instead of the 0.75/0.5 and 1.5/0.5 of zh33_inv_1, and its PMOS drain has two contacts
in the lower half, which together save 3 fJ a cycle and make the mean delay 4 ps longer. A smaller first stage
saves more with the 10 fF load but nothing without it, so the load's share of the energy would leave the 3 %
that the check above allows. The energy-delay products of zh33_nand2_1, zh33_nor2_1 and zh33_buf_2 were 27.3, 32.3
and 60.3 fJ ns in the table made at commit 71425f5.

Holding current
---------------

A net inside a block can pick up charge that couples in from a nearby switching node, such as the output of a
gate driver. The gate that drives the net holds it at its rail with a limited current, and the first table
below gives that current for every logic cell at tt_025C_3v30 and ss_125C_3v30 on the extracted netlists. With
each input held at VPWR or VGND, a voltage source on the output is swept in 1 mV steps from the output's rail
to one step past VPWR/2. The figure is the largest current that the source delivers over the sweep, which is
the steady current that an injected disturbance must exceed to move the output to VPWR/2. Every input vector
that gives an output state is swept, and the table names the one that needs the least current. For the
reinforced NAND2 cells only the legal vectors count (CTRL | !(A & B) for zh33_rnand2_c0y1_1, !CTRL | (A & B)
for zh33_rnand2_c1y0_1). A further row gives the glitch state that each pass device guards, A = B = 1 with CTRL
low for zh33_rnand2_c0y1_1 and A = B = 0 with CTRL high for zh33_rnand2_c1y0_1, in which the output is held
only through the split network and the pass device.

The feedback devices of a Schmitt cell weaken its pull-up or pull-down as the output leaves its rail. The second
table drives the current of the first table into each Schmitt output, or draws it out, for 20 ns with 0.1 ns
edges into 10 fF, and gives whether the output is back within 10 % of VPWR of its rail 20 ns after the current
has fallen to zero. The recovery time is taken to the output's last crossing of that level.

The sweeps run without the kit's ngspice compatibility mode, as the threshold sweeps do. ``make datasheet``
writes the tables, and CI runs the bench at both corners, where the tables must equal the fresh run. At
tt_025C_3v30 the two figures of zh33_inv_1 must also agree within 5 % with its PMOS and its NMOS simulated alone
at the same bias, |Vgs| = VPWR and |Vds| = VPWR/2.

.. generated by benches/holding.py, do not edit by hand: make datasheet writes it again

Made with ngspice-45 by ``python3 benches/holding.py --netlists build/extracted --datasheet doc/datasheet.rst`` at commit ce86ce0.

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

At tt_025C_3v30 zh33_buf_2 holds its output with the most current (404 uA high, 488 uA low), and the glitch
states of the reinforced NAND2 cells hold theirs with the least (13.8 uA in zh33_rnand2_c0y1_1 and 17.5 uA in
zh33_rnand2_c1y0_1), which falls to 9.44 uA in zh33_rnand2_c0y1_1 at ss_125C_3v30. Under the current of its
own figure every Schmitt output stopped at VPWR/2 (1.65 V in the second table), and each was back within 10 %
of VPWR of its rail 0.55 ns or less after release at both corners.

A Schmitt cell drives its output through two devices in series, so it holds a net with about half the current
of the plain cell of the same widths: 105 uA against 202 uA for the inverter's output high at tt_025C_3v30. A
current ramped from 0 to 300 uA over 30 us out of and into the Schmitt inverter's output crosses VPWR/2 at the
table's figures, in a second method that CI runs. A design review of the upset study gave lower figures for
the Schmitt cells (59 uA and 73 uA for the inverter, 110 uA and 21 uA for the NAND2), 22 % to 75 % below
these, by a method that it does not state. The bench's tests keep those four comparisons as listed misses.

Reinforced NAND2
----------------

zh33_rnand2_c0y1_1 is the modified Schmitt NAND2 of Figure 4 of "A Noise-immune Sub-threshold Circuit Design
based on Selective Use of Schmitt-trigger Logic" (Section 2.3). Its pull-down network is split at a node x
into two series pairs (NB1 and NA1 from Y to x, NA2 and NB2 from x to VGND), and a PMOS pass device PP, gated
by CTRL, connects VPWR to x. The pull-up network is the plain parallel pair. While CTRL is low, PP holds x
near VPWR, so the upper pair cannot discharge Y and the output cannot fall, whatever A and B do. While CTRL is
high the cell is a NAND2 with a four-device pull-down stack.

The cell is only correct where CTRL low implies Y high, that is where CTRL | !(A & B) holds for every input.
The invariant tool places it on nets for which that implication is proved. The Liberty gives the timing arcs
from A and B with CTRL high, the slower legal state, and gives CTRL a capacitance and internal energy but no
arc. A late rise of CTRL therefore delays the fall of Y in a way that static timing does not show.

zh33_rnand2_c1y0_1 is its twin, which holds Y low while CTRL is high. The pull-down network is the plain series
pair, and the pull-up network is split at a node z into two parallel pairs (PA2 and PB2 from VPWR to z, PA1
and PB1 from z to Y). An NMOS pass device NP, gated by CTRL, connects z to VGND. While CTRL is high, NP holds z
near VGND, so the upper pair cannot charge Y. The cell is only correct where !CTRL | (A & B) holds, and its
Liberty times A and B with CTRL low. A late fall of CTRL delays the rise of Y.

In both cells the middle node of the split network (x, or z in the twin) floats in the state that the Liberty
times, and the Liberty, like sign-off, starts each arc from the DC operating point. Where the pass device acted
last, the node starts at its rail and the switching edge is slower. In a deck run by hand on the extracted
netlists at tt_025C_3v30, with 0.25 ns ramps into 10 fF, the fall of zh33_rnand2_c0y1_1 from A took 355 ps
after CTRL had held x at VPWR, against 327 ps from the operating point, and the rise of the twin from A took
422 ps after CTRL had held z at VGND, against 348 ps with z left at VPWR by an earlier low A and 389 ps in the
Liberty. Static timing with this Liberty is therefore short on these arcs. The fall from B, fast input edges
and small loads are short by more than the fall from A above, and no bound is given.

NP is 1.5/0.5, drawn as two fingers of 0.75/0.5 beside the pull-down pair. During a low glitch on A, PA2
lifts z against NP only to a few hundred millivolts, which leaves PA1 below its threshold, so Y stays at
ground whatever the width of NP. With NP at 0.84, 1 and 1.5 um in the schematic, the highest Y over VPWR
under the sign-off glitch was 0.000 at every corner, and Y at the trailing edge lay between -0.070 and
-0.041 of VPWR. These figures come from ``python3 benches/glitch_hold.py --twin --sizes 0.84,1,1.5`` at
commit 745559e, which is not rerun in CI. Two fingers cannot be narrower than 0.84 um, the kit's least
width of 0.42 um each.

PP is 2.0/0.5, drawn as two fingers of 1.0/0.5 beside the pull-up pair. The table below comes from the
schematic with PP at other widths under the sign-off glitch (10 ns, 0.1 ns edges, 10 fF, CTRL low). Below
1.4 um the lower pair pulls x far enough down that the upper pair discharges Y during the glitch, and the
hold collapses within a narrow range of widths. The drawn 2.0 um keeps a margin of 40 % above that edge.
``make datasheet`` runs every width at every corner. CI runs every width at tt_025C_3v30 and ss_125C_3v30
only, and those two columns must equal the table. The other columns are not compared in CI.

.. generated by benches/glitch_hold.py --sizes, do not edit by hand: make datasheet writes it again

Made with ngspice-45 by ``python3 benches/glitch_hold.py --sizes 1,1.2,1.3,1.4,1.6,2 --work build/glitch_sizing --datasheet doc/datasheet.rst`` at commit 917a819.

.. list-table:: Lowest Y over VPWR of the zh33_rnand2_c0y1_1 schematic under a 10 ns glitch with CTRL low, worse input, 10fF load, for each width of PP
   :header-rows: 1

   * - PP width (um)
     - tt_025C_3v30
     - tt_n40C_3v30
     - tt_125C_3v30
     - ss_n40C_3v30
     - ss_125C_3v30
   * - 1
     - 0.405
     - 0.356
     - 0.487
     - 0.332
     - 0.472
   * - 1.2
     - 0.540
     - 0.504
     - 0.598
     - 0.478
     - 0.674
   * - 1.3
     - 0.689
     - 0.660
     - 0.860
     - 0.746
     - 0.972
   * - 1.4
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - 1.6
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - 2
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000

.. end of the generated pass device sizing table

Glitch hold
-----------

The sign-off testbench ``benches/glitch.sp`` holds CTRL low and drives one input from 0 V to VPWR for 10 ns
with 0.1 ns edges while the other input is high, into 10 fF. The figure is the lowest Y over VPWR from the
start of the glitch's leading edge to the start of its trailing edge, at the worse input, and must be at least
0.9 at every corner and in 30 mismatch samples. The plain zh33_nand2_1 is driven by the
same glitch and must fall below half the supply, which shows that the glitch is strong enough to upset an
unprotected gate. The trailing edge is left out of every figure because it couples the plain gate's output
below ground.

The hold is dynamic. During the glitch both pull-up devices are off and Y is held only by its own
capacitance, while PP and the lower pair fight at x. The table gives Y over VPWR at the start of the trailing
edge for longer glitches, on the extracted netlist. Values above 1 come from the leading edge, which couples Y
above VPWR through the gate overlap of the input devices.

The twin is driven the same way with A, B and CTRL high and a glitch from VPWR to 0 V on one input, and its
figure is the highest Y over VPWR, which must lie between -0.1 and 0.1 (row ``rnand2_c1y0_hold``). The falling
input couples Y below ground at the leading edge. NP holds z near VGND, so the upper pull-up pair stays off, and
Y stays below ground through glitches of 1 us at every corner in the second table.

``make datasheet`` runs the study at the three corners of the tables. CI runs it at tt_025C_3v30 and
ss_125C_3v30, and the rows of those two corners must equal the fresh run, while the rows of tt_125C_3v30 are
not compared in CI. The study's figures of the 10 ns glitch at tt_025C_3v30 must agree with the sign-off
testbench within 0.002 of VPWR.

.. generated by benches/glitch_hold.py, do not edit by hand: make datasheet writes it again

Made with ngspice-45 by ``python3 benches/glitch_hold.py --netlists build/extracted --datasheet doc/datasheet.rst`` at commit 71425f5.

.. list-table:: Y over VPWR of zh33_rnand2_c0y1_1 with CTRL low under a glitch on A or B, worse input, 10fF load, netlist in ``build/extracted``
   :header-rows: 1

   * - Corner
     - Glitch
     - Lowest Y / VPWR
     - Y / VPWR at the trailing edge
   * - tt_025C_3v30
     - 10ns
     - 1.000
     - 1.048
   * - tt_025C_3v30
     - 100ns
     - 1.000
     - 1.048
   * - tt_025C_3v30
     - 1us
     - 1.000
     - 1.048
   * - tt_125C_3v30
     - 10ns
     - 1.000
     - 1.051
   * - tt_125C_3v30
     - 100ns
     - 1.000
     - 1.050
   * - tt_125C_3v30
     - 1us
     - 1.000
     - 1.045
   * - ss_125C_3v30
     - 10ns
     - 1.000
     - 1.050
   * - ss_125C_3v30
     - 100ns
     - 1.000
     - 1.050
   * - ss_125C_3v30
     - 1us
     - 1.000
     - 1.048

.. list-table:: Y over VPWR of zh33_rnand2_c1y0_1 with CTRL high under a low glitch on A or B, worse input, 10fF load, netlist in ``build/extracted``
   :header-rows: 1

   * - Corner
     - Glitch
     - Highest Y / VPWR
     - Y / VPWR at the trailing edge
   * - tt_025C_3v30
     - 10ns
     - 0.000
     - -0.047
   * - tt_025C_3v30
     - 100ns
     - 0.000
     - -0.047
   * - tt_025C_3v30
     - 1us
     - 0.000
     - -0.046
   * - tt_125C_3v30
     - 10ns
     - 0.000
     - -0.048
   * - tt_125C_3v30
     - 100ns
     - 0.000
     - -0.045
   * - tt_125C_3v30
     - 1us
     - 0.000
     - -0.029
   * - ss_125C_3v30
     - 10ns
     - 0.000
     - -0.048
   * - ss_125C_3v30
     - 100ns
     - 0.000
     - -0.046
   * - ss_125C_3v30
     - 1us
     - 0.000
     - -0.034

.. end of the generated glitch hold table
