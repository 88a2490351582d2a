==================
edtree CI Budget
==================

1 Budget and measured use
=========================

CI must end within 60 minutes. The budget is given in CPU-minutes, so that it
holds on 8 cores with room and can be checked against 2 cores. Each change to
a step measures that step again and replaces its row below.

The rows below were measured on commit 2637fc8 on an 8-core machine, each
step timed alone by GNU time (user plus system time). The characterisation row
gives the CPU time that ``edtree char`` prints (its own and its ngspice runs')
for all five cells of build stage 1 at both corners, from the run that made
the libraries of commit eb3a965, and the sign-off row was timed on that
commit. The rule cases were timed on commit 1cf8e5d, and no change since has
touched them.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Step
     - Budget (CPU-min)
     - Used (CPU-min)
     - Note
   * - Build of edtree and generation of all cells
     - 3
     - 1.84
     - the generator alone; the five cells draw in under a second
   * - Rule cases in one run_drc.py run
     - 1
     - 0.55
     - 33 rules, 66 windows, one worker
   * - signoff extract and characterisation at two corners
     - 35
     - 9.15
     - 2700 simulations and 9.06 CPU-minutes in edtree char, 0.09 in
       signoff extract; the setup and hold searches of the flip-flop and
       the latch take most of it
   * - Both block builds, STA and Icarus
     - 16
     - none yet
     - no block yet
   * - Fill and the kit's density deck on the routed block
     - 4
     - none yet
     - no block yet
   * - Unit tests and pytest
     - 4
     - 4.84
     - over its row, and listed in signoff/pending; compiling the unit tests
       takes 0.90 and pytest 3.94, of which the kit DRC and LVS runs of the
       drawn cases, the characteriser tests and the kit comparison take most
   * - signoff run with its faults
     - 35
     - 7.58
     - 102 s wall; five cells, the arcs check 35 s and the two faults 53 s
