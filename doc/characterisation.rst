==========================
edtree Characterisation
==========================

1 Design
========

``edtree char`` simulates the netlist that ``signoff extract`` writes for each
cell (build/extracted/CELL.spice) with the kit's cornerMOSlv.lib models and
writes one Liberty library per corner. Its port order is read from the
netlist's .subckt line, its logic from the [function] table of the sizing file
and its area from the SIZE line of its LEF. Both legs of every pair switch
together on straight ramps, and both legs of an output pair carry the same
load capacitor in every trial, so one trial gives the tables of both legs.

The Liberty units are those of the kit: 1 ns, 1 pF, 1 pW for leakage and 1 pJ
for internal energy. Delays are taken at 50 % and slews from 20 % to 80 % of
the supply (slew_derate_from_library 1). An input slew is the 20 % to 80 %
time of a straight ramp, so the full ramp lasts the slew over 0.6.

2 Tables
========

The index values are trimmed from the kit's templates to the slews and loads
that the tree presents. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Tables
     - Index 1
     - Index 2
   * - delay, slew, internal energy (4 x 4)
     - input slew 0.0186, 0.0966, 0.174, 0.3294 ns
     - load 0.001, 0.0234, 0.039, 0.0648 pF
   * - setup and hold (3 x 3)
     - data slew 0.0186, 0.0966, 0.3294 ns
     - clock slew 0.0186, 0.0966, 0.3294 ns
   * - passive input energy (4 x 1)
     - input slew as for delay
     -

3 Arcs and side states
======================

A side state is a legal assignment of the other inputs, and of the stored
value IQ in a latch or flip-flop, from which the input switches an output.
Each delay table holds the slowest side state at every grid point, and its
slew table the slew of that same side state. Arcs that are not unate are split
with ``when``, one side state each, as the kit splits the select arcs of
sg13g2_mux2_1. A trial of a latch or flip-flop first sets its state by a
clocked sequence on the same sources (steps 1 ns apart with 50 ps slews) and
then applies the measured edge.

The negative leg of a clock pair carries the same arcs and constraints as the
positive leg, on the opposite edge. The negative legs of data and select pairs
carry no arcs.

4 Setup and hold
================

A latch closes on the falling clock and a flip-flop captures on the rising
one. Setup is the least time from the data edge to that clock edge, and hold
the least time from the clock edge to the data edge, at which the cell works,
with the load at 0.001 pF. Every trial starts with the stored value equal to
the old data. The cell works when its outputs end within 10 % of the swing of
their rails, no output that keeps its value moves more than 10 % of the swing,
and the slowest switching output is at most 10 % later than at a far
constraint of 1.5 ns.

The search is a bisection with a fixed number of steps. The centre of the grid
starts from the bracket -0.5 ns to 1.0 ns. Every other point starts from its
neighbour towards the centre with a bracket of 20 ps either side of the
neighbour's value, whose ends are simulated first. An end on the wrong side
moves the bracket outwards by twice its width, at most five times. Bisection
then halves the bracket until it is narrower than 1 ps, and the table holds its
passing end. Each round runs every point of a table that is still searching in
one deck.

5 Power and capacitance
=======================

Pin capacitance is the charge that an input's source delivers over one edge
divided by the swing, at the quickest slew and the lightest load, averaged over
rising and falling edges and over every side state.

Leakage is the power of every source, the supply and the input drivers, in each
legal steady state. The state is set by a transient and averaged over 1 ms
after a settle of 5 ms, because floating stack nodes that an edge kicks past a
rail settle over milliseconds. cell_leakage_power is the mean of the states.

Internal energy is the supply voltage times the charge drawn from the supply
over the event, less the mean leakage over the same window and less C x VDD^2 / 2
for every output that switches. An output pin's rise and fall energy related
to an input is half of the energy of the event that makes it rise or fall,
because the two legs of the pair share the event. Events that switch no output
give the passive energy of the input pins, again half on each leg of a pair.

6 Summary
=========

summary.tt.txt and summary.ss.txt give, for every arc between an input pair and
an output pair, the delay from the crossing of the input pair to the crossing
of the output pair at every grid point, next to both legs' own 50 % delays.
The crossing delay is the one that the following transmission gates see, and
the Liberty tables keep the legs' own delays, which OpenSTA and signoff's arcs
check read.
