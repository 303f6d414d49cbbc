.. ---------------------------------------------------------------------------
.. design_review.rst: findings against the plan and their coverage
.. ---------------------------------------------------------------------------

=============
Design review
=============

1 Findings
==========

The plan was reviewed against the specification before any circuit was
designed, by working concrete cases through it with numbers. The plan was then
fixed as listed below. A second review of the plan added cases S1 and S2.
No limit was eased for any finding. The table below gives each failing case,
its severity, the fix, and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The loop was sized by its open-loop crossover, so the closed-loop
       -3 dB point reached 28 MHz at N = 19 and bandwidth_high failed at
       every N and corner.
     - high
     - Crossover 9.6 MHz with Icp 48 uA (code 38, unit 1.25 uA), C1 8.8 pF,
       C2 220 fF including the vctrl parasitics.
     - Not yet covered. The model, which prints the closed-loop -3 dB point
       and phase margin at N = 12 to 19, is not built.
   * - R2
     - A sign-only band search ends up to a band step from the target, so at
       ss with N = 19 lock needed vctrl near 0.28 vdd. The search also began
       while C1 still charged.
     - high
     - Search at a 0.6 vdd tap keeping the last band still faster than the
       target, so lock falls at 0.4 to 0.6 vdd; the preset drives vctrl and
       the C1 node together.
     - Partly. The preset holds both nodes (pfdcp bench, preset_error_mv).
       The model and logic cases on measured band tables are not built.
   * - R3
     - 1% of a 0.4 V ramp is 4 mV, the comparator's whole resolution, and
       chopping by two one-bit decisions does not cancel offset.
     - high
     - Charge-domain chopping through both pumps before one comparison, an
       offset trim with shorted inputs, 1.5 mV resolution at ss.
     - bandsel bench at every corner, seeds 1 to 5, both orders
       (threshold_pct), and with a 5% pump mismatch added in the bench
       (threshold_mismatch_pct, own row band_detector_pump_mismatch). Both
       miss at tt so far and are on the pending list.
   * - R4
     - The lock detector sampled on the edges it counted, so four exact
       64-cycle windows took about 7.7 us and cal_fail fired on a locked
       loop.
     - high
     - 32-cycle windows bounded on ref's falling edge, lock after four
       windows within one count, loss of lock at an accumulated error of 4.
     - Not yet covered. The logic and its bench are not built.
   * - R5
     - During trim the PFD pulled vctrl 130 to 155 mV below the preset tap
       through the ladder.
     - high
     - cp_en holds the PFD in reset whenever the preset holds vctrl.
     - pfdcp bench at every corner: preset, PFD and pump with cp_en low and
       fb at 2.4 times ref, preset_error_mv within 2 mV of each tap (own row
       preset_hold). The logic-bench check on cp_en is not built.
   * - R6
     - A trim asking for code 80 was clipped to 63 without a flag, and a
       stopped fb hung the count handshake.
     - medium
     - Fail outside codes 7 to 63, on a count difference under 16 or a
       count that never completes; a watchdog on every sequencer state.
     - Not yet covered. The logic and its bench are not built.
   * - R7
     - Free-running count windows, code rounding and curvature summed past
       the -18% loop-gain budget.
     - medium
     - Windows started on fb edges, unit 1.25 uA for a nominal code of 38,
       lock point between the trim points; worst sum 16.3%.
     - Not yet covered. The model is not built. The osc bench writes the
       measured band table and tuning curves it will use.
   * - R8
     - The CPU estimate for the benches did not add up to the time CI has.
     - medium
     - Time a 20 ns loaded ring run first, run N = 12 and 19 side by side,
       50 steps a cycle in the oscillator bench, fall back to two runs past
       30 minutes.
     - osc bench prints ring20ns_cpu_s; every bench prints cpu_s at every
       corner, and CI lists them.
   * - R9
     - Icp R was 0.96 V, so a 0.25 ns start error lifted vctrl by a whole
       half-window, outside what the blocks were characterised over.
     - medium
     - Icp R of 0.58 V; the oscillator and the pump are characterised from
       0 to vdd and the model clips as the circuit does.
     - osc bench sweeps the bands nearest 3.0 and 4.75 GHz from 0 to vdd;
       pfdcp bench measures the pump current from 0 to vdd; loop bench
       starts with a 0.15 ns phase error and shows it settled (lock_settled).
       The model comparison is not built.
   * - S1
     - The even-stage ring has two static states that weak keepers leave
       stable, and the oscillator had no start input.
     - high
     - A start input forces one stage's outputs apart during reset.
     - osc bench, start_failures (own row ring_start): start from both
       static states, seeds 1 to 5, at every corner. The static states
       turned out not to be stable on this kit, so the check also confirms
       that each run sits in the state it was set to before start rises.
   * - S2
     - With the slowest trial band, ten reference cycles a bit are too few
       for two chopped windows, and a comparison after one window calls a
       slow band fast.
     - high
     - The comparator is clocked only after both capacitors have taken both
       charges; a window that never completes reads as slow.
     - bandsel bench, slow_band_errors (own row slow_band) at fb periods of
       1.8 and 0.6 times ref, and on a run cut short. The logic's slot length
       and timeout are not built.

2 Changes to the plan
=====================

Two changes to the plan were made while the blocks were designed. Each was
worked through against the failing cases above before it was kept.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Covered by
   * - The band detector runs both pumps together, steered first into one
       capacitor for a reference period and then into the other for a
       feedback period. The bs_swap and bs_rst ports are gone, run low
       resets the detector, and dec is set to slow as each run starts.
     - Both capacitors integrate the same current, so pump mismatch cancels
       without a swap, and a swap clocked on ref could not be timed against
       the asynchronous feedback windows. The offset trim needs 32
       reference cycles, not 16.
     - bandsel bench, threshold_mismatch_pct and slow_band_errors. The
       logic's timing of run and trim is not built.
   * - The oscillator's fine range is 16 to 18% a band, not about 12%, and
       Kvco is higher than 0.43 f per volt (3.4 GHz/V at 4.75 GHz, tt, schematic, loop bench of the sign-off run).
     - At 12% the overlap at the fast end of the bank fell to 15% at ss.
       The gain trim then asks for a lower pump code than 38.
     - osc bench (band_overlap); the loop bench measures Kvco at its
       preset. The model and trim are not built.
