.. ---------------------------------------------------------------------------
.. failures.rst: design failures met, with cause and fix
.. ---------------------------------------------------------------------------

===============
Design failures
===============

Each failure met while designing is listed with its cause and its fix. They
are grouped by block in the order the blocks were built. The figures in these
notes are from the schematic (or the model, where section 8 says so), in the
block's own bench run at the corner named while it was designed, unless a
note names the sign-off run that the README's results come from.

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

1.6 Flat tuning below 0.37 vdd
   Cause: the only control device was gated by vctrl and is off below its
   threshold (0.26 to 0.3 V), while the lock region starts at 0.23 to
   0.26 V. Fix: a PMOS follower lifts vctrl onto a second control device
   that conducts over the whole region, in parallel with a stacked pair on
   vctrl.

1.7 Neither control path straight alone
   Cause: in single-band ring runs the lifted device alone fell off at the
   top at tt and cold, and the direct device alone was convex. Fix: the
   stacked pair's knee in mid-range fills the top, and the shares are
   balanced between ss and tt, which gives a slope spread of 8.4 to 9.3%.

1.8 Bank trimmed to the window ends
   Cause: a bank sized from the window-end rows left band 31 at about
   3.15 GHz at the 0.6 vdd search tap at ff, so the search for N = 12 ended
   at band 31 still fast. Fix: a 1.65 fF unit with 1.5 fF fixed on each node,
   so band 0 at ss exceeds 4.75 GHz and band 31 at ff stays under 3.0 GHz at
   the search tap. The fixed capacitors were removed in 1.10.

1.9 Oscillator bench over its CPU share
   Cause: a run a point took 601 CPU-seconds at tt with the new ring. Fix:
   vctrl stepped within one run a band, the frequency from the edges of all
   eight nodes over 1.5 cycles a level, and two short pilot runs to size the
   others.

   Later the band runs left out the check tap (0.35 vdd), which the search
   reads only on the band where it ends for each N. The sweep of that band
   holds the tap, so the check is read there, and a band that the check
   moves to gets a sweep of its own. At tt, ss and ff the check moved no
   band, so the bench made its 52, 50 and 52 runs with 24.8, 38.7 and
   16.2 ns less simulated time. The next table gives the counts of the old
   and new bench, run back to back at each corner (signoff sim
   signoff/qpll.toml osc, commits f420a8f and 27047e7, each with a
   temporary rusage line in its decks, load average 2.1 to 5.3, schematic).

   ======  =================  ===================  ================
   Corner  Time points        Newton iterations    CPU-seconds
   ======  =================  ===================  ================
   tt      35898 to 31677     136949 to 120444     212 to 202
   ss      37739 to 32312     132228 to 112830     235 to 201
   ff      36843 to 32806     143421 to 127637     262 to 227
   ======  =================  ===================  ================

   The 0.3 vdd level now comes first in its run, and the fast bands read it
   up to 0.06% lower at tt and 0.25% lower at ss. The least overlap
   therefore moved from 59.86 to 59.97% at tt and from 58.28 to 58.67% at
   ss. The old bench's band and sweep runs read one operating point 0.05 to
   0.08% apart at tt and 0.09 to 0.22% apart at ss, so these moves lie
   within the table's own resolution. The sweeps are now sized without the
   check tap, and the slope spread moved from 9.06 to 8.83% at tt. The old
   bench with every window shifted by 10 ps gave 8.97%, with one N's figure
   0.24 points off (osc bench at tt on commit f420a8f with a first settle
   of 0.21 ns, schematic), so the spread resolves about a quarter of a
   point. Every band pick was unchanged.

1.10 Band range with doubled wire loads, open
   Cause: at ss with every wire load doubled, band 0 runs under 4.25 GHz at
   the 0.6 vdd search tap and at 4.36 GHz at the top of the window, so the
   search for N = 17 to 19 ends at band 0 still slow and the oscillator,
   pump and model benches stop. About 2.3 fF of each ring node's load is
   estimated wire, and the bank's range was set with it at 1x at both ends
   (band 31 at ff is 5% under 3.0 GHz at the search tap). Removing the
   1.5 fF fixed node capacitors (trial commit 9a95355, reverted) reached
   N = 18 but not 19. A second trial widened every ring-stage device by
   4/3, the start devices from 12 to 16 fins, and the band unit to 2.5 fF
   without the fixed capacitors. It met every osc row at tt, ss and ff at
   1x and 2x (band 0 at 5.41 GHz at the ss search tap with doubled loads,
   band 31 at 2.69 GHz at ff), and the model rows at all six points
   (signoff sim osc and model, design runs, schematic). It was not kept,
   because the pfdcp bench at tt then stopped on a singular matrix at the
   ring's lifted node in one phase run's operating point, and at ss with
   doubled loads the static phase error read 26.1 ps against 20 ps (4.7 ps
   of it from the doubled wires between the PFD and the pump, Doubled wire
   loads section 3.2).
   A third trial (commit 1439ab0) left the ring stage and the start cell as
   they were and took capacitance off band 0 alone. The loads on one ring
   node were first estimated by .ac at 1 GHz at ss with doubled loads, band
   0, with the node stepped across the supply and the nodes that move
   against it driven in antiphase, as the mean over the swing (a deck
   outside the benches, schematic). The table below gives the estimate in
   fF, for the ring as built and for the trial.

   ====================================================  ========  =====
   Load on one ring node                                 As built  Trial
   ====================================================  ========  =====
   Driving stage's drains and keepers, 0.3 fF wire       5.20      5.20
   Next stage's gates, 0.3 fF wire                       2.78      2.78
   Output buffer, 0.3 fF wire                            1.28      1.28
   Start cell on half of the nodes (mean), 0.3 fF wire   0.38      0.38
   Five band cells off, 3.0 fF wire                      6.18      5.19
   Fixed capacitor                                       1.65      0
   Wire between blocks                                   2.00      2.00
   Sum                                                   19.5      16.8
   ====================================================  ========  =====

   About 6 fF of the 19.5 fF is wire at 2x. The bottom-plate wire of each
   idle band cell counts in full, since it sits in series with a MOM
   capacitor many times larger. The off switches add about 1.0 fF for each
   fin a unit, 3.1 fF at 3 fins, in proportion to each bit's fins, so the
   8- and 16-unit bits carry 24 of the 31 units of it and fewer fins on the
   small bits alone would remove under a quarter. N = 19 needs band 0 above
   4.75 GHz at the 0.6 vdd search tap, and 4.80 GHz with the model's 1%
   detector error. Band 0 ran at 4.21 GHz there, so it had to become at
   least 14% faster, while band 31 at ff (2.85 GHz at that tap) had to stay
   under 2.97 GHz. Short staircase runs on the oscillator bench's decks
   gave the frequencies in the next table, band 0 at ss with doubled loads
   and band 31 at ff with single loads, both at the search tap, in GHz
   (schematic).

   ==============  =============  =========  ======  =======
   Fixed cap (fF)  Fins a unit    Unit (fF)  Band 0  Band 31
   ==============  =============  =========  ======  =======
   1.5             3              1.65       4.21    2.85
   0               3              1.65       4.64    2.92
   1.5             2              1.65       4.45    2.89
   0               2              1.65       4.94    2.96
   0               2              1.72       4.93    2.86
   1.5             1              1.65       4.73    3.01
   0.75            1              1.65       5.00    3.06
   0               1              1.65       5.29    3.10
   0               1              1.80       5.29    2.90
   ==============  =============  =========  ======  =======

   The unit moves band 31 alone, so the ratio of the two columns decides.
   The trial takes 2 fins a unit on every bit, a 1.72 fF unit and no fixed
   capacitor, the smallest change found that clears both ends. One fin a
   unit with a 1.80 fF unit has more margin at ss but three times the
   on-resistance, and it was not run through the benches. The ring's
   devices are unchanged, so the pump and the loop see the same stage and
   only the band that each N picks moves.

   With doubled loads at ss the trial met every row of the osc, divider
   and model benches (signoff sim signoff/qpll.toml BENCH --corner ss --at
   wire_scale=2, commit 1439ab0, schematic). Band 0 ran at 4.93 GHz at the
   search tap and 5.19 GHz at the top of the window (coverage_high), every
   N from 12 to 19 found a band (band 0 for N = 19), the overlap was 63.7%,
   the slope spread 9.38%, the divider counted without error at 5.12 GHz,
   and the model's lock points lay between 0.442 and 0.585 of vdd. At tt and
   ff with doubled loads the osc and divider rows, and the model's at tt,
   were met as well, with band 31 at ff at 2.75 GHz at the search tap. The
   next table compares every row of the osc, divider, pfdcp and model
   benches, and of the loop bench in its cycles mode (LOOP_RUN=cycles), at
   single loads with the README's results from the sign-off run of commit
   9b4c8b9 (loop figures there from the whole run). Every row was met, and
   no run at single loads stopped on a singular matrix (commit 1439ab0,
   schematic, model for the model rows).

   ======================  ==================  ======================
   Row                     9b4c8b9 tt/ss/ff    Trial tt/ss/ff
   ======================  ==================  ======================
   coverage_low            1.51/0.94/2.44      1.51/0.94/2.45 GHz
   coverage_high           7.52/5.28/10.49     8.99/6.43/12.30 GHz
   band_overlap            64.9/63.8/65.3      59.9/58.3/60.6 %
   tuning_linearity        9.1/9.3/8.4         9.06/9.39/8.44 %
   ring_start              0/0/0               0/0/0
   divider_range           0/0/0               0/0/0
   static_phase_error      11.5/15.0/10.0      11.46/15.21/10.08 ps
   preset_hold             0.08/1.23/0.46      0.08/1.23/0.46 mV
   pump_mismatch           0.14/0.31/0.09      0.14/0.31/0.09 %
   pump_leakage            0.50/2.76/0.78      0.50/2.76/0.78 nA
   bandwidth_low           13.6/15.3/13.5      14.3/14.3/14.4 MHz
   bandwidth_high          15.9/16.7/16.0      16.1/16.4/16.2 MHz
   phase_margin            65.0/64.4/64.3      64.9/64.5/64.2 deg
   jitter                  1.45/2.03/0.92      1.47/2.12/0.98 ps
   lock_point_low          0.517/0.475/0.511   0.454/0.479/0.522
   lock_point_high         0.616/0.575/0.618   0.589/0.612/0.598
   ref_spur                -54.5/-52.8/-57.8   -51.3/-51.7/-50.3 dBc
   model_agreement         8.1/6.8/8.6         9.9/7.8/7.5 %
   correction_agreement    12.8/11.1/7.6       14.0/15.4/9.1 %
   ======================  ==================  ======================

   Three runs with doubled loads still fail, none of them in the ring. The
   pfdcp bench at ss read a static phase error of 26.06 ps against 20 ps,
   worst at code 27, seed 2, at 0.7 vdd (+26.1 ps, +3.3 ps with single
   loads), and -25.0 ps at seed 4 at 0.3 vdd. The second trial's ring read
   the same 26.1 ps, and the ring enters that bench only through the
   trimmed codes and the control devices on vctrl, so the figure belongs to
   the pump and PFD at ss with doubled loads. At tt and ff with doubled
   loads the same bench read 16.1 and 14.3 ps. That phase deck (code 27,
   seed 2) was run again with the loads doubled in parts (schematic,
   outside the benches). At 0.7 vdd the net charge rose by 13.9 aC for
   each ps of skew with single loads, by 5.4 with every load doubled and
   by 1.7 with only up, upb, dn and dnb doubled, against 18.7 uA of pump
   current. The line through the bench's two skews of 10 ps either side
   then crosses zero far out, at +26.1 and +84.6 ps. Doubling only the
   leaf cells' own wires gave +10.7 ps, and doubling only ref and fb or
   the control and filter nets left the figure at +3.3 to +3.5 ps. The
   pump's gain near zero skew at the top of the window therefore falls
   with slower edges on the four nets between the PFD and the pump. The loop bench's cycles mode
   at ss read a correction agreement of 20.6% at N = 12 against 20%, the
   transistor skew trailing the model's by 8 to 10 ps in every cycle after
   the step, which fits that offset. The model bench at ff stopped on a
   singular matrix at xcp.anl in its pump run at code 33, a code the trim
   rule gives at ff with doubled loads on this ring. That deck holds the
   pump alone, and run again with single loads it warned the same, so the
   pump sweep at code 33 needs the treatment of 5.14.
   The trial is kept on its branch, since every row at single loads was met
   and the band search finds N = 19 at ss with doubled loads. Open: the
   pump's static phase error and the loop's correction agreement at ss with
   doubled loads, and the pump sweep at code 33. Note 3.12 gives a PFD trial
   for the first two and note 8.5 the fix of the third.
   The runs of the ring as built are in Doubled wire loads, section 3.1.

1.11 First settle of 0.1 ns
   Cause: with the check tap left out of the band runs (1.9), the wait
   before a staircase's first level was also cut from 0.2 to 0.1 ns. From
   its initial levels the ring at band 0 rings for about 0.4 ns and then
   creeps up by about 0.05% a nanosecond (band 0 held at 0.3 vdd for 2.5 ns
   at tt, a deck outside the bench, schematic). Band 0 read 0.21% low at
   0.3 vdd against 0.06% with the 0.2 ns wait, and the least overlap moved
   from 59.86 to 60.17% against 59.97% (osc bench at tt on commit f420a8f
   with the changes, schematic). Fix: the first settle stays at 0.2 ns.

1.12 Band runs short of 50 steps a cycle, open
   Cause: a band run's step is sized from a frequency estimated from the
   pilot runs, which reads about 5% slow at the fastest level, so that
   level gets 46 to 49 steps a cycle instead of 50 (band 5 at tt, 46.3;
   osc bench on commit 27047e7, schematic). Not fixed: steps sized for a
   frequency 10% above the estimate would add about a tenth of the band
   runs' time points and move the fastest levels, and that has not been
   run.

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

2.4 fb next to a ring edge
   Cause: at tt the divider's delay is about one ring period, so fb lands 1
   to 2 ps after a rising ring edge and a short run ended between them. Fix:
   the count uses whichever ring edge sense lies farther from the fb edges.

