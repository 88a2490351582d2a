=====================
edtree Kit Comparison
=====================

Delay arcs of both output legs of every edtree cell against their
sg13g2_stdcell counterparts.


1 Bench
=======

The bench benches/kit_compare.py simulates each edtree cell and its kit
counterpart with ngspice on the netlists written by ``signoff extract``. Both
cells of a pair see the same input sequence, the same load and the same input
ramp, so that every delay arc of the edtree cell has a kit delay beside it.
One deck is written for each cell and corner, and each deck runs in its own
folder under build/kit_compare/runs.

The cell pairs are listed below. Every output named in the table is loaded,
measured and reported.

.. list-table::
   :header-rows: 1
   :widths: 18 18 34 30

   * - edtree cell
     - Kit cell
     - Input pins
     - Output legs
   * - edtree_sel_1
     - sg13g2_mux2_1
     - A and AN to A1, B and BN to A0, S and SN to S
     - Y and YN, against X
   * - edtree_dlat_1
     - sg13g2_dlhq_1
     - D and DN to D, CK and CKN to GATE
     - Q and QN, against Q
   * - edtree_dff_1
     - sg13g2_dfrbp_1
     - D and DN to D, CK and CKN to CLK, RESET_B held at the supply
     - Q and QN, against Q, with the kit's Q_N reported beside Q

The port order of every instance is taken from the .subckt line of its
netlist.


2 Conditions
============

The conditions below hold for every simulation.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Corners
     - tt (mos_tt, 1.20 V, 25 C) and ss (mos_ss, 1.08 V, 125 C)
   * - Input
     - linear ramp, 40 ps from 20 % to 80 % of the supply
   * - Load
     - 5 fF to ground on every output, on each leg of a pair
   * - Delay threshold
     - 50 % of the supply on input and output
   * - Transition thresholds
     - 20 % and 80 % of the supply
   * - Step
     - 1 ns from one input change to the next
   * - Level band
     - every output within 10 % of the supply of its rail at the end of
       each step

The two pins of a pseudo-differential input switch together with opposite
ramps. A run whose output misses its level band is refused.


3 Arcs and Legs
===============

