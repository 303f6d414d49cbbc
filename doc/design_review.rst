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
     - model bench at every corner: closed-loop -3 dB point and phase
       margin at N = 12 to 19 at the lock point the search leaves
       (bandwidth_low, bandwidth_high, phase_margin); tests/test_model_loop.py
       checks a loop whose -3 dB point is known.
   * - R2
     - A sign-only band search ends up to a band step from the target, so at
       ss with N = 19 lock needed vctrl near 0.28 vdd. The search also began
       while C1 still charged.
     - high
     - Search at a 0.6 vdd tap keeping the last band still faster than the
       target, so lock falls at 0.4 to 0.6 vdd; the preset drives vctrl and
       the C1 node together.
     - model bench: search and trim on each corner's measured bands with a
       detector error of +1.0% and -1.0%, lock point at every N (own rows
       lock_point_low and lock_point_high); logic bench at N = 12, 16 and 19
       on the tt, ss and ff band tables and at targets 0.2% either side of
       band edges; preset holds both nodes (pfdcp, preset_hold).
   * - R3
     - 1% of a 0.4 V ramp is 4 mV, the comparator's whole resolution, and
       chopping by two one-bit decisions does not cancel offset.
     - high
     - Charge-domain chopping through both pumps before one comparison, an
       offset trim with shorted inputs, 1.5 mV resolution at ss.
     - bandsel bench at every corner, seeds 1 to 5, both orders
       (threshold_pct), and with a 5% pump mismatch added in the bench
       (threshold_mismatch_pct, own row band_detector_pump_mismatch); the
       same bench at the four range crossings and with doubled wire loads
       (make crossings, make wire_loads).
   * - R4
     - The lock detector sampled on the edges it counted, so four exact
       64-cycle windows took about 7.7 us and cal_fail fired on a locked
       loop.
     - high
     - 32-cycle windows bounded on ref's falling edge, lock when the count
       difference accumulated over four windows is zero (changed by E5),
       loss of lock at an accumulated error of 4; detection time in the
       calibration budget.
     - logic bench: fb at ref plus or minus 30 ps with a fixed seed holds
       lock for 40 windows and the model's lock rule agrees; a loop 1% off
       is never declared locked. model.cal_time_us runs to the assertion of
       locked.
   * - R5
     - During trim the PFD pulled vctrl 130 to 155 mV below the preset tap
       through the ladder.
     - high
     - cp_en holds the PFD in reset whenever the preset holds vctrl.
     - pfdcp bench at every corner: preset, PFD and pump with cp_en low and
       fb at 2.4 times ref, preset_error_mv within 2 mV of each tap (own row
       preset_hold); the logic bench checks every cycle of every case that
       cp_en is low while vc_hold is high, through every decision and both
       trim windows.
   * - R6
     - A trim asking for code 80 was clipped to 63 without a flag, and a
       stopped fb hung the count handshake.
     - medium
     - Fail outside codes 7 to 63, on a count difference under 16 or a
       count that never completes; a watchdog on every sequencer state.
     - logic bench: fb stopped in the search, at the start of trim and in
       the lock wait, an oscillator gain of 0.4 times nominal (code 95,
       refused) and 0.1 times (difference under 16), bands 3 times and 0.3
       times nominal; each ends in cal_fail with its cause within its
       watchdog, and the reset test finds no unknown output.
   * - R7
     - Free-running count windows, code rounding and curvature summed past
       the -18% loop-gain budget.
     - medium
     - Windows started on fb edges, unit 1.25 uA for a nominal code of 38,
       lock point between the trim points; worst sum 16.3%.
     - model bench at every corner: the code from the trim rule on whole
       counts with code rounding, the loop gain from the local slope at
       each N's lock point (bandwidth rows).
   * - R8
     - The CPU estimate for the benches did not add up to the time CI has.
     - medium
     - Time a 20 ns loaded ring run first, run N = 12 and 19 side by side,
       50 steps a cycle in the oscillator bench, fall back to two runs past
       30 minutes.
     - every bench prints cpu_s at every corner, and .ci/run lists them in
       minutes with their sum (see D5 and E4).
   * - R9
     - Icp R was 0.96 V, so a 0.25 ns start error lifted vctrl by a whole
       half-window, outside what the blocks were characterised over.
     - medium
     - Icp R of 0.58 V; the oscillator and the pump are characterised from
       0 to vdd and the model clips as the circuit does.
     - osc bench sweeps the bands nearest 3.0 and 4.75 GHz from 0 to vdd;
       pfdcp bench measures the pump current from 0 to vdd; loop bench
       starts the settling run from the preset with a reference phase
       error and shows it settled (lock_settled); the model, which clips as
       the measured curves do, is compared with ten transistor cycles after
       a 0.1 ns step (model_agreement, correction_agreement).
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
       1.8 and 0.6 times ref, and on a run cut short; logic bench with fb
       stopped during the search, where every slot times out and reads
       slow.