2.5 Start-up fb edge at ss
   Cause: an fb edge 30 ps after start came before the first counted ring
   edges. Fix: such an edge is skipped.

2.6 Divider bench CPU
   Cause: each count run was long enough for its first counted fb edge to
   come a whole fb period after start, but that edge comes within a few
   ring cycles of start. Up to 20 ring cycles then ran after the last
   counted edge (N = 19 at tt ran to 11.47 ns with its fifth counted edge at
   9.14 ns). Fix: the run pauses at each rising fb edge from one ring cycle
   after start and ends two ring cycles after the fifth, with the old length
   as its limit. In a scratch deck, resume started a finished run again from
   zero, so a pause within half a step of the limit ends the run. Each pause
   restarts the step control, which moved the ring's edges by up to 0.2 ps.
   The next table gives the counts of the old and new bench, run back to
   back at each corner (signoff sim signoff/qpll.toml divider, commits
   f420a8f and 27047e7, each with a temporary rusage line in its decks,
   load average 2.7 to 4.9, schematic).

   ======  =================  ===================  ================
   Corner  Time points        Newton iterations    CPU-seconds
   ======  =================  ===================  ================
   tt      14900 to 13440     62716 to 56327       176 to 171
   ss      14758 to 12908     60960 to 53384       183 to 177
   ff      15072 to 13975     66033 to 60461       206 to 197
   ======  =================  ===================  ================

   Every count was unchanged. The power is a mean from start to the end of
   the run, and it moved from 30.50 to 30.62 uW at tt, from 19.94 to
   20.01 uW at ss and from 47.30 to 47.71 uW at ff. The old runs cut at the
   new ends give the same moves within 0.02%, so they come from where in
   the fb cycle a run ends. The lowest input frequency moved by 0.004, 0.001
   and 0.035% at tt, ss and ff, against the 0.026% by which the nine old
   runs at ff differ.

2.7 fb loaded by a capacitor
   Cause: the divider bench loaded fb with 2 fF beside its 1 fF wire, in
   place of the stages that fb drives (Design review, F9). Fix: fb drives
   fb_load, which holds a pfd instance with ref from the bench driver at
   250 MHz and cp_en held high as in lock, the band detector's phase
   selector idle as in the chip (run and trim low, its dividers' outputs at
   their reset levels), the logic's input buffer and the 1 fF long-net wire.
   The routed logic puts the kit's BUFx8_ASAP7_75t_R on fb, and the bench
   takes it from the kit's schematic netlist, converted for ngspice (N
   instances, no width, the project's junction and mismatch terms). The
   kit's extracted netlist of the cell was not used. It draws each finger
   as a device with its wiring, five times the devices for about 0.2 fF on
   the input pin, which the long-net wire stands for. fb_side_load is the
   same load without the PFD, for a bench whose PFD is under test.

   In input-charge runs at tt (nominal devices, schematic) the load took
   1.36 fC for a 0.7 V rise with cp_en low and 1.51 fC with it high, 1.95
   and 2.16 fF, against the 3 fF it replaces, and doubling the wire loads
   added 1.30 fF. The next table gives the divider bench on the real load
   (signoff sim signoff/qpll.toml divider, commit e47e716, load average 4.6
   to 6.1, schematic) beside the sign-off run of commit 1141487 on the old
   one.

   ==========  ============  ===================  =================
   Corner      Errors        Lowest input (GHz)   Power (uW)
   ==========  ============  ===================  =================
   tt          0 and 0       8.8742 and 8.8715    30.19 and 30.62
   ss          0 and 0       6.3519 and 6.3508    19.64 and 20.01
   ff          0 and 0       12.131 and 12.135    47.14 and 47.71
   ss, -40 C   0             7.3736               20.76
   ==========  ============  ===================  =================

   The divider's power fell by 1.2 to 1.9%, since its output stage charges
   the lighter load. The bench's CPU grew with the 96 devices of the load.
   The run at N = 19 at tt grew from 685 to 947 circuit equations, with
   1708 against 1679 time points and 7196 against 6962 Newton iterations.
   Run side by side at tt with a copy of commit e77481f, the bench took
   180.5 CPU-seconds against 124.1 (load average 5.2 to 6.6), and in runs
   seven minutes apart 172.1 against 133.2 (load average 1.1 to 5.2), so
   about 1.3 to 1.45 times its cost on the old load.

2.8 fb driven by a 2-fin inverter
   Cause: with fb from the real stages into its real load (failures 3.17),
   div_ext's 2-fin output inverter gave slow fb edges at the PFD, and the
   static phase error read 27.24 ps at ss with doubled wire loads against
   20 ps (signoff sim signoff/qpll.toml pfdcp --corner ss --at
   wire_scale=2, commit 64674c3 with div_ext of commit e77481f, schematic).
   Fix (attempt 1): fb is driven by three inverters of 1, 2 and 6/4 fins,
   which taper from the flop's node to the load. The same run then read
   16.03 ps. In the divider bench (commit 64674c3, schematic) every count
   was right at tt and ss, with the lowest input at 8.874 and 6.352 GHz and
   power of 31.09 and 20.29 uW, 3.0 and 3.3% above the runs of commit
   e47e716 in 2.7, in 197 and 199 CPU-seconds.

2.9 Divider bench grown by its real load
   Cause: with fb loaded by its next stages (2.7, Design review, F9), the
   divider bench took 7.85, 7.49 and 8.61 reference units at tt, ss and
   ff in the sign-off run of commit 06d1f83 (.ci/run on a clean clone,
   schematic), against 5.68, 5.34 and 6.09 for commit 4c99de8 in its run
   of the same day (1.38 to 1.41 times). That is over the 25% that a bench
   may grow on the baseline. The run's ngspice counts were 57705, 54391 and
   62058 Newton iterations, with 957 equations in the largest deck. Fix:
   none to the bench, since the load is the chip's. The figures of that
   run stand as the bench's base in doc/data/cost_grown.toml, and its
   budget is 25% above them.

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

3.6 Static phase error at ss
   Cause: the first pump's follower held only the dump node, so up and
   down differed by 7.5 to 9.6%, and with mirror mismatch the error reached
   27.7 ps at ss. An integrating servo never settled and 160 nm mirrors did
   not help. Fix: a quarter-size replica of both sources, forced to vctrl by
   an amplifier that sets the down sources' gate (3.7, 3.8); 320 nm mirrors.

3.7 Replica amplifier swing
   Cause: a five-transistor amplifier driving the down gate directly could
   not reach its 0.21 V at code 7 with vctrl high, because its output floor
   follows the pair's tail. Fix: an n pair and a p pair whose currents are
   mirrored onto the gate.

3.8 Replica loop stability
   Cause: with a plain 100 fF Miller capacitor the replica loop rang at ss,
   code 7. Fix: 15 kohm in series with it.

3.9 Preset leakage into the filter
   Cause: with the ladder floating the idle preset put 240 nA into vctrl and
   C1 at ss. Fix: T-switches whose middle nodes are held at vdd/2 while idle
   (under 3 nA).

3.10 Unit current against code
   Cause: the DAC and diode drain voltages move with code, so the unit was
   6.7% high at code 7 with 160 nm mirrors. Fix: 320 nm mirrors; the spread
   narrowed to about +6% and -4% at ss and is printed as unit_error_pct.

3.11 Operating points of the pfdcp decks
   Cause: at ff a plain Newton pass left the PFD's reset pull-up singular,
   DC sweeps from 0 V warned of a singular matrix, and ring-load devices
   with all terminals grounded were singular. Fix: noopiter with 10 Gohm
   shunts in the phase runs, sweeps inside the control window, and whole
   ring stages as the vctrl load. The loop bench's pump run met the same
   sweep fault later (5.13).

3.12 Pump gain near zero skew with doubled wire loads
   Cause: dnb is the down flop's set node itself (3.1). It was pulled up by
   2 fins and down through two stacked devices of 2 fins, and it drives the
   16-fin down dump switch, the dn inverter and the wire to the pump. In the
   pfdcp bench's phase deck at ss with doubled loads (code 27, seed 2, 0.7
   vdd, schematic) its leading edge took 48.5 ps from 20 to 80% of the
   supply, 30.0 ps with single loads, against 24 to 33 ps on up, upb and
   dn. The net charge then rose by 5.4 aC for each ps of skew instead of
   13.9, and the static phase error read 26.06 ps against 20 ps (1.10).
   Trial (commit 26b392c, reverted in 586e65a and kept again later): 4 fins for each device of
   the dnb stack (Nd4, Nd5 and Nd6), and 6 and 3 fins for the up inverter
   (Nu7 and Nu8), which drives the 24-fin up dump switch, the upb
   inverter, the reset gate and the wire.

   The trials were run on the bench's own phase decks, outside the bench,
   at ss with doubled loads over the bench's keys (codes 27 and 29, seeds 1
   to 5, 0.3, 0.5 and 0.7 vdd, schematic). The next table gives the worst
   zero-charge skew and the range of the charge's slope for each sizing.

   ==========================================  ==========  =============
   Sizing                                      Worst (ps)  Slope (aC/ps)
   ==========================================  ==========  =============
   As built                                    26.06       4.2 to 14.1
   dnb stack of 3 fins                         19.43       11.0 to 18.3
   dnb stack of 4 fins                         17.32       13.1 to 19.9
   dnb stack of 6 fins                         15.33       14.1 to 20.6
   dnb and uset stacks of 4 fins               18.48       12.6 to 19.4
   dnb stack of 4, up inverter 6/3 (trial)     12.92       12.4 to 19.6
   Same with the upb inverter 6/3              15.86       12.4 to 17.7
   dnb stack of 4, up inverter 8/4             10.83       12.2 to 19.6
   Four output inverters 8/4, dnb stack of 2   no zero     falling
   ==========================================  ==========  =============

   Larger output inverters with the dnb stack left at 2 fins made the fault
   worse, and at code 27, seed 2 the net charge no longer rose with skew at
   0.7 vdd, which points to the slow dnb edge. The 8/4 up inverter read
   less there, but code 7 (printed for information) read 28.0 ps at
   0.7 vdd against 24.0 with the 6/3 inverter, and it was not run at the
   other corners. With the trial's sizes the reset pulse at tt, code 30,
   nominal devices and 0.5 vdd is 43.8 ps wide against 47.4 ps before, and
   77.2 ps against 85.3 ps at ss with doubled loads. At half the supply dn
   now rises 22.0 ps after fb and upb falls 30.6 ps after ref at tt (31.6
   and 32.5 ps before), while the zero-charge skew with nominal devices
   moved from -4.9 to -2.2 ps. The crossings at half the supply therefore
   do not show where the p and n switches conduct, and the charge balance
   that the bench measures is the match that counts.

   The next table compares the pfdcp rows of the sign-off tool's design
   runs as built (commit 1439ab0, note 1.10) and with the trial (commit
   26b392c, signoff sim signoff/qpll.toml pfdcp --corner C with and
   without --at wire_scale=2, schematic). Every row was met at every point.

   ==================  =================  =================  ==================
   Row (tt/ss/ff)      1x as built        1x trial           2x trial
   ==================  =================  =================  ==================
   static_phase_error  11.46/15.21/10.08  6.77/9.53/6.26     9.34/12.92/9.24 ps
   preset_hold         0.08/1.23/0.46     0.08/1.23/0.46     0.08/1.24/0.46 mV
   pump_mismatch       0.14/0.31/0.09     0.14/0.31/0.09     0.14/0.31/0.09 %
   pump_leakage        0.50/2.76/0.78     0.50/2.76/0.78     0.50/2.76/0.78 nA
   ==================  =================  =================  ==================

   With doubled loads the static phase error had read 16.14, 26.06 and
   14.35 ps at tt, ss and ff as built. In the loop bench's cycles mode at
   ss with doubled loads the trial read a correction agreement of 13.6%
   against 20.6% as built, with a step error of 6.0%, a spur of -48.9 dBc
   and 2.35 mW. The whole loop bench at tt met every row (lock 2.41 ps,
   lock_settled 0.35 ps, spur -54.2 dBc, 2.81 mW, step error 8.4%,
   correction error 12.5%), and so did the cycles mode at ff. At ss with
   single loads the cycles mode failed correction_sign, with 3 cycles
   against 0.

   That failure comes from the loop bench's start, not from the loop. The
   pump-off run starts the core with every node at 0 V, and while the PFD
   and the pump come up their outputs pass through states with a switch on.
   With the faster dnb edge the down part of that start is shorter, so at
   ss, N = 19, vctrl rose 6.6 mV in the first 0.3 ns against 2.8 mV as
   built, and it was still 0.3484 V at 3 ns against 0.3467 V. The run's
   frequency, counted from 3 to 6 ns while vctrl relaxes towards C1, is
   taken as the frequency at the lock-point guess, so the corrected vctrl
   came out 1.1 mV lower than as built. The start residual doubled (-2149
   and -2778 ppm at N = 19 and 12, against -1042 and -1421 ppm as built),
   fb drifted by 7 to 9 ps a cycle, the loop carried fb up to 36 ps past
   ref after the step, and three cycles that began more than 25 ps past ref
   moved it further out. The model's skews, started from the same residual,
   did the same (correction agreement 11.4%). The residual grew at the
   other points too (N = 19 and 12: -1666 and -1959 ppm at tt against -856
   and -1178, -1036 and -825 at ff against -574 and -341, and -2110 and
   -1994 at ss with doubled loads against -649 and -334), but there no
   judged cycle began past the sign rule's floor of 25 ps. A copy of commit
   3fad3b3 whose loop bench bases that correction on the pump-off run's
   mean vctrl from 3 to 6 ns instead of the guess (not committed) met every
   row of the cycles mode at ss: residual -86 and -163 ppm, no sign error,
   a correction agreement of 15.7%, a step error of 5.6%, a spur of -56.7
   dBc and 2.34 mW, in 340.5 CPU-seconds (load 5 falling to 2.4).

   Fix: the trial's sizes are kept, and the loop bench's pump-off
   correction starts from the run's mean vctrl over the counted window
   (note 5.15). The rows of the trial were then judged again in the sweeps
   and the sign-off run that the datasheet names.

