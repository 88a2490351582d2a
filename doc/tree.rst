=====================
edtree 16:1 Tree
=====================

The 16:1 binary-tree serialiser of "A CMOS 16:1 Binary-Tree Multiplexer
Applying Delay Compensation Techniques" (Section II) is described once, in
block/tree.toml. ``edtree tree`` (``make tree``) reads that description and
writes the files below into block/generated, where they are committed. A
pytest case regenerates them into a temporary folder and requires them to
equal the committed files byte for byte.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Contents
   * - edtree_ser16.v
     - structural Verilog of the compensated build, edtree cells with kit
       buffers
   * - kit_ser16.v
     - structural Verilog of the conventional build, kit cells only
   * - edtree_dccd.spice
     - subcircuit ``edtree_dccd`` of the clock distributor with its dummy
       dividers and the dummy loads of CK1 and CK2
   * - loads.spice
     - one ``.param load_NET`` per net of the compensated build, in fF

The first line of every file names the generator and the description. All
four files are built in memory before the first is written, so a refused
description leaves every earlier output untouched.


1 Tree
======

1.1 Stages
----------

The tree has four stages of 2:1 modules and a full-rate retimer as stage 5.
For a serial rate R the stages are clocked as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 12 12 22 18 36

   * - Stage
     - Modules
     - Clock line
     - Phase
     - Source
   * - 1
     - 8
     - CK16 (R/16)
     - straight
     - div16 and two sg13g2_buf_16
   * - 2
     - 4
     - ck8 (R/8)
     - straight
     - div8 and two sg13g2_buf_8
   * - 3
     - 2
     - ck3 (R/4)
     - straight
     - distributor output CK3
   * - 4
     - 1
     - ck2_td2 (R/2)
     - crossed
     - CK2 through one td2
   * - 5 (retimer)
     - 1
     - ck1_td2b (R)
     - crossed
     - CK1 through two td2

A crossed stage receives the negative leg of its line on every CK pin and
the positive leg on every CKN pin, so it captures on the opposite phase of
the line (specification, section 1.2). The divider div8 is clocked by CK3 and div16 by
ck8. The R/16 line is the output port pair CK16 and CK16N itself, so the
lane source and stage 1 are clocked by one net.

1.2 Module
----------

Every 2:1 module holds two flip-flops (``ffa`` samples D0, ``ffb`` samples
D1), one latch (``lat``) that follows ``ffb`` while the module clock is low,
one td1 cell and one selector (``sel``), as in Section II.1.b of the
reference. The latch is clocked crossed against the module clock, and the
other cells straight. The selector passes ``ffa`` while the delayed module
clock from td1 is high and the latch while it is low. Nets and instances are
named after stage, module and cell, as the table below gives for module
``s<stage>_m<index>``.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Instance
     - Outputs
     - Inputs
   * - ``_ffa``
     - ``_a``, ``_an``
     - D0 pair, module clock
   * - ``_ffb``
     - ``_b``, ``_bn``
     - D1 pair, module clock
   * - ``_lat``
     - ``_l``, ``_ln``
     - ``_b`` pair, module clock crossed
   * - ``_td1``
     - ``_s``, ``_sn``
     - module clock
   * - ``_sel``
     - ``_y``, ``_yn``
     - A from ``_a``, B from ``_l``, S from ``_s``

Module i of stage s+1 takes D0 from module 2i and D1 from module 2i+1 of
stage s. The retimer ``s5_ret`` takes ``s4_m0_y`` and drives the output pair
Q and QN.

1.3 Lane order
--------------

Lane k of D is bit k of each 16-bit word in time, and lane 0 leaves first.
Each module sends D0 before D1, so stage 4 picks serial position p by bit 0
of p, stage 3 by bit 1, stage 2 by bit 2 and stage 1 by bit 3. Lane k
therefore enters stage-1 module 4 k[0] + 2 k[1] + k[2], at D0 for k < 8 and
at D1 otherwise (lane 1 enters ``s1_m4`` at D0, lane 8 enters ``s1_m0`` at
D1).


2 Clock distributor
===================

2.1 Paths
---------

The distributor divides the full-rate pair CK and CKN and delays each output
so that CK1, CK2 and CK3 leave it together (equation (1) of the reference).
Each path has two cell delays and one kit buffer per leg, as the table below
gives. One level-a divider serves CK2 and CK3.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Output
     - Level a
     - Level b
     - Buffers
   * - CK1 (R)
     - ``dccd_a1_dly`` (edtree_dcd_1)
     - ``dccd_b1_dly`` (edtree_dcd_1)
     - ``dccd_buf1``, ``dccd_buf1n``
   * - CK2 (R/2)
     - ``dccd_a23_div`` (edtree_dff_1)
     - ``dccd_b2_dly`` (edtree_dcd_1)
     - ``dccd_buf2``, ``dccd_buf2n``
   * - CK3 (R/4)
     - ``dccd_a23_div`` (edtree_dff_1)
     - ``dccd_b3_div`` (edtree_dff_1)
     - ``dccd_buf3``, ``dccd_buf3n``

The level-a outputs are ``dccd_a1`` and ``dccd_a23``, the level-b outputs
``dccd_b1`` to ``dccd_b3`` and the buffer outputs ``ck1`` to ``ck3``, each
with its negative leg. The buffers are sg13g2_buf_8, which move about
0.4 ps per fF of load against about 0.8 ps per fF for sg13g2_buf_4.

2.2 Dummy dividers
------------------

