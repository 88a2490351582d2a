=================
edtree PRBS Run
=================

1 Design
========

The PRBS run drives one build of the 16:1 serialiser in Icarus Verilog with a
2^16-1 pseudo-random bit sequence and compares its serial output with a
reference stream, bit by bit and in order. The testbench block/tb/prbs_tb.v
holds the clock, the lane source and the sampler. The driver block/prbs.py
compiles the testbench with one build, runs it in a folder of its own and
judges the stream that it writes.

Both builds are run. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 16 28 20 12 12

   * - Build
     - Top module
     - Cell models
     - Start of the dividers
     - Q moves on
     - Q is sampled on
   * - edtree
     - edtree_ser16
     - views/verilog and the kit's sg13g2_stdcell models
     - a fixed pattern, forced at time zero
     - falling CK
     - rising CK
   * - kit
     - kit_ser16
     - the kit's sg13g2_stdcell models
     - RESET_B held low for four cycles of CK
     - rising CK
     - falling CK

The retimer of the edtree build receives the clock pair crossed, so it moves
Q on the falling edge of CK.


2 Lane Source
=============

The lane source is a Fibonacci register of x^16 + x^14 + x^13 + x^11 + 1 in
the testbench, started from the seed 0xACE1. It is stepped 16 times for each
word, and lane k of D is the k-th bit of the word in time, so lane 0 leaves
first. A new word is placed on D by a nonblocking assignment at every rising
edge of CK16, as a source clocked by the R/16 clock would place it. Only a
change of CK16 from 0 to 1 steps the source, because a divider that is set at
time zero moves CK16 from x. DN is the complement of D, and CKN the
complement of CK.


3 Start of the Dividers
=======================

The dividers of the edtree build have no reset. The driver finds them in the
netlist as the edtree_dff_1 instances whose D is connected to their own QN,
dummy dividers included. It writes an initial block into the run folder that
forces the state IQ of each divider to its start value at time zero and
releases it 1 ps later, before the first edge of CK. The force is needed
because a divider output that leaves x at time zero is a clock edge for the
flip-flops behind it, which would otherwise store x.

Each start pattern is a separate run. The patterns are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Pattern
     - Start states
   * - zeros
     - every divider starts at 0
   * - ones
     - every divider starts at 1
   * - alternate
     - the dividers start at 0, 1, 0, 1 and so on, in netlist order

The kit build holds RESET_B low for four cycles of CK and releases it on a
falling edge of CK, away from every capturing edge.


4 Sampling
==========

With zero-delay models Q changes at one edge of CK only, so the opposite edge
is the middle of the bit. The testbench writes Q at that edge once per cycle
of CK, one character per bit (0, 1, x or z), from the first sample after the
first rising edge of CK16. It also counts the changes of Q at each edge of CK
and between the edges. In the edtree build it counts the samples at which QN
is not the complement of Q or CK16N not the complement of CK16, wherever the
positive leg is 0 or 1.

The settings of the run are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Setting
     - Value
   * - Period of CK
     - 1000 ps
   * - Seed
     - 0xACE1
   * - Bits written
     - 65791, one period of 65535 and the latency bound of 256
   * - Cycles of CK at most
     - 66815, after which the testbench stops however many bits it wrote
   * - Window that fixes the latency
     - the first 64 bits of the reference
   * - Latency bound
     - offsets 0 to 255


5 Judgement
===========

The driver computes the reference from the recurrence
a[n] = a[n-16] xor a[n-14] xor a[n-13] xor a[n-11], whose first 16 bits are
the bits of the seed, bit 0 first. This code shares nothing with the
testbench. The latency is the smallest offset below the bound at which the
stream holds the first 64 bits of the reference. Every bit from the latency
to the end of the stream is then compared with the reference, which repeats
after each period of 65535 bits, and at least one full period must follow
the latency.

The run fails in each of the cases below.

- The compiler or the simulator exits with an error, or prints any message
  other than Icarus's notice that it cannot use an ifnone edge path of a kit
  model.
- The testbench prints no summary, or writes fewer bits than asked for.
- Q changes at the sampling edge or between the edges of CK.
- QN or CK16N is not the complement of its positive leg at any sample.
- The output file is missing or empty, or holds a character other than 0, 1,
  x or z.
- No offset below the bound matches the window.
- Fewer than 65535 bits follow the latency.
- Any compared bit differs from the reference or is x or z.

On a failure the driver names the first differing bits and gives the number
of differing bits in each slot of the word. Where the words hold the
reference lanes in another order, it also names the lane that each slot
carries.


6 Limits
========

The run checks function and bit order only. Every cell model is used without
its specify delays, because Icarus ignores specify blocks unless it is given
-gspecify, which the run does not give. Setup, hold and clock skew are
therefore not exercised, and the period of CK has no bearing on the result.
The netlists are those that ``edtree tree`` writes, not routed netlists. A run
of the routed netlist of each build with specify delays from Liberty will
follow.

The edtree cell models read only the positive leg of every input pair, so a
fault on a negative leg inside the tree is not seen. Only the negative legs of
the output ports are checked. The td2 positions of the edtree build are wired
through until edtree_td2_1 exists. The lane source is a behavioural register
in the testbench and not the source built from edtree_xdff_1 cells, so the
recovery of that source from all zeros is not part of this run.


7 Running
=========

``make prbs`` runs the edtree build with each start pattern and the kit build
once, and prints one line per run with the build, the start pattern, the
latency, the number of bits compared and the number of mismatches. A single
run is chosen on the command line.

.. code-block:: sh

   make prbs
   python3 block/prbs.py --build edtree --pattern alternate

Each run works in build/prbs/BUILD/PATTERN (build/prbs/kit/reset for the kit
build), which holds the start block, the compiler and simulator logs and the
sampled stream serial.txt. The test tests/test_prbs.py runs the same builds
and requires that no bit differs. It also runs planted faults, each of which must fail. Two adjacent lanes
are exchanged in a copy of each generated netlist, CK16N is driven from the
positive leg in a copy of the edtree netlist, and the judgement is given a
reference with one bit flipped, a short and an empty stream and an x bit.


8 Results
=========

The figures below come from a run of ``make prbs`` on commit 8d18a12, with
the netlists that ``edtree tree`` wrote on that commit, on an 8-core machine
with one run at a time. The latency is the number of samples taken after the
first rising edge of CK16, at which stage 1 captures the first word, and
before the sample that holds lane 0 of that word. The times include
compilation.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 16 14 14 16

   * - Build
     - Start
     - Latency (bits)
     - Bits compared
     - Mismatches
     - Wall (s)
     - CPU (s)
   * - edtree
     - zeros
     - 13
     - 65778
     - 0
     - 2.41
     - 2.41
   * - edtree
     - ones
     - 13
     - 65778
     - 0
     - 2.37
     - 2.37
   * - edtree
     - alternate
     - 13
     - 65778
     - 0
     - 2.30
     - 2.30
   * - kit
     - reset
     - 15
     - 65776
     - 0
     - 1.06
     - 1.06

The four runs took 8.7 s wall and 8.8 s of CPU time together. Three runs of
``make prbs`` on the same commit took from 8.8 s to 10.8 s of CPU time, on a
machine that other jobs shared. The test tests/test_prbs.py took 14.4 s wall
and 14.5 s of CPU time on the same commit, which adds 0.24 CPU-minutes to the
unit test and pytest step.