3.13 Singular matrix in a phase run of a planted fault
   Cause: in the sign-off run of commit 23191af the pfdcp bench on the copy
   with the planted replica fault (tests/faults/replica_up_source_quarter.patch)
   stopped at ss on a singular matrix at an inner node of a ring stage of
   the vctrl load, in the phase run at code 63 with nominal devices, so the
   static phase error could not fail there and the fault was not caught.
   The same warning stopped the bench at ss and -40 C in the crossings at
   code 33, seed 5. Both came with the PFD of 3.12. The phase deck has 10
   Gohm shunts and skips the plain Newton pass, which leaves the PFD's reset
   pull-up singular at ff. Fix: a phase run whose gmin stepping meets a
   singular matrix is run once more with the Newton pass first, and that
   run must be clean too. On the patched copy the pfdcp bench at ss then
   read 47.1 ps against 20 ps, so the fault fails its row there, and at ss
   and -40 C the seed-5 run passed on its second run (signoff sim, commit
   6470807 with this change, schematic). At ss and -40 C the code-63 run
   then failed its operating point in gmin and source stepping, so that
   crossing stays open.

3.14 Cold operating points of the phase decks
   Cause: with the second run of 3.13 the pfdcp bench still stopped at ss
   and -40 C. The code-63 run with nominal devices failed its operating
   point at 0.7 vdd in dynamic and true gmin stepping, source stepping and
   ngspice's transient operating point (signoff sim signoff/qpll.toml pfdcp
   --corner ss --at temp=-40, commit f8debd3, schematic), after the seed-5
   run at code 33 had needed its second run. Each of the deck's three
   transients started from a cold operating point, as the pump sweep's
   analyses did before 8.5, and codes 7 and 63, printed for information,
   ran in the row's pool, so that one run stopped the bench before it
   printed any row (Design review, F4).

   The trials were run outside the bench on that run's deck at code 63.
   ngspice's transient operating point alone (20 ps steps for 30 ns from
   0 V, no Newton pass and no stepping) finished, but it left the pump bias
   off, with its sense node at 0 V against 0.332 V in the cold operating
   point at 0.3 vdd, the pump's nodes up to 0.31 V away and 196 uA into
   vctrl at time zero, in 28.8 CPU-seconds for the three levels. A settling
   ramp inside each 0.95 ns transient would need far longer. A DC sweep from
   a 0 V supply followed by the transient in the same run did not help,
   since the transient's Newton pass, with stepping off, again failed at
   every level. The same sweep as a run of its own, with its node voltages
   at each level given to that level's transient deck as node sets, let the
   Newton pass converge at all three levels without stepping. At 0.3 and
   0.5 vdd, where the cold operating point had converged, the zero-charge
   skews before the leakage is added read -3.8735 and -2.8905 ps either
   way, within 2e-6 ps, and at code 32, seed 1 all three levels agreed
   within 5e-6 ps. Node sets taken from the path at 0.4 vdd gave the
   0.5 vdd deck the same answer, so the operating point is the deck's own,
   not the node sets. At code 33, seed 5 the path's node voltages at
   0.7 vdd lay within 18 uV of the transient's operating point, so both
   decks draw the same device offsets.

   Fix: each code and seed first runs the path. The supply ramps from 0 V
   in 60 points with the level at 0.3 of the supply, and the level then
   moves to 0.5 and 0.7 vdd in 12 points each, with the code lines, the
   preset's selects and the ring stages' inputs following the supply. One
   transient deck per level then starts its operating point from the node
   voltages at that level's point. Gmin stepping, source stepping and the
   transient operating point are off in both decks, so a singular matrix or
   a point that fails voids the run, and the second run of 3.13 is gone. The
   row's phase runs (the trimmed codes, seeds 1 to 5) and the preset run
   print their figures first. Codes 7 and 63 run after them, and one that
   fails is printed as not measured with its reason, leaving the rows made.

   The next table compares the bench on the fix (commit b910d1b, signoff
   sim signoff/qpll.toml pfdcp --corner C, schematic) with the sign-off run
   of commit 23191af.

   ==================  ======================  ======================
   Figure (tt/ss/ff)   Commit b910d1b          Sign-off run, 23191af
   ==================  ======================  ======================
   static_phase_error  6.766/9.527/6.260 ps    6.766/9.527/6.260 ps
   preset_hold         0.077/1.234/0.459 mV    0.077/1.234/0.459 mV
   pump_mismatch       0.139/0.314/0.086 %     0.139/0.314/0.086 %
   pump_leakage        0.496/2.756/0.775 nA    0.496/2.756/0.775 nA
   spe_code7_ps        15.13/20.45/12.74 ps    15.13/20.45/12.74 ps
   spe_code63_ps       3.755/5.735/2.979 ps    3.755/5.735/2.979 ps
   cpu_s               118/166/187 s           106/142/168 s
   ==================  ======================  ======================

   The largest difference is 0.0003 ps in the static phase error at ff
   (6.26035 against 6.26008 ps), within the operating point's tolerance.
   The bench took 12 to 24 CPU-seconds more than in the sign-off run, on a
   machine shared with other runs at a load of about 5 on 8 cores. One code
   and seed took 9.1 CPU-seconds at tt (code 30, seed 1) and 7.1 at ff (code
   35, seed 1) against 8.2 and 8.1 for the old deck in single runs on the
   same machine, since each level's deck is now read on its own. At ss and
   -40 C every row was met: static phase error 10.59 ps (code 32, seed 4,
   0.7 vdd), preset hold 0.51 mV, pump mismatch 0.067% and leakage 0.28 nA,
   with codes 7 and 63 at 5.24 and 3.87 ps, in 173 CPU-seconds, and none of
   the 48 path and level runs needed stepping. On a copy of commit b910d1b
   with the replica fault (tests/faults/replica_up_source_quarter.patch) the
   static phase error read 35.33, 47.05 and 28.91 ps at tt, ss and ff
   against 20 ps, and code 63 at ss, which had stopped the sign-off run of
   23191af, read 32.96 ps. In make crossings and make wire_loads with
   BENCHES=pfdcp on commit b910d1b every row was met at the four crossings
   and at single and doubled loads, with the figures that commit 43c5537
   had made wherever it made them (static phase error 12.92 ps at ss with
   doubled loads), in 120 to 203 CPU-seconds a run.

3.15 Preset timed in an order the logic never uses
   Cause: the preset bench stepped 0.35, 0.65, 0.6 and 0.5 vdd, 50 ns
   each, and printed the longest settling time, while the sequencer steps
   0.6 vdd for the search, 0.35 for the check, 0.65 for the trim's second
   window and 0.5 for the release. The step from 0.6 to 0.35 vdd, which
   the check gives 10 cycles, was never timed (Design review, F9). Fix: the
   preset deck starts at power-up with vctrl and C1 at 0 V, hold high and
   the 0.6 vdd tap selected, as the logic leaves reset, and then steps the
   taps in the sequencer's order. Each select changes on ref's rising edge
   through the bench driver, as from the logic's flops, and hold stays high
   through a driver. Each step runs the cycles that the logic gives it and
   four more, and the new row preset_settle holds the smallest margin, the
   cycles given less the cycles vctrl takes to stay within 2 mV of the
   nominal tap, at 0 or more. preset_hold still reads the worst distance
   from each tap over the last 10 ns of its step.

   The cycles given to each step are taken from the logic's package and
   are counted from the select's edge at the core, as listed below.

   ============  ======  ===================================================
   Tap (vdd)     Cycles  Step that needs the tap
   ============  ======  ===================================================
   0.6           35      the search's first run, from the release of reset
   0.35          10      the check's run (CHECK_SETTLE)
   0.65          16.5    the trim's second window, whose bound moves to
                         ref's falling edge (TRIM_SETTLE and a half)
   0.5           14.5    the release on ref's falling edge at the end of
                         CLOSE when the code override skips the alignment,
                         three cycles before the earliest aligned release
   ============  ======  ===================================================

   The next table gives each step's margin in cycles and the two rows
   (signoff sim signoff/qpll.toml pfdcp, commit e47e716, schematic).

   ===================  =======  =======  =======  ==========
   Figure               tt       ss       ff       ss, -40 C
   ===================  =======  =======  =======  ==========
   0.6 vdd from 0 V     27.57    24.25    29.80    24.05
   0.35 vdd, check      4.99     2.99     6.45     3.39
   0.65 vdd             11.14    8.14     12.90    9.24
   0.5 vdd              8.91     6.97     10.52    6.02
   preset_settle        4.99     2.99     6.45     3.39
   preset_hold (mV)     0.075    0.791    0.459    0.063
   cpu_s                126.9    124.1    134.3    160.6
   ===================  =======  =======  =======  ==========

   The check is the tightest step at every corner, and at ss it settles in
   7.0 cycles (28.0 ns). preset_hold moved from 1.234 to 0.791 mV at ss.
   The old deck read the 0.65 vdd tap 40 to 50 ns after a step of 0.3 vdd,
   while it was still settling from 1.234 to 0.887 mV off (a run of the
   old deck outside the bench, code 26). The new deck reads it 74 to 84 ns
   after its step. On a copy of commit e47e716 with the 0.5 vdd tap's
   select switch Nl2 cut from 128 to 16 fins, as a deliberate test bug,
   preset_settle moved from 4.99 to 1.59 cycles at tt, the 0.5 vdd step
   from 8.91 to 1.59, and preset_hold from 0.075 to 0.725 mV.

   The deck runs 370 ns against 200 ns. Its largest time step went from
   20 to 100 ps, which moved no figure by more than 0.001 mV or 0.001
   cycles at tt (a run outside the bench on the same deck) and cut its time
   points from 22673 to 9862. The old deck took 12275 time points and 31339
   Newton iterations with 349 circuit equations, and the new one 9862 and
   33132 with 376, the three drivers added. The bench took 126.9
   CPU-seconds at tt against 133.2 for a copy of commit e77481f run just
   before it (load average 5.0 to 6.1).

3.16 Pump matched on nominal devices only
   Cause: the replica amplifier balanced a quarter-size copy of the pump,
   so the main pump's up/down error was the mismatch of the two 1:4 ratios,
   and pump_mismatch was judged on nominal devices (Design review, F8). On
   a copy of commit 64674c3 with the pump of commit e77481f, with the
   current sweep run at mismatch seeds 1 to 5, the row read 11.06% at tt
   against 2% (signoff sim signoff/qpll.toml pfdcp --corner tt, schematic).
   The repair was made in three steps on cp.sch, whose runs were not kept
   apart, so only the final circuit's figures are given here.

   Fix: the replica is full size, so it sees the main pump's own devices.
   The up sources, the replica's up source and the code diode are each four
   128-fin pmos of 160 nm in series, and the down sources and the follower
   tails four 96-fin nmos of 320 nm in series, which cuts the offset of each
   ratio by the longer channel. The replica amplifier's input pair and loads
   are four times larger. The current sweep and the leakage sweep run on DC
   paths from a 0 V supply (as 8.5 did), the sweep at the trimmed codes runs
   once a seed, and the unit current and codes 7 and 63 are printed after
   the rows as information, where a failed run is printed as not measured
   (Design review, F4).

   The next table gives the rows on the fix (signoff sim signoff/qpll.toml
   pfdcp, commit 64674c3, schematic; ss at -40 C in the next note).

   ===================  =======  =======  =======  =================
   Figure               tt       ss       ff       ss, doubled wires
   ===================  =======  =======  =======  =================
   pump_mismatch (%)    1.271    1.161    1.429    1.143
   pump_leakage (nA)    0.495    2.755    0.775    2.755
   mismatch_code7_pct   2.456    2.103    2.974
   mismatch_code63_pct  0.989    1.899    1.083
   unit_error_pct       3.97     6.54     2.12
   codes at N = 12, 19  30, 30   26, 27   35, 34
   ===================  =======  =======  =======  =================

   The trim picked the same codes at tt as with the old pump (30 and 30),
   whose unit current read 3.83% high against 3.97% now. Codes 7 and 63,
   which the trim does not pick at these corners, are printed as
   information, worst of seeds 1 to 5.