An arc is an input class with an edge of the true output (Y of the selector,
Q of the latch and of the flip-flop). The arc "A rise" of edtree_sel_1 thus
takes every event in which A switches and Y rises, and in each of them YN
falls. Every output of a cell is a leg of each of its arcs. The true leg
switches with the edge that names the arc, and the complement leg (YN, QN
and the kit's Q_N) switches with the other edge.

Each leg is measured on its own. Its delay runs from the 50 % point of the
input to the 50 % point of that leg, and its transition is the time that leg
takes from 20 % to 80 % of its swing. The delay of a leg in an arc is the
largest among the events of the arc, and the transition given with it is
that of the same event. The two legs of one arc can therefore take their
figures from different events. The delay of a complement leg is timed from
the pin of the input pair that moves in the same direction as the leg, which
crosses 50 % at the same instant as its partner.

The input classes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Class
     - Events
   * - A
     - A switches with S at 1, once with B at 0 and once with B at 1
   * - B
     - B switches with S at 0, once with A at 0 and once with A at 1
   * - S
     - S switches with (A, B) at (1, 0) and at (0, 1)
   * - D
     - D switches while CK is 1
   * - CK
     - CK rises after D was changed while CK was 0, and in the flip-flop
       also after D was changed while CK was 1

The flip-flop's state is unknown until its first rising CK edge, so the
levels before that edge are not judged and the edge itself is not measured.

A run is refused when any measurement of any leg is missing from the
ngspice log, is printed twice, is not a finite number or lies outside its
step, and when an arc lacks an event on one of the cell's legs.


4 Judging
=========

Each half of a following cell reads one leg, and an edtree pair is only as
fast as its later leg. The delay of an edtree arc is therefore the delay of
its later leg. The kit delay of the arc is that of the kit cell's true
output, X of sg13g2_mux2_1 and Q of sg13g2_dlhq_1 and sg13g2_dfrbp_1. The Q_N
leg of sg13g2_dfrbp_1 is measured and reported beside Q, but it is not
judged, because Q is what the kit cell offers as its main output.

The worst arc of an edtree cell is its arc with the largest delay, and its
ratio is that delay over the kit delay of the same arc. The cell must be no
slower than the kit on its worst arc, at tt and at ss. A cell that is slower
stays in signoff/pending under the key kit:CELL:CORNER with both delays, and
pytest reports it as an expected failure. The ratio of every arc and the
largest ratio over all arcs are reported, but only the worst arc is judged.


5 Report
========

The bench writes one JSON report and prints the same figures as a table,
one block per pair and corner. Each entry of the report's pairs list holds
the items below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Content
   * - ours, kit, corner
     - the edtree cell, its kit counterpart and the corner
   * - arcs
     - for each arc, ours_legs and kit_legs, which give every leg's edge,
       delay_ps, slew_ps (the 20 % to 80 % transition) and the step of its
       event, then later_leg, kit_leg, ours_ps and kit_ps (the two judged
       delays) and their ratio
   * - worst
     - the worst arc, its later leg, both judged delays, the ratio and
       whether the cell is no slower than the kit
   * - largest_ratio
     - the arc with the largest ratio and that ratio

The report also gives the netlists read, the load, the input ramp, the
corners, the input sequence of each cell family and the number of ngspice
runs held at once. In the printed table each leg reads as its edge, its
delay and transition in ps and the step of its event.


6 Checks of the Bench
=====================

The tests of the bench judge it against two references. The first is the
kit's typical Liberty. The bench's A1 to X delays of sg13g2_mux2_1 at tt
must agree with the Liberty delays interpolated at 40 ps and 5 fF within
9 % on each edge. A swapped edge fails this check because the kit's two
edges are 19 % apart, and a copy of the bench with its edges swapped is
shown to fail it.

The second reference is the transient of the bench's own deck for
edtree_dlat_1 at tt, written to a raw file and read point by point. The
delay from the 50 % point of CK to the 50 % point of falling QN, at the
event the report gives for the QN leg of the arc "CK rise", must agree with
the report within 0.5 ps. Because the reading interpolates the same time
points as the ngspice measurement, the two agree to well under 0.1 ps. The
test also requires that the Q leg of that arc and the QN leg of "CK fall"
lie more than twice 0.5 ps from the reading, which keeps a swapped leg or
edge from passing.

The remaining tests feed the readers and the judging hand-made values. They
cover a late Q and a late QN in both orders, a complement leg just past the
kit delay, a kit Q_N later than the kit's Q, and a log with a missing or
garbled QN measurement.


7 Running
=========

The bench reads build/extracted and writes build/kit_compare/report.json,
or the file named on its command line. It holds one ngspice run per core
that the process may use, or the number that ``--workers`` sets, and never
more than eight. Every ngspice run uses a single thread.

.. code-block:: sh

   make JOBS=2 generator views
   signoff extract signoff/edtree.toml edtree_dlat_1 edtree_sel_1 edtree_dff_1 \
       sg13g2_mux2_1 sg13g2_dlhq_1 sg13g2_dfrbp_1
   python3 benches/kit_compare.py --workers 2
   python3 -m pytest -q tests/test_kit_compare.py

The tests read the netlists of every edtree cell in build/extracted,
edtree_td1_1 and edtree_dcd_1 among them, and fail when one is missing or
older than its layout. They extract the kit cells themselves and run the
bench at both corners.


8 Results
=========

Every figure of this section comes from one run of the bench at tt and ss
on the cells of commit 7b6c383, on the netlists that ``signoff extract``
wrote for that commit, with two ngspice runs at once. This run is named run
7b6c383 below. Delays and transitions are in ps at 5 fF and 40 ps, and the
ratio is the later leg's delay over the kit delay of the arc.

The worst arc of each cell in run 7b6c383 is given first.

.. list-table::
   :header-rows: 1
   :widths: 18 10 18 14 14 12 14

   * - Cell
     - Corner
     - Worst arc
     - Later leg (ps)
     - Kit (ps)
     - Ratio
     - Verdict
   * - edtree_sel_1
     - tt
     - A fall
     - Y, 135.1
     - X, 128.4
     - 1.052
     - slower
   * - edtree_sel_1
     - ss
     - A fall
     - Y, 210.5
     - X, 199.0
     - 1.058
     - slower
   * - edtree_dlat_1
     - tt
     - D rise
     - QN, 133.8
     - Q, 198.4
     - 0.675
     - no slower
   * - edtree_dlat_1
     - ss
     - D rise
     - QN, 207.5
     - Q, 308.5
     - 0.673
     - no slower
   * - edtree_dff_1
     - tt
     - CK fall
     - Q, 164.3
     - Q, 178.0
     - 0.923
     - no slower
   * - edtree_dff_1
     - ss
     - CK fall
     - Q, 259.9
     - Q, 280.6
     - 0.926
     - no slower

Both rows of the selector stay in signoff/pending because it misses the kit
at both corners. The latch and the flip-flop are no slower than the kit at
either corner. The selector's largest ratio is 1.343 at tt and 1.342 at ss,
both on the YN leg of "A rise", and its B rise arc is slower than the kit's
on YN as well (1.170 at tt and 1.171 at ss). The A arcs are slower than the
B and S arcs for the reason given in edtree Specification, Section 2.2.

The selector's arcs in run 7b6c383 are given below.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 10 10 10 10

   * - Corner
     - Arc
     - Y (ps)
     - Y tr (ps)
     - YN (ps)
     - YN tr (ps)
     - X (ps)
     - X tr (ps)
     - Ratio
   * - tt
     - A fall
     - 135.1
     - 36.5
     - 109.4
     - 36.2
     - 128.4
     - 37.1
     - 1.052
   * - tt
     - A rise
     - 115.0
     - 36.6
     - 133.6
     - 35.7
     - 99.5
     - 35.9
     - 1.343
   * - tt
     - B fall
     - 116.7
     - 36.1
     - 91.8
     - 34.4
     - 121.6
     - 36.8
     - 0.960
   * - tt
     - B rise
     - 93.7
     - 34.6
     - 114.0
     - 35.7
     - 97.5
     - 36.1
     - 1.170
   * - tt
     - S fall
     - 112.1
     - 36.1
     - 96.0
     - 36.2
     - 163.1
     - 37.1
     - 0.687
   * - tt
     - S rise
     - 98.5
     - 36.6
     - 116.7
     - 35.7
     - 139.8
     - 36.2
     - 0.835
   * - ss
     - A fall
     - 210.5
     - 59.5
     - 172.5
     - 57.2
     - 199.0
     - 59.9
     - 1.058
   * - ss
     - A rise
     - 181.7
     - 57.9
     - 207.0
     - 58.1
     - 154.3
     - 56.5
     - 1.342
   * - ss
     - B fall
     - 181.1
     - 58.7
     - 142.8
     - 54.3
     - 187.1
     - 59.3
     - 0.968
   * - ss
     - B rise
     - 146.1
     - 54.7
     - 176.6
     - 58.0
     - 150.8
     - 57.0
     - 1.171
   * - ss
     - S fall
     - 173.2
     - 58.7
     - 149.6
     - 57.3
     - 253.9
     - 59.9
     - 0.682
   * - ss
     - S rise
     - 154.0
     - 57.9
     - 181.4
     - 58.1
     - 217.5
     - 57.0
     - 0.834

The latch's arcs in run 7b6c383 follow.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 10 10 10 10

   * - Corner
     - Arc
     - Q (ps)
     - Q tr (ps)
     - QN (ps)
     - QN tr (ps)
     - Kit Q (ps)
     - Kit Q tr (ps)
     - Ratio
   * - tt
     - CK fall
     - 116.1
     - 34.7
     - 96.5
     - 36.0
     - 193.6
     - 27.7
     - 0.600
   * - tt
     - CK rise
     - 99.9
     - 36.3
     - 120.2
     - 34.3
     - 182.5
     - 32.3
     - 0.659
   * - tt
     - D fall
     - 132.3
     - 34.4
     - 107.7
     - 36.3
     - 172.9
     - 27.6
     - 0.765
   * - tt
     - D rise
     - 109.0
     - 36.7
     - 133.8
     - 34.2
     - 198.4
     - 32.2
     - 0.675
   * - ss
     - CK fall
     - 178.3
     - 56.9
     - 148.8
     - 56.8
     - 304.7
     - 44.9
     - 0.585
   * - ss
     - CK rise
     - 154.7
     - 57.3
     - 185.2
     - 56.3
     - 284.6
     - 50.2
     - 0.651
   * - ss
     - D fall
     - 205.2
     - 56.4
     - 167.5
     - 57.2
     - 270.0
     - 44.7
     - 0.760
   * - ss
     - D rise
     - 169.6
     - 58.0
     - 207.5
     - 56.1
     - 308.5
     - 50.2
     - 0.673

The flip-flop's arcs in run 7b6c383 are given below, with the kit's Q_N
beside its Q.

.. list-table::
   :header-rows: 1
   :widths: 8 9 9 9 9 9 9 9 9 9 8

   * - Corner
     - Arc
     - Q (ps)
     - Q tr (ps)
     - QN (ps)
     - QN tr (ps)
     - Kit Q (ps)
     - Kit Q tr (ps)
     - Kit Q_N (ps)
     - Kit Q_N tr (ps)
     - Ratio
   * - tt
     - CK fall
     - 164.3
     - 43.7
     - 107.0
     - 38.6
     - 178.0
     - 25.9
     - 154.4
     - 43.1
     - 0.923
   * - tt
     - CK rise
     - 135.8
     - 44.1
     - 134.4
     - 38.0
     - 178.5
     - 31.8
     - 153.1
     - 48.3
     - 0.761
   * - ss
     - CK fall
     - 259.9
     - 72.0
     - 166.4
     - 60.8
     - 280.6
     - 42.3
     - 241.9
     - 68.6
     - 0.926
   * - ss
     - CK rise
     - 218.7
     - 70.6
     - 207.4
     - 62.5
     - 276.4
     - 49.5
     - 235.8
     - 77.2
     - 0.791

In the latch the complement leg is the later one whenever the true output
rises, by 20 ps to 25 ps at tt and by 30 ps to 38 ps at ss. In the
flip-flop the true leg is the later one on both arcs. Its QN delay on
"CK rise" is 1.4 ps under the Q delay at tt and 11.3 ps under it at ss.
