==================
edtree CI Budget
==================

1 Budget and measured use
=========================

CI must end within 60 minutes. The budget is given in CPU-minutes, so that it
holds on 8 cores with room and can be checked against 2 cores. Each change to
a step measures that step again and replaces its row below.

The rows below were measured on commit 1cf8e5d on an 8-core machine, each
step timed alone by GNU time (user plus system time) while one other job used
three cores. The characterisation row gives the CPU time that ``edtree char``
prints (its own and its ngspice runs') for all five cells of build stage 1 at
both corners. A clean clone of commit 05d231d ran .ci/run in 463 s wall with an
empty HOME, installs included, beside the same other job.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Step
     - Budget (CPU-min)
     - Used (CPU-min)
     - Note
   * - Build of edtree and generation of all cells
     - 3
     - 2.05
     - the generator alone; the five cells draw in under a second
   * - Rule cases in one run_drc.py run
     - 1
     - 0.55
     - 33 rules, 66 windows, one worker
   * - signoff extract and characterisation at two corners
     - 35
     - 10.0
     - 2704 simulations, 9.9 CPU-minutes in ngspice; the setup and hold
       searches of the flip-flop and the latch take most of it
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
     - 4.66
     - over its row, and listed in signoff/pending; compiling the unit tests
       takes 1.01 and pytest 3.64, of which the kit DRC and LVS runs of the
       tied-gate case, the characteriser tests and the kit comparison take
       most
   * - signoff run with its faults
     - 35
     - 9.1
     - 120 s wall; five cells, the arcs check 48 s and the two faults 65 s