3.17 Static phase error from a driver stronger than the chip's
   Cause: the phase decks fed ref and fb through the same strong bench
   driver into about 1.5 fF, while in the chip fb comes from div_ext's
   2-fin output inverter into the PFD, the phase selector, the logic pin
   and the wire, and the PFD's two set stacks differ. Charge was summed
   250 ps after each edge, with the rest of the period taken from the
   nominal leakage (Design review, F5).

   Fix: fb reaches the PFD through a copy of the third divider cell's
   modout driver, driven at its modout_b node, and div_ext, with the
   divider cells around mod2 as whole stacks and fb loaded by fb_side_load
   (the phase selector, the logic's input buffer and the wire) beside the
   PFD under test. ref comes through the bench driver and its 1 fF wire. A
   probe run at each corner finds the chain's delay, and fb's source edges
   lead by it, so the skews at the PFD stay near the planned ones. The net
   charge into the filter and preset is integrated over whole reference
   periods of the seeded circuit (seeds 1 to 5 at the trimmed codes), with
   no part from a leakage figure. div_ext's fb driver became three stages
   (failures 2.8).

   On the first run of the merged bench (commit ac58d90) ff stopped: the
   run at code 34, seed 3, 0.3 vdd stalled at 3.35 ns with a time step too
   small on the ref driver's inner node. Outside the bench on that deck,
   trap at the default trtol stalled at 4.42 ns, trap with a 20 ps largest
   step at 3.35 ns, and gear finished in 11.7 CPU-seconds. The phase and
   probe decks run on gear since commit 64674c3, as the settling run does
   (5.9). At tt gear read 7.03 ps against 6.80 ps on trap, at ss 13.22
   against 13.21 ps and at ss with doubled wires 16.03 against 16.27 ps.

   The next table gives the row on the fix (signoff sim signoff/qpll.toml
   pfdcp, commit 64674c3, schematic) beside the sign-off run of commit
   23191af on the old bench (doubled wires from make wire_loads, commit
   b910d1b).

   ======================  ==========  ==========  ==========  ==============
   Figure                  tt          ss          ff          ss, doubled
   ======================  ==========  ==========  ==========  ==============
   static_phase_error      7.03 ps     13.22 ps    5.94 ps     16.03 ps
   old bench               6.77 ps     9.53 ps     6.26 ps     12.92 ps
   spe_code7_ps            22.03 ps    28.17 ps    17.89 ps    33.96 ps
   spe_code63_ps           5.90 ps     8.91 ps     3.87 ps     12.65 ps
   replica fault           30.82 ps    45.98 ps    24.31 ps
   cpu_s                   297         418         478         477
   ======================  ==========  ==========  ==========  ==============

   The replica fault (tests/faults/replica_up_source_quarter.patch on a
   copy of commit 64674c3) fails the row at every corner, in 312, 453 and
   512 CPU-seconds. Code 7, information only, reads above 20 ps, as E3 of
   the design review expects of a code the trim does not pick. The bench
   costs about 2.4 times the 126.9 CPU-seconds of commit e47e716 at tt,
   from the seeded current sweep, the fb chain and the whole periods; the
   runs were made four to six at a time on 8 cores.

3.18 Preset hold read as another unit at ss and -40 C
   Cause: at ss and -40 C the preset held each tap within 0.063 mV, and
   signoff printed preset_hold as not measured, taking a figure that small
   against 2 mV for one printed in another unit (signoff sim
   signoff/qpll.toml pfdcp --corner ss --at temp=-40, commit 64674c3). The
   bench prints preset_error_mv in mV. Fix: the pfdcp bench lists
   preset_error_mv in as_printed, as the loop bench lists spur_dbc. The other
   rows of that run were made and met: static phase error 7.74 ps,
   preset_settle 3.39 cycles, pump mismatch 1.413% and leakage 0.275 nA, in
   488 CPU-seconds. make crossings for pfdcp and divider on commit 4877cf8
   then made every pfdcp row at all four crossings, slow_cold included
   (doc/corners.rst).

3.19 pfdcp bench grown by five seeds and the real fb stage
   Cause: the pump's up and down currents are swept at mismatch seeds 1 to
   5 on a DC path through the larger pump of 3.16 (Design review, F8), and
   the static phase error runs with fb from a copy of div_ext's output
   stage into its real load over whole reference periods (3.17, F5). In
   the sign-off run of commit 06d1f83 (.ci/run on a clean clone,
   schematic) the bench took 10.42, 15.06 and 17.19 reference units at tt,
   ss and ff, and the replica fault's rerun 10.92, 15.58 and 20.35, against
   5.33, 7.30 and 7.63, and 5.31, 7.08 and 7.14, for commit 4c99de8 (1.95
   to 2.85 times). The largest deck holds 817 equations. Fix: none to the
   bench, since every added run judges a row. The figures of that run
   stand as the base of both in doc/data/cost_grown.toml, with a budget
   25% above them.

4 Band selection
================

4.1 Operating point and step control
   Cause: bistable latches and dynamic nodes, and the step control stalled
   at maximum steps of 10 ps or more. Fix: uic with the trim store set, and
   a 5 ps maximum step, which matched a 1 ps run within 0.1 mV. Both were
   later replaced (4.8, 4.9).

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

4.7 Detector threshold at tt
   Cause: the decision flips with vb - va between -0.3 and -6.7 mV over the
   seeds, all on one side, which points to a 2 to 3 mV difference between
   trim-mode and run-mode evaluation plus about 3 mV of trim dither. The
   flip point was 1.92% against 1.0%, and later 1.75%, 2.44% and 2.59% at
   tt, ss and ff (sign-off run of commit 53dc2f0). Fix: the causes found in
   4.10 to 4.14.

4.8 Step control on the kit's charges
   Cause: the default charge tolerance (10 fC) is far above these nodes'
   charges, so steps grew to the maximum and stalled at 10 ps and more.
   Fix: a charge tolerance of 0.01 fC with a 100 ps maximum step, about three
   times faster; a run that still stalls is repeated at 0.001 fC, then
   20 ps, then 5 ps.

4.9 Trim store at a uic start
   Cause: under uic the device charges start at zero and the comparator
   clock fired once at power-up, which took 2.4 mV off the trim (seed 1, tt)
   and turned a decision at -1.2% from fast to slow. Fix: the trim run saves
   every node at the phase where a decision starts, and decisions set all
   nodes by .ic and solve the operating point.

4.10 Offset trim limit cycle
   Cause: the trim steps about 9 mV a cycle on the trim store, about five
   cycles each way, so the trimmed level depends on where cycle 32 falls
   (16.3 or 35.6 mV for seed 1 at tt), about 4 mV at the comparator input.
   The five cycles are a hysteresis of about 45 mV on the store: the
   decision latch and the trim switches hung on the comparator outputs, and
   their gate charge depends on the last decision. A run starts with the
   latch reset to slow, so run-mode decisions saw one edge of the
   hysteresis, which is the one-sided 2 to 3 mV of 4.7. Fix: two inverters
   on each output drive the latch and the trim switches, and the precharge
   leaves them in one state before every decision. The trim then alternates
   every cycle, one step or about 2 mV at the input at tt, and the flip
   points at tt fell to -0.22 to +0.21% (commit 4e86538, design runs of the
   bench's trim and decision decks outside signoff, seeds 1 to 5,
   schematic). At ss they stayed at up to 1.65% and at ff seed 1 read fast
   beyond +3% (4.11 to 4.14).

4.11 Armed nodes leaking at 110 C
   Cause: the armed nodes of the window logic are dynamic once their window
   opens, and at ss they leaked up within about 40 ns, so the decision reset
   fired during the trim and lifted the trim store by up to 55 mV at once.
   Fix: a weak keeper on each armed node (same runs as 4.10).

4.12 Trim at another common mode than a decision
   Cause: during the trim both capacitors were shorted while they charged
   from one ref window and one fb window, so the comparator was trimmed at a
   common mode that depends on fb during the preset and on the pump's
   compliance, 0.535 V against 0.607 V in a decision at ff. With the large
   store difference that ff needs, the trim was off by more than 13 mV in
   run mode. Fix: during the trim ref stands in for fb, each capacitor
   integrates its own window as in a decision, and the short closes only
   once both windows are done. The ff flip points fell to -0.36 to +0.21%,
   while ss rose to +1.55% for seed 1 (design runs as in 4.10).

4.13 Leakage into the held capacitors at ss
   Cause: between windows the pump node rose to vdd and the off switches
   leaked into the capacitors. Before its window vb gathered 2.5 to 3.3 mV
   against 1.0 to 1.2 mV on va (ss, 110 C), and over the 28 trim decisions
   the shorted capacitors rose 17 mV above a decision's common mode, which
   moved the ss threshold by about 2.6 mV per 100 mV of store difference.
   Fix: each capacitor is held at vss until its own window opens, released
   by the window signal itself, and between windows the pump current flows
   into a diode near 0.3 V. The input residual of seed 1 at ss fell from
   -2.64 to -0.60 mV, and its flip point to +0.56% (design runs as in 4.10).

4.14 Divider clocks of unequal edges
   Cause: the fb divider was clocked through the trim multiplexer and the
   ref divider straight from ref, so their edge responses differed and va
   ended 1.1 mV (0.36%) above vb at equal periods at ss. Fix: ref passes a
   copy of the multiplexer's path with the same load. The ss charge-path
   offset of seed 1 fell to -0.015%, and the bandsel bench then read
   0.140, 0.155 and 0.311% (threshold) and 0.063, 0.139 and 0.310%
   (pump mismatch) at tt, ss and ff with no slow-band error (signoff sim
   bandsel at each corner, commit d8503f2, schematic).

4.15 Bench CPU, open
   Cause: the devices added in 4.10 to 4.14 took a decision run from about
   33 to 43 steps a nanosecond, idle stretches included, and every trim at
   ss stalled near a ref edge at the first step setting ("trouble with node
   xdr.m", the bench's ref driver) and ran again at 1e-18. The bench took
   615, 755 and 662 CPU-seconds at tt, ss and ff (commits d8503f2 and
   09f02d2, load about 5 on 8 cores). Tried: a truncation tolerance of 14,
   which took one decision run from 8.4 to 3.5 CPU-seconds with its input
   difference within 0.07 mV, gave 501, 606 and 659 CPU-seconds at tt, ss
   and ff (commits b7542de and 7e3e74e) but moved the flip points from 0.14
   to 0.30% at tt and from 0.31 to 0.70% at ff, so it was taken out again.
   Kept: interpolation runs at +-0.25% instead of +-1%, and once a trim has
   stalled the later trims start at 1e-18; with the looser tolerance that
   rule gave no gain at ss (763 CPU-seconds, commit 7e3e74e, load about 4).
   The stall itself was not found. Not fixed; the bench stays over its 8
   CPU-minutes at every corner on this loaded machine.

   Commit 318d910 cut the bench again. The two interpolation runs are gone.
   Each search walks from a first guess, two resolutions a step with the
   stride doubled from the third step, and halves its bracket once it holds
   a decision on each side. The nominal search starts at equal periods for
   seed 1 and at the mean flip point of the corner's earlier seeds after
   that, and the pump5 search at its own seed's nominal point plus the mean
   pump5 offset of the earlier seeds. The band runs at 0.6 and 1.8 times the
   reference period end 1 ns after the fb window that starts on the fb edge
   falling exactly at the ref window's end, which the detector took at every
   corner, and only a run whose comparator has not fired by then runs again
   to the old end. The trim run stores only its last 0.1 ns, which leaves
   the saved state bit for bit as it was. With signoff sim bandsel run on
   commits f420a8f and 318d910 side by side at each corner, the bench took
   603.6 against 511.9 CPU-seconds at tt (load 3.2 to 5.5), 832.4 against
   677.0 at ss (load 2.5 to 3.9) and 790.4 against 694.0 at ff (load 1.2 to
   2.1). The time points accepted over all runs fell from 77821 to 66133 at
   tt, from 92807 to 75957 at ss and from 83170 to 75700 at ff, the runs
   from 59 to 48, 63 to 45 and 61 to 55, and the decisions from 39 to 28, 43
   to 25 and 41 to 35. The five trims are unchanged at 28846, 41790 and
   30050 points, now 40 to 55% of the bench, since each is 136 ns against 14
   to 24 ns for every other run. Tried: one deck for the three band runs of
   a seed, but an ngspice run spends 0.07 s before its transient against
   about 6 s in it; stop when and resume in the control block, to end a band
   run as fdone rises, but resume did not go on in batch mode (ngspice 45);
   the ss trim at 1e-17 with a 20 ps maximum step, which did not stall but
   took 31032 iterations against 31909 at 1e-18 (seed 1, the deck of commit
   f420a8f). At ff the seeds' flip points spread over -0.32 to +0.21%, so
   the searches there still take 3.5 decisions each. Not fixed; the cut is 9
   to 18% in time points and 12 to 19% in CPU, against the 40% aimed at.

4.16 Margin at ff with a low swing, open
   Cause: not found. At ff, 110 C and 0.665 V the bench read 0.77% and,
   with the 5% pump mismatch, 0.97% against 1.0% (commit b7542de), and at ff
   with rfac 1.15 and cfac 1.10 it read 0.60 and 0.70% (commit 7e3e74e),
   both schematic. Both leave about 3 mV at the comparator input at the flip
   point, against 1.4 mV at ff itself; their swing is 0.52 and 0.45 V
   against 0.63 V. The common mode of the trim drifted only 3.5 mV over the
   trim at 110 C. Both runs used the truncation tolerance of 14 (4.15),
   which read ff itself at 0.70% against 0.31%, so part of the margin lost
   may be the simulator's. Every other crossing and doubled wire load read
   at most 0.66%. Not fixed; both should be run again at the default
   tolerance.

4.17 Printed figures moved with the search's grid
   Cause: the middle of a bracket lies anywhere within a resolution of the
   flip point, so searches on two grids can read up to twice the resolution
   apart. Taken together, the decisions of the runs below put seed 2's flip
   at tt between +0.1500 and +0.1513%. The old search bracketed it from below
   and read +0.102%, and the walk without the fix bracketed it from above and
   read +0.200%, which moved threshold_pct from 0.133 to 0.200% and
   flip_input_mv from -0.40 to -0.80 mV (signoff sim bandsel at tt on commit
   f420a8f, and on that commit with the walk, not committed). swing_v, the
   mean of va over the decision runs, weighed each seed by the runs its
   search took, and moved by 1.7 mV although each seed's va stays within
   0.07 mV over its runs. Fix: the searches that set threshold_pct,
   threshold_mismatch_pct and flip_input_mv have their brackets halved once
   more, two or three decisions a corner, and swing_v weighs every search the
   same. On commit 318d910 tt reads 0.175% and -0.69 mV against 0.133% and
   -0.40 mV, and swing_v 0.44037 V against 0.43919 V (0.44037 V with the old
   runs weighed the same way).

4.18 Decision not monotonic at ff, open
   Cause: not found. For seed 2 at ff the nominal detector reads fast at
   -0.108%, slow at -0.050%, fast at +0.092 and +0.171% and slow at +0.250%,
   at input differences of -0.22, -0.48, -1.12, -1.49 and -1.86 mV, so over
   at least 1 mV of input difference the decision follows more than the input
   difference (signoff sim bandsel at ff, commits f420a8f and 318d910,
   schematic). A search that keeps one bracket finds the flip nearest its
   first guess: the old search read +0.210% for this seed and the new one
   -0.100%, so flip_input_mv at ff moved from -1.67 to -1.19 mV, while
   threshold_pct was set by seed 4 in both (0.300 and 0.283%). Not fixed;
   judging the outermost wrong decision of a seed needs a scan over the band.

4.19 Pump mismatch row that could not fail, cost open
   Cause: pumps A and B of bs_pump are on together and their one current is
   steered into either capacitor, so the bench's 5% on pump A raised the
   common current by 2.5% and mismatched nothing. The mismatch copy also
   took its decisions from the nominal copy's trim. The row read the
   nominal figure at two crossings (0.70 and 0.206%, commit 3c9c70b) and
   0.075% against 0.175% nominal at tt (signoff sim bandsel, commit e77481f,
   schematic). Fix: the 5% goes on va's steering switch (N5, 4.2 fins
   against vb's 4), the one device that carries one capacitor's charge
   alone, and the copy runs its own offset trim on its own netlist at every
   seed.

   The candidates were planted at 20% in design runs of the bench's trim
   and decision decks outside signoff (tt, seed 1, each copy trimmed on its
   own netlist, decks of commit e77481f, schematic). From a nominal flip
   point of -0.025%, the switch moved it to +0.175%, the clear devices N7
   and N10 to -0.075 and -0.025%, and the comparator's input device N12 to
   -0.075%, after the offset trim had moved its store by 39 mV. The
   capacitor C1 moved it to -15.8%, one for one with its ratio, so a
   planted capacitor would judge the capacitors' matching, not the pump.

   With 5% the bench reads 0.175, 0.175 and 0.475% at tt, ss and ff against
   0.175, 0.150 and 0.283% nominal, and the copy's flip point lies on
   average 0.059, 0.056 and 0.026% above the nominal one
   (``mismatch_shift_pct``; signoff sim bandsel at each corner, commit
   259479e, schematic). With 20% (that commit with ``PLANT_SCALE`` at 1.20,
   not committed) tt reads 0.325% and the mean shift is 0.214%. At ff the
   seeds' shifts spread from -0.19 to +0.30%, because a search that starts
   elsewhere can find another flip of a decision that is not monotonic
   there (4.18): seed 2 read -0.100% nominal and +0.200% with the switch.
   At the four crossings the mean shift is -0.004 to +0.146% and the row
   reads at most 0.675% (passives_high, commit 87b6a28), and with doubled
   wire loads it reads 0.225, 0.525 and 0.308% at tt, ss and ff (commit
   7a42cb5), all schematic.

   The five added trims cost about a third of the bench. The copies share
   the rule that moves every later trim to the tighter setting once one has
   stalled, the first guesses of the searches, and the band runs, which use
   the nominal copy only. Started side by side at tt, the bench took 607.5
   CPU-seconds on commit 259479e against 420.7 on commit e77481f (load 3.4
   to 5.2), 1.44 times, and its ten trims ran 376 s of wall time against
   178 s for the five before. That is over the 25% that a bench may grow,
   so the cost is open. The copy's own trim ended within 5 uV of the
   nominal trim store at tt, seed 1, even at 20%. One deck holding both
   copies would save nothing: each instance draws its own device offsets,
   and device evaluation takes 91% of a trim's time (ngspice's counters on
   the trim of seed 1 at tt).

4.20 Band detector bench cost with the mismatch copy
   Cause: the copy's own offset trims of 4.19 took the bench to 25.16,
   32.39 and 29.03 reference units at tt, ss and ff in the sign-off run of
   commit 06d1f83 (.ci/run on a clean clone, schematic), against 20.12,
   24.26 and 23.44 for commit 4c99de8 (1.20 to 1.34 times), over the 25%
   at tt and ss. Fix: none to the bench, for the reasons given in 4.19. The
   figures of that run stand as its base in doc/data/cost_grown.toml, with
   a budget 25% above them, which closes the cost left open in 4.19.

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
   (lock_settled, at most 2 ps). The settled figure at ss was then 26.0 ps,
   from the pump's static phase error; with the replica bias (3.6) it is
   3.9 ps (loop bench, sign-off run of commit 53dc2f0).

5.6 Pump bias collapsing in the core cycles
   Cause: cp_bias takes about 100 ns to start from zero, and the first
   ten-cycle runs set the bias nodes by .ic with uic, so the first step threw
   the bias gate to 1.1 V and all ten cycles ran on a collapsing bias (2.6 ps
   of correction a cycle after a 92 ps step at N = 19, tt). The sign check
   passed; the model comparison did not (step error 91%). Fix: the settling
   run starts from an operating point, and the core cycles start from the
   final state of a pump-off run with every node held.

5.7 Settling run stalls
   Cause: with trap and 10 ps steps the step control ran through the PFD's
   reset pulse and Newton stalled ("timestep too small"); steps of 15 ps and
   more stalled within 100 ns. Fix: a truncation tolerance of 2, and a run
   that stalls is repeated at 0.6 times its step. At ff both N stalled at
   10 ps, and in the sign-off run N = 19 at tt stalled at 348.6 ns, which
   put the loop bench at 15.2 CPU-minutes at tt. A first step of 6 ps was
   tried and gave no gain (1275 to 1351 CPU-seconds a corner on a loaded
   machine). Superseded by 5.9.

5.8 Phase integrator on 1 F
   Cause: a 1 F phase node beside femtofarad nodes left the matrix too
   ill-conditioned, and ngspice stalled at the first fb edge. Fix: the phase
   is counted on 1 pF.

5.9 Settling run's steps
   Cause: the settling run held a 10 ps step through the whole run, although
   its circuit only switches around the reference and fb edges, and the
   stalls of 5.7 sat at an fb edge or at the PFD reset after it. There the
   step shrank to 1e-22 s without recovering, the log naming the ref
   driver's inner node or ref. At tt the sign-off method took 405
   CPU-seconds at N = 19 (the 10 ps run stalled at 348.6 ns and the 6 ps run
   finished) and 198 at N = 12. Fix: gear with steps of about 14 ps in
   windows around every edge, about 5 ps from each reference edge and from
   the model's fb edge through the reset, and up to 200 ps between them.
   Capacitors on a sine inside the windows hold the steps there, and the
   windows follow the model's fb edges with a margin of 30 ps and 30% of
   the largest skew over the last ten edges. A run whose edges fall outside
   their windows is repeated at a fixed 6 ps; a run that stalls is repeated
   with steps of about 7 and 3.5 ps, then at a fixed 6 ps. With 30% of the
   present skew alone, eight edges at N = 19 fell outside at tt with doubled
   wire loads, where the run's fb led the model's by 60 ps two cycles after
   release and still by 25 ps eight cycles later, as the skew neared zero;
   the repeat at 6 ps put that settling run at 218 CPU-seconds. At ss
   (commit f5826b4) one fb falling edge at N = 19, at 30.63 ns, still fell
   outside its window, which is put halfway between two rising edges; the
   repeat at 6 ps took that settling run to 380 CPU-seconds and the bench
   to 1064. Fixed in 5.12.

   The attempts below were run on the settling deck of N = 19 at tt alone
   (commit 16666dd and the loop branch), on a machine with a load of 4 to 6.
   Each figure is CPU-seconds for the whole run unless it stalled first.

   ===============================================  ===============================================
   Setting                                          Result
   ===============================================  ===============================================
   trap, trtol 2, 10 ps                             stalled at 348.6 ns, 30.7 s per 80 ns
   trap, chgtol 1e-17, 100 ps                       stalled at 10.6 ns (xref.mid)
   trap, chgtol 1e-17, 20 ps                        stalled at 22.8 ns
   trap, chgtol 1e-17, trtol 2, 100 ps              stalled at 274 ns, 87 s; 6.4 iterations a point
   gear, chgtol 1e-17, 50 ps                        stalled at 12.6 ns
   gear, chgtol 1e-17, 20 ps                        no gain over trap at 10 ps
   100 ps with vntol 1e-5, rshunt 1e12, xmu 0.45,   each stalled within 25 ns
   itl4 40, 0.15 fF on the driver's inner node,
   or ref through 1 kohm
   XSPICE d_osc for fb                              fb 33 ps early after release against the
                                                    integrated phase; dropped
   breakpoint comb in the windows, 25 ps pitch      132 s, no stall; steps near 6 ps in the windows
   breakpoint comb, 40 ps pitch                     stalled at 48.7 ns
   trap, sine pacer of 100 ps, 100 ps between       stalled at 60.6 ns
   gear, sine pacer of 100 ps, 100 ps between       106 s, no stall
   gear, sine pacer of 140 ps, 200 ps between       stalled at 44.7 ns
   gear, 200 ps pacer, 50 ps pacer at fb only       stalled at 104.7 ns, about 100 ps after fb
   gear, 200 ps pacer, 70 ps pacer at fb and reset  118 s, no stall (kept)
   the same with the pacer set by pwl(time)         stalled at 218 ns, 286 ns, then 185 ns at 10 ps
   ===============================================  ===============================================

   In the loop bench at tt (commit 88c5654) the settling runs took 106 and
   140 CPU-seconds at N = 19 and 12 with no stall, and the bench 649.7 in
   all (load about 5), against 1061 at 16666dd. Lock error read 4.8 ps
   against 5.6 ps, the drift 0.71 ps against 0.66 ps.

5.10 Pump sweep at ff with resistors 15% high, open
   Cause: in the cycles mode at ff with rfac 1.15 and cfac 1.10 (-40 C,
   0.735 V) the calibration's pump run at code 35 warned of a singular
   matrix at the start of the down-current sweep from vctrl = 0, at an inner
   node of the pump device Nrp1. Gmin stepping failed and source stepping
   finished the 41 points, but the warning voids the run, so the bench
   stopped after 24 CPU-seconds. The pump run belongs to the shared block
   measurements, which sweep from 0 V as the pfdcp decks did before 3.11.
   Fixed in 5.13.

5.11 No band for N = 19 at ss with doubled wire loads, open
   Cause: at ss (110 C, 0.665 V) with wire_scale 2 the band search ended at
   band 0 still slow at 0.60 vdd. The ring runs of that search gave 4.20 GHz
   for band 0, 3.92 for band 1 and 3.62 for band 2 at 0.60 vdd, against the
   4.75 GHz that N = 19 needs, so the loop bench stopped in calibration
   16 seconds after it started. This is the oscillator's range, not the
   loop's.
   Not fixed; the oscillator's owner has it.

5.12 fb edges ahead of their windows after release
   Cause: releasing the preset and enabling the pump kicked vctrl from
   0.332 to 0.367 V within 0.2 ns at ss (N = 19), before the first compared
   edge, and the model starts from the tap without that kick. The run's fb
   therefore led the model's by 53, 63 and 55 ps at the second to fourth
   edges after release, and its falling edges by up to 70 ps, which is 28%
   of the 250 ps at release. The falling edges themselves lay within 19 ps
   of halfway between their rising edges, so their placement was not the
   cause. With the margin at 30% of the largest recent skew the falling
   edge at 30.63 ns lay within 5 ps of its window's start, and outside it
   in the run of 5.9, which was then repeated at a fixed 6 ps. Fix: the
   margin is 45% of the largest recent skew, which leaves 41 ps at that
   edge. The ss run then needed no repeat: 108 and 213 CPU-seconds for
   the settling runs at N = 19 and 12, 816 for the bench (load about 5),
   against 380, 201 and 1064 before. At ff (commit 63a27b5, load 4 falling
   to 1) every row was met, but the settling runs took 170 CPU-seconds at
   each N against 104 and 131 before, and the bench 976 (16.3 CPU-minutes,
   over the limit of 15) against 743. The core cycles, whose decks did not
   change, also rose from 471 to 584, so part of the rise is the machine's.
   The share of the wider windows is open. In the sign-off runs of commits
   51ce12c and 9b4c8b9 the bench took 12.8 to 13.2 and 8.4 to 8.6
   CPU-minutes a corner, within the limit at every corner.

5.13 Pump sweep from 0 V
   Cause: the pump run of the block measurements swept vctrl from 0 V to
   vdd, and at ff with rfac 1.15 and cfac 1.10 its first point was singular
   (5.10). Fix: as in 3.11, the operating point and both sweeps stay clear of
   0 V, from 0.2 to 0.8 of vdd in 25 steps of 2.5% of vdd. That covers the
   control window with a margin, and the model holds the end values past
   it. At ss the new run read the same current as the old one at 0.3325 V
   (19.343 uA up at code 28). In the cycles mode at ff with rfac 1.15 and
   cfac 1.10 (commit 858432a, schematic) the pump run at code 35 then ran
   without a warning. That run read a step error of 7.0% (N = 19), a
   correction error of 14.0% (N = 12), no count or sign error, a spur of
   -54.2 dBc, 3.52 mW and a residual of -859 ppm. It took 46.5 CPU-seconds
   for calibration and 510.7 for the core cycles, 557.4 in all (load
   about 4.5).

5.14 Pump operating point at the sweep's start
   Cause: with the first operating point at 0.2 vdd, the model bench's pump
   run at ff, code 34, warned of a singular matrix at the up switch's
   inner node, which voids the run, so the model rows at ff had no figure
   in the sign-off run of commit 51ce12c. Fix: the operating point is
   solved at the window's middle and both sweeps still run from 0.2 to 0.8
   of vdd. Rerun by hand on that run's decks, codes 30 to 32 at tt, 27 to
   29 at ss and 34 to 36 at ff gave no warning, and the code-34 currents
   equalled the first run's at every point.

5.15 Core cycles started from the guessed vctrl
   Cause: the ten core cycles take vctrl from a pump-off run at the tuning
   curve's lock point, corrected once by the frequency that run counted
   from 3 to 6 ns. The correction started from the guess, while the
   power-up had kicked vctrl off it, so the start residual followed the
   size of that kick. With the PFD of note 3.12 it doubled, and at ss three
   cycles began more than 25 ps past ref and failed correction_sign. Fix:
   the correction starts from the run's mean vctrl over the counted window.
   In a copy of commit 3fad3b3 with this change the cycles mode at ss met
   every row with residuals of -86 and -163 ppm (note 3.12).

5.16 Idle pump's cold operating point
   Cause: the core cycles take the bias and pump nodes from an operating
   point of the idle pump at the core's vctrl, and that op started cold
   (8.5). At ff, 110 C and 0.665 V (make crossings, commit 43c5537,
   schematic) it warned of a singular matrix at upb at code 29 and 0.559 vdd.
   Gmin stepping failed and source stepping finished, but the warning voids
   the run, so the cycles mode made no row there. The old deck was run
   outside the bench at codes 24 to 40 and vctrl of 0.40 to 0.60 vdd in steps
   of 0.05, at tt, ss, ff and that crossing (340 points, corner headers as
   signoff writes them and the bench's cells, schematic, not recorded). Every
   point needed gmin stepping, four warned of a singular matrix (tt code 40,
   ss code 35, ff codes 25 and 29) and two stopped when source stepping
   failed as well (ff code 34, the crossing's code 40). Fix: the idle pump
   lies on a DC path in the pump sweep's own deck. The supply ramps from 0 V
   in 60 points with the switches off and vctrl at half the supply, then
   vctrl moves to the wanted level in 12 points, each point starting from the
   last, and the last point's node voltages are handed on. A singular matrix
   still voids the run, and a path that does not end at the supply and vctrl
   asked for fails. At the same 340 points none needed stepping, and the
   nodes handed on differed from the old op's by at most 0.14 mV (xcp.anl at
   tt, code 30, 0.55 vdd), with medians of 0.1 uV at tt, 0.05 uV at ff and 2
   to 3 uV at ss and the crossing. At the points of the loop bench's own runs
   below (the old deck rerun at their codes and vctrl) they differed by at
   most 0.13 uV at tt, 2.6 uV at ss, 0.11 uV at ff and 3.1 uV at the
   crossing's N = 12 point, so the doubled wire loads were not run again.
   Both decks take about 0.2 CPU-seconds.

   In the cycles mode at the crossing (LOOP_RUN=cycles signoff sim
   signoff/qpll.toml loop --corner ff --at temp=110 --at vdd=0.665, commit
   b941431, schematic and model) every row of that mode was then met: a spur
   of -57.7 dBc, 2.59 mW, a step error of 4.70%, a correction error of 11.7%,
   no count or sign error and residuals of -109 and -77 ppm, in 442
   CPU-seconds. The loop bench at tt, ss and ff (signoff sim
   signoff/qpll.toml loop, commit b941431, load 3 to 6) met every row with
   the figures of the sign-off run of commit 23191af. At tt every printed
   figure was equal. At ss the spur moved from -60.6518 to -60.6523 dBc and
   the correction error at N = 19 from 11.34 to 11.33%, and at ff the spur
   from -64.228 to -64.232 dBc, since the ten core cycles started from node
   voltages a few microvolts apart. The bench took 683, 646 and 746
   CPU-seconds at tt, ss and ff against 671, 724 and 703 in that sign-off
   run. make crossings BENCHES=loop at commit b941431 then made every row of
   the cycles mode at all four crossings and met them, in 369 to 490
   CPU-seconds each.

5.17 Loop released into a down pulse
   Cause: the loop bench released with ref low and fb 0.25 ns late, where
   the logic raised cp_en on ref's rising edge and the PFD, armed only while
   ref is low, lost that edge, so the loop started on a down pulse of up to
   a whole period (review F1). A settling run with that release drove vctrl
   to 0.08 vdd at tt. Fix: the release on a phase coincidence (7.3). The
   settling run and the whole acquisition hold the rule's tap, step cp_en
   and vc_hold through the logic's 1 kohm source 50 ps after ref's falling
   edge, and place fb at the largest skew that the rule allows, two slip
   steps and 0.1 ns for the logic's sample point, on the side the tap runs.
   The own row release_low holds the lowest vctrl after release to 0.3 vdd.
   In the loop bench on commit 1fa95ff at tt and 34422a4 at ss (signoff sim
   signoff/qpll.toml loop, schematic), every release was from the 0.5 vdd
   tap, the first skews were +253 and +163 ps at tt and +157 and -254 ps at
   ss (N = 19 and 12), the lowest vctrl was 0.488 vdd at tt and 0.449 vdd at
   ss N = 12, the one case with fb fast, and every loop row was met. In
   the sign-off run of commit 03f4307 the ff releases came with first skews
   of +299 and +415 ps, and release_low read 0.488, 0.449 and 0.489 vdd at
   tt, ss and ff.

   The divider restart, the other way, was weighed on the same corners
   with the model (timedomain.simulate on the band and pump that the loop
   bench measured at tt, ss and ff on commit 1fa95ff, run outside the bench
   and not recorded). Restarting cells 1 to 3 leaves fb late by the
   divider's delay (taken as 0.15 ns) and one or two output cycles of the
   free cell 0, 2 to 6 ring periods. From those starts the model's peak
   skew was 0.57 to 2.0 ns, against 0.18 to 0.63 ns from the coincidence
   rule's least and worst skews. Where fb runs fast (ss, N = 12) the
   restart needed up to 102 cycles to stay within 20 ps, against 77. Where
   fb runs slow the slowest start of each came within 14 cycles of the
   other's, the restart mostly sooner, since a late fb adds to the pull
   towards lock. The
   restart also needs reset devices on the TSPC cells (review G1). The
   coincidence costs a wait of up to 85 cycles, which the calibration time
   includes (model bench, F10).

5.18 Spur judged over the pump's first two cycles
   Cause: ref_spur was fitted to the clk0 edges between the first and third
   fb edges after cp_en rose, and the phase step came at the third, so the
   row judged the start of the pump rather than a loop in lock (Design
   review, F6). Fix: the core run holds eight reference cycles with the
   pump on before the step, which now comes at edge 8, and runs on to edge
   16. The spur is fitted to the clk0 edges of those eight cycles and their
   count is printed (spur_cycles). The model is still compared over ten
   cycles, from two edges before the step, and the count row covers all
   sixteen. In the loop bench at tt (signoff sim signoff/qpll.toml loop
   --corner tt, commit 2b539fb, schematic and model) the spur read -69.3
   and -67.3 dBc at N = 19 and 12, over 8 cycles each, against -66.0 dBc
   from the two cycles in the sign-off run of commit c8b88a7.

5.19 Model started from the frequency before cp_en
   Cause: the first version (commit 4ccbfc2) started the model at edge 6
   from the frequency counted before cp_en rose, moved by the shift of
   the C1 node up to edge 6. In a trial at 40 steps a cycle that count read
   +512 ppm at N = 19 while the skews of the eight cycles in lock moved by
   0.2 ps in all, since it spans one to five nanoseconds just after the
   hand-over from the pump-off run. Fix: the
   model starts from the frequency of the fb cycle that ends at edge 6.
   The model was rerun on the transistor results of the cycles mode at tt
   (commit 4ccbfc2, 50 steps a cycle, schematic) with each start, as
   listed below.

   =============================  =================  ======================
   Model start at edge 6          step error (%)     correction error (%)
                                  N = 19, N = 12     N = 19, N = 12
   =============================  =================  ======================
   frequency before cp_en         6.38, 8.43         8.40, 10.34
   that and the C1 shift          5.78, 7.49         7.83, 9.47
   fb cycle ending at edge 6      3.42, 3.77         5.60, 5.96
   =============================  =================  ======================

   The last start takes in the proportional kick of the pulse at edge 5,
   which recurs in every cycle near lock. There the transistors' pulses
   carried about 80 aC of net up charge a cycle (the C1 node rose 52.9 uV
   over six cycles at N = 19), and the model, started from that count at
   edge 0, settled near +1.8 ps before the step where the transistors
   reached -3.3 ps. The model's phase offset thus differs from the
   transistors' by about 5 ps.

5.20 Loop bench near its CPU share
   Cause: the core runs now simulate 16.8 and 16.9 reference cycles against
   about 10.9, at a fixed step and about 4.1 Newton iterations a time point.
   In the loop bench at tt (commit 2b539fb, load falling from 4 to under 1)
   the bench took 850 CPU-seconds: 28 for calibration, 213 for the settling
   runs and 608 for the core cycles, of which the core runs took 314 at
   N = 19 and 251 at N = 12. That is 14.2 CPU-minutes, within the 15 a
   bench and corner but with little margin, since one bench's CPU moved by
   up to 25% between sign-off runs of the same design. The core cycles took 641 CPU-seconds in the
   cycles mode at load 8 to 10 (commit 4ccbfc2). Tried: 40 steps a cycle in
   the core and pump-off runs (cycles mode at tt, commit 4ccbfc2 with that
   step, load 4 to 8) took the core cycles to 457 CPU-seconds, but the skew
   at N = 12 jumped 3.9 ps in the first cycle, so the spur read -54.1
   against -61.5 dBc, and with the start of 5.19 the step error at N = 19
   read 10.53% against 3.42% and the correction error 17.41% against 5.60%,
   so 50 steps were kept. On the first 15 ns of the N = 12 core deck, a
   relative tolerance of 2e-3, an absolute one of 1e-10, vntol 1e-5 and
   device bypass each left 4.0 to 4.1 iterations a point. The pump-off runs
   with the idle pump take 42 CPU-seconds and the stretch before cp_en
   about 3 ns of each 67 ns run, so shortening both would save under 30
   CPU-seconds. In the
   sign-off run of commit 03f4307 the loop bench took 12.9, 12.6 and 14.7
   CPU-minutes at tt, ss and ff, the core cycles 511, 498 and 534
   CPU-seconds. At ff the settling run at N = 19 stalled at 346 ns and ran
   again with shorter steps (5.7), so its settling runs took 320
   CPU-seconds against 227 and 229 at tt and ss. The next sign-off run, of
   commit ae34d21 with the same benches, took 16.4, 16.1 and 18.4
   CPU-minutes for the loop bench under the host's load, over the 15 a
   bench, and the whole run 184.3 against 145.5. The budget stays on the
   pending list as not yet met.

   Closed: CPU-minutes moved with the host's load (Design review, H1), and
   cost is now judged in units of a reference deck timed in the same run.
   In the sign-off run of commit 06d1f83 (.ci/run on a clean clone) the loop
   bench took 40.27, 40.13 and 40.28 units at tt, ss and ff, against 40.30,
   40.13 and 41.09 for commit 4c99de8, within its budget of 25% above
   them.

5.21 Settling run stalled at ff
   Cause: at ff and N = 19 the settling run on the 70 ps fb pacer stalled at
   346.03 ns in every sign-off run from commit 03f4307 on, 57 ps after
   coincident ref and fb edges in lock, the step shrinking to 2.5e-22 s with
   the log naming the ref driver's inner node. It then ran again from the
   start on the 100 ps and 50 ps pacers (5.9), which added 100 to 190
   CPU-seconds to the loop bench at ff. On that deck (the sign-off run of
   commit f420a8f at ff, load 3 to 5) the stall came at the same
   instant with 100 Newton iterations a point allowed (itl4) and with vntol
   1e-5, so it is not a Newton limit. A truncation tolerance of 1 ran
   through in 177 CPU-seconds and a fb pacer of 60 ps in 139, against about
   145 for the 70 ps run had it finished. Fix: the 60 ps pacer leads, with
   70 ps, at the same cost, as the first fallback. With 60 ps the settling
   decks of both N at tt, ss and ff ran through, and the lock error moved by
   0.3 ps at most (2.34 to 2.36, 2.46 to 2.39, 2.05 to 1.85, 5.92 to 5.97,
   2.02 to 1.72 and 1.45 to 1.72 ps for N = 19 and 12 at tt, ss and ff).
   In the loop bench at ff (signoff sim on the fix, load about 5) the
   settling runs took 130 and 175 CPU-seconds at N = 19 and 12 with no
   stall, against 248 and 156 in the sign-off run of f420a8f, and the bench
   1108.7 against 1247.2, of which the core cycles took 760.

5.22 make loop passed whatever the lock
   Cause: in its acquisition mode the loop bench made the lock, drift,
   release, spur and power figures but not the rows of the core cycles, so
   signoff sim failed there every time, and the Makefile then returned 0
   whenever the log held a line lock_error_ps. A run that ended 50 ps off
   read as success (Design review, H2). Fix: once the settling length is
   over, the reference steps by 0.1 ns for nine more edges. The counts,
   the signs and the model's agreement are judged over eight cycles of real
   lock and the eight after the step, as in the core-cycle run, and lock,
   drift, spur and power over the 16 cycles before the step. The target
   exits with signoff's own status, and signoff sim exits 1 on a missed row
   (the quad bench at tt, duty_cycle missed). make loop at tt (commit
   da5f750, schematic) met every row: lock error 4.09 and 2.25 ps at
   N = 19 and 12, drift 0.71 ps, spur -64.2 dBc, power 2.84 mW, lowest
   vctrl 0.488 vdd, no count or sign error, and the model within 2.67% of
   the step and 6.05% of the first two corrections. It took 2392
   CPU-seconds with 978966 Newton iterations, while whole sign-off runs
   shared the 8-core host.

6 Noise estimate
================

6.1 Singular matrix in the frozen-bias noise runs
   Cause: an inverter's inner node has no DC path when its stage is frozen
   by sources, and ngspice warned on the first Newton pass although the
   point converged. Fix: noopiter and a 100 Mohm shunt in that deck only;
   the noise moved by 2e-5.

6.2 Too few cycles in the first search run at ss
   Cause: the first run was sized for a ring at the target frequency and
   saw only six cycles. Fix: the search starts at band 5 and sizes its first
   run for a ring at 0.7 times the target.

6.3 Ring flicker a third low
   Cause: the footer's noise moves both nodes of a stage the same way, and
   adding it node by node after squaring lost the correlation. Fix: a
   device's parts at both nodes are added before squaring.

6.4 Pump flicker scaled by the duty
   Cause: flicker, being slow, is gated by the pump's on time and sees the
   duty squared. Fix: in the model; the pump's share moved by under 1%.

6.5 A buffer device's noise at one bias point
   Cause: one model-bench run at ss printed 329 ps, from 26 uA/sqrt(Hz) of
   one buffer device at one frozen bias point. Fix: only the stage's own
   devices count at its node (they carry all but 2e-4 of the white noise
   elsewhere), and white noise above 1e-18 A^2/Hz now fails the bench.

6.6 Capacitance of one frozen bias point
   Cause: in the model bench at tt on commit f420a8f (signoff sim
   signoff/qpll.toml model --corner tt, schematic) the AC run at bias point
   17 of the frozen deck read 22.9 F on ph0, where the other 31 points read
   22 to 26 fF. The noise into ph0 at that point was about 1000 times its
   neighbours', nearly all of it from one buffer device (n.xbuf0.n2), as in
   6.5. The mean capacitance, and with it isf_rms and isf_dc, came out
   garbled (1.14e13 and -2.2e12, against 0.38 and -0.07 at ss). The
   stage's own devices read the same noise there as at the neighbouring
   points, so rj_ps is not affected. The bias points of the kick plan
   tried in 8.6 (commit 157ada3) read 22 to 27 fF at every point. Fix: the
   node capacitance is the median over the bias points, and a run with
   more than a quarter of them over 2 times off the median fails. In the
   model bench at tt on the fix (signoff sim, schematic) isf_rms read
   0.373 and isf_dc -0.072, and rj_ps 1.44485 ps as before.

6.7 Reset run's cold operating point at ss and -40 C
   Cause: the jitter estimate's reset run, the PFD on the pump with ref and
   fb edges together, solved its operating point cold. At ss and -40 C
   (signoff sim signoff/qpll.toml model --corner ss --at temp=-40, commit
   4877cf8, schematic, 0.665 V) dynamic and true gmin stepping, source
   stepping and the transient operating point all failed at code 33 and
   0.583 vdd. Every node read NaN at the first time point and ngspice
   stopped with a time step too small at xdref.mid, which is not the
   culprit. The bench printed the model's figures and exited 1, so signoff
   gave every model row as not measured (review H4). The same command with
   --at vdd=0.735 made every row, since its reset run at code 31 and
   0.599 vdd converged in dynamic gmin stepping.

   The trials were run outside the bench on the reset decks of that commit
   at tt, ss, ff, ss and -40 C at 0.665 and 0.735 V, and the other three
   crossings, at codes 26, 30, 34 and 38 and vctrl of 0.45 and 0.60 vdd
   (64 points, the bench's cells and corner headers as signoff writes them,
   schematic, not recorded). The old deck failed at all 16 points at -40 C
   and warned of a singular matrix at two more (tt code 26 and ff code 30,
   both at 0.45 vdd), and each of the other 46 needed gmin stepping. The
   same deck with 10 Gohm shunts still needed gmin stepping at -40 C and
   warned at one point. A DC path from a 0 V supply reached every point,
   but the transient's Newton pass from its node voltages stalled on the
   PFD's stacked nodes (ustk, dstk, rstk and rsten), which have no DC path
   but leakage at -40 C. It failed at 13 of the 16 cold points with no
   shunt, 6 with 1 Tohm, 1 with 100 Gohm and none with 10 Gohm.

   Fix: the reset run first runs its own circuit on a DC path. The supply
   ramps from 0 V in 60 points with the code lines following it, vctrl at
   its fraction of the supply and ref, fb and cp_en low, with 1 Gohm
   shunts as in the phase path (at 1 Tohm the path's first point failed at
   -40 C). The transient then solves its operating point from the node
   voltages at the path's end as nodesets, by Newton alone, with the 10
   Gohm shunts of the phase decks (3.14). Gmin and source stepping and the
   transient operating point are off in both decks, so a point that fails
   voids the run, and a path that does not end at the supply and vctrl
   asked for fails. The transient, its time steps and the reading of the
   pulses are unchanged. At the 46 trial points where the old deck
   converged the new one read the pulse 0.8 to 2.5 fs wider, 1.7e-5 to
   5.0e-5 of itself, from the shunts.

   The next table compares the model bench on the fix (signoff sim
   signoff/qpll.toml model --corner C, commit 3db5d1b, schematic and model)
   with the same command on commit 4877cf8. The runs went two at a time
   on a machine shared with other work, at a load of about 2 to 8 on 8
   cores.

   ==================  ======================  ======================
   Figure              Commit 4877cf8          Commit 3db5d1b
   ==================  ======================  ======================
   ss -40 C, 0.665 V
   calibration_time    not measured            3.98 us
   bandwidth           not measured            13.858 to 15.479 MHz
   phase_margin        not measured            64.94 deg
   jitter (rj_ps)      not measured            1.37024 ps
   lock points         not measured            0.390 to 0.599 vdd
   reset_ps            (run failed)            60.0717 ps
   cpu_s               154.2 s (to the stop)   151.9 s
   ss -40 C, 0.735 V
   jitter (rj_ps)      1.23503 ps              1.23503 ps
   reset_ps            53.0678 ps              53.0709 ps
   cpu_s               150.1 s                 143.4 s
   tt
   jitter (rj_ps)      1.35557 ps              1.35557 ps
   bandwidth_low       14.1730 MHz             14.1734 MHz
   reset_ps            50.3753 ps              50.3777 ps
   cpu_s               123.8 s                 115.5 s
   ==================  ======================  ======================

   Every row was met in the three runs of the fix. At 0.735 V the pulse
   read 3.1 fs wider, 5.8e-5 of itself, and every other row and printed
   model figure equalled the old run's, but for bw_n13_mhz (15.5177
   against 15.5176 MHz). At tt every other row equalled the old run's.
   bandwidth_low there, and the noise figures that take Kvco from the
   band's curve (kvco_ghz_per_v 4.0305 against 4.0316), moved with the
   bench's spread between runs (8.6), since the model's figures are made
   before the reset run starts. At 0.665 V the figures that the old run
   printed before it stopped differed from the new run's by up to 1.4% from
   the same spread (bw_n19_mhz 15.009 against 15.221 MHz, with N = 18 and
   19 sharing band 4). The model bench is one of the crossing benches now,
   and make crossings has not been run for it.

7 Logic
=======

7.1 Restarted offset trim
   Cause: a calibration request during the preset kept bs_run high across
   the restart, so the detector's offset trim never restarted. Fix: a
   request spends one cycle in the preset with run low.

7.2 Register writes right after reset
   Cause: writes in the first two ref edges after rst_n rises are lost,
   because the register block leaves reset through the synchroniser. Kept
   as designed; the bench waits two edges.

7.3 Pump started on ref's rising edge
   Cause: cp_en left a flop on ref's rising edge, so a PFD armed only
   while ref is low lost that edge and the loop started on a down pulse
   from the free-running fb edge, of up to a whole period (review F1 and
   G1). Fix: the loop is released on a phase coincidence. The close step
   holds the tap that the trim's counts give (0.5 vdd, or 0.6 vdd within
   about 1% of lock), one ref flop samples fb, and cp_en rises and vc_hold
   falls on the falling edge after the sample changes in the tap's slip
   direction. In the logic bench of commit 0a867b6 (signoff sim
   signoff/qpll.toml logic, RTL) every release lay within the rule's skew
   with ref low, the wait took 4 to 58 cycles, and a table whose held fb
   runs exactly at lock failed with cause 9 after 257 cycles. A copy of
   that logic with the two flops on the rising edge failed 72 checks (run
   outside the repository with the bench as it stood just before that
   commit).

