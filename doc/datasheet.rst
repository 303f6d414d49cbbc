.. ---------------------------------------------------------------------------
.. datasheet.rst: cue-band quadrature clock PLL datasheet
.. ---------------------------------------------------------------------------

==================================
cue-band quadrature clock PLL
==================================

1 Design
========

cue-band is a quadrature clock PLL for the PHY of a wide stacked-memory
interface. It multiplies a 250 MHz reference by an integer N = 12 to 19 and
delivers four phases, 0, 90, 180 and 270 degrees, at 3.0 to 4.75 GHz, each
into a 100 fF PHY load. It is pre-layout IP on the ASAP7 predictive FinFET
kit, low-threshold devices at 0.7 V.

The blocks are shown below.

::

   ref --+--> PFD --up/dn--> pump ==> vctrl --+--> ring + 32-band bank ==> buffers ==> clk0/90/180/270
         |     ^              ^   filter      |         |                             (PHY load)
         |     |              |   preset ---->+         v  buffered tap
         |     +---- fb <-----|------------ divider: 4 TSPC 2/3 cells + extension
         |                  bias (0.5 vdd over Rb)
         +--> /2 --> window order --> pumps --> two capacitors --> clocked comparator --> decision
                     fb /2 ----^
         logic (ref and fb clocks): sequencer, band search, gain trim, lock detector, registers

The oscillator is a four-stage pseudo-differential ring. Its fine tuning
starves each stage lightly through a tail of four parts: a fixed footer, a
stacked pair on vctrl, and a device gated by vctrl lifted through a
follower. A 5-bit binary-weighted bank of MOM capacitors, 1.72 fF a unit
switched by 2 fins a unit, sets the band. Every ring node carries the same load: the four output
buffers, the divider's tap and three dummy buffers sit on all eight nodes.

The divider of four TSPC 2/3 cells with range extension gives N = 12 to 19
in lock and N = 8 for the gain trim. A tristate PFD, held in reset while
cp_en is low, drives a current-steering pump with a 6-bit unit DAC. A
replica branch forced to vctrl trims the pump's down source, so up and down
currents match over the control window. The unit current is 0.5 vdd across
a resistor of the filter's type, so the product of pump current and filter
resistance does not follow the resistor spread. The filter is a 12 kohm
resistor in series with 8.8 pF, with 200 fF in shunt. A resistor ladder with
switches, the preset, holds vctrl and the filter's capacitor node at 0.35,
0.5, 0.6 or 0.65 vdd during calibration.

The band detector divides the reference and the feedback by two. Both of its
pumps run together, first into one capacitor for a reference period and
then into the other for a feedback period, and a StrongARM comparator
decides which capacitor holds more charge. The comparator's offset is
trimmed at the start of each calibration through the whole charge path,
with the reference standing in for the feedback.

The logic is synthesisable SystemVerilog on the reference clock and the
divider output. A phase-domain model in Python covers the loop, both
calibrations and noise, and takes its parameters from block simulations at
each corner.

The bandwidth and phase-margin rows come from the loop as it is sampled.
At each reference edge the pump puts the charge Icp times the skew onto
the filter, the filter's state is carried exactly over one period, and the
ring integrates vctrl. The trim constant K = 187 sets that loop to 15.5 MHz
at nominal values. A continuous loop gain with a half-period delay is
printed beside the rows as a cross-check. It reads the bandwidth 11 to 15%
high and the margin about 6 degrees low at tt, ss and ff (model bench,
commit 44c1c2b, model; Design failures, note 8.7).

2 Ports
=======

The IP's ports are listed below. Supplies are vdd and vss.

=============================  =========  ==============================================================
Port                           Direction  Function
=============================  =========  ==============================================================
vdd, vss                       supply     0.7 V, 5% either way
ref                            input      250 MHz reference, CMOS levels
clk0, clk90, clk180, clk270    output     the four phases, each into the PHY load of 100 fF
rst_n                          input      asynchronous reset, released synchronously to ref
reg_addr[3:0]                  input      register address
reg_wdata[7:0]                 input      write data, taken on ref while reg_we is high
reg_we                         input      write enable
reg_rdata[7:0]                 output     read data of reg_addr, 0 in reset
locked                         output     lock declared and held
cal_done                       output     last calibration ended in lock
cal_fail                       output     last calibration failed, cause in STATUS
=============================  =========  ==============================================================

3 Registers
===========

The registers are written on the rising edge of ref while reg_we is high.
A write of a value outside a register's range is refused whole, leaves the
register unchanged and sets STATUS bit 3. The register map is given below.

