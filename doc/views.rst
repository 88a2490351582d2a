=================
edtree Cell Views
=================

Views of the edtree cells that are made from other views.


1 Verilog
=========

1.1 Source
----------

The Verilog view of every cell is written by ``edtree verilog`` from the
typical Liberty (edtree_typ_1p20V_25C.lib, corner tt at 1.20 V and 25 C).
Every delay and limit is read from that file, and no other corner enters
the view. The first line of each file names the Liberty that it was made
from, and its header comment states the table entry behind every value.
The view is rebuilt whenever the typical Liberty changes, and signoff's
rebuilt check compares the committed copy in views/verilog with the built
one.

1.2 Model
---------

The behavioural model follows the Liberty groups of the cell, as the table
below shows.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Liberty
     - Model
   * - ``latch``
     - a state register that follows ``data_in`` while ``enable`` is high
   * - ``ff``
     - a state register loaded from ``next_state`` on the rising edge of
       ``clocked_on`` (the falling edge for an inverted pin)
   * - ``function``
     - a continuous assignment of the output

Inputs are carried as pairs (D with DN, CK with CKN), and the Liberty
functions read only the positive leg of each pair. The negative leg is a
port of the module that the model does not read. The pairs are
complementary in every legal input state, so one leg carries all that the
model needs. The header comment of each file lists the negative legs.

A Liberty group that the model cannot express (``clear``, ``preset``,
``statetable``, buses and three-state outputs) stops ``edtree verilog`` with
the file and line of the group, and no file is written for that cell.

1.3 Specify block
-----------------

Every timing arc of the Liberty has an entry in the ``specify`` block. The
forms are listed below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Liberty arc
     - Specify entry
   * - ``combinational``
     - ``(A => Y) = (rise, fall);``
   * - ``combinational`` with ``when``
     - ``if (A & ~B) (S => Y) = (rise, fall);``, and ``ifnone`` for an
       unconditioned arc beside conditioned ones
   * - ``rising_edge``, ``falling_edge``
     - ``(posedge CK => (Q : D)) = (rise, fall);``, and ``negedge`` for a
       falling edge (CKN)
   * - ``setup_rising``, ``setup_falling``
     - ``$setup(D, posedge CK, limit);``
   * - ``hold_rising``, ``hold_falling``
     - ``$hold(posedge CK, D, limit);``

A setup or hold arc whose rise and fall constraints differ is written as two
checks, qualified by the data edge (``posedge D`` for the rise constraint,
``negedge D`` for the fall constraint). A negative hold limit is written as
it stands.

1.4 Table entries
-----------------

Each specify value is one fixed entry of its Liberty table. The entries are
counted from the first index value, as the table below states.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Value
     - First axis
     - Second axis
   * - Path delay (``cell_rise``, ``cell_fall``)
     - second input slew (``input_net_transition``)
     - second output load (``total_output_net_capacitance``)
   * - Setup and hold limit (``rise_constraint``, ``fall_constraint``)
     - second point of ``constrained_pin_transition``
     - second point of ``related_pin_transition``

With the characteriser's grids, the entry is taken at an input slew of
0.0966 ns and a load of 0.0234 pF, and every constraint at 0.0966 ns on both
pins. A table with fewer than two points on an axis is refused. Values are
written in ns under the timescale 1ns/1ps, as the shortest decimal text that
reads back as the Liberty value, so that any change of a Liberty value
changes the view.