7.4 Lock and loss cycling unflagged
   Cause: a loop stuck 0.2% off locked, lost lock about 2000 cycles later,
   past the 1024-cycle guard, and then recalibrated, or went back to
   tracking with recalibration off, without end (review F2 and G3). Fix: a
   loss after the guard is remembered, and a further loss before lock has
   held 8192 cycles fails with cause 7. The memory is one flop, and the
   hold runs on the sequencer's timer, widened by three bits. In the logic
   bench of commit 0a867b6 the loop stuck 0.2% slow failed 5178 cycles
   after its first release with recalibration on and 4238 with it off
   (bounds 6038 and 5249), and 0.5% fast failed within the guard after 943
   cycles. A copy without the memory, run in the same way as in 7.3,
   raised no cal_fail within those bounds. The logic grew from 279 flops
   and 1935 mapped cells to 288 and 2076. The flow bench on that logic
   (signoff sim signoff/qpll.toml flow) left 0.579 ns of setup and 0.028
   ns of hold slack and no route violation, but took 966.6 CPU-seconds,
   658 of them in the detailed router, at a load of about 10 on 8 cores.
   That run was over the 15-minute ceiling, at a load that inflates every
   bench's CPU. In the sign-off run of commit 03f4307 the flow took 12.9
   CPU-minutes (note 9.2).