2 Review of the first transistor loop
=====================================

The landed first loop was read as a design review (netlists, benches,
measurement code, plots and the sign-off run's logs), and the plan was
changed again after a review of the changed plan. The table below gives each
finding, its severity, the fix and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The tuning curve was flat below about 0.37 vdd, so trim taps at 0.35
       and 0.65 vdd measured a chord 25% below to 33% above the local slope
       at the lock point.
     - high
     - A second control device, gated by vctrl lifted through a PMOS
       follower, conducts over the whole region, in parallel with a stacked
       pair on vctrl; the taps stay at 0.35 and 0.65 vdd on the straight
       part.
     - osc bench at every corner, slope_spread_pct (own row
       tuning_linearity) at each N's band picked by the search rule; the
       model's bandwidth rows use the local slope at each N's lock point;
       tests/test_model_loop.py holds a curve with a knee.
   * - D2
     - The loop bench picked the band nearest the target and set vctrl by
       .ic, so it started at the answer.
     - high
     - The loop bench takes the band and code from the model's search and
       trim rules on its own oscillator runs, and the settling run starts
       from the preset's 0.5 vdd tap with a reference phase error.
     - loop bench at every corner: band_nN, code_nN, start_freq_error_pct,
       lock_error_ps and lock_drift_ps from the settling run.
   * - D3
     - Code 38 was hard-wired while the trim rule would pick about 22, so
       the loop and pump figures described a loop the IP never runs.
     - high
     - Unit current 0.5 vdd / Rb / 12 (about 0.83 uA at tt) so the trimmed
       code sits in the 30s; benches use the trimmed code.
     - pfdcp and loop benches print the trimmed codes at N = 12 and 19;
       spe_ps is judged at them, codes 7 and 63 printed for information.
   * - D4
     - With hold low the preset ladder floated and only off switches met
       vctrl; the leakage into the filter at 110 C was never measured.
     - medium
     - T-switches on the preset outputs whose middle nodes sit at vdd/2
       from a 2 x 100 kohm divider while idle.
     - pfdcp bench at every corner: leakage_na (own row pump_leakage, under
       30 nA), and spe_ps with the idle preset and the ring stages on vctrl.
   * - D5
     - A whole CI run took 305 CPU-minutes, about 150 minutes on a 2-core
       machine.
     - high
     - Each bench cut to its share of 160 CPU-minutes; the loop in two runs
       (behavioural settling run and ten transistor cycles); no agree bench.
     - .ci/run prints each bench run's CPU in reference units against its
       budget, and the whole run's figure (H1, I1 below).
   * - D6
     - The pump's "replica" was a follower on the dump node, with 7.5 to
       9.6% up/down mismatch and up to 27.7 ps of static phase error.
     - high
     - A quarter-size replica of the up and down sources, its middle node
       forced to vctrl by a two-pair amplifier that sets the down sources'
       gate (100 fF and 15 kohm compensation).
     - pfdcp bench at every corner: mismatch_pct (own row pump_mismatch,
       at most 2%) over 0.3 to 0.7 vdd at codes 7, trimmed and 63, and
       spe_ps; the loop's spur at every corner.
   * - E1
     - The local slope over the region where lock can fall varied 1.58
       times, more than the whole loop-gain spread the bandwidth rows allow.
     - high
     - As D1: the slope stays within 12% of its mean over 0.35 to 0.65 vdd
       at every corner, with the knee below 0.35 vdd at ss and -40 C.
     - osc bench, tuning_linearity at every corner.
   * - E2
     - A model with 0.69 or 1.40 times the loop gain passed the 20%
       agreement row, and a 0.14% start error alone failed a correct model.
     - high
     - The ten transistor cycles start from a pump-off run; the residual
       frequency error is printed and given to the model; the first two
       cycle corrections are compared on their own.
     - loop bench at every corner: step_error_pct (model_agreement) and
       correction_error_pct (own row correction_agreement), with the
       residual error printed.
   * - E3
     - Judging the static phase error at code 7 failed the row by
       construction, and cp_bias still gave a 1.25 uA unit.
     - medium
     - spe_ps at the codes the trim gives at N = 12 and 19; the bias
       follows the 0.83 uA unit.
     - pfdcp bench at every corner, spe_ps, spe_code7_ps, spe_code63_ps and
       unit_ua.
   * - E4
     - The CPU budget held only if each bench's cut was named and timed.
     - high
     - bandsel trims once per seed and starts each decision from the saved
       trimmed state; the divider runs once per N; pfdcp runs one sweep per
       code; the osc bench steps vctrl within one run per band.
     - .ci/run's cost table in reference units (I1 below). The flow's
       share of 10 CPU-minutes left the pending list when cost became a
       ratio (failures 9.2 and 9.3).
   * - E5
     - At ss the fast-end band step is near 10%, so lock could fall on the
       knee or below the floor, and a detector that allowed one count
       declared lock on a wrong frequency.
     - high
     - A check decision at the 0.35 vdd tap takes the next slower band when
       the chosen one is still faster there (the plan's check at 0.5 vdd
       moved lock a whole band step up, see section 3); lock needs a zero
       count difference over four windows; a loss of lock soon after
       calibration raises cal_fail.
     - model bench, lock_point_low and lock_point_high at every corner with
       a 1.0% detector error of either sign; logic bench cases of a loop
       stuck 1% off, a loss within the guard time, and a recalibration that
       fails the same way; the fault tests/faults/lock_within_one_count.patch.

3 Changes to the plan
=====================

The changes below were made while the blocks were designed. Each was worked
through against the failing cases above before it was kept.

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
     - bandsel bench, threshold_mismatch_pct and slow_band_errors; the
       logic's run and trim timing in the logic bench.
   * - The offset trim runs through the whole charge path: during the trim
       ref stands in for fb, each capacitor integrates its own window as in
       a decision, and the comparator's inputs are shorted only after both
       windows. Each capacitor is held at vss until its own window, the
       pump current flows into a diode between windows, and ref reaches its
       divider through a copy of the fb multiplexer's path.
     - A trim with shorted inputs ran at another common mode than a
       decision and missed the pump path's own offset, so the flip point
       stood at 1.75 to 2.59% against 1.0% (failures 4.10 to 4.14). With
       the trim through the charge path it read 0.14, 0.16 and 0.31% at tt,
       ss and ff (bandsel bench, commit d8503f2, schematic).
     - bandsel bench at every corner (threshold_pct,
       threshold_mismatch_pct, slow_band_errors) and at the crossings.
   * - The ring's tail has four parts (a fixed footer, a stacked pair on
       vctrl, and a device gated by vctrl lifted through a follower), the
       band unit is 1.72 fF switched by 2 fins a unit, no capacitor is
       fixed on the ring nodes, and the oscillator gain runs from about
       2.0 to 4.4 GHz/V over N and corner.
     - The search taps, not the window ends, set the bank's range: band 0
       must exceed 4.75 GHz at 0.6 vdd at ss and band 31 must stay under
       3.0 GHz there at ff. The fast-end step at ss stays near 9.5%, so a
       check decision is kept. With every wire load doubled, band 0 at ss
       lost that margin until the switches' junctions and the fixed
       capacitors were cut (failures 1.8 and 1.10).
     - osc bench (coverage, band_overlap, tuning_linearity); model bench
       (lock-point rows).
   * - The check decision after the search is made at the 0.35 vdd tap, not
       at 0.5 vdd, and lock detection starts 100 reference cycles after the
       loop closes, with one opening window.
     - At ss the check at 0.5 vdd took band 1 for N = 19 with a +1.0%
       detector error, so lock sat at 0.659 vdd and the bandwidth fell to
       10.9 MHz (model bench at ss, design run). At 0.35 vdd the check fires
       only where lock would leave the straight region, and in single-corner
       model runs lock fell at 0.476 to 0.575 vdd at ss.
     - model bench (lock_point_low, lock_point_high, bandwidth rows); logic
       bench band-edge cases at both taps.

   * - The PFD's dnb set stack has 4 fins a device and its up inverter 6
       and 3 fins, and the loop bench corrects the core cycles' vctrl from
       the pump-off run's own vctrl.
     - With every wire load doubled the slow dnb edge cut the pump's
       charge slope near zero skew, and the static phase error at ss read
       26.1 ps against 20 ps. The faster dnb edge then kicked vctrl further
       at the core's power-up, which the bench's correction from the
       guessed vctrl did not follow (failures 3.12 and 5.15).
     - pfdcp bench at every corner and with doubled loads; loop bench
       (correction_sign, correction_agreement); the sweeps of section 4.

