.. ---------------------------------------------------------------------------
.. failures.rst: design failures met, with cause and fix
.. ---------------------------------------------------------------------------

===============
Design failures
===============

Each failure met while designing is listed with its cause and its fix. They
are grouped by block in the order the blocks were built.

1 Oscillator
============

1.1 Time step too small at larger steps
   Cause: the kit model's gate-current option stalls Newton at steps over
   about 8 ps; the node named in the log is not the culprit. Fix: the
   oscillator runs use at most 8 ps (50 steps a cycle below that) and a
   stalled run is repeated at half its step, at most twice.

1.2 Singular matrix in the operating point
   Cause: the floating bottom plates of idle band switches and the start
   override. Fix: oscillator runs skip the operating point (uic) and start
   from set ring levels.

1.3 Solver stall on a lightly loaded buffer
   Cause: the buffer that drove only the divider's few fF made 1 ps edges.
   Fix: the divider tap carries the same 100 fF dummy as the PHY outputs, so
   every ring node and every buffer sees the same load.

1.4 Fastest band too slow at the first cut
   Cause: junction capacitance of band switches of 8 fins a unit and ring
   drivers at 2 Lmin; the first cut reached 4.97 GHz at tt. Fix: 3 fins a
   unit and drivers at Lmin. Only the footer and control devices stay at
   2 Lmin.

1.5 Static states of the ring
   Cause: the two common-mode states of the even ring are not stable here;
   the low nodes sit near 0.21 V and escape on their own, so a start check
   that only looked for oscillation passed trivially. Fix: the start check
   confirms that both nodes of stage 0 sit on the state set before start
   rises, then that the ring runs after it falls.

2 Divider
=========

2.1 Charge sharing onto held TSPC nodes
   Cause: with 0.15 fF on every stack node, the supply-side clock device in
   stage one lifted a held-low node to 0.3 V during evaluation, and the foot
   node of stage three pulled a held-high output down to 0.45 V. Fix: the
   clock device sits next to the output node in stages one and three, and the
   static program input sits at the top of the pull-down.

2.2 Modulus lines crossed between cells
   Cause: modin and modout of cells 0 and 1 were swapped in the first
   netlist, so two drivers fought and the line stuck at 0.25 V. Fix: cell k
   takes modin from cell k+1's modout.

2.3 Operating point of the divider deck
   Cause: floating dynamic nodes. Fix: the divider runs start from the ring's
   running levels with uic.

3 Closed loop
=============

3.1 Whole-core operating point
   Cause: the latching ring and the dynamic divider give Newton no unique
   operating point; gmin and source stepping both failed. Fix: the loop deck
   ramps the supply from zero in 0.5 ns with the filter preset (uic), and the
   start input is held for the first nanosecond.

3.2 Ring wire counted twice
   Cause: the ring phases carried 1 fF of wire both in vco.spice and in the
   core, so the loop's ring ran about 4% slower than the oscillator runs that
   set its preset, and the first loop run slipped cycles before it locked.
   Fix: each net's wire is placed once, at the level that joins its blocks.

3.3 Leaf cells missing from a bench
   Cause: signoff hands a command bench only the cells named in its cell key,
   so benches that named one cell could not find the others. Fix: each bench
   names every leaf its decks use.