7.5 Model's lock windows 30 cycles late
   Cause: the model counted lock windows from cycle 132 after closing,
   taking the discarded first count for a whole window, where the logic's
   first counted window opens half a period after reference edge 102 of
   the release, and its step table was a fixed schedule (review F10). Fix:
   the model takes its steps from the logic package, opens its windows at
   LOCK_WAIT + 2, carries the count's handshake to the locked pin and adds
   the phase wait. In the logic bench of commit 0a867b6 the model's time
   from each case's own fb edges was within one cycle of the logic's in
   all 27 comparisons, the trim's two count returns taking 6 or 7 cycles
   each with the fb phase against the model's 6.5.

7.6 Bench reference edges counted from time zero
   Cause: the harness paired fb with the reference edge at the next
   multiple of 4 ns, which holds only for the first case of a run, since
   each case starts its clock where the last one ended. Later cases put
   their loop's phase target anywhere in the period, and release skews
   read as late as +1187 ps against the rule's +102 to +504 ps. Fix: each
   case counts its reference edges from its own clock's first edge.

7.7 Band-edge case past the code range with K = 187
   Cause: the logic bench's band-edge case at the 0.35 vdd check halves the
   ss table's gain about 0.6 vdd to bring the check's edge in reach. With
   K = 187 (note 8.7) its counts, 462 and 508 at N = 16, ask for code 65,
   so the trim ended in cal_fail with the code cause, as the model's rules
   give, and the case's lock hold failed (logic_bench 1 in the sign-off run
   of commit cf4c1ea). Fix: the case cuts the gain to 0.6, which reaches
   the same edge of band 4 with code 53, and checks that the calibration
   locked before it holds lock. The halved table stays in as its own case
   (band_edge_code_limit), which must end in cal_fail with the code cause.
   The logic bench then ran 38 cases with no failure (signoff sim
   signoff/qpll.toml logic on the tree of this fix, RTL).

