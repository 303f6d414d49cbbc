.. ---------------------------------------------------------------------------
.. corners.rst: block benches at the crossings of the ranges
.. ---------------------------------------------------------------------------

==========================
Benches at range crossings
==========================

1 Runs
======

The three sign-off corners pair slow transistors with a hot, low supply and
fast transistors with a cold, high supply, and move the resistors and
capacitors with the transistors. The specification's ranges allow other
pairings, so each block's shortest bench was run once more at four
crossings, outside CI. Every figure below is from the schematic, in a
``signoff sim`` run of the bench named, and every verdict is signoff's own.

The cases are listed in the next table. Each starts from a sign-off corner
and changes the settings given.

=============  ======  =============================  ============================================
Case           Corner  Settings                       Crossing
=============  ======  =============================  ============================================
slow_cold      ss      temp = -40 C                   slow transistors at 0.665 V and -40 C
fast_hot_low   ff      temp = 110 C, vdd = 0.665 V    fast transistors hot at the lowest supply
passives_low   ss      rfac = 0.85, cfac = 0.90       slow transistors, resistors and capacitors low
passives_high  ff      rfac = 1.15, cfac = 1.10       fast transistors, resistors and capacitors high
=============  ======  =============================  ============================================

Each run is made by ``make crossings`` (``BENCHES="osc divider"`` runs some
benches), which calls ``python3 -m benches.sweeps run crossings``. For a
bench and a case it runs
``signoff sim signoff/qpll.toml BENCH --corner C --at NAME=VALUE ... --out build/sweeps/CASE/BENCH``
with at most three ngspice processes at once, and records the command, the
commit, the exit status, every printed figure, signoff's verdict on each row
and the bench's CPU time in ``doc/data/crossings.json``. A later run of some
benches replaces only their entries, each of which keeps its own commit. A
run that crashes, times out or leaves no figure is listed as failed.

The benches of the oscillator, divider and PFD with pump were run. The band
detector and the transistor loop cycles (``LOOP_RUN=cycles``) were not run
in this set.

2 Results
=========

The figures of each case follow. CPU is the bench's own CPU time in seconds.

.. generated tables begin
.. generated tables end

3 Failures found
================

