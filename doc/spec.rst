=====================
edtree Specification
=====================

Pseudo-differential row cells for IHP SG13G2.


1 Design
========

1.1 Serialiser
--------------

edtree is a library of row cells from which the delay-compensated binary-tree
16:1 serialiser of "A CMOS 16:1 Binary-Tree Multiplexer Applying Delay
Compensation Techniques" is built. The reference was designed in a 0.18 um
CMOS process at 1.8 V. edtree ports it to the thin-oxide devices sg13_lv_nmos
and sg13_lv_pmos at 1.2 V, with L = 0.13 um for every device.

The tree has five stages, as in Section II.1 of the reference. Stages 1 to 4
are built from 2:1 MUX modules, and stage 5 is a full-rate retiming flip-flop.
The stages are listed below for a serial rate R.

.. list-table::
   :header-rows: 1
   :widths: 8 12 14 12 30 14

   * - Stage
     - Modules
     - Clock
     - Output rate
     - Clock line
     - Capture phase
   * - 1
     - 8
     - R/16
     - R/8
     - plain divider
     - straight
   * - 2
     - 4
     - R/8
     - R/4
     - plain divider
     - straight
   * - 3
     - 2
     - R/4 (CK3)
     - R/2
     - distributor
     - straight
   * - 4
     - 1
     - R/2 (CK2)
     - R
     - distributor, then td2
     - crossed
   * - 5
     - retimer
     - R (CK1)
     - R
     - distributor, td2, dummy load, td2
     - crossed

Every module contains a td1 cell. Stage 4 is clocked through one td2, so that
its sampling follows the output delay td1 + tsel of stage 3. Stage 5 is
clocked through two td2 cells in series, because its data has passed both the
td2 of stage 4 and the td1 + tsel of stage 4 itself. Two flip-flops and one
latch are placed between the two td2 cells as a dummy load, so the first td2
drives the same load as the td2 of stage 4 (Section III of the reference).
Stages 1 to 3 have no td2, as in Section II.1.c of the reference.

1.2 Capture phase
-----------------

Stages 1 to 3 are clocked without compensation and work as ordinary
synchronous stages. The previous stage launches new data after one rising
edge of the stage clock, and the stage captures it on the next. The launching
path (divider, td1 and selector) therefore sets the hold time, and the
remainder of the clock period is left for setup. The 16 lanes enter stage 1
in the same way from a source on the same R/16 pair (CK16 and CK16N), so the
clock-to-Q of that source is the hold of stage 1. These three stages receive
their clock pair straight, which is uncrossed (the net CK on the CK pin and
the net CKN on the CKN pin).

Stages 4 and 5 are compensated. td2 delays their clocks (once for stage 4 and
twice for stage 5) until each data transition at their inputs falls on a
rising edge of the delayed clock. Both therefore capture on the opposite
phase, half a clock period from that edge, which centres the sampling edge in
the bit whatever the rate. A compensated stage receives its clock pair
crossed (the net CKN on its CK pin and the net CK on its CKN pin), which
costs no extra cell because every clock is a pair.

block/tree.toml states the phase of every stage and of every clock pin inside
a module, against the module clock. The latch of a module is crossed against
its module clock and the flip-flops and td1 are straight, so in stage 4 the
latch receives the pair uncrossed. A pytest case reads these phases back from
the generated netlist of the edtree build.

Every stage of the routed edtree build must show positive setup and hold
slack at tt and at ss. The slack of each stage needs STA on the routed block,
which is not run yet, so this requirement stands in signoff/pending as
review:stage_capture_phase.

1.3 2:1 MUX module
------------------

A module is the modified 5-latch MUX of Section II.1.b and Fig. 3(b) of the
reference. It contains two flip-flops, one D-latch, one 2:1 selector and one
td1 cell. Flip-flop A samples D0 and flip-flop B samples D1 on the module
clock. The latch follows flip-flop B during the other half period, so D1
reaches the selector half a period later. The selector passes A during one
half of the delayed clock and the latch output during the other.

The select is the module clock delayed by td1, so the selector switches only
after both of its inputs have settled. td1 must therefore exceed the
clock-to-Q delay of flip-flop A and of the latch.

1.4 Clock distributor
---------------------

The delay-compensated clock distributor divides the full-rate clock and delays
each output so that CK1, CK2 and CK3 leave it together, as in Section II.1.a
and equation (1) of the reference. Each path passes two cell delays (level a
and level b) and one buffer, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Output
     - Level a
     - Level b
     - Buffer
   * - CK1 (R)
     - distributor delay cell
     - distributor delay cell
     - pseudo-differential buffer
   * - CK2 (R/2)
     - shared divide-by-2
     - distributor delay cell
     - pseudo-differential buffer
   * - CK3 (R/4)
     - shared divide-by-2
     - divide-by-2
     - pseudo-differential buffer

A single level-a divide-by-2 drives both the level-b delay cell of CK2 and the
level-b divider of CK3. The dividers have no reset, and two separate level-a
dividers could power up in opposite states and stay so, which would move CK3
onto the falling edges of CK2.