8 Model
=======

8.1 Check at 0.5 vdd moved lock a band step
   Cause: the plan's check took the next slower band whenever the chosen
   one was still fast at 0.5 vdd, so at ss with N = 19 and a +1.0% detector
   error lock sat at 0.659 vdd on a 3.2 GHz/V slope and the bandwidth fell
   to 10.9 MHz (model bench at ss, design run). Fix: the check is made at the
   0.35 vdd tap, in the model and in the sequencer; lock then falls at 0.475
   to 0.618 vdd over every corner (sign-off run).

8.2 Time step bias of the ring runs
   Cause: trap at 50 steps a cycle read a band about 0.2% slow against 200
   steps, and points of one band taken at different steps bent its local
   slope (3.24 against 3.49 GHz/V for N = 15 at tt). Fix: every run of a band
   uses one time step.

8.3 Pump sweeps singular
   Cause: the DC sweeps of the pump warned of a singular matrix at ff code
   36 and tt codes 30 and 31. Fix: both sweeps in one deck from an operating
   point with the switches off, switch levels through 1 kohm.

8.4 Lock time shorter than the sequencer's
   Cause: the model counted lock windows from the loop's closing, while the
   sequencer opens them 100 cycles later with one opening window, and its
   search and trim steps are longer than the plan's table. Fix: the model's
   step table and lock windows follow the sequencer (3.85 us in all).

8.5 Pump sweep's cold operating points
   Cause: the model bench at ff with doubled loads stopped on a singular
   matrix at xcp.anl in its pump run at code 33 (1.10). In ngspice every op
   or dc command starts from a cold operating point, so each of the deck's
   three analyses (an op with the switches off and the up and down sweeps)
   needed gmin stepping, and 5.13, 5.14 and 8.3 had only moved the points
   where it started. The deck was run outside the bench at codes 1 to 63,
   at tt, ss and ff with single and doubled loads (the model bench's
   headers and cells of commit 1439ab0, schematic). As it was, it warned in
   12 of the 156 runs at codes 20 to 45, in any of the three analyses.
   Source stepping in place of gmin stepping warned in 4 of 378 runs (ss,
   codes 10 and 13), 10 Gohm shunts in 8 of 156, and with 1000 Newton
   iterations the cold points still needed stepping. Fix: both sweeps lie
   on one DC sweep along a path. The supply ramps from 0 V in 60 points
   with the switches off and vctrl at half the supply, vctrl moves to 0.2
   vdd in 12 points as up turns on, the up sweep's 25 points follow, then
   20 points change over to down with vctrl back at 0.2 vdd, and the down
   sweep's 25 points. Each point starts from the last. In the same 378 runs
   none warned, only code 16 at ff (both loads) needed gmin stepping at one
   point, and at codes 30 (tt), 26 and 27 (ss) and 34 and 35 (ff) the
   currents equalled the old deck's within 1e-7. At ff with resistors 15%
   and capacitors 10% high (5.10), codes 20 to 45 ran without stepping. A
   singular matrix still voids the run. The pump run takes about 0.5
   CPU-seconds against 1.2 before. The model bench then met every row at ff
   with doubled loads (code 33 at N = 17) and at tt, ss and ff with single
   loads, and no pump run of these or of the loop bench's cycles mode at ss
   and ff needed any stepping (signoff sim signoff/qpll.toml model, commit
   3fad3b3, which still held the trial PFD of 3.12, schematic and model).
   The bandwidths, phase margins, lock points and calibration time equalled
   those of commit 1439ab0 in note 1.10 at 1x, and the jitter fell by 0.02
   to 0.03 ps with that PFD. With the PFD as built again (commit e58ae21)
   the model bench at ff with doubled loads met every row, with a jitter of
   1.03 ps, in 212 CPU-seconds.