Every level-a output drives one divider clock input and one delay-cell
input, and every level-b output drives one buffer and one divider, so that
the clock-to-output delay of each level is the same on all three paths. The
dummy dividers below make up the difference. Each is a divider with its own
feedback, so it toggles as a working divider does.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Instance
     - Clocked by
     - Stands for
   * - ``dccd_dummy_a1``
     - ``dccd_a1``
     - the divider clock input that ``dccd_a23`` drives
   * - ``dccd_dummy_b1``
     - ``dccd_b1``
     - the divider on every level-b output
   * - ``dccd_dummy_b2``
     - ``dccd_b2``
     - the divider on every level-b output
   * - ``dccd_dummy_b3``
     - ``dccd_b3``
     - the divider on every level-b output

2.3 Dummy loads
---------------

CK3 clocks two stage-3 modules and div8, while CK1 and CK2 each feed one
td2. The input of td2 is the circuit of the td1 input, so each of CK1 and
CK2 carries the cells of CK3 less one td1, with CK3's phases. The first td2
of stage 5 drives the second td2 and the flip-flops and latch of a stage-4
module, so it sees the load of stage 4's td2 (Section III of the
reference). The dummy loads are given in the table below. Their data pairs
are tied to 0 and 1.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Instances
     - Line
     - Cells
   * - ``dccd_load1_0`` to ``_7``
     - ck1
     - five edtree_dff_1 straight, two edtree_dlat_1 crossed, one
       edtree_td1_1 straight
   * - ``dccd_load2_0`` to ``_7``
     - ck2
     - as on ck1
   * - ``s5_load_0`` to ``_2``
     - ck1_td2a
     - two edtree_dff_1 crossed and one edtree_dlat_1 straight, as the
       stage-4 module takes ck2_td2

2.4 Load match
--------------

loads.spice gives the sum of the typical Liberty pin capacitance of every
input on a net. The pins of the instance that drives the net are left out,
because a bench instantiates the driver itself, so a divider's own feedback
does not count on its output. The pins on the three paths are required to
match within 2 % on each leg at every level, counted as (greatest - least)
over least. The sums are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Level
     - CK1 (fF)
     - CK2 (fF)
     - CK3 (fF)
   * - level a, positive and negative leg
     - 13.79, 14.19
     - 13.79, 14.19
     - 13.79, 14.19
   * - level b, positive and negative leg
     - 19.39, 19.72
     - 19.39, 19.72
     - 19.39, 19.72
   * - buffer output, positive and negative leg
     - 63.00 + td2, 65.21 + td2
     - 63.00 + td2, 65.21 + td2
     - 65.97, 68.25

With a td2 input equal to a td1 input (2.97 fF and 3.04 fF) the buffer
outputs match exactly, and ck1_td2a differs from ck2_td2 by 0.23 % on each
leg. Routed wire is not part of these sums.


3 Conventional build
====================

kit_ser16 keeps the stages, module counts and lane order of the tree and
has no distributor, td1 or td2. A chain of sg13g2_dfrbp_1 dividers
(``div2`` to ``div16``, Q_N fed back to D) makes R/2 to R/16 from CK, and
stage s is clocked by the divider of its rate. Each module holds two
sg13g2_dfrbp_1 that sample on the rising module clock, one sg13g2_dlhq_1
whose GATE is the divider's Q_N, so it is transparent while the module
clock is low, and one sg13g2_mux2_1 with S from the module clock, A1 from
``ffa`` and A0 from the latch. The retimer is an sg13g2_dfrbp_1 on CK.
Every sg13g2_dfrbp_1 takes RESET_B from the port.


4 Stand-ins and gaps
====================

The divider role of the compensated build is edtree_dff_1 with crossed
feedback (D from its own QN, DN from its own Q) until edtree_div2_1 exists.
At its tree load this stand-in fails to divide by two at 3 GHz at tt and at
2 GHz at ss, so the built tree fails its binding rates of 3 Gb/s at tt and
2 Gb/s at ss.
edtree_td2_1 has no sizing file or Liberty yet, so block/tree.toml lists it
under ``gaps``. Each td2 position (``s4_td2``, ``s5_td2a``, ``s5_td2b``) is
then wired through with one ``assign`` per leg under a comment that names
the gap, ``edtree tree`` prints one line per gap, and loads.spice leaves out
the nets that carry a td2 input and names them in a comment. A cell that is
neither in one of the two Liberty files nor listed as a gap stops the run.

The load match at the buffer outputs and at the two td2 outputs cannot be
shown while td2 is a gap. Both are on the pending list (keys
``block:load_match:buffer`` and ``block:load_match:td2``), as is the gap
itself (``block:td2_gap``).


5 Description
=============

block/tree.toml gives counts, roles, lines and phases. Its sections are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Section
     - Contents
   * - ``lanes``, ``[[stage]]``, ``[retimer]``
     - lane count, module count, clock line and phase of every stage
   * - ``[module]``
     - phase of each clock pin of a module against the module clock
   * - ``[distributor]``
     - input pair, the cells of the three paths by role, the shared
       level-a cell and the dummy dividers on every level output
   * - ``[[line]]``
     - each td2 line, its source line and its instance name
   * - ``[[divider]]``
     - the R/8 and R/16 dividers, their clock lines, outputs and buffer
       roles
   * - ``[[load]]``
     - dummy loads by line, role, count and phase
   * - ``[build.NAME]``
     - kind (compensated or conventional), module name, the cell of every
       role and the gaps

``edtree tree`` refuses a description that is not valid TOML or that is
inconsistent, with the file, line and key of the fault, and writes nothing.
Among the refused cases are a module count that does not halve from stage
to stage, a lane count other than 2 to the number of stages, an unknown role
or cell, a cell without the pins of its role, a phase other than straight
or crossed, a clock line that feeds nothing or is named twice, a stage
clocked at the wrong rate, a missing distributor path, a level output that
does not drive one divider and one other cell, and a negative dummy count.
