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
process that the step waits for. The rows below come from two clean-clone CI
runs on an 8-core machine. The run of commit 955d9c0 had the machine to
itself and gives the unit test and pytest rows. The run of commit 99a2b1d
gives the characterisation and sign-off rows, and a build of the generator
that shared the machine with the first minutes of that run gives the first
row. The rule cases were timed on commit 1cf8e5d, and no change since has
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
     - 2.39
     - the generator 2.35, the five cells 0.04
   * - Rule cases in one run_drc.py run
     - 1
     - 0.55
     - 33 rules, 66 windows, one worker
   * - signoff extract and characterisation at two corners
     - 35
     - 8.64
     - 2700 simulations and 518.1 s of CPU in edtree char; signoff
       extract takes under a second a cell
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
     - 4.73
     - over its row, and listed in signoff/pending; compiling the unit
       tests takes 0.84 and pytest 3.89, of which the kit DRC and LVS runs
       of the drawn cases, the characteriser tests and the kit comparison
       take most. The run of commit 99a2b1d, with a build beside it, took
       0.96 and 5.01
   * - signoff run with its faults
     - 35
     - 13.9
     - 152 s wall; five cells, the td1 and dcd benches at tt, ss and 30
       samples each, and three faults