8.6 Model bench CPU
   Cause: the bench took 3.2, 2.8 and 3.5 CPU-minutes at tt, ss and ff in
   the sign-off run of commit 03f4307, more under the host's load, and the
   fault pump_diode_first_cut runs it again at every corner. A copy of the bench that timed each ngspice run at tt on
   commit f420a8f (load about 4.6) spent 249 CPU-seconds in 60 runs: 136
   in the 49 ring runs, 83 in the kicked run of the jitter estimate, 12 in
   its two Kvco runs, 9 in the reset run, 6 in the frozen-bias runs and 4
   in the rest. Fix: two cuts in the jitter estimate, which leave every
   run of the model itself as it was.

   - Kvco is read on the model's curve of the band, over the same 0.05 vdd
     either side of the lock point, in place of two runs of the ring. The
     estimate's loop already took the model's Kvco, so this moves only the
     printed kvco_ghz_per_v: 4.0307 against 4.0315 GHz/V at tt, 4.7981
     against 4.7840 at ss and 3.3257 against 3.3237 at ff. The curve's
     runs take one step a band, 50 a cycle at 0.65 vdd, where the two runs
     took 100 a cycle.
   - The reset pulse is read at the second of two reference edges instead
     of the second and third of three, and the run ends 0.4 ns after that
     edge instead of 1 ns. The third edge's pulses had matched the
     second's within 1e-5 ps, and reset_ps is unchanged at every corner.

   The table below compares the two commits back to back on each corner
   (signoff sim signoff/qpll.toml model --corner C, commit a30cbb0 against
   f420a8f, schematic and model).

   ======  ===============  ===============  ==============
   corner  f420a8f cpu_s    a30cbb0 cpu_s    load average
   ======  ===============  ===============  ==============
   tt      246.4            218.1            3.0 to 5.1
   ss      218.9            198.1            3.1 to 5.1
   ff      316.2            289.3            3.1 to 4.8
   ======  ===============  ===============  ==============

   In the timed copy at tt (commit a30cbb0) the bench made 58 runs against
   60, simulated 131.1 ns against 140.7, and took 37591 time points and
   139947 Newton iterations against 42315 and 152332, about 6.5% of its
   CPU by the old runs' shares. Every row and every other printed figure
   equalled the old run's, but for lock points and bandwidths up to 1.4e-4
   of themselves apart, where runs of commit f420a8f at the same corner
   read them up to 3.4e-4 apart. The bench is not repeatable at that
   level: two cases that share a band take the band's curve while the
   other's lock-point run may or may not be done, and each ring run's time
   step and length follow the runs done before it (band 4's step differed
   by 4% between two runs at tt, and its frequency at 0.6 vdd by 2.3e-4).

   The ring runs and the kicked run, which neither cut touches, took 219 of
   the 249 CPU-seconds. Tried and dropped:

   - Kicks that wait for their phase at least two cycles after the last,
     where the three-cycle grid leaves two to four (commit 157ada3, the
     same command at each corner). The kicked run fell from 32.4 to 27.1
     ns at tt and the bench to 229 CPU-seconds, but the measured kick
     phases moved by up to 0.07 cycles, so the sensitivity was sampled at
     other phases, and rj_ps moved by -0.3%, -1.0% and +1.9% at tt, ss and
     ff.
   - One cycle fewer counted at each ring point, read on the waveforms of
     the timed copy's run of commit f420a8f. The ring runs' frequencies
     feed whole counts and decisions, and that run's count of band 8 at
     0.65 vdd lay 0.033 counts under the next (593.967). Counting the first
     two settled cycles of each one-point run would cut those runs by
     about a third, but it moved the frequencies by up to 2.7e-4, that
     count to 594 and code_n18 from 31 to 30.
   - A save list of the kicked run's eight phases (its first 8 ns), and the
     KLU solver on one ring run, each run alone in ngspice: the CPU stayed
     within the host's spread, since loading the devices takes 92% of a
     ring run.

   Open: two runs of the same code at ss and -40 C (commit 4877cf8,
   schematic and model) gave bw_n19 15.009 and 15.221 MHz, 1.4% apart,
   where N = 18 and 19 share band 4 and Kvco read 3.85 and 3.89 GHz/V. That
   spread is well above the 3.4e-4 seen at tt, ss and ff, and it points at
   the band-curve runs that two cases share. Its cause was not searched.

8.7 Bandwidth and margin from the continuous loop
   Cause: the bandwidth and phase-margin rows came from a continuous loop
   gain with a half-period delay standing in for the sampling. The loop is
   sampled: the pump puts its charge onto the filter at each reference
   edge, and the filter's state then moves for a whole period before the
   next edge. Against that per-cycle loop the continuous form put the
   bandwidth 13% high and the margin 5 to 6 degrees low, so K = 164, set
   for 15 MHz in the continuous form, gave 13.41 MHz in the per-cycle loop
   at nominal values (model.loop.nominal_bandwidth), and bandwidth_low kept
   about 4% of margin at the crossings where 17% was printed.
   Fix: model/loop.py takes the loop gain from the filter's state-transition
   matrix over one reference period, the charge Icp times the skew at each
   edge, and the ring's phase as the integral of vctrl. Its gain equals
   fracpll 0.7.0's sampled_open_loop within 1e-9, and a slow loop meets the
   continuous form and the second-order closed forms. Its step response
   follows the transistor core's skews after the 0.1 ns step within 1.79%
   and 1.30% of the step at N = 19 and 12 at tt, and 1.49% and 2.53% at ff
   (LOOP_RUN=cycles signoff sim signoff/qpll.toml loop, commit 44c1c2b,
   schematic and model), where the cycle-by-cycle model reads 1.65% and
   1.77% at tt and 2.15% and 3.25% at ff. The test holds both corners within 3%, and a pump current
   1.5 times off moves them to 17 to 22%. The jitter estimate's
   noise transfer uses the same gain. The trim constant now targets
   15.5 MHz in the per-cycle loop, the middle of 12 to 20 MHz on a log
   scale, which gives K = 187. The continuous form is printed beside the
   rows (bw_continuous_min_mhz, bw_continuous_max_mhz,
   pm_continuous_min_deg). The model bench on commit 44c1c2b (signoff sim
   signoff/qpll.toml model, schematic and model) gave the figures below.

   ======  ==================  ==================  ===============
   corner  bandwidth, MHz      continuous, MHz     margin, deg
   ======  ==================  ==================  ===============
   tt      15.01 to 16.06      17.04 to 18.37      69.97 (63.93)
   ss      14.43 to 16.37      16.44 to 18.86      69.45 (63.11)
   ff      14.98 to 16.67      16.72 to 18.85      69.40 (63.54)
   ======  ==================  ==================  ===============

   The margins in parentheses are the continuous form's.

8.8 Pump noise run singular at code 34
   Cause: with K = 187 the model bench at tt stopped in the jitter
   estimate's pump noise run at code 34 and 0.541 vdd, on a singular matrix
   at the thermal node of a replica device (commit 44c1c2b before this fix,
   schematic). A noise analysis solves its operating point cold, as every
   op does in ngspice. Run outside the bench at codes 20 to 45 and 0.45,
   0.541 and 0.6 vdd (tt), the deck warned in 6 of 78 runs, in 1 with
   noopiter and 10 Gohm shunts, and in 5 when a DC path ran first in the
   same deck, since the noise analysis solved its point again. Fix: a
   separate run takes the pump along a DC path from a 0 V supply, with
   every held level following the supply and stepping off, and the noise
   run starts from that path's last node voltages as nodesets. Neither run
   warned in the same 78 cases, and the input noise at 10 kHz moved by at
   most 4e-5 of itself (5.8933e-4 against 5.8931e-4 at code 30). The model
   bench then made every row at tt, ss and ff (rj_ps 1.215, 1.752 and
   0.802 ps).

8.9 vctrl load singular at ff, 110 C and 0.665 V
   Cause: make crossings stopped the model and loop benches at fast_hot_low
   in the AC run that measures the load the pump, the preset and the ring
   put on vctrl, on a singular matrix at a pump device's inner node
   (commit f6e63e2, schematic). The AC run solved its operating point cold
   with noopiter and 1 Gohm shunts. Fix: as for the pump noise run (8.8), a
   DC path from a 0 V supply runs first, every fixed level following the
   supply, and the AC run starts from the path's last node voltages as
   nodesets. The load read 25.12, 23.60 and 27.49 fF at tt, ss and ff, as
   before to 0.01 fF, and 26.80 fF at fast_hot_low, where both benches then
   made and met every row (commit bcf972c, doc/corners.rst).

9 Logic flow
============

9.1 Hold buffers from the clock uncertainty
   Cause: the first constraints put 50 ps of uncertainty on both clocks for
   hold as well as setup, so the tree step inserted 446 hold buffers at the
   fast corner (881 repair buffers and 3481 cells in all), and detailed
   routing took 15 CPU-minutes. Fix: the uncertainty applies to setup only,
   since jitter moves one edge against the next and not an edge against
   itself; the 5% derate and the flow's 20 ps hold margin stay. The flow
   then inserted 93 repair buffers (2694 cells) and the fast corner's hold
   slack was 29 ps.

9.2 Flow over its CPU budget
   Cause: the first run of the stock flow took 21.8 CPU-minutes on 2
   threads, 15.3 of them in the detailed router. Fix: the hold fix above,
   30% core utilisation at a placement density of 0.5, and one free site on
   each side of every cell, which cut the router's pin access from 78 to 24
   CPU-seconds; the run then took 14.6 CPU-minutes. Routing capped at M5
   and area-mapped synthesis were tried and made the run slower (20.4
   CPU-minutes), and on one thread the router's first iteration took 5.5
   CPU-minutes against 4.3 to 5.0 on two, so all three were dropped. Open: the bench took 16.4 CPU-minutes in its sign-off run
   (load about 4 on 8 cores), 11.6 of them in the detailed router, whose
   first two iterations each reroute every net in about 4.5 CPU-minutes.
   That is over the plan's 10 minutes and over the 15-minute ceiling.
   Three floorplans were then run through the whole flow on 2 threads:
   30% utilisation at a density of 0.50, 50% at 0.65 and 60% at 0.80. They
   took 983, 946 and 974 CPU-seconds, and the router's first iteration
   started from 590, 498 and 540 violations, and in each case its first two
   iterations took 4.3 to 5.3 CPU-minutes apiece (flow runs outside the
   bench, commit 5ca96cd with the two settings changed on the command
   line). The iteration's cost follows the nets and pins, not the core
   area, and one thread took the same CPU for the first iteration (281
   against 276 CPU-seconds on two, the router alone on the same global
   routes).
   50% at 0.65 is kept as the cheapest. The flow still needs about
   16 CPU-minutes, and it stays open on the pending list.

   Further attempts, each a whole flow outside the bench on 2 threads, in a
   copy of the logic of commit 844ea21 with the named change unless said
   otherwise (CPU of the ORFS steps, the detailed router's in brackets; the
   runs are not recorded in the repository; the same flow took 16.7 [10.6]
   at commit f8debd3 in a bench run of 1004 CPU-seconds):

   - A smaller logic with the same behaviour (the divider shifts its
     remainder instead of its divisor, the lock guard runs on the step
     timer, the lock windows' sums in eight bits, the fb count read from
     its holding register): 344 flops and 2329 mapped cells became 279 and
     1935, and the flow took 14.9 and 15.3 [9.1, 9.5] in two runs (the
     second with the eight-bit sums as well). Kept (commit 844ea21, logic
     bench 0 failures in 28 cases).
   - Synchronous reset on the 218 internal flops, the core's controls and
     the fb side kept asynchronous, so 218 tie cells go: 20.7 [14.7] with
     signals up to M7 (a late pass on stubborn tiles took 5.6 CPU-minutes
     alone) and 15.0 [9.0] up to M5. On the logic of commit f8debd3 the
     same change on every ref-side flop but the synchronisers (2552 mapped
     cells) took 16.2 [10.5], its first pass 3.6 and its second 5.0
     CPU-minutes, and the core's controls then reset only on a ref edge,
     which failed 4 checks of the logic bench. Dropped.
   - No free site beside each cell: 18.5 [10.1], pin access 95
     CPU-seconds against about 37. Dropped.
   - Signals on M2 to M5: 13.9 [8.3]; on M2 to M4 with the clock on M3 and
     M4: 20.0 [14.0], the router needed eight passes. M5 kept.
   - Stage reports skipped (SKIP_REPORT_METRICS), the bench timing power
     itself: the steps up to global routing took 167 against 212
     CPU-seconds on the same placement. Kept.
   - The router under the jemalloc allocator, 20% of its profile being in
     malloc and free: the same CPU (195 against 193 CPU-seconds for the
     first pass). Dropped.

   The first two passes of the detailed router each reroute every net and
   took 3.2 to 5.0 CPU-minutes apiece on every variant above, between 1935
   and 2552 mapped cells, with or without tie cells, on four or six
   layers, so the router alone needs about 8 CPU-minutes and the other
   steps about 4.5. The flow bench on commit 3d51114 took 807
   CPU-seconds (13.5 CPU-minutes, signoff sim at a load of about 3 on 8
   cores), inside the 15 a bench and over the plan's share of 10, which
   stays on the pending list as out of reach with this analysis. The
   phase-aligned release and the second-loss rule (7.3, 7.4) took the
   logic to 288 flops and 2076 mapped cells, and the flow to 12.9
   CPU-minutes in the sign-off run of commit 03f4307 (16.1 in a design run
   of commit 0a867b6 at a load of about 10).

   Closed: the share and the ceiling were CPU-minutes, which moved 1.3 to
   2.3 times with the host's load (Design review, H1). The flow is now
   judged in units of the reference deck against commit 4c99de8's run
   (9.3).

9.3 Flow: two more router passes with K = 187
   Cause: in the sign-off run of commit 06d1f83 (.ci/run on a clean clone)
   the flow bench took 46.09 reference units (518 CPU-seconds, with that
   run's other benches on the 8-core host) against 37.22 (387, with make
   loop and a second flow run on the host as well) for commit 4c99de8, 1.24 times, inside its budget by 1%. The
   detailed router ran six passes (405, 54, 5, 1, 1 and 0 violations)
   against four (511, 32, 22 and 0). The logic differs only in K's reset
   value, 187 against 164 (commit 44c1c2b), which changes the mapped
   netlist (2580 nets against 2582). Fix: none to the logic, since K follows
   the loop. The flow's CPU moved by 15% between two sign-off runs of one
   logic (8.7 and 10.0 CPU-minutes, commits 0e34106 and c38fbe2), far more
   than 1% of margin, so that run's figure stands as the flow's base in
   doc/data/cost_grown.toml, with a budget 25% above it.