4 Crossings and doubled wire loads
==================================

The benches that cover the findings above were also run outside CI at four
crossings of the specification's ranges and with every wire load doubled,
by ``make crossings`` and ``make wire_loads``. With doubled loads every row
holds at every corner (Doubled wire loads, section 3), after the band bank
was resized (failures 1.10) and the PFD's down set node made faster
(failures 3.12). At the crossings every row that was made was met. Two
runs stopped on a singular matrix in an operating point, the pfdcp bench
at slow_cold and the loop bench at fast_hot_low (Benches at range
crossings, section 3). The pfdcp bench makes its rows there since its phase
decks start from a DC path (failures 3.14), and the loop bench's cycles
mode since its idle pump does (failures 5.16); both met every row there.

5 Review of the corners, the flow and the quadrature outputs
============================================================

The landed design was read again after a clean sign-off run, and a settling
run was made with the release that the logic makes. The table below gives
each finding, its severity, the fix and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - cp_en left a flop on ref's rising edge and the PFD arms only while
       ref is low, so every close lost the enabling ref edge and started on
       a down pulse from the free-running fb edge, of up to a whole
       reference period. The benches released with ref low and fb 0.25 ns
       late, a start that the logic never made.
     - high
     - The loop is released on a phase coincidence. The trim's counts pick
       the tap held during the wait (0.5 vdd, or 0.6 vdd within about 1% of
       lock) and the side of lock. One ref flop samples fb, and cp_en rises
       and vc_hold falls on ref's falling edge after the sample flips in the
       tap's slip direction, so the first PFD event sees fb one to two slip
       steps from ref. This was chosen over a divider restart because it
       needs no change to the TSPC cells (G1) and leaves the smaller start
       (failures 5.17). The settling run, the whole acquisition and the
       model all start at the worst skew that the rule allows.
     - loop bench at every corner (release_low, the lowest vctrl after
       release, at least 0.3 vdd, with the first skew printed);
       ``make loop`` at tt, ss and ff (datasheet, section 6.4); the logic
       bench's release cases (failures 7.3); the model bench's start skews
       and waits (F10).
   * - F2
     - Lock needed four 32-cycle windows to sum to zero, which a loop up to
       0.78% off can meet, and a loss after the 1024-cycle guard
       recalibrated without limit. A loop stuck 0.2% off locked, lost lock
       about 1860 cycles later and recalibrated 14 times in 40,000 cycles,
       locked 70% of the time, with cal_fail never raised.
     - high
     - A loss after the guard is remembered, and a further loss before lock
       has held 8192 cycles without a break ends in cal_fail with cause 7,
       with recalibration on or off (failures 7.4).
     - logic bench: the loop stuck 0.2% and 0.5% off after the release,
       recalibration on and off, each ending in cause 7 within the bound
       the case states and never locked for longer; a loop drifting slowly
       in lock stays locked.
   * - F3
     - In bs_pump both pumps are on together and one current is steered
       into either capacitor, so the bench's 5% on pump A raised the common
       current and mismatched nothing. band_detector_pump_mismatch read the
       nominal figure at the crossings.
     - high
     - The 5% goes on va's steering switch (N5), the one device that
       carries one capacitor's charge alone, and the mismatched copy runs
       its own offset trim on its own netlist at every seed. The bench
       prints the copy's mean shift of the flip point (mismatch_shift_pct)
       as information (failures 4.19).
     - bandsel bench at tt, ss and ff (commit 259479e, schematic): 0.175,
       0.175 and 0.475% against 0.175, 0.150 and 0.283% nominal, mean
       shift +0.059, +0.056 and +0.026%. With 20% on the switch (a design
       run, not committed) tt read 0.325% with a mean shift of 0.214%.
       ``make crossings`` (commit 87b6a28) and ``make wire_loads`` (commit
       7a42cb5) for the bench met every row. The bench costs 1.44 times its
       former CPU at tt, which is open (failures 4.19).
   * - F4
     - Codes 7 and 63, printed for information, ran in the static phase
       error row's job pool, so one failed operating point at code 63
       stopped the pfdcp bench before it printed a row. The replica fault
       went uncaught at ss in the sign-off run of commit 23191af because of it.
     - high
     - The row's runs (the seeded current sweep and the phase runs at the
       trimmed codes, seeds 1 to 5) and the preset run print first. The
       unit current and codes 7 and 63 run after them, and one that fails
       is printed as not measured with its reason. Every phase run's
       operating point is solved from one DC path from a 0 V supply, and
       the current and leakage sweeps from their own DC paths, with no
       stepping and no second run (failures 3.14 and 3.16).
     - pfdcp bench at tt, ss and ff (commit 64674c3, schematic), where the
       replica fault failed static_phase_error at 30.82, 45.98 and 24.31 ps
       (failures 3.17), and at ss and -40 C (crossing_slow_cold_pfdcp),
       which makes its rows; tests/test_pfdcp.py runs the bench on stand-in
       runs, where a failed code-63 phase run or information current run is
       printed as not measured after the rows and a failed row run stops
       the bench.
   * - F5
     - fb reached the PFD through a strong bench driver into about 1.5 fF,
       where the chip's fb comes from div_ext's 2-fin inverter into the
       PFD, the phase selector, the logic pin and the wire, and charge was
       summed 250 ps after each edge with the rest of the period from the
       nominal leakage.
     - medium
     - fb comes through a copy of the third divider cell's modout driver
       and div_ext into fb_side_load beside the PFD under test, ref through
       the bench driver, and the net charge is integrated over whole
       reference periods of the seeded circuit. div_ext's fb driver is now
       three inverters of 1, 2 and 6/4 fins, since the 2-fin one read 27.24
       ps at ss with doubled wires (failures 2.8 and 3.17).
     - pfdcp bench (commit 64674c3, schematic): 7.03, 13.22 and 5.94 ps at
       tt, ss and ff, and 16.03 ps at ss with doubled wires; the divider
       bench at tt and ss on the new driver. The whole sign-off run makes
       the row at every corner.
   * - F6
     - ref_spur was fitted to the clk0 edges of the two reference cycles
       just after cp_en rose in the ten-cycle core run, so it judged the
       start of the pump rather than a loop in lock.
     - medium
     - The core run holds eight cycles in lock before the 0.1 ns step, now
       at edge 8, and runs to edge 16. The spur is fitted over those eight
       cycles, whose count is printed (spur_cycles). The model is compared
       from edge 6 to 16 and starts from the transistors' skew at edge 6
       and the frequency of the fb cycle that ends there (failures 5.18
       and 5.19).
     - loop bench at every corner (ref_spur, spur_cycles). In the sign-off
       run of commit 03f4307 (schematic) the spur read -67.3, -57.5 and
       -68.7 dBc at tt, ss and ff over 8 cycles each, with step errors of
       5.52, 4.66 and 4.74% and correction errors of 7.38, 6.97 and 4.91%,
       and the bench took 12.9, 12.6 and 14.7 CPU-minutes (failures 5.20).
       tests/test_loop.py plants a spur of known level in eight synthetic
       cycles and fails a window of seven cycles or garbled edges.
   * - F7
     - The loop bench built the model's filter without the vctrl load (C2
       about 200 fF) and the model bench with it (about 223 fF), so the
       agreement rows judged another model than the one behind the
       bandwidth, margin, jitter and calibration rows.
     - medium
     - One function, measure.loop_filter, reads R, C1 and C2 from the lpf
       cell of the corner's netlist, adds the vctrl load from an AC run to
       C2, prints the three values and gives them to the loop, model and
       noise benches.
     - model bench at tt, ss and ff (``signoff sim signoff/qpll.toml model
       --corner tt``, and ss and ff, commit 92a91ac, schematic), which
       printed R 12.000, 13.800 and 10.200 kohm, C1 8.8002, 9.6802 and
       7.9202 pF and C2 224.00, 242.26 and 206.74 fF, with 23.85, 22.11 and
       26.59 fF of vctrl load. The jitter estimate takes the same filter,
       and the loop bench printed the same values at each corner in the
       sign-off run of commit 03f4307.
   * - F8
     - The replica balanced a quarter-size copy of the pump, so the main
       pump's up/down error was the mismatch of two 1:4 ratios, and
       pump_mismatch was run with no seed. With seeds 1 to 5 the old pump
       read 11.06% at tt against 2%.
     - medium
     - The replica is full size. The sources, the replica's up source, the
       code diode and the follower tails are each four long devices in
       series, and the replica amplifier is four times larger. The row
       takes the worst of seeds 1 to 5 at the trimmed codes (failures 3.16).
     - pfdcp bench (commit 64674c3, schematic): 1.271, 1.161 and 1.429% at
       tt, ss and ff, 1.143% at ss with doubled wires. The pump's new gain
       is judged by the loop and model benches of the whole run.
   * - F9
     - The divider bench loaded fb with 2 fF, and the preset bench stepped
       the taps in an order the logic never uses, so the check's step from
       0.6 to 0.35 vdd, which gets 10 cycles, was never timed.
     - medium
     - fb drives fb_load (a pfd, the idle phase selector, the kit's
       BUFx8_ASAP7_75t_R and the wire). The preset deck starts at power-up
       and steps the taps in the sequencer's order with the cycles of the
       logic package, and the own row preset_settle holds the smallest
       margin in cycles at 0 or more (failures 2.7 and 3.15).
     - divider bench at tt, ss, ff and ss -40 C, every count right (commit
       e47e716, schematic); preset_settle 4.99, 2.99 and 6.45 cycles at tt,
       ss and ff and 3.39 at ss -40 C (same commit), and 4.99 and 2.99
       cycles at commit 64674c3. With the 0.5 vdd tap's select switch cut
       from 128 to 16 fins (a design run, not committed) tt read 1.59
       cycles.
   * - F10
     - The calibration time followed a schedule. The model counted lock
       windows from cycle 132 after closing, where the logic's first window
       opens near cycle 101 (3.85 us in the model against 3.73 us in the
       logic bench), and it released every case from the 0.5 vdd tap at
       fixed start phases, with no wait for the release.
     - low
     - Each case of the model is released as the logic's rule does on its
       own trim counts. The tap and the side of lock come from the counts,
       the frequency error at the tap from the band's measured curve, and
       the start skews are the least, the middle and the worst the rule can
       leave. The longest wait for the phase coincidence is added to the
       calibration time, and lock is counted from the release. A case whose
       counts read the tap on the wrong side of lock, or whose wait passes
       the logic's 256 cycles, ends in cal_fail.
     - model bench at tt, ss and ff (same runs as F7, model), with lock
       windows still opening at cycle 132: cal_time_us 4.162, 4.174 and
       4.194 us, longest waits (align_cycles_max) of 77, 80 and 85 cycles at
       N = 12, 19 and 17, each at the 0.5 vdd tap 1.35, 1.30 and 1.21% slow.
       The windows then moved to where the logic's open and the steps to
       the logic package's lengths (failures 7.5). The logic bench of commit
       0a867b6 holds the model's calibration time, from each case's own fb
       edges and wait, within one reference cycle of the logic's in all 27
       cases that lock; the model bench in the sign-off run gives the row
       (datasheet, section 6.1). tests/test_model_corner.py holds the rule's
       three outcomes on a straight curve, the wrong side and an overlong
       wait.
   * - G1
     - tspc23 and div_ext have no reset, so a divider restart needs new
       devices on the cells, and stopped TSPC nodes float and leak.
     - high
     - The release on a phase coincidence was chosen, which changes no
       circuit (F1, failures 5.17).
     - as F1.
   * - G3
     - With recalibration off a loss of lock went back to tracking, lock
       was declared again within a window or two, and a loop stuck 0.2% off
       showed locked about 90% of the time with cal_fail never raised.
     - high
     - The rule of F2 holds with recalibration off as well.
     - logic bench, the stuck cases with recalibration off.
   * - G4
     - Released the logic's way, the ten transistor cycles would start with
       a skew of two to four times their 0.1 ns step, and eight more cycles
       for the spur would add 60 to 80% to their CPU.
     - medium
     - The release rule binds the settling run, the whole acquisition and
       the model's start skews. The ten transistor cycles stay started in
       lock, a start that the logic never makes, as the datasheet says in
       sections 6.1 and 14.5. The spur's eight cycles of lock come before
       the phase step in the same run (F6).
     - the loop bench's CPU at each corner in the whole sign-off run
       (datasheet, section 12.1).