Every level-a output drives one divide-by-2 clock input and one distributor
delay cell input, so tcq,FF,a is the same on all three paths. The shared
divider meets this by itself, and only the level-a output of CK1 carries a
dummy divider. Every level-b output drives one buffer and one dummy divider,
which matches tcq,FF,b.

Equation (1) of the reference assumes equal buffer delays, so each of the
three buffers drives the same load. CK3 feeds two stage-3 modules and the R/8
divider, which in turn clocks the R/16 divider. CK1 and CK2 feed one td2 each,
and they carry dummy loads that make up the difference.

The distributor delay cell is a transparent latch followed by a 1X inverter,
as in Fig. 5(b) of the reference. The inversion of the inner inverter is
absorbed by crossing the pair inside the cell, so its pins are non-inverting.

The tree and the distributor are described once, in block/tree.toml. The
command ``edtree tree`` writes from it the structural Verilog of both builds
and the SPICE subcircuit that the distributor and margins benches include.


2 Cells
=======

2.1 Cell list
-------------

The cells of the library are listed below. They are built in two build
stages, named so to keep them apart from the stages of the tree. Build stage
2 starts only after every cell of build stage 1 passes DRC, LVS and
simulation and has been routed in the block.

.. list-table::
   :header-rows: 1
   :widths: 22 8 34 22 14

   * - Cell
     - Build stage
     - Function
     - Pins
     - Kit counterpart
   * - edtree_dff_1
     - 1
     - master-slave flip-flop, rising CK
     - D DN CK CKN Q QN
     - sg13g2_dfrbp_1
   * - edtree_dlat_1
     - 1
     - D-latch, transparent while CK is high
     - D DN CK CKN Q QN
     - sg13g2_dlhq_1
   * - edtree_sel_1
     - 1
     - 2:1 selector, Y = S ? A : B
     - A AN B BN S SN Y YN
     - sg13g2_mux2_1
   * - edtree_td1_1
     - 1
     - td1, transparent latch and two inverters
     - A AN Y YN
     - none
   * - edtree_dcd_1
     - 1
     - distributor delay cell, transparent latch and 1X inverter
     - A AN Y YN
     - none
   * - edtree_td2_1
     - 2
     - td2, three transparent latches
     - A AN Y YN
     - none
   * - edtree_div2_1
     - 2
     - divide-by-2, flip-flop with inverted feedback
     - CK CKN Q QN
     - none
   * - edtree_mux21_1
     - 2
     - modified 5-latch 2:1 MUX module
     - D0 D0N D1 D1N CK CKN Y YN
     - none
   * - edtree_dff_2, edtree_dff_4
     - 2
     - flip-flop, two more drives
     - as edtree_dff_1
     - sg13g2_dfrbp_2
   * - edtree_xdff_1
     - 2
     - flip-flop with XOR input, Q = A ^ B at rising CK
     - A AN B BN CK CKN Q QN
     - none

The flip-flop, the latch and the selector are built from the same stages, so
that their delays align as Section III of the reference requires, and each
stage is sized for equal legs at the cell's tree load (section 2.2). A
transparent latch is the D-latch with its clock tied on, so td1, td2 and the
distributor delay cell reuse the circuit of the latch and track it over
corners. The divider has no
reset and declares a legal power-up state to signoff with ``start``.

Release 2 adds the three-stage CML output driver of Fig. 6 of the reference
and a 1:8 deserialiser cell set after "Design of a 9 Gb/s CMOS Demultiplexer
Using Redundant Multi-Valued Logic". Both are listed as unbuilt until they
exist.

2.2 Circuits
------------

Every cell is drawn from its sizing file, which holds the transistor netlist
and the order of the gate columns. The circuits of the cells drawn so far are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Cell
     - Circuit of each half
     - Devices
   * - edtree_dlat_1
     - clocked inverter from D onto X (NMOS gate CK, PMOS gate CKN), keeper
       of two minimum devices in series from XN onto X, output inverter
       Q = !X
     - 20, PMOS 1.12 um, NMOS 0.78 um, output PMOS 0.55 um and NMOS
       0.74 um, keepers 0.15 um
   * - edtree_sel_1
     - AOI22 X = !(S & A | SN & B), output inverter Y = !X
     - 20, PMOS 1.12 um, NMOS 0.78 um, 0.55 um on B and BN, output PMOS
       0.95 um (Y) and 0.75 um (YN), output NMOS 0.78 um
   * - edtree_dff_1
     - master: the latch's clocked inverter and keepers with the clock
       roles swapped, writing XM = !D while CK is low; slave: the latch
       from XMN onto XS while CK is high, output inverter Q = !XS
     - 36, master PMOS 1.12 um and NMOS 0.70 um, slave PMOS 0.92 um and
       NMOS 0.45 um writing XS, 1.20 um and 0.60 um writing XSN, output
       PMOS 1.06 um and NMOS 0.70 um, keepers 0.15 um
   * - edtree_td1_1
     - one latch of edtree_dlat_1 with CK tied to VDD and CKN to VSS onto M
       and MN, then two inverters Z = !M and Y = !Z, ZN = !MN and YN = !ZN
     - 28, latch PMOS 1.24 um and NMOS 0.66 um, its output PMOS
       0.90 um, inverters PMOS 1.24 um and NMOS 0.66 um, keepers 0.15 um
   * - edtree_dcd_1
     - one latch of edtree_dlat_1 with CK tied to VDD and CKN to VSS onto M
       and MN, then 1X inverters Y = !MN and YN = !M
     - 24, latch PMOS 1.24 um and NMOS 0.66 um, its output PMOS
       1.00 um, 1X inverter PMOS 1.24 um and NMOS 0.66 um, keepers
       0.15 um