=======  ==========  ====  ======  =====  ================================================
Address  Name        Bits  Access  Reset  Function
=======  ==========  ====  ======  =====  ================================================
0x0      CONTROL     0     W       0      1 starts a calibration, reads 0
\        \           1     RW      0      recalibrate on loss of lock
\        \           2     RW      0      band override enable
\        \           3     RW      0      code override enable
0x1      N           4:0   RW      16     divider ratio in lock, 12 to 19
0x2      BAND        4:0   RW      16     band override, 0 to 31
0x3      CODE        5:0   RW      32     pump code override, 7 to 63
0x4      K           7:0   RW      187    trim constant
0x5      STATUS      0     R       0      locked
\        \           1     R       0      cal_done
\        \           2     R       0      cal_fail
\        \           3     R, W    0      a write was refused; any write to STATUS clears it
\        \           7:4   R       0      failure cause (section 4.2)
0x6      BAND_FOUND  4:0   R       16     band in use, 0 the fastest
0x7      CODE_FOUND  5:0   R       32     pump code in use
0x8      COUNT_LOW   7:0   R       0      count at 0.35 vdd, bits 7:0 (0x9 holds bits 10:8)
0xA      COUNT_HIGH  7:0   R       0      count at 0.65 vdd, bits 7:0 (0xB holds bits 10:8)
=======  ==========  ====  ======  =====  ================================================

With the band override the search is skipped and BAND is used. With the
code override the trim is skipped and CODE is used. K = 187 gives a
closed-loop bandwidth of 15.5 MHz at nominal values in the per-cycle loop.

4 Calibration
=============

4.1 Sequence
------------

A calibration starts after reset, on a write of 1 to CONTROL bit 0, and on a
loss of lock when CONTROL bit 1 is set. It latches N, K and the override
enables as it starts. The steps and their lengths in reference cycles are
listed below.

=======  ============  ==========================================================================
Step     Cycles        Action
=======  ============  ==========================================================================
preset   34            vctrl held at 0.6 vdd with the pump off; comparator offset trim for 32 cycles
search   72 to 82      5-bit search, 10 cycles a bit; a check at 0.35 vdd
trim     569 to 571    N = 8; fb counted over 256 cycles at 0.35 and then at 0.65 vdd
close    16            N restored, vctrl held at the release tap
align    3 to 256      fb sampled on every ref edge until the phase coincidence, then the release
lock     about 240     loop closed; lock judged over four windows of 32 cycles from cycle 102
=======  ============  ==========================================================================

The search keeps the slowest band that is still faster than N times the
reference at 0.6 vdd. Where that band is still fast at 0.35 vdd, the next
slower band is taken, so lock falls on the straight part of the tuning
curve. The pump code is round(K N / d), with d the count at 0.65 vdd less the
count at 0.35 vdd. It is never clipped. Lock is declared when the feedback
count less 32, summed over the last four windows, is zero. Once locked, lock
is lost when the sum reaches 4 either way or a window's count does not
return.

