=====================
edtree Kit Comparison
=====================

Delay arcs of edtree cells against their sg13g2_stdcell counterparts.


1 Bench
=======

The bench benches/kit_compare.py simulates each edtree cell and its kit
counterpart with ngspice on the netlists written by ``signoff extract``. Both
cells of a pair see the same input sequence, the same load and the same input
ramp, so that every delay arc of the edtree cell has a kit delay beside it.
One deck is written for each cell and corner, and each deck runs in its own
folder under build/kit_compare/runs.

The cell pairs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - edtree cell
     - Kit cell
     - Pin correspondence
   * - edtree_sel_1
     - sg13g2_mux2_1
     - A and AN to A1, B and BN to A0, S and SN to S, Y and YN to X
   * - edtree_dlat_1
     - sg13g2_dlhq_1
     - D and DN to D, CK and CKN to GATE, Q and QN to Q
   * - edtree_dff_1
     - sg13g2_dfrbp_1
     - D and DN to D, CK and CKN to CLK, Q to Q and QN to Q_N, with RESET_B
       held at the supply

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
     - 5 fF to ground on every output
   * - Delay threshold
     - 50 % of the supply on input and output
   * - Transition thresholds
     - 20 % and 80 % of the supply
   * - Step
     - 1 ns from one input change to the next

The two pins of a pseudo-differential input switch together with opposite
ramps. Every output must settle within 10 % of the expected rail before the
next step, otherwise the run is refused.


3 Arcs
======

An arc is an input class with an output edge. Its delay is the largest delay
among all events of the cell that switch that class and give that edge, on
every output of the cell. The delay of a complement output is taken from the
pin of the input pair that moves in the same direction, which crosses 50 %
at the same instant as its partner.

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
     - latch: CK rises after D was changed while CK was 0; flip-flop: CK
       rises after D was changed while CK was 0 or 1

The flip-flop's state is unknown until its first rising CK edge, so the
levels before that edge are not judged and the edge itself is not measured.

For every pair and corner the report gives each arc's delay for both cells,
their ratio and both output transitions. It also names the worst arc of the
edtree cell (its largest delay) with the kit delay of that arc, and the
largest ratio over all arcs.


4 Running
=========

The bench reads build/extracted and writes build/kit_compare/report.json,
or the file named on its command line.

.. code-block:: sh

   make -j4 views
   signoff extract signoff/edtree.toml edtree_dlat_1 edtree_sel_1 edtree_dff_1 \
       sg13g2_mux2_1 sg13g2_dlhq_1 sg13g2_dfrbp_1
   python3 benches/kit_compare.py

The test tests/test_kit_compare.py runs the extraction and the bench itself.
It requires that the worst arc of each edtree cell is no slower than the kit
delay of that arc at tt and at ss. It also compares the bench's A1 to X
delays of sg13g2_mux2_1 at tt with the kit's typical Liberty, interpolated
at 40 ps and 5 fF.


5 Results
=========

The tables below give each cell's worst arc, its kit delay and the largest
ratio over all arcs, at 5 fF and 40 ps. The "before" figures come from a run
of the bench on commit 9cdb5a6, and the "after" figures from a run on commit
42de112, both on the netlists that ``signoff extract`` wrote for that commit.
Between the two runs the placements of both cells changed, the router began
to keep the listed pairs apart, and the NMOS of the clocked inverters and of
the AOI22 grew from 0.55 um to 0.78 um (doc/spec.rst, Sections 2.2 and 2.3).

The selector's figures are given first.

.. list-table::
   :header-rows: 1
   :widths: 14 14 22 14 14 22

   * - Run
     - Corner
     - Worst arc (ps)
     - Kit (ps)
     - Ratio
     - Largest ratio
   * - before
     - tt
     - A rise, 148.8
     - 99.5
     - 1.496
     - 1.496 (A rise)
   * - before
     - ss
     - A rise, 241.3
     - 154.3
     - 1.564
     - 1.564 (A rise)
   * - after
     - tt
     - A fall, 135.1
     - 128.4
     - 1.052
     - 1.156 (A rise)
   * - after
     - ss
     - A fall, 210.5
     - 199.0
     - 1.058
     - 1.177 (A rise)

The selector still misses its gate at both corners, so both rows stay in
signoff/pending. Its B and S arcs are at most 0.97 of the kit's after the
change. The A arcs are slower because the AOI22 node PM is charged or
discharged through X while A switches (doc/spec.rst, Section 2.2).

The latch's figures follow.

.. list-table::
   :header-rows: 1
   :widths: 14 14 22 14 14 22

   * - Run
     - Corner
     - Worst arc (ps)
     - Kit (ps)
     - Ratio
     - Largest ratio
   * - before
     - tt
     - D fall, 149.8
     - 172.9
     - 0.867
     - 0.867 (D fall)
   * - before
     - ss
     - D rise, 237.3
     - 308.5
     - 0.769
     - 0.855 (D fall)
   * - after
     - tt
     - D fall, 133.8
     - 172.9
     - 0.774
     - 0.774 (D fall)
   * - after
     - ss
     - D fall, 207.5
     - 270.0
     - 0.768
     - 0.768 (D fall)

The latch's CK to Q delay at tt fell from 137.9 ps to 99.9 ps (Q rising) and
from 140.0 ps to 120.2 ps (Q falling) between the two runs.

The flip-flop's figures come from a run of the bench on commit 2637fc8, on
the layout that holds its listed coupling pairs under the bound of
doc/spec.rst (Section 2.3). Its CK to Q delays are given below.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 14 14 14

   * - Corner
     - Q rising (ps)
     - Q falling (ps)
     - Kit rising (ps)
     - Kit falling (ps)
     - Worst ratio
   * - tt
     - 135.8
     - 164.3
     - 178.5
     - 178.0
     - 0.923 (CK fall)
   * - ss
     - 218.7
     - 259.9
     - 276.4
     - 280.6
     - 0.926 (CK fall)

The same run gave the latch and the selector figures of the "after" rows
above again, to the digit.