The two keepers of the latch cross-couple X and XN, so they hold the state
while CK is low and make X = XN unstable. A selector built from clocked
inverters would need the select pair on a PMOS gate in one column and on an
NMOS gate in the next, which the generator's column routing cannot cross, so
the AOI22 is used. It drives X through two series devices in either
direction, as the latch's clocked inverter does.

td1 departs from Section III of the reference, which builds it from two
transparent latches. The reference uses transmission-gate latches, whose
clock-to-Q is the switch-on time of the gate plus the latch propagation. A
transparent latch of edtree_dlat_1 has no such switch, and its data drives
the device at the rail end of the clocked inverter's stack, so its D-to-Q
exceeds the latch's clock-to-Q. Two of them in series come to about 2.4 times the latch's
clock-to-Q, above the upper limit of td1_ratio. td1 therefore uses one
transparent latch and two inverters on each half. Every device is a device
of the latch, so td1 still tracks the flip-flop and the latch over corners.

Each gate column holds one PMOS and one NMOS on the 0.48 um site grid, with
contacted diffusion on the columns between gates. Pins are Metal1 columns
that cover a Metal1 track, and the generator joins a net's columns with
Metal2 tracks away from the rails. A pin whose column is crossed by trunks
on every track near it takes a Metal2 stub of the least Metal2 area (M2.d)
on a free track, and the stub is part of the pin. Every Via1 cut is listed
in the LEF, a pin's cuts under its PORT and the others under OBS, so a
router keeps its own cuts clear of them.

The widest PMOS and the widest NMOS of a cell add up to at most 1.90 um,
which leaves room for separate P and N gate contacts in one column, and the
PMOS row holds at most 1.24 um. The latch needs such split columns for CK and
CKN.

Each cell is sized for equal legs at its tree load. A leg passes stages that
switch in turn, so the leg through a falling first stage and a rising output
equals the other leg only when every stage has the same difference between
its rise and fall delays, or the differences cancel over the stages. The two
series PMOS of a clocked inverter or an AOI22 rise more slowly than their
NMOS fall, so the output PMOS of the latch is narrowed to 0.55 um, which
also unloads X and XN. The latches of td1 and the delay cell balance their
own stage instead, with 1.24 um PMOS over 0.66 um NMOS. In the selector the middle node PM slows the rise
when S falls and the fall when S rises, so the B and BN pull-downs are
narrowed, and the Y output, which carries the larger tree load, has the
wider PMOS. The flip-flop's two slave halves are sized apart, because XSN
carries about 1.9 fF more wiring than XS in the row that keeps both short.
The legs measured on the legs bench are given in section 6.

A gate tied to a rail is strapped to that rail by Metal1 in its own column
when no other gate contact stands in the way. Otherwise it is joined over a
Metal2 track to a diffusion contact of the same rail at most eight columns
away, whose Metal1 is extended to the track. The LEF lists these shapes under
OBS, so the VDD and VSS pins hold only the rails and their diffusion
contacts. A PMOS gate tied to VSS with an NMOS gate contact below it can reach
only the upper tracks, and a VSS contact reaches them only where no
full-height PMOS contact sits above it. The transparent latch of td1 and
of the distributor delay cell therefore places each tied PMOS over an empty
NMOS slot and each tied NMOS under an empty PMOS slot, so that every tied gate
is strapped. For this reason the transparent latch alone is 13.44 um wide,
against 8.64 um for edtree_dlat_1, and edtree_td1_1 is 19.20 um wide.

The clock nets of the flip-flop join PMOS gates of the master with NMOS gates
of the slave. A gate contact with another one in its column reaches only the
tracks on its own side, so every clocked inverter of the master and of the
slave takes the placement of the transparent latch of td1, and the clock
gates reach every track. The slave sits at one end of the row, with its two
keepers and output inverters beyond it, so neither XS nor XSN crosses the
master. A row symmetric about its middle sends all four storage nets and
both clocks across the middle, where six Metal2 tracks cannot keep them
apart. edtree_dff_1 is 23.04 um wide.

The AOI22 pull-up is (S | A) in series with (B | SN), so its middle node PM
joins four PMOS. When A switches while S is high, PM is charged or discharged
through X, and the A arcs are slower than the B and S arcs. The series pairs
of sg13g2_mux2_1 avoid that node, but they put S on a PMOS gate over an NMOS
gate carrying SN, which the column routing cannot cross. The measured arcs
are given in doc/kit_compare.rst.

2.3 Coupling and delay of the central cells
-------------------------------------------

