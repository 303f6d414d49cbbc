.. ---------------------------------------------------------------------------
.. failures.rst: design failures met, with cause and fix
.. ---------------------------------------------------------------------------

===============
Design failures
===============

Each failure met while designing is listed with its cause and its fix. They
are grouped by block in the order the blocks were built. The figures in these
notes are from the schematic, in the block's own bench run at the corner
named while it was designed, not from the sign-off run. Sections 3.6, 4.7
and 5.5 also quote the sign-off run that the README's results come from.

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

3 PFD, pump and preset
======================

3.1 Up and down switching order
   Cause: dn and dnb both came from inverters, so the up dump switch opened
   before its steering switch closed while the down side did the reverse,
   which gave 18 ps of static phase error at tt with nominal devices. Fix:
   dnb is taken from the down flop's set node, so both sides open the dump
   switch first. The offset fell to about 3 ps.

3.2 PFD operating point
   Cause: with cp_en high at time zero the reset loop has no DC solution.
   Fix: benches hold cp_en low for the first 0.3 ns, as the sequencer does.

3.3 Operating point at ff
   Cause: with the PFD driving the pump, Newton did not converge at the
   default voltage tolerance for any seed. Fix: vntol of 10 uV in the pfdcp
   decks.

3.4 Time step at clock edges
   Cause: a 4 ps maximum step stopped ngspice at clock edges with a time
   step too small. Fix: a 2 ps maximum step in the pfdcp decks.

3.5 Preset settling at ss
   Cause: a 1.6 kohm ladder took 58 ns to settle. Fix: a 1.2 kohm ladder
   (580 uA while hold is high), larger header, footer and pass switches; it
   now settles in 31 ns.

3.6 Static phase error at ss, open
   Cause: the replica follower carries the up and down current difference,
   so the dump node sits up to about 30 mV off vctrl. With mirror mismatch
   that gives about 6 ps a sample on top of a systematic slope of 9 ps (tt)
   to 15 ps (ss) over the control window, 27.7 ps in all at ss. An
   integrating servo that trimmed the down current never settled and was
   taken out; longer mirrors (160 nm) did not reduce the slope. Not fixed;
   the row is on the pending list.

4 Band selection
================

4.1 Operating point and step control
   Cause: bistable latches and dynamic nodes, and the step control stalled
   at maximum steps of 10 ps or more. Fix: uic with the trim store set, and
   a 5 ps maximum step, which matched a 1 ps run within 0.1 mV.

4.2 Pump current spread
   Cause: a PMOS source with its gate at vss gave 1.7 uA at ss and 5.8 uA at
   ff. Fix: a mirror biased through a resistor of the filter's type, switched
   off while idle.

4.3 One-sided offset trim
   Cause: a trim that only bled the winning side let both trim gates drift
   down and never settled. Fix: the losing side is lifted too, and both are
   equalised to a mid level at the start of the trim.

4.4 Trim reset from power-up
   Cause: the equaliser could not bring 200 fF together in its 4 ns window.
   Fix: an 8-fin equaliser and a 4-fin follower.

4.5 Comparator memory
   Cause: the inner nodes were precharged only through the latch, so trim
   and run decisions differed by about 9 mV at ss. Fix: precharge devices on
   the inner nodes.

4.6 Weak pump switches
   Cause: 1-fin 40 nm switches dropped about 0.15 V and pushed the pump into
   triode, so switch mismatch moved the charge (5.9 mV at equal periods).
   Fix: 4-fin 20 nm switches (1.7 mV).

4.7 Detector threshold at tt, open
   Cause: the decision flips with vb - va between -0.3 and -6.7 mV over the
   seeds, all on one side, which points to a 2 to 3 mV difference between
   trim-mode and run-mode evaluation plus about 3 mV of trim dither. The
   flip point is 1.92% against 1.0%. Not fixed; the row is on the pending
   list.

5 Closed loop
=============

5.1 Whole-core operating point
   Cause: the latching ring and the dynamic divider give Newton no unique
   operating point; gmin and source stepping both failed. Fix: the loop deck
   ramps the supply from zero in 0.5 ns with the filter preset (uic), and the
   start input is held for the first nanosecond.

5.2 Ring wire counted twice
   Cause: the ring phases carried 1 fF of wire both in vco.spice and in the
   core, so the loop's ring ran about 4% slower than the oscillator runs that
   set its preset, and the first loop run slipped cycles before it locked.
   Fix: each net's wire is placed once, at the level that joins its blocks.

5.3 Leaf cells missing from a bench
   Cause: signoff hands a command bench only the cells named in its cell key,
   so benches that named one cell could not find the others. Fix: each bench
   names every leaf its decks use.

5.4 Every seed drew the same devices
   Cause: the corner header carries an .option seed of its own, and ngspice
   keeps the first one it reads, so the seed that a deck added after the
   header was ignored. Fix: a deck's seed line now comes ahead of the
   header.

5.5 Lock judged before the loop had settled
   Cause: the first loop bench ran 60 reference cycles from a 0.2 ns start
   error with a preset taken from oscillator runs alone. At ss the skew was
   still drifting 0.3 ps a cycle through the judged window, so it read
   19.8 ps on its way to 26 ps; the tail follows the filter zero (R C1 about
   100 ns). Fix: the core itself corrects the preset with the pump held off
   (frequency within 0.03% of target), the start error is 0.15 ns, the run
   is 90 cycles, and the drift across the judged window is a row of its own
   (lock_settled, at most 2 ps). The settled figure at ss, 26.0 ps, misses
   the lock row and is on the pending list.
