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
edtree_sel_1 at tt, written to a raw file and read point by point. The delay
from the 50 % point of A to the 50 % point of falling YN, at the event the
report gives for the YN leg of the arc "A rise", must agree with the report
within 0.5 ps. Because the reading interpolates the same time points as the
ngspice measurement, the two agree to well under 0.1 ps. The test also
requires that the Y leg of that arc and the YN leg of "A fall" lie more than
twice 0.5 ps from the reading, which keeps a swapped leg or edge from
passing. The selector is read because its A arcs keep these delays about
10 ps apart, while the legs of the balanced latch and flip-flop lie within a
few ps of each other.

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
on the cells of commit 73fe88c, whose legs are balanced at their tree loads,
on the netlists that ``signoff extract`` wrote for that commit, with four
ngspice runs at once. This run is named run 73fe88c below. Delays and
transitions are in ps at 5 fF and 40 ps, and the ratio is the later leg's
delay over the kit delay of the arc.

The worst arc of each cell in run 73fe88c is given first.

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
     - A rise
     - YN, 128.3
     - X, 99.5
     - 1.289
     - slower
   * - edtree_sel_1
     - ss
     - A rise
     - YN, 198.4
     - X, 154.3
     - 1.286
     - slower
   * - edtree_dlat_1
     - tt
     - D rise
     - Q, 127.6
     - Q, 198.4
     - 0.643
     - no slower
   * - edtree_dlat_1
     - ss
     - D rise
     - Q, 199.3
     - Q, 308.5
     - 0.646
     - no slower
   * - edtree_dff_1
     - tt
     - CK rise
     - QN, 146.8
     - Q, 178.5
     - 0.822
     - no slower
   * - edtree_dff_1
     - ss
     - CK rise
     - Q, 228.6
     - Q, 276.4
     - 0.827
     - no slower

Both rows of the selector stay in signoff/pending because it misses the kit
at both corners. Its worst arc is "A rise" on the YN leg, at 1.289 of the
kit at tt and 1.286 at ss, and its B rise arc is slower than the kit's as
well (1.110 at tt and 1.129 at ss). The A arcs are slower than the B and S
arcs for the reason given in edtree Specification, Section 2.2. The latch
and the flip-flop are no slower than the kit at either corner.

The selector's arcs in run 73fe88c are given below.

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
     - 127.1
     - 34.5
     - 118.7
     - 46.6
     - 128.4
     - 37.1
     - 0.990
   * - tt
     - A rise
     - 115.2
     - 40.3
     - 128.3
     - 33.2
     - 99.5
     - 35.9
     - 1.289
   * - tt
     - B fall
     - 110.3
     - 34.3
     - 113.0
     - 46.8
     - 121.6
     - 36.8
     - 0.929
   * - tt
     - B rise
     - 108.2
     - 40.6
     - 107.1
     - 33.1
     - 97.5
     - 36.1
     - 1.110
   * - tt
     - S fall
     - 104.8
     - 34.4
     - 104.5
     - 46.8
     - 163.1
     - 37.1
     - 0.642
   * - tt
     - S rise
     - 99.7
     - 40.6
     - 108.1
     - 33.1
     - 139.8
     - 36.2
     - 0.773
   * - ss
     - A fall
     - 196.9
     - 56.0
     - 187.2
     - 73.5
     - 199.0
     - 59.9
     - 0.989
   * - ss
     - A rise
     - 181.7
     - 63.6
     - 198.4
     - 54.0
     - 154.3
     - 56.5
     - 1.286
   * - ss
     - B fall
     - 170.7
     - 55.8
     - 177.8
     - 73.9
     - 187.1
     - 59.3
     - 0.950
   * - ss
     - B rise
     - 170.2
     - 64.3
     - 165.6
     - 53.7
     - 150.8
     - 57.0
     - 1.129
   * - ss
     - S fall
     - 161.7
     - 55.8
     - 164.0
     - 73.9
     - 253.9
     - 59.9
     - 0.646
   * - ss
     - S rise
     - 156.6
     - 64.3
     - 167.9
     - 53.8
     - 217.5
     - 57.0
     - 0.772

The latch's arcs in run 73fe88c follow.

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
     - 109.2
     - 32.2
     - 114.4
     - 57.0
     - 193.6
     - 27.7
     - 0.591
   * - tt
     - CK rise
     - 118.4
     - 57.6
     - 113.2
     - 31.9
     - 182.5
     - 32.3
     - 0.649
   * - tt
     - D fall
     - 125.3
     - 31.9
     - 125.7
     - 57.2
     - 172.9
     - 27.6
     - 0.727
   * - tt
     - D rise
     - 127.6
     - 57.9
     - 126.7
     - 31.7
     - 198.4
     - 32.2
     - 0.643
   * - ss
     - CK fall
     - 167.3
     - 52.8
     - 177.4
     - 89.9
     - 304.7
     - 44.9
     - 0.582
   * - ss
     - CK rise
     - 184.2
     - 90.9
     - 174.1
     - 52.3
     - 284.6
     - 50.2
     - 0.647
   * - ss
     - D fall
     - 194.1
     - 52.3
     - 196.3
     - 90.3
     - 270.0
     - 44.7
     - 0.727
   * - ss
     - D rise
     - 199.3
     - 91.4
     - 196.2
     - 52.0
     - 308.5
     - 50.2
     - 0.646

The flip-flop's arcs in run 73fe88c are given below, with the kit's Q_N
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
     - 145.0
     - 39.9
     - 141.2
     - 45.1
     - 178.0
     - 25.9
     - 154.4
     - 43.1
     - 0.814
   * - tt
     - CK rise
     - 143.3
     - 43.7
     - 146.8
     - 41.6
     - 178.5
     - 31.8
     - 153.1
     - 48.3
     - 0.822
   * - ss
     - CK fall
     - 223.5
     - 65.7
     - 225.3
     - 71.7
     - 280.6
     - 42.3
     - 241.9
     - 68.6
     - 0.803
   * - ss
     - CK rise
     - 228.6
     - 69.3
     - 227.7
     - 68.5
     - 276.4
     - 49.5
     - 235.8
     - 77.2
     - 0.827

At 5 fF the two legs of the latch differ by at most 5.2 ps at tt and 10.1 ps
at ss, and those of the flip-flop by at most 3.8 ps at tt and 1.8 ps at ss.
In the run of the bench on commit 7b6c383, before the legs were balanced,
the latch's complement leg was the later one by 20 ps to 25 ps at tt
whenever the true output rose, and the flip-flop's Q leg fell 57.3 ps after
QN rose at tt. The selector's worst arc was then "A rise" on YN at 1.343 of
the kit at tt and 1.342 at ss.