X and XN of the latch, and X and XN of each selector half, swing in opposite
directions, so the capacitance between them loads each node twice. The select
pair moves against X in half of its arcs. The generator therefore takes, for
each cell, a list of net pairs (``apart`` in the sizing file) that it keeps
off neighbouring Metal1 columns and Metal2 tracks wherever the placement
allows, and the placement keeps X and XN in their own halves. Where the
trunks of such a pair run two or more tracks apart over at least 3 um with
a free track between them, the generator fills that track with a rail
shield, Metal2 joined to a VDD or VSS contact within four columns, which
the LEF lists under OBS. A shorter run couples less than a shield would
load the two nets.

The coupling of each listed pair is at most 0.40 fF in the netlist that
``signoff extract`` writes. Twice 0.40 fF is about a fifth of the gate of
the output inverter that X drives (3.7 fF for W = 1.86 um and L = 0.13 um,
at 15.4 fF/um2 from the 2.24 nm oxide of the kit's sg13_lv models). X also
carries keeper or AOI gates, drains and wire, so the doubled coupling stays
under a fifth of the node's own load. The pairs held to this bound are
listed below. They are every pair of storage nodes of a cell, the master
and slave nodes of the flip-flop included, and each clock or select net with
the storage nodes of its cell. A pair over the bound stays in signoff/pending
with its measured coupling.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Cell
     - Pairs
   * - edtree_dlat_1
     - X and XN, CK and X, CK and XN, CKN and X, CKN and XN
   * - edtree_sel_1
     - X and XN, S and X, S and XN, SN and X, SN and XN
   * - edtree_dff_1
     - XM and XMN, XS and XSN, each of XS and XSN with each of XM and XMN,
       each of CK and CKN with each of XM, XMN, XS and XSN
   * - edtree_td1_1
     - X and XN
   * - edtree_dcd_1
     - X and XN

Each cell's worst delay arc is compared with the matching arc of its kit
counterpart by benches/kit_compare.py (doc/kit_compare.rst), and the worst
arc must be no slower than the kit's. A cell that misses stays in
signoff/pending with both delays.

2.4 Pin convention
------------------

Every cell is pseudo-differential, as in Section III of the reference. The
pin pairs and their rules are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 12 62

   * - Pins
     - Direction
     - Convention
   * - D DN, D0 D0N, D1 D1N, A AN, B BN
     - input
     - data pair, switching together
   * - S SN
     - input
     - select pair (Y = S ? A : B)
   * - CK CKN
     - input
     - clock pair, received crossed by a cell that captures on the opposite
       phase (the net CKN on pin CK and the net CK on pin CKN)
   * - Q QN
     - output
     - non-inverting, Q follows D (A ^ B for edtree_xdff_1, toggling for
       edtree_div2_1)
   * - Y YN
     - output
     - non-inverting, Y follows A for the delay cells and the selected input
       for the selector and the module

The pairs are declared to signoff with ``legal = "(D ^ DN) & (CK ^ CKN)"``
and switch together in its simulations.

Each half of a following cell reads one leg of a pair (the Y half of the
selector reads A, B and S, and its YN half reads AN, BN and SN). Every delay
is therefore judged on each leg at its own 50 % point, and a figure that
compares two delays takes the worst legs against each other. The crossing of
a pair is printed beside the legs but judges nothing, because it averages a
late leg with an early one. The two legs of every output pair of every cell
differ by at most the leg_skew row of section 5.1.

Liberty gives each flip-flop and latch its arcs and its setup and hold checks
from both CK and CKN, each on its own edge (CKN on the edge opposite to CK).
OpenSTA therefore times the later of the two phases.

The two halves of every storage node are cross-coupled by weak inverters, so
the state Q = QN is unstable. Without them a divider with no reset can power
up with both halves equal and never toggle, because each half copies the
other.


3 Cell template
===============

The template matches sg13g2_stdcell, so edtree cells abut kit cells in the
same row. The values below are taken from the kit's GDS and LEF, and a test
re-reads them from the kit on every run.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - Value
   * - Height
     - 3.78 um
   * - Site
     - CoreSite, 0.48 um
   * - Rails
     - Metal1, 0.44 um wide, centred on y = 0 and y = 3.78 um
   * - NWell
     - y = 1.75 um to 4.17 um, 0.24 um beyond each side
   * - pSD
     - y = 1.76 um to 3.60 um over the PMOS, and y = -0.18 um to 0.18 um
       over the ground rail where kit cells tie the substrate, 0.07 um beyond
       each side
   * - Boundary
     - prBoundary (189/4), 0 to W by 0 to 3.78 um
   * - Pins
     - Metal1 (8/0) with pin shapes on 8/2 and labels on 8/25, in the top cell
   * - Pin access
     - each signal pin covers a point x = k * 0.48 um, y = j * 0.42 um with
       room for a Via1
   * - Grid
     - 0.005 um, cell width a multiple of 0.48 um

Cells are tapless. The kit ships no separate tap cell, but its fill cells
sg13g2_fill_1 and sg13g2_fill_2 carry both well ties. sg13g2_fill_2 serves as
the tap in rows and in signoff (``library.tap``).

Latch-up rules LU.a and LU.b allow 20 um from any diffusion to a tie. A
tapless cell placed between two taps must keep its middle within that
distance, so a tapless cell is at most 36 um wide. A wider cell carries its
own ties at both ends, with no more than 36 um between ties, and its
datasheet states this. The 5-latch MUX module (50 um to 70 um) is such a cell.

Signal pins leave Metal2 free where possible. A Metal2 track that joins the
columns of a port net is part of that pin in the LEF, and every other Metal2
shape inside a cell is covered by OBS. Each signal pin without a Metal2
stub keeps at least one access point clear of other nets' Metal2, so a via
can land on it from vertical Metal2.


4 Corners
=========

Every cell is characterised at the two corners below, on the netlist that
``signoff extract`` writes.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 16 50

   * - Corner
     - Models
     - Supply
     - Temperature
     - Liberty file
   * - tt
     - mos_tt
     - 1.20 V
     - 25 C
     - edtree_typ_1p20V_25C.lib
   * - ss
     - mos_ss
     - 1.08 V
     - 125 C
     - edtree_slow_1p08V_125C.lib

Thresholds follow the kit's Liberty (50 % for delay, 20 % to 80 % for slew).
The tables, side states, constraint searches and power figures are defined in
doc/characterisation.rst.

The fast corner (mos_ff, 1.32 V, -40 C) is deferred. It is added once the
characterisation budget of 35 CPU-minutes for every cell of build stages 1 and
2 at both corners holds with room for a third corner.


5 Limits
========

The limits below are the rows of the locked limits file. They were fixed
before any cell was simulated. Every row holds on extracted netlists at tt
and ss unless its corners say otherwise. The rows of td1, the distributor
delay cell and the leg skew are measured by the benches of section 6, and the
others wait for edtree_td2_1, edtree_div2_1, the distributor bench and the
margins bench.

Each ratio is computed for every pair of clock and data edges that meet in the
tree, on every leg, and the worst pair is reported. For td1 this is the
earlier td1 leg after a clock edge over the latest data leg of the clock-to-Q
that the same edge launches. The mismatch rows run 30 samples with fixed seeds
at tt, and every sample must hold.

5.1 Delay invariants
--------------------

The delay rows are measured on cell benches and do not depend on the serial
rate.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 10 44

   * - Row
     - Figure
     - Limit
     - Corners
     - Reason
   * - td1_ratio
     - td1.ratio
     - 1.25 to 2.00
     - tt, ss
     - td1 holds the select back until flip-flop A and the latch have
       settled, so it must exceed their clock-to-Q.
   * - td1_ratio_mismatch
     - td1.ratio
     - at least 1.10 in each of 30 samples
     - tt
     - Device mismatch must not bring td1 below the clock-to-Q that it
       covers in any sample.
   * - td2_cover
     - td2.cover
     - 1.00 to 1.10
     - tt, ss
     - td2 must cover td1 + tsel of the previous stage, and the upper limit
       keeps the sampling point within 0.10 UI of the bit centre at the
       highest binding rate.
   * - dcd_tracking
     - dcd.track_pct
     - at most 8 %
     - tt, ss
     - The distributor delay cell stands in for a divider's clock-to-Q on
       the CK1 and CK2 paths, so the three clocks leave together only if it
       tracks that delay.
   * - dcd_tracking_mismatch
     - dcd.track_pct
     - at most 12 % in each of 30 samples
     - tt
     - The tracking must also survive device mismatch in every sample.
   * - dccd_skew
     - dccd.skew_pct
     - at most 3 %
     - tt, ss
     - The largest CK1, CK2 and CK3 delay difference over their mean is
       taken with the loads of the tree, because unequal buffer loads alone
       shift one clock by far more than this limit.
   * - leg_skew
     - legs.skew_pct
     - at most 10 %
     - tt, ss
     - The largest difference of an output pair's two legs at 50 %, over
       the pair delay, for every cell at its tree load. Each half of the
       next cell reads one leg, and clock legs that part let a bit race
       through a master and its slave.

5.2 Full-rate margins
---------------------

The margin rows are measured at the data pin of the full-rate retimer
(stages 4 and 5, extracted) at the serial rates given. The divider of the
built tree (edtree_dff_1 with crossed feedback) fails to divide by two at
3 GHz at tt and at 2 GHz at ss, so the built tree fails its binding rates of
3 Gb/s at tt and 2 Gb/s at ss. Stretch rows lie above the binding rates and
are not binding. They are printed and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 20 15 9 7 10 8 31

   * - Row
     - Figure
     - Limit
     - Corner
     - Rates
     - Binding
     - Reason
   * - setup_margin_tt
     - margins.setup_ui
     - at least 0.35 UI
     - tt
     - 1, 2 and 3 Gb/s
     - yes
     - Setup is bound over the tt rate range.
   * - hold_margin_tt
     - margins.hold_ui
     - at least 0.35 UI
     - tt
     - 1, 2 and 3 Gb/s
     - yes
     - Hold is bound over the same range, because capture on the opposite
       phase centres the sampling edge in the bit.
   * - setup_margin_ss
     - margins.setup_ui
     - at least 0.35 UI
     - ss
     - 1 and 2 Gb/s
     - yes
     - Each corner has its own rate range, and the ss range is the lower
       one.
   * - hold_margin_ss
     - margins.hold_ui
     - at least 0.35 UI
     - ss
     - 1 and 2 Gb/s
     - yes
     - Hold is bound over the same ss range as setup.
   * - setup_margin_tt_fast
     - margins.setup_ui
     - at least 0.35 UI
     - tt
     - 4 and 5 Gb/s
     - no, stretch
     - These rates lie above the binding tt range.
   * - hold_margin_tt_fast
     - margins.hold_ui
     - at least 0.35 UI
     - tt
     - 4 and 5 Gb/s
     - no, stretch
     - These rates lie above the binding tt range.
   * - setup_margin_ss_fast
     - margins.setup_ui
     - at least 0.35 UI
     - ss
     - 2.5 and 3.2 Gb/s
     - no, stretch
     - These rates lie above the binding ss range.
   * - hold_margin_ss_fast
     - margins.hold_ui
     - at least 0.35 UI
     - ss
     - 2.5 and 3.2 Gb/s
     - no, stretch
     - These rates lie above the binding ss range.

The 0.5 UI margins and the 0.05 UI spread that the reference reports are
context and not pass marks.

5.3 Divide-by-2
---------------

The level-a divider takes the full-rate clock, so the binding rates need it
to toggle at 3 GHz at tt and 2 GHz at ss. The rows below ask 10 % more, and
its start-up from every state.

.. list-table::
   :header-rows: 1
   :widths: 22 18 26 10 24

   * - Row
     - Figure
     - Limit
     - Corners
     - Reason
   * - div2_toggle_tt
     - div2.fmax_ghz
     - at least 3.3 GHz
     - tt
     - The highest input clock at which the divider divides by exactly two
       at its tree load.
   * - div2_toggle_ss
     - div2.fmax_ghz
     - at least 2.2 GHz
     - ss
     - The same at the slow corner, whose binding rates are lower.
   * - div2_startup
     - div2.start_cycles
     - at most 2
     - tt, ss
     - Input cycles before the first correct toggle, the worst of the four
       (Q, QN) states and mid-rail, because the divider has no reset.
   * - div2_startup_mismatch
     - div2.start_cycles
     - at most 2 in each of 30 samples
     - tt
     - The start-up must not rest on chance asymmetries of the layout.

These rows wait for edtree_div2_1 and its two benches. The stand-in divider
of the built tree (edtree_dff_1 with crossed feedback) fails all four of them,
because it does not divide by two at the binding rates and can need more than
two input cycles to start. All four stand in signoff/pending.


6 Benches
=========

The benches are ngspice decks in benches/ that signoff runs on extracted
cells. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Bench
     - Cells
     - Prints
   * - td1
     - edtree_dff_1, edtree_dlat_1, edtree_td1_1
     - tcq_ps, td1_ps, ratio
   * - dcd
     - edtree_dff_1, edtree_dcd_1
     - tcq_ps, dcd_ps, track_pct
   * - legs
     - every cell of build stage 1, each at its tree load
     - skew_pct, with the cell, arc and edge of the worst pair
   * - td2
     - edtree_td1_1, edtree_sel_1, edtree_td2_1
     - td1_ps, tsel_ps, td2_ps, cover
   * - dccd
     - the distributor subcircuit from block/tree.toml with its loads
     - ck1_ps, ck2_ps, ck3_ps, skew_pct
   * - margins
     - stages 4 and 5 with the distributor and both td2 lines
     - setup_ui, hold_ui, at rate_gbps
   * - div2, startup
     - edtree_div2_1 at its tree load
     - fmax_ghz, start_cycles

Each bench holds only the cells that its rows need, because any ngspice error
voids the whole run. Every cell in a bench drives the Liberty pin load of its
fan-out from block/tree.toml, without routed wire.

Until edtree_div2_1 exists, the dcd bench compares the distributor delay cell
with the clock-to-Q of edtree_dff_1, and afterwards with that of the divider.

The td1, dcd and legs benches (benches/td1.sp, benches/dcd.sp and
benches/legs.sp) drive their cells from ideal input pairs with 80 ps ramps
and a 2 ns clock period. Every delay runs from the crossing of the input pair
to the 50 % point of each output leg, and to the crossing of the output pair,
which is printed beside the legs and judges nothing. Each output is loaded
with the typical Liberty pin capacitance of its sinks in
block/generated/loads.spice, at both corners and without routed wire.
benches/delay_figures.py and benches/legs_figures.py read the deck's
measures from the log and print the figures below, and signoff judges every
value that is printed under a figure's name.

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - Figure
     - Cells and loads
     - Definition
   * - td1.ratio
     - flip-flop A, the latch (clocked crossed) and td1 of a stage-4 module,
       each driving its selector pins
     - On the rising clock edge, the earlier of td1's two legs over the
       latest of the four legs of the flip-flop's rise and fall. On the
       falling clock edge, the earlier td1 leg over the latest leg of the
       latch's rise and fall, since the latch opens on that edge.
   * - dcd.track_pct
     - a divider (edtree_dff_1 with crossed feedback) and a delay cell at
       each distributor level, with the loads of dccd_a23 and dccd_a1
       (level a) and of dccd_b3 and dccd_b1 (level b)
     - At each level, the largest of abs(dcd - tcq) / tcq x 100 over the
       four legs of the delay cell (both edges) and the four legs of the
       divider (both edges). The delay cell's falling edge is included
       because the falling edge of CK2 passes through it. Each level is
       driven from its own ideal pair, while in the built distributor the
       level-b divider is clocked by the slower output edges of the level-a
       divider, so CK3 leaves after CK1 and CK2 and the distributor fails
       dccd_skew.
   * - legs.skew_pct
     - the module's two flip-flops, latch, td1 and selector at stage-4
       loads, the delay cell at levels a and b, and the dividers of levels
       a and b and of R/8 and R/16, each at the load of its tree net
     - The largest abs(positive leg - negative leg) over the pair delay, x
       100, over both output edges of every arc that the tree uses. These
       are the rising clock edge of the flip-flops and dividers, the
       opening edge of the latch, both edges of td1 and the delay cell,
       and both select edges of the selector with each data pattern.

The figures below come from ``signoff run signoff/edtree.toml`` on the
sources of commit 73fe88c, whose cells are sized for equal legs. Each
mismatch row ran 30 samples at tt with signoff's fixed seeds.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Figure
     - tt
     - ss
     - Limit
     - 30 samples at tt
   * - td1.ratio, rising clock edge
     - 1.351
     - 1.376
     - 1.25 to 2.00
     - 1.269 (sample 16) to 1.804 over both edges, against at least 1.10
   * - td1.ratio, falling clock edge
     - 1.747
     - 1.830
     - 1.25 to 2.00
     -
   * - dcd.track_pct, level a
     - 4.05 %
     - 3.47 %
     - at most 8 %
     - 2.64 % to 9.54 % (sample 13) over both levels, against at most 12 %
   * - dcd.track_pct, level b
     - 4.49 %
     - 4.52 %
     - at most 8 %
     -
   * - legs.skew_pct
     - 6.38 %
     - 6.45 %
     - at most 10 %
     - not a mismatch row

At tt, the earlier td1 leg is 188.7 ps after the rising clock edge against a
latest flip-flop leg of 139.6 ps, and 186.8 ps after the falling edge against
a latest latch leg of 106.9 ps. The worst tracking pair at level a is the
delay cell's 178.8 ps leg against the divider's 186.3 ps leg. The crossings,
printed beside, give td1.ratio 1.369 and 1.777 and dcd.track_pct 1.44 % and
2.29 % at tt.

The largest leg skew of each cell is listed below, before the cells were
sized for equal legs (commit 7b6c383, from ``signoff sim signoff/edtree.toml
legs``) and after (commit 73fe88c, from ``signoff run``).

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 22

   * - Cell
     - Before, tt
     - Before, ss
     - After, tt
     - After, ss
     - Worst arc after
   * - edtree_dff_1
     - 44.0 %
     - 46.4 %
     - 3.36 %
     - 4.53 %
     - level-b divider, Q fall
   * - edtree_dlat_1
     - 20.4 %
     - 20.0 %
     - 1.69 %
     - 0.35 %
     - opening edge, Q rise
   * - edtree_sel_1
     - 25.6 %
     - 26.2 %
     - 6.38 %
     - 6.45 %
     - S rise with A = 0, Y fall
   * - edtree_td1_1
     - 16.6 %
     - 16.7 %
     - 2.01 %
     - 0.98 %
     - A fall
   * - edtree_dcd_1
     - 19.6 %
     - 18.1 %
     - 2.81 %
     - 2.94 %
     - level b, A rise

Before, the flip-flop's Q leg came 55 ps after QN at tt when Q fell, and
judged on its legs td1.ratio was 1.115 on the rising edge at tt and
dcd.track_pct 32.6 % at level a, where the crossings had given 1.450 and
1.58 %. The selector's worst arc is limited by its AOI22 middle node PM,
which slows the rise when S falls and the fall when S rises.

Every divider of the dcd and legs benches starts from Q = 0 by an initial
condition, because a divider with no defined start can rest at Q = QN until
a clock edge upsets it. Tests recompute td1.ratio, dcd.track_pct and the leg
delays of three arcs of the legs bench from the waveforms of one transient
at tt with their own threshold search, and require them to agree with the
scripts within 0.5 % (td1.ratio), 0.1 percentage point (dcd.track_pct) and
0.5 ps (each leg).

The margins bench drives stage 4 with PRBS data. At the D pin of the retimer
it measures the time from each data crossing to the sampling edge (setup) and
from that edge to the next crossing (hold), and it prints the smallest of each
in UI. It also compares the retimed bits with the expected ones and prints no
margin when any bit is wrong, so a broken stage fails its row. Stages 1 to 3
are judged by the slack of the routed block (section 8).

Every divider is started from each of the four (Q, QN) states at tt and ss,
and it must toggle within two cycles.


7 Faults
========

Each fault is a [[fault]] entry of signoff/edtree.toml whose patch a named
check must catch. The faults are listed below, and each is added with the
part that it tests.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Fault
     - Patch
     - Must fail
   * - td1_one_latch
     - td1 shortened to one transparent latch in its sizing file, and so in
       layout and schematic
     - spec:td1_ratio
   * - latch_d_ck_swapped
     - D and CK swapped on the latch in its sizing netlist
     - logic
   * - selector_node_cut
     - the inner node of the selector cut in the layout only
     - lvs
   * - dccd_dummy_removed
     - one dummy divider removed from the generated netlist, the placement
       step and the SDC of the block
     - the distributor load test, and spec:dccd_skew

Each patch starts by stating that it is a deliberate test bug. A fault's
build regenerates only the views that its check reads, because signoff counts
a crash as no catch. latch_d_ck_swapped, selector_node_cut and td1_one_latch
are entries of the sign-off, with their patches in tests/faults, and each
build redraws only the GDS of the patched cell (tests/faults/redraw.sh). The
patch of selector_node_cut is to the generator, so its build first compiles
the generator in the copy. The patch of td1_one_latch removes the two
inverters of each half of edtree_td1_1, so Y and YN are taken from the output
inverters of its transparent latch. On commit 138745e its td1.ratio fell to
1.015 at ss and 1.022 at tt on the rising clock edge, and the run caught it.

``edtree tree`` refuses a block/tree.toml in which a level-b output drives
no divider, so the patch of dccd_dummy_removed removes dccd_dummy_b1 from the
generated netlist that the flow reads, from block/place_distributor.tcl and
from the SDC. Its build routes the block again (tests/faults/reroute.sh),
and its command runs the load test at level b, which must fail. Its
spec:dccd_skew half waits for the distributor bench and is listed in
signoff/pending.

Removing one dummy divider is estimated to shift one path by 7 ps to 10 ps,
which is close to the 3 % skew limit. The load test catches it by
construction. If spec:dccd_skew does not, that entry stays as a listed miss
with the measured shift.


8 Block
=======

The 16:1 tree is built twice by Yosys and OpenROAD through
OpenROAD-flow-scripts on the ihp-sg13g2 platform. Both netlists come from
block/tree.toml, and the two builds are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 50 35

   * - Build
     - Cells
     - Tree
   * - edtree
     - edtree cells with kit buffers
     - delay-compensated
   * - kit
     - sg13g2_dfrbp_1, sg13g2_dlhq_1, sg13g2_mux2_1
     - conventional, without delay compensation

The platform's tap script only cuts rows, so the flow has its own step that
places sg13g2_fill_2 as taps in a checkerboard before placement. The tap
distance is taken from LU.a and LU.b and the row height, and leaves room for
the widest edtree cell between two taps of a row. Rows are finished with the
kit's filler cells.

Dummy dividers, dummy loads and delay cells have no logical purpose, so
synthesis would delete them and the resizer would change them. The edtree
build is therefore a hand-built netlist from end to end. It passes through
Yosys with a keep attribute on every instance, and the flow sets dont_touch
on every instance and net before its first step that can change a netlist.
No port is buffered and no clock tree synthesis runs, so every clock pair,
the R/8 and R/16 pairs included, is driven by the cells that block/tree.toml
names, both legs alike. A test reads the Yosys netlist and the routed netlist
and requires each to equal the generated netlist instance by instance with
its master and net by net, apart from tap and filler cells.

The distributor is placed at fixed sites before global placement, and its
level nets keep one free track to other wires. A second test sums the
Liberty pin capacitance and the routed wire capacitance of each distributor
node and requires the paths to match within 2 % on each leg at each level,
at the buffer outputs and at the two td2 outputs. Level b matches, level a
does not, and the buffer and td2 outputs cannot be judged while
edtree_td2_1 is a gap, so these stand in signoff/pending
(block:load_match:routed_level_a, block:load_match:buffer and
block:load_match:td2). A third test bounds the difference between the
OpenSTA arrival times of the two legs of every clock pair, at tt and ss with
the routed SPEF, by the leg skew that the flip-flop bench benches/leg_skew.py
shows the flip-flop tolerates. The R/16 pair is over that bound
(block:leg_skew_sta).

OpenSTA reports the setup and hold slack of every stage of both builds at tt
and ss, with parasitics extracted from the routed layout, at the serial rate
set in the block's SDC. The routed edtree build is the block that signoff's
routed check reads. signoff does not judge its density, so a copy of its GDS
is filled with the kit's filler script and checked with the kit's deck with
density on. The built flow and its results are described in the document
edtree Routed Block.

Icarus runs a 2^16-1 PRBS (x^16 + x^14 + x^13 + x^11 + 1) through the routed
netlist of each build, with cell models whose specify delays come from
Liberty. The reference bit stream is computed by a separate model, and any
mismatch fails, bit order included. The PRBS source is built from
edtree_xdff_1 cells once that cell exists. It has either a seed input or an
all-zero detector that injects a 1 into the feedback, because no edtree cell
has a set or reset and a register that powers up all zero stays there. A
second Icarus case starts the source from all zeros and must recover.