The loop is released on a phase coincidence, since a PFD that arms only
while ref is low would lose the enabling edge of a pump started on ref's
rising edge and start on a down pulse of up to a whole period. The trim's
counts give the error of the 0.5 vdd tap against lock as
count_low + count_high - 64 N half counts. That tap is held when the error
is at least 5 N / 8 half counts (about 1%) either way. Closer to lock the
phase would slip too slowly, so the 0.6 vdd tap, several percent fast, is
held instead. One ref flop samples fb on every rising edge of the align
step. When the sample changes in the tap's slip direction (0 to 1 with fb
fast, 1 to 0 with fb slow), cp_en rises and vc_hold falls on the next
falling edge of ref. The first reference edge the PFD sees then lies one to
two slip steps (the tap's frequency error times the reference period) from
fb, fb early when it runs fast, and the wait is at most one whole slip and
two cycles. With the code override there are no counts, and the loop
closes at the end of the close step from the 0.5 vdd tap without this
alignment.

Once locked, a loss of lock within 1024 cycles of the calibration's lock
fails the calibration. A later loss recalibrates when CONTROL bit 1 is set
and otherwise leaves the loop closed while the detector looks for lock
again. Either way the loss is remembered, and a further loss before lock
has held 8192 cycles without a break fails, so a loop a fraction of a
percent off frequency, which four 32-cycle windows cannot tell from lock,
cannot cycle through lock and loss unflagged.

Band and code are found at the temperature and supply of the calibration
and are not tracked. A calibration at -40 C fails to hold lock once the die
reaches 110 C at the fast corner, because the bands picked for 3.0 and
4.75 GHz can no longer reach them. A calibration at 110 C at the slow corner
leaves the lock point far below the control window (0.35 to 0.65 vdd) at
-40 C. Both cases come from schematic runs of the ring with its band bank,
made outside the project's benches. After a large temperature change,
recalibrate with CONTROL bit 0, or set CONTROL bit 1 so that the loss of
lock starts a recalibration. The outputs are not locked while it runs.

4.2 Failure codes
-----------------

Every path that cannot end in lock ends in cal_fail, with the pump off,
vctrl held at 0.5 vdd and the cause in STATUS bits 7:4. A calibration is
never retried by itself. The causes are listed below.

=====  ====================================================================
Cause  Condition
=====  ====================================================================
1      the search ends at band 0 and band 0 is still slow
2      the search ends at band 31 still fast
3      count difference under 16
4      a count window never opened or its count never returned
5      pump code outside 7 to 63
6      lock not declared within 500 cycles (2 us) of the release
7      lock lost within 1024 cycles of being declared after a calibration,
       or lost again before lock has held 8192 cycles since an earlier loss
8      search over 128 cycles or trim over 1024 cycles
9      no phase coincidence within 256 cycles of the align step
=====  ====================================================================

Cause 8 guards against a corrupted state. The search and the trim end by
their own counts well inside these watchdogs, so no sequence that the
logic can reach fires it.

5 Operating conditions
======================

The IP is judged at the three corners below. Resistors and capacitors are
ideal elements scaled by rfac and cfac, since the kit has none of its own.
Every local net carries an estimated 0.15 fF of wire and every net between
blocks 1 fF.

======  =======  =======  ===========  ====  ====  ===================================
Corner  Process  Supply   Temperature  rfac  cfac  Use
======  =======  =======  ===========  ====  ====  ===================================
tt      tt       0.70 V   25 C         1.00  1.00  typical
ss      ss       0.665 V  110 C        1.15  1.10  slow transistors, hot, low supply
ff      ff       0.735 V  -40 C        0.85  0.90  fast transistors, cold, high supply
======  =======  =======  ===========  ====  ====  ===================================

The reference is 250 MHz with CMOS levels. Each output drives 100 fF, the
PHY's load taken as a design assumption. Mismatch is a threshold offset of
10 mV over the square root of the fin count, drawn from fixed seeds 1 to 5
where a row names seeds.

6 Results
=========

6.1 Specification rows
----------------------

The table below gives each row of the specification at the three corners,
with the worst figure over the row's cases at each corner. The bench and
source column says whether a figure comes from the schematic (ngspice with
estimated wire loads, no layout), the model, or the routed logic. Model
figures come from the phase-domain model on blocks measured in the same run
at that corner. The loop rows come from two runs, as the specification
allows: a settling run from the preset with the ring and divider
behavioural, fitted to the bench's own ring runs at that corner, with the
PFD, pump, bias, filter and preset on transistors, and a run of the whole
transistor core started in lock. The settling run is released as the logic
does, from the tap its counts give and at the worst skew that its
coincidence rule allows. The core run holds eight reference cycles of lock,
over which the reference spur is fitted, then takes a 0.1 ns reference
step at edge 8 and runs to edge 16. The model is compared with it over the
ten cycles from edge 6. A start in lock is one that the logic never makes,
so the release is judged by the settling run alone (release_low, section
6.2) and by the whole acquisition of section 6.4. Random jitter is an
estimate from simulated sensitivities and device noise.

.. generated results begin

This table is generated by ``python3 -m benches.datasheet report`` from doc/data/signoff_run.json, the record of the whole sign-off run made by .ci/run on commit 79b698e (started 2026-12-23T02:39Z, 15.4 minutes on 8 cores, SIGNOFF OPEN).

==================  ========================  ======  =====  =====  =============================  ===============
row                 limit                     tt      ss     ff     bench, source                  status
==================  ========================  ======  =====  =====  =============================  ===============
coverage_low        at most 3 GHz             1.51    0.936  2.45   osc, schematic                 met
coverage_high       at least 4.75 GHz         8.99    6.43   12.3   osc, schematic                 met
band_overlap        at least 15 %             60      58.7   60.7   osc, schematic                 met
divider_range       at most 0                 0       0      0      divider, schematic             met
band_detector       at most 1 %               0.175   0.15   0.283  bandsel, schematic             met
static_phase_error  at most 20 ps             7.08    12.8   5.8    pfdcp, schematic               met
quadrature          at most 3 deg             1.25    1.45   1.17   quad, schematic                met
duty_cycle          at most 1 %               5.26    6.03   4.89   quad, schematic                missed, pending
lock_typical        at most 20 ps, tt         2.34                  loop, schematic                met
lock                at most 20 ps             2.34    3.75   1.89   loop, schematic                met
ref_spur            at most -32 dBc           -69.8   -59.1  -71.7  loop, schematic                met
ref_spur_stretch    at most -35 dBc, stretch  -69.8   -59.1  -71.7  loop, schematic                met (stretch)
power               at most 16 mW, tt         2.83                  loop, schematic                met
calibration_time    at most 5 us              4.03    4.04   4.06   model                          met
bandwidth_low       at least 12 MHz           15      14.4   15     model                          met
bandwidth_high      at most 20 MHz            16.1    16.4   16.7   model                          met
phase_margin        at least 55 deg           70      69.5   69.4   model                          met
jitter              at most 5 ps              1.21    1.75   0.802  model                          met
model_agreement     at most 20 %              1.82    11.3   3.47   loop, model against schematic  met
logic_bench         at most 0, tt             0                     logic, RTL                     met
logic_cases         at least 10, tt           38                    logic, RTL                     met
logic_reset         at most 0, tt             0                     logic, RTL                     met
flow_setup_slack    at least 0 ns, tt         0.577                 flow, routed logic             met
flow_hold_slack     at least 0 ns, tt         0.0238                flow, routed logic             met
flow_route          at most 0, tt             0                     flow, routed logic             met
==================  ========================  ======  =====  =====  =============================  ===============

.. generated results end

6.2 Rows of the design review
-----------------------------

The project adds rows of its own for cases of the design review. They are
listed below, from the same run.

.. generated own rows begin

This table is generated by ``python3 -m benches.datasheet report`` from doc/data/signoff_run.json, the record of the whole sign-off run made by .ci/run on commit 79b698e (started 2026-12-23T02:39Z, 15.4 minutes on 8 cores, SIGNOFF OPEN).

===========================  =============  ======  =====  =====  =============================  ======
row                          limit          tt      ss     ff     bench, source                  status
===========================  =============  ======  =====  =====  =============================  ======
ring_start                   at most 0      0       0      0      osc, schematic                 met
preset_hold                  at most 2 mV   0.0747  0.791  0.458  pfdcp, schematic               met
preset_settle                at least 0     4.99    2.99   6.45   pfdcp, schematic               met
band_detector_pump_mismatch  at most 1 %    0.175   0.175  0.475  bandsel, schematic             met
slow_band                    at most 0      0       0      0      bandsel, schematic             met
lock_settled                 at most 2 ps   0.721   0.764  0.371  loop, schematic                met
release_low                  at least 0.3   0.488   0.447  0.489  loop, schematic                met
tuning_linearity             at most 12 %   8.83    9.39   8.49   osc, schematic                 met
pump_mismatch                at most 2 %    1.19    1.11   1.35   pfdcp, schematic               met
pump_leakage                 at most 30 nA  0.495   2.76   0.775  pfdcp, schematic               met
lock_point_low               at least 0.35  0.454   0.479  0.522  model                          met
lock_point_high              at most 0.65   0.589   0.612  0.598  model                          met
cycle_count                  at most 0      0       0      0      loop, schematic                met
correction_sign              at most 0      0       0      0      loop, schematic                met
correction_agreement         at most 20 %   7.17    4.11   8.1    loop, model against schematic  met
===========================  =============  ======  =====  =====  =============================  ======

.. generated own rows end

6.3 Calibration codes in the loop bench
---------------------------------------

The loop bench starts each N from the band that the search rule picks and
the code that the trim rule gives on the bench's own ring runs at that
corner, with the trim constant K = 187 that the logic holds at reset. The
table below gives them with the frequency error of the release tap that
the counts pick (schematic).

.. generated start codes begin

This table is generated by ``python3 -m benches.datasheet report`` from doc/data/signoff_run.json, the record of the whole sign-off run made by .ci/run on commit 79b698e (started 2026-12-23T02:39Z, 15.4 minutes on 8 cores, SIGNOFF OPEN).

======  =================  =================  =================
corner  N = 19 band, code  N = 12 band, code  worst start error
======  =================  =================  =================
tt      7, 34              15, 34             -2.49%
ss      2, 31              7, 29              +1.40%
ff      15, 39             29, 40             -4.61%
======  =================  =================  =================

.. generated start codes end

6.4 Whole acquisition on transistors
------------------------------------

The whole transistor acquisition runs outside CI (``make loop
CORNER=tt``, and ss and ff). The whole core, every analog block on
transistors, starts at each N from the band and code that the search and
trim rules pick on the bench's own ring runs. The preset holds the release
tap that the counts give, and cp_en and vc_hold step half a reference
period before the first reference edge, with fb placed at the worst skew
that the coincidence rule allows. The run lasts as many reference cycles as
the model needs to settle, with a margin, and lock is judged over its last
16 cycles. The reference then steps by 0.1 ns, and the counts, the signs
and the model's agreement are judged over the eight cycles of lock before
the step and the eight after it, as in the core cycles of section 6.1.
N = 12 and 19 run side by side, and the target prints each run's simulated
time every 30 s. ``make loop`` is ``signoff sim`` of the loop bench on this
run, so it judges every row of the loop bench and exits with signoff's
status: 0 only when every row is met.

The run at tt was made on commit da5f750 and met every row of the loop
bench (schematic). The ss and ff runs below were made on commit 1fa95ff,
before K = 187 and the step, and have not been made again since.

======  ==  ====  ====  =====  =========  =========  ===========  ====  =====  =====  =====  =======
corner  N   band  code  tap    placed     first      lowest       lock  drift  spur   power  commit
                        (vdd)  skew (ps)  skew (ps)  vctrl (vdd)  (ps)  (ps)   (dBc)  (mW)
======  ==  ====  ====  =====  =========  =========  ===========  ====  =====  =====  =====  =======
tt      19  7     34    0.50   +300       +230       0.488        4.09  0.71   -64.2  2.84   da5f750
tt      12  15    34    0.50   +207       +139       0.488        2.25                       da5f750
ss      19  2     27    0.50   +204       +135       0.488        4.57  0.77   -65.9  2.34   1fa95ff
ss      12  7     26    0.50   -212       -276       0.448        9.33                       1fa95ff
ff      19  15    34    0.50   +349       +283       0.489        2.42  0.44   -67.4  3.36   1fa95ff
ff      12  29    35    0.50   +469       +398       0.489        2.85                       1fa95ff
======  ==  ====  ====  =====  =========  =========  ===========  ====  =====  =====  =====  =======

The drift and spur are the worse of the two N, and the power is that at
N = 19. The preset's release lifts vctrl by a few tens of millivolts
before the first reference edge, so fb arrives 64 to 71 ps earlier than
placed. Every run locked within 20 ps and held the control voltage above
0.44 vdd after release. The runs of commit 1fa95ff took 78.5, 84.1 and
69.8 CPU-minutes at tt, ss and ff, with three corners side by side on an
8-core machine shared with other runs. The run at tt of commit da5f750 took
2392 CPU-seconds, with the sign-off run of another commit on the same
host.

The table below gives the cycles around the step in the run at tt of
commit da5f750 (schematic against the model). The skew is fb minus ref at
each reference edge from two edges before the step.

======  ======  =====  ======  ====================================================  =========  ==========
N       counts  signs  step    skews after the step (ps), transistors                step       correction
                wrong  (ps)                                                          error (%)  error (%)
======  ======  =====  ======  ====================================================  =========  ==========
19      all 19  0      100     -96.5 -76.1 -54.1 -35.7 -21.8 -11.4 -3.4 1.9 6.2      2.67       5.55
12      all 12  0      100     -98.1 -77.2 -55.1 -36.7 -23.1 -13.2 -4.7 -0.1 3.9     1.85       6.05
======  ======  =====  ======  ====================================================  =========  ==========

The step error is the model's largest difference from the transistors'
skews over those cycles, and the correction error that of its first two
corrections, each against the rows of section 6.1. The per-cycle loop of
section 6.1 reads 2.81% and 1.32% of the step at N = 19 and 12.

7 Quadrature and duty cycle
===========================

The quad bench measures the four outputs on the transistor ring, with its
band bank and start cell and all eight output buffers. Each of clk0, clk90,
clk180 and clk270 drives 100 fF and its wire load, and dummies of the same
load sit on the unused phases and on the divider's tap. The band for N = 12
(3.0 GHz) and N = 19 (4.75 GHz) is the one that the search rule picks on
the bench's own nominal ring runs at each corner, and vctrl is then set by
secant runs until the nominal ring is within 0.3% of its target. Every
device takes a threshold offset of 10 mV over the square root of its fin
count, at fixed seeds 1 to 5.

After three cycles of start-up, the rising mid-rail crossings of the four
outputs are taken over 12 cycles. Each spacing, clk0 to clk90, clk90 to
clk180, clk180 to clk270 and clk270 back to clk0, is averaged in degrees of
the period. The row's figure is the worst distance from 90 degrees over the
seeds and both frequencies. The systematic part is that of the nominal
ring, without mismatch. The duty cycle is the mean high time over the
period at mid-rail, for each output, the worst over the seeds and both
frequencies. The duty cycle is a figure, not a row, and a duty-cycle
corrector after the ring is later work.

.. generated quadrature begin

This table is generated by ``python3 -m benches.datasheet report`` from doc/data/signoff_run.json, the record of the whole sign-off run made by .ci/run on commit 79b698e (started 2026-12-23T02:39Z, 15.4 minutes on 8 cores, SIGNOFF OPEN).

======  ==================  ===============  ============  =============  ==============  ==============
corner  spacing error, deg  systematic, deg  duty clk0, %  duty clk90, %  duty clk180, %  duty clk270, %
======  ==================  ===============  ============  =============  ==============  ==============
tt      1.25                0.07             55.2          55.2           55.1            55.3
ss      1.45                0.15             55.9          55.9           55.9            56.0
ff      1.17                0.04             54.8          54.8           54.7            54.9
======  ==================  ===============  ============  =============  ==============  ==============

.. generated quadrature end

The outputs run high for about 55% of the period. In a nominal tt run at
4.75 GHz the ring node already sits at 52.8%, the buffer's first inverter
adds about 0.9 points and its output inverter about 1.3 (quad bench, design
run, schematic). In design runs at ss with the same random draws, ring
mismatch alone gave 1.16 degrees, buffer mismatch alone 1.26 degrees and the
nominal ring 0.17 degrees, against budget shares of 1.5, 1.0 and 0.5
degrees. The buffers overrun their share, while the sum meets the row.

8 Power
=======

The power row is the mean supply power of the whole transistor core over
the sixteen cycles of the loop bench's core run at N = 19 (4.75 GHz) at
tt, with the four outputs into their PHY loads and the band detector idle,
in the sign-off run (schematic). Section 6.1 gives it against the limit of
16 mW. The logic is not in that figure. Its power
comes from the flow at the stock corner and is given in section 9.

9 Logic implementation
======================

The logic goes through the kit's stock OpenROAD flow on the asap7 platform,
with flow/config.mk and flow/constraint.sdc, by flow/run.sh. Synthesis maps
on the slow library, and placement, clock-tree and routing repair see the
slow and the fast corner. Signals are routed on M2 to M5, which leaves M6
and M7 to the wiring above the block. The flow bench then loads the routed
database with each corner's Liberty files, the SDC and the flow's extracted
parasitics, and reports the worst setup and hold slack and the power at
each. It counts the detailed router's violations from its log and its
report, which must agree.

The constraints are listed below.

- ref_clk has a period of 4 ns and fb of 1.25 ns, the divider output at the
  fastest band with N = 8 and margin. Both carry 50 ps of uncertainty on
  setup and none on hold, and every path a derate of 5% early and late.
- The register inputs and every output have 1 ns, a quarter of the
  reference period, of delay against ref_clk, with 20 ps edges and 2 fF
  loads.
- rst_n and bs_dec are asynchronous inputs into two-flop synchronisers and
  are not timed.
- From ref_clk to fb only the window mark, into its synchroniser, and the
  fb counter's reset release cross. The first window after a release is
  discarded, so neither is timed.
- From fb to ref_clk cross the ready flag, into its synchroniser, and the
  held count, which stands until the flag has passed the synchroniser. They
  are held to one reference period, with no hold check. The same limit
  covers fb into the one ref flop that samples it for the release, whose
  output is used half a period later on ref's falling edge.
- cp_en and vc_hold leave flops on ref's falling edge and carry the same
  output delay.

The routed logic's figures from the sign-off run are given below. Power is
timed by the flow bench with the extracted parasitics and the default
activity, both clocks at their constrained rates. fb runs near 250 MHz in
lock, so the figure is high.

.. generated flow begin

This table is generated by ``python3 -m benches.datasheet report`` from doc/data/signoff_run.json, the record of the whole sign-off run made by .ci/run on commit 79b698e (started 2026-12-23T02:39Z, 15.4 minutes on 8 cores, SIGNOFF OPEN).

==================  =====  =====
routed logic        slow   fast
==================  =====  =====
setup slack, ns     0.577  0.798
hold slack, ns      0.054  0.024
power, mW           0.384  0.653
routing violations  0
cells               2390
cell area, um2      294.4
core area, um2      543
==================  =====  =====

.. generated flow end

The routed logic is shown in plots/flow_routed.png, drawn from the flow's
GDS by flow/picture.py (``make flow_picture``).

10 Crossings and doubled wire loads
===================================

Each block's shortest bench and the model were also run outside CI at four
crossings of the specification's ranges: ss at -40 C, ff at 110 C and
0.665 V, and ss and ff with the resistors and capacitors at the opposite
extreme (``make crossings``). The loop runs there in its short mode,
calibration and the ten transistor cycles. Every row that these runs made
was met. The closest are the correction agreement at 16.4% (ff, passives
high; loop bench, commit bcf972c, model against schematic), the tuning
slope's spread at 10.1% (ff, hot, low supply; osc bench, commit fc8732d,
schematic), the preset's hold error at 1.65 mV (ss, passives low) and the
pump mismatch at 1.57% (ff, passives high), both from the pfdcp bench at
commit f6e63e2 (schematic). The model's bandwidth stays within 14.39 and
17.09 MHz there (model bench, commit bcf972c, model), and within 15.04 and
16.55 MHz at ss, -40 C and 0.735 V (commit f6e63e2, model), with a phase
margin of at least 69.0 degrees. Runs that had stopped on a singular matrix
in an operating point now reach it on a DC path from a 0 V supply (Design
failures, notes 3.14, 5.16, 6.7 and 8.9). Benches at range crossings,
section 3, holds the table with the commit of each run (schematic, and
model for the model rows).

