.. ---------------------------------------------------------------------------
.. wire_loads.rst: row margins with every wire load doubled
.. ---------------------------------------------------------------------------

==================
Doubled wire loads
==================

1 Runs
======

Nothing analog is drawn on ASAP7, so every schematic carries estimated wire
loads: 0.15 fF on each net inside a leaf cell and 1 fF on each net between
blocks, both times ``wire_scale``. Doubling every wire load stands in for
the layout. Each bench with corners was run at tt, ss and ff with
``--at wire_scale=2``, next to a plain run of the same commit at the same
corner, so that both sides of each comparison name their run.

Each pair of runs is made by ``make wire_loads`` (``BENCHES="osc divider"``
runs some benches), which calls ``python3 -m benches.sweeps run wire_loads``.
For a bench and a corner it runs
``signoff sim signoff/qpll.toml BENCH --corner C --out build/sweeps/wire1_C/BENCH``
and the same with ``--at wire_scale=2`` into ``build/sweeps/wire2_C/BENCH``,
with at most three ngspice processes at once. The command, commit, exit
status, every printed figure, signoff's verdict on each row and the bench's
CPU time are kept in ``doc/data/wire_loads.json``. A run that crashes, times
out or leaves no figure is listed as failed.

The benches of the oscillator, divider, PFD with pump and model were run.
The band detector and the loop bench were not run in this set.

2 Results
=========

The next table gives each row at each corner with its limit, its figure and
signoff's verdict at 1x and 2x wire loads, and how far the margin to the
limit moved. The margin is the distance of the figure inside its limit, in
the limit's unit, so a negative move is a loss. Model rows come from the
phase-domain model fitted to that run's block simulations. Commits name the
1x and the 2x run.

.. generated tables begin
.. generated tables end

3 Failures found
================