6 Review of the release and lock-detector work
==============================================

The landed release, lock rule, spur window and single model were read
against the plan and measured in a clean-clone run. The table below gives
each finding of that review, its severity, the fix and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Cost was judged in CPU-seconds, which moved 1.3 to 2.3 times between
       runs of the same code (146 and 217 CPU-minutes for commits 670a9f7
       and 1141487, 92.0 for 4c99de8 on a quiet host), so the pending
       list's flow_cpu and cpu_budget described the host and sent work into
       time the host had added.
     - medium
     - Cost is a ratio measured in one run (I1 below): each bench's CPU
       over that of a fixed reference deck timed before and after the
       benches, with ngspice's counts and the router's passes printed
       beside it. flow_cpu and cpu_budget are off the pending list.
     - .ci/run's cost table (``python3 -m benches.cost report``), with
       tests/test_cost.py, tests/test_sim.py (counts) and
       tests/test_flow.py (router passes and nets). The baseline is the
       run of commit 4c99de8 (doc/data/cost_baseline.json). The sign-off
       run of commit 06d1f83 on the same host found pfdcp, bandsel, divider
       and the flow over it, each grown since (failures 2.9, 3.19, 4.20 and
       9.3), and that of commit 79b698e met every budget (datasheet,
       section 12.1).
   * - H2
     - In its acquisition mode the loop bench made no core-cycle rows, so
       ``signoff sim`` failed there every time, and ``make loop`` returned
       0 whenever the log held lock_error_ps, met or not.
     - medium
     - Once locked, the acquisition steps the reference by 0.1 ns, and the
       counts, signs and the model's agreement are judged over eight cycles
       of real lock and the eight after the step. The target exits with
       signoff's status, with no grep after it (failures 5.22).
     - ``make loop`` at tt on commit da5f750 met every row of the loop
       bench and exited 0 (datasheet, section 6.4). tests/test_loop.py
       holds the acquisition's step edges, the lock window before the step
       and the cycles judged after it.
   * - H3
     - The bandwidth and phase-margin rows came from a continuous loop gain
       with a half-period delay for the sampling, which put the bandwidth
       about 13% high and the margin 5 to 6 degrees low against the loop as
       sampled, so bandwidth_low kept 4% of margin at the crossings.
     - high
     - The rows come from the per-cycle loop (the filter's state over one
       reference period, the pump's charge at each edge), the continuous
       form is printed beside them, and K = 187 sets 15.5 MHz in that loop
       (failures 8.7).
     - tests/test_model_loop.py against fracpll 0.7.0's sampled_open_loop
       and sampled_margins, the second-order closed forms of a slow loop,
       and the transistor core's step at tt and ff (tests/cases/loop_step_*.txt);
       the model bench at every corner in the sign-off run and at the four
       crossings (doc/corners.rst).
   * - H4
     - At ss and -40 C the jitter estimate's reset run found no operating
       point (every node NaN at the first time point, a time step too small
       at the reference driver's inner node), so the model bench exited 1
       and signoff gave every model row as not measured there. The model
       bench was not among the crossing benches, so this was never seen.
     - high
     - The reset run's operating point is solved by Newton alone from the
       node voltages at the end of a DC path from a 0 V supply, with the
       phase decks' 10 Gohm shunts on the PFD's stacked nodes and no
       stepping, as in the pump sweep and the phase decks (failures 6.7).
       The model bench is one of the crossing benches.
     - model bench at ss and -40 C (``signoff sim signoff/qpll.toml model
       --corner ss --at temp=-40``, at 0.665 V and with ``--at vdd=0.735``,
       commit 3db5d1b, schematic and model): every row made and met,
       jitter 1.37024 and 1.23503 ps, where commit 4877cf8 made none at
       0.665 V. At tt every row equalled that commit's, jitter 1.35557 ps,
       but for bandwidth_low 14.1734 against 14.1730 MHz, the bench's
       spread between runs (failures 8.6). tests/test_noise.py holds the
       path and transient decks and fails a garbled path, and
       tests/test_sweeps.py holds the model bench's crossing runs and a
       stopped run, which fails. ``make crossings`` with the model bench at
       commit bcf972c made and met every model row at the four crossings
       (doc/corners.rst), and the model bench at ss, -40 C and 0.735 V met
       every row at commit f6e63e2 (jitter 1.098 ps).

7 Review of the corrector plan and the cost budget
==================================================

The corrector's plan and the cost budget were read against the
specification and the landed ring, buffers, quad bench and register block.
The finding on the cost budget is below. Findings I2 to I5 concern the
duty-cycle corrector, which is not built yet, and are covered with it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1
     - Budgets in Newton iterations do not grow with a deck: corrector
       cells add 15 to 45% to the core's cost an iteration while its count
       passes, and a second mode of the quad bench doubles its decks.
     - high
     - Each bench's CPU is judged in units of the reference deck
       tests/cases/cost/reference.sp, timed by .ci/run before and after the
       benches, against its figure in the run of commit 4c99de8 plus 25%;
       the whole run within 1.5 times that run's sum. A deck that grew
       records its figure and reason in a failure note and in
       doc/data/cost_grown.toml (failures 2.9, 3.19, 4.20 and 9.3).
     - .ci/run prints each run's units, budget and counts and the whole
       run's figure, and fails on a run over its budget unless the pending
       list names it. In the sign-off run of commit 79b698e the whole run
       took 503.7 units against a budget of 637.9, and every run met its
       own budget (datasheet, section 12.1).

8 Calibration over temperature
==============================

The finding below concerns use after a calibration.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - Calibrated at ff and -40 C, its bands reached neither 3.0 nor 4.75
       GHz at 110 C (schematic, outside the benches).
     - medium
     - Datasheet section 4.1 says to recalibrate after a large temperature
       change.
     - No bench moves temperature after calibration.