Every bench was also run at every corner with each wire load doubled, which
stands in for layout since nothing analog is drawn on ASAP7 (``make
wire_loads``). Every row holds at every corner. The fastest band slows by
about 19% and still reaches 5.19 GHz at ss, and the static phase error grows
by 0.3 to 2.8 ps, to 16.0 ps at ss (commit 4877cf8). Doubled wire loads,
section 3, holds the margin table with the commit of each run (schematic,
and model for the model rows). Those runs of the pfdcp, model and loop
benches predate K = 187 and were not made again with the new codes.

11 Plots
========

The plots below are written by the benches at the typical corner and copied
into doc/plots by ``make plots``.

=============================  ==============================================================  ================================================
Plot                           Content                                                         Run
=============================  ==============================================================  ================================================
plots/tuning_tt.png            all 32 bands over the control window, and each N's band         osc bench, sign-off run (schematic)
plots/lock_tt.png              control voltage and reference-to-feedback skew of the whole     ``make loop`` (schematic)
                               transistor acquisition from the preset
plots/spectrum_tt.png          clk0 phase-error sidebands of that acquisition in lock          ``make loop`` (schematic)
plots/cycles_tt.png            skew of the sixteen transistor cycles, eight in lock and        loop bench, sign-off run (schematic and model)
                               eight after a 0.1 ns reference step, transistors and model
