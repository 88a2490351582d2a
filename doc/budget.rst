==================
edtree CI Budget
==================

1 Budget and measured use
=========================

CI must end within 60 minutes. The budget is given in CPU-minutes, so that it
holds on 8 cores with room and can be checked against 2 cores. Each change to
a step measures that step again and replaces its row below.

The rows below were measured in a clean clone of commit 1e786e0 on an 8-core
machine, with every step timed alone by GNU time (user plus system time). The
whole .ci/run of that clone took 100 s wall and 4.5 CPU-minutes, installs
included. The characterisation row gives the CPU time that ``edtree char``
prints (its own and its ngspice runs'), and the row of unit tests and pytest
was timed again by GNU time, both on the branch that added the characteriser.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Step
     - Budget (CPU-min)
     - Used (CPU-min)
     - Note
   * - Build of edtree and generation of all cells
     - 3
     - 1.89
     - compilation is nearly all of it; both cells draw in 0.1 s
   * - Rule cases in one run_drc.py run
     - 1
     - 0.45
     - 33 rules, 66 windows, one worker
   * - signoff extract and characterisation at two corners
     - 35
     - 3.4
     - edtree_dlat_1 and edtree_sel_1 at tt and ss, 1548 simulations, of
       which the latch's setup and hold searches take 1.6; schematic
       stand-ins of edtree_dff_1, edtree_td1_1 and edtree_dcd_1 take 7.2
       more, so stage 1 comes to about 10.6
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
     - 2.29
     - the rule cases are counted in their own row; the characteriser tests
       take about 0.9 of it, the kit comparison and coupling tests 0.77
   * - signoff run with its faults
     - 35
     - 1.11
     - 18 s wall; drawn checks of two cells, no fault listed yet
