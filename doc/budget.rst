==================
edtree CI Budget
==================

1 Budget and measured use
=========================

CI must end within 60 minutes. The budget is given in CPU-minutes, so that it
holds on 8 cores with room and can be checked against 2 cores. Each change to
a step measures that step again and replaces its row below.

``make check`` prints the wall and CPU time of each of its steps (the build,
the unit tests, pytest and the sign-off), as GNU time counts them with every
process that the step waits for. The rows below come from the clean-clone CI
run of commit ba6ea14 on an 8-core machine with no other heavy load, in which
the cells are sized for equal legs and the legs bench joins the sign-off.
The build row is the time of ``make all`` less the characteriser's own
count. The rule cases were timed on commit 1cf8e5d, and no change since has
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
     - 3.08
     - the generator, the five cells and ``signoff extract`` of each;
       ``make all`` took 12.72 and 148 s wall
   * - Rule cases in one run_drc.py run
     - 1
     - 0.55
     - 33 rules, 66 windows, one worker
   * - signoff extract and characterisation at two corners
     - 35
     - 9.64
     - 2700 simulations and 578.6 s of CPU in edtree char
   * - Both block builds, STA and Icarus
     - 16
     - 0.15
     - the four Icarus PRBS runs of the generated netlists, 8.8 s of CPU
       in ``make prbs`` on commit 8d18a12; pytest runs them too, and no
       block is built yet
   * - Fill and the kit's density deck on the routed block
     - 4
     - none yet
     - no block yet
   * - Unit tests and pytest
     - 4
     - 7.95
     - over its row, and listed in signoff/pending; compiling the unit
       tests takes 1.08 and pytest 6.87 (297 s wall). The kit DRC and LVS
       runs of the drawn cases, the rule windows, the characteriser tests,
       the kit comparison and the hand checks of the three delay benches
       take most. The run of commit 955d9c0 took 0.84 and 3.89
   * - signoff run with its faults
     - 35
     - 16.4
     - 222 s wall; five cells, the td1 and dcd benches at tt, ss and 30
       samples each, the legs bench at tt and ss, and three faults