plots/phase_noise_tt.png       output phase noise at 4.75 GHz by source, an estimate from      model bench, sign-off run (model on schematic
                               sensitivities and device noise                                  measurements)
=============================  ==============================================================  ================================================

12 Sign-off run
===============

12.1 CPU
--------

Each bench prints the CPU time of its own process and its simulations,
and ngspice's counts summed over its runs (``rusage all`` at the end of
each deck's control block). The flow prints its detailed router's passes
and routed nets. CPU-seconds move 1.3 to 2.3 times with the host's load, so
.ci/run also times the fixed reference deck tests/cases/cost/reference.sp
(a 31-stage ring of kit inverters at fanout two, 6 ns at 1 ps steps, 10.3
to 11.8 CPU-seconds a run in the sign-off runs of commits 79b698e and
b311ee0) three times before the benches and three times after
them. A run's cost is its CPU over the mean of the two timings, in
reference units. Its budget is 25% above its figure in the sign-off run of
commit 4c99de8, measured the same way on the same host
(doc/data/cost_baseline.json, written by ``python3 -m benches.cost
baseline``). A run whose deck or circuit grew since stands on its own
figure in a named run, with the reason in a design failure note
(doc/data/cost_grown.toml). The whole run must stay within 1.5 times the
4c99de8 run's sum, which the plan sets to keep a 2-core CI run near an hour
(no run was made on 2 cores here). A run over its
budget fails CI unless the pending list names it. The planted faults rerun
their rows after the benches and are listed as runs of their own.

.. generated cpu begin

This table is generated by ``python3 -m benches.datasheet report`` from doc/data/signoff_run.json, the record of the whole sign-off run made by .ci/run on commit 79b698e (started 2026-12-23T02:39Z, 15.4 minutes on 8 cores, SIGNOFF OPEN).

=========================================  ==============  ========================  ===============  ===========  =================  ===============  =======================  =================  ===========
run                                        4c99de8, units  budget                    this run, units  CPU-seconds  Newton iterations  accepted points  equations, largest deck  router iterations  routed nets
=========================================  ==============  ========================  ===============  ===========  =================  ===============  =======================  =================  ===========
bandsel tt                                 20.12           31.45 (grown, note 4.20)  26.24            287          360201             93212            484
bandsel ss                                 24.26           40.49 (grown, note 4.20)  33.35            365          443260             115674           484
bandsel ff                                 23.44           36.29 (grown, note 4.20)  29.67            325          406422             104793           484
divider tt                                 5.68            9.81 (grown, note 2.9)    8.23             90           57705              13672            957
divider ss                                 5.34            9.36 (grown, note 2.9)    7.80             85           54391              13179            957
divider ff                                 6.09            10.76 (grown, note 2.9)   8.84             97           62058              14160            957
flow tt                                    37.22           57.61 (grown, note 9.3)   45.62            499                                                                       6                  2580
logic tt                                   1.38            1.72                      1.38             15
loop tt                                    40.30           50.37                     40.36            442          375437             96654            1525
loop ss                                    40.13           50.16                     40.13            439          380773             100597           1525
loop ff                                    41.09           51.37                     41.00            449          380382             97060            1525
model tt                                   10.45           13.07                     9.40             103          138934             37543            585
model ss                                   8.69            10.86                     8.33             91           116669             33240            585
model ff                                   11.50           14.38                     11.31            124          170189             41607            585
osc tt                                     8.13            10.17                     8.37             92           120444             31624            455
osc ss                                     7.60            9.50                      7.87             86           112830             32262            455
osc ff                                     8.68            10.86                     9.06             99           127637             32745            455
pfdcp tt                                   5.33            13.03 (grown, note 3.19)  10.69            117          123647             30100            817
pfdcp ss                                   7.30            18.82 (grown, note 3.19)  15.17            166          161693             39874            817
pfdcp ff                                   7.63            21.49 (grown, note 3.19)  16.75            183          178811             43212            817
quad tt                                    6.11            7.64                      4.99             55           79201              23552            455
quad ss                                    5.64            7.05                      4.78             52           75573              23539            455
quad ff                                    6.58            8.22                      5.38             59           85220              23816            455
fault lock_within_one_count, logic tt      1.57            1.97                      1.32             14
fault logic_route_cut_short, flow tt       34.48           43.10                     31.78            348                                                                       2                  2580
fault pump_diode_first_cut, model tt       9.78            12.23                     9.28             102          138954             37541            585
fault pump_diode_first_cut, model ss       8.31            10.38                     8.38             92           116660             33240            585
fault pump_diode_first_cut, model ff       12.93           16.16                     12.20            133          170154             41607            585
fault replica_up_source_quarter, pfdcp tt  5.31            13.65 (grown, note 3.19)  11.52            126          123489             30072            817
fault replica_up_source_quarter, pfdcp ss  7.08            19.48 (grown, note 3.19)  15.92            174          161292             39831            817
fault replica_up_source_quarter, pfdcp ff  7.14            25.44 (grown, note 3.19)  18.63            204          178311             43153            817
whole run                                  425.3           637.9                     503.7            5513         4900337            1267559          1525                     8                  2580
=========================================  ==============  ========================  ===============  ===========  =================  ===============  =======================  =================  ===========

.. generated cpu end

The run above took 503.7 reference units against a budget of 637.9 (the
4c99de8 run's 425.3 units), with the reference deck at 11.35 and 10.53
CPU-seconds before and after the benches. Every run met its budget. The
loop bench took 40.1 to 41.0 units a corner, as at 4c99de8, and each grown
run (pfdcp and its fault, bandsel, divider and flow) lay within 9% of the
figure it was given from the run of commit 06d1f83.

12.2 Planted faults
-------------------

Each planted fault is a patch that signoff applies to a copy of the project,
and each must make its row fail. The faults and signoff's verdict on each
are listed below.

.. generated faults begin

This table is generated by ``python3 -m benches.datasheet report`` from doc/data/signoff_run.json, the record of the whole sign-off run made by .ci/run on commit 79b698e (started 2026-12-23T02:39Z, 15.4 minutes on 8 cores, SIGNOFF OPEN).

=========================  =====  ===========================================================================================================
fault                      check  signoff says
=========================  =====  ===========================================================================================================
lock_within_one_count      pass   caught by spec:logic_bench: 10 (at most 0) at tt
pump_diode_first_cut       pass   caught by spec:bandwidth_high: 26.349 MHz (at most 20) at ff; 3 values from 25.271 to 26.349, 3 outside
replica_up_source_quarter  pass   caught by spec:static_phase_error: 44.7044 ps (at most 20) at ss; 3 values from 23.743 to 44.704, 3 outside
logic_route_cut_short      pass   caught by spec:flow_route: 54 (at most 0) at tt
=========================  =====  ===========================================================================================================

.. generated faults end

13 Not signed off
=================

signoff prints SIGNOFF PASS only when every check passes, and only that is a
sign-off. The run of section 12 ended SIGNOFF OPEN, with all four planted
faults caught and every row met but duty_cycle. That row stays on the
pending list until the duty-cycle corrector is built.

.. generated pending begin

This list is generated by ``python3 -m benches.datasheet report`` from signoff/pending.

- ``qpll:spec:duty_cycle``: not built yet: the duty-cycle corrector after the ring, which the specification names as later work, is not designed; the quad bench prints the ring's own duty error at the PHY load, 4.89 to 6.03% against 1% in the sign-off run of commit 79b698e

.. generated pending end

14 Departures from the specification
====================================

The circuit departs from the specification's description of the IP in the
places below. Each was made to meet a row, and no row was eased for it.

14.1 Band detector pumps steered in turn
----------------------------------------

The specification describes two matched pumps, each charging a capacitor for
one period of its signal. In this design both pumps run together, first
into one capacitor for a reference period and then into the other for a
feedback period. Both capacitors then integrate the same current, so pump
mismatch cancels without a swap, and no swap clocked on the reference has to
be timed against the asynchronous feedback windows. The bandsel bench adds a
5% mismatch between the pumps in its own row, band_detector_pump_mismatch,
which is met at every corner (section 6.2).

14.2 Windows in turn rather than edges held 45 to 90 degrees apart
-------------------------------------------------------------------

The specification's phase selector keeps the two divided edges 45 to 90
degrees apart, so that two pumps running side by side never sit in their dead
zone. With the pumps steered in turn (section 14.1) the two windows never
overlap. The window logic lets the reference window run first and starts
the feedback window on a whole feedback edge at least half a feedback period
after the reference window has ended, so neither window is cut and no
dead zone arises. The slow_band row (fb periods of 1.8 and 0.6 times the
reference, and a run cut short) covers the order at every corner.

14.3 Offset trim through the charge path
----------------------------------------

The plan trimmed the comparator's offset with its inputs shorted. That trim
ran at another common mode than a decision and missed the pump path's own
offset, so the flip point stood at 1.75 to 2.59% against 1.0%. The trim now
runs through the whole charge path, with the reference standing in for the
feedback and the inputs shorted only after both windows (Design failures,
notes 4.10 to 4.14). The band_detector row is met at every corner
(section 6.1).

14.4 Search check at 0.35 vdd
-----------------------------

The plan made the check decision after the search at 0.5 vdd. At ss that
took the next slower band for N = 19 with a +1.0% detector error, so lock sat
at 0.659 vdd and the bandwidth fell to 10.9 MHz (model bench at ss, design
run, Design failures, note 8.1). The check is made at 0.35 vdd, where it
fires only when lock would leave the straight part of the tuning curve. The
rows lock_point_low and lock_point_high cover it at every corner.

14.5 Loop on transistors in two runs
------------------------------------

The specification asks for the closed loop on transistors at each corner,
from the preset until it has settled, and allows two runs in its place where
one would take over 30 minutes a corner. The whole transistor acquisition
takes 70 to 84 CPU-minutes a corner, so the loop bench makes the two runs
at every corner, and the whole acquisition is a make target outside CI
(``make loop``), run at tt, ss and ff (section 6.4). Section 6.1 names the
run behind each loop row. The core run starts in lock, as the specification
asks, which is a start the logic never makes.
