# cue-band

cue-band is a quadrature clock PLL for the PHY of a wide stacked-memory
interface. It multiplies a 250 MHz reference by N = 12 to 19 and delivers four
phases (0, 90, 180 and 270 degrees) at 3.0 to 4.75 GHz, each into a 100 fF PHY
load. It is pre-layout IP on the ASAP7 predictive FinFET kit, low-threshold
devices at 0.7 V. A four-stage pseudo-differential ring with a 32-band
capacitor bank keeps the oscillator gain low. A time-based band selection
compares the periods of the reference and the feedback, each divided by two,
as charge on two capacitors, so the band is found in about 0.3 us. A gain
trim then counts the divider at two control voltages and sets the pump
current, so the loop bandwidth holds over N and corner. The datasheet is
doc/datasheet.rst.

## Block diagram

```
            +-------------------- band[4:0] ---------------------------+
            |   +--------- icp_code[5:0], cp_en                        |
 ref --+--> PFD --up/dn--> CP ==> vctrl --+--> ring VCO + bank ==> clk_buf x8 ==> clk0/90/180/270
       |     ^             ^  LPF (R C1 C2)|        |                               (PHY load)
       |     |         replica bias       |        v  (ph45 buffer)
       |     |             |   preset --->+                                  
       |     +---- fb <----|---------- divider: 4 TSPC 2/3 + extension <--+
       |           |       bias (0.5 vdd / Rb / 12)                       |
       +--> /2 --> phase selector --> pumps and caps --> clocked comparator --> bs_dec
       |           fb /2 ---^                                                   |
       |                                                                        v
       +--> logic (ref and fb clocks): sequencer, band search, gain trim, lock detector,
            registers --> band, icp_code, cp_en, n, vc_hold, vc_sel, start, bs_run, bs_trim
            <-- reg_addr, reg_wdata, reg_we --> reg_rdata, locked, cal_done, cal_fail
```

After reset the sequencer holds the control voltage at 0.6 vdd with the pump
off, trims the comparator's offset, and runs a 5-bit search that keeps the
slowest band still faster than N times the reference. A check at 0.35 vdd
takes the next slower band where lock would otherwise fall below the straight
part of the tuning curve. The divider is then set to N = 8 and counted over
two 256-cycle windows at 0.35 and 0.65 vdd, the pump code is
round(K N / difference), the preset releases at 0.5 vdd and the loop closes.
Lock is declared when the count difference over four 32-cycle windows is
zero. rtl/README.md holds the logic's ports, steps, failure causes and
registers.

## Results

The table below gives each row of the specification at the three corners.
Rows marked open are on the pending list, signoff/pending, with the reason and
the attempts made.

The figures come from the whole run, `signoff run signoff/qpll.toml`, made by
`.ci/run` on a clean clone of the commit that each table names
(build/signoff/qpll/spec/BENCH/CORNER holds each bench's log), and `make
datasheet` writes the tables from that run's record. Transistor figures are from the schematic: ngspice
with estimated wire loads, no layout. Model figures come from the
phase-domain model on blocks measured in the same run at that corner. The
loop rows come from two runs, as the specification allows: a settling run
from the preset with the ring and divider behavioural, fitted to the bench's
own ring runs at that corner, with the PFD, pump, bias, filter and preset on
transistors; and ten reference cycles of the whole transistor core started in
lock, with a 0.1 ns reference step. Random jitter is an estimate from
simulated sensitivities and device noise.

<!-- generated results begin -->

<!-- generated results end -->

The project adds rows of its own for cases of the design review.

<!-- generated own rows begin -->

<!-- generated own rows end -->

The loop bench starts each N from the band that the search rule picks and the
code that the trim rule gives on its own ring runs at that corner, with the
trim constant K = 164 that the logic holds at reset. The table below gives
them with the frequency error at release from the 0.5 vdd tap (loop bench,
same run, schematic).

<!-- generated start codes begin -->

<!-- generated start codes end -->

The whole transistor acquisition from the preset at tt (`make loop`, run on
commit b4fe928, whose band and code at tt are the ones above) released with
167 and 168 ps of phase error and locked to 6.2 ps at N = 19 and 7.4 ps at
N = 12, with 0.75 ps of drift over the judged cycles, a reference spur of
-62.3 dBc and 2.79 mW at N = 19 (schematic, 75 CPU-minutes). Its plots are
lock_tt.png and spectrum_tt.png below.

Four planted faults are in the configuration, each a patch that signoff
applies to a copy of the project: a lock detector that accepts one count of
difference (logic_bench), a pump reference diode left at its first-cut size
(bandwidth_high), the pump's replica up source drawn at 24 fins instead of
32, which puts the down current about a quarter low (static_phase_error),
and the logic's detailed router left at one iteration from a trial run,
which leaves routing violations (flow_route). The datasheet, section 12.2,
gives signoff's verdict on each in the sign-off run.

## Logic implementation

The logic goes through the kit's stock OpenROAD flow on the asap7 platform,
with flow/config.mk and flow/constraint.sdc, by flow/run.sh (`make flow`).
The reference clock is constrained at 4 ns and the divider output at
1.25 ns, with the crossings declared as the synchronisers make them and a
5% derate at the slow and fast corners. The flow bench reads the routed
database at both corners. The routed logic is shown below, drawn from the
flow's GDS by flow/picture.py.

![routed logic](doc/plots/flow_routed.png)

<!-- generated flow begin -->

<!-- generated flow end -->

Power is the flow's own final report with its extracted parasitics and the
default activity, both clocks at their constrained rates, so it is high for
a loop in lock, where fb runs near 250 MHz.

## Crossings and doubled wire loads

Each block's shortest bench was also run outside CI at four crossings of the
specification's ranges: ss at -40 C, ff at 110 C and 0.665 V, and ss and ff
with the resistors and capacitors at the opposite extreme (`make
crossings`). The loop runs there in its short mode, calibration and the ten
transistor cycles. Every row that these runs made was met; the closest are
the correction agreement at 17.3% (ss at -40 C) and the preset's hold error
at 1.69 mV (ss, passives low). Two runs stopped on a singular matrix in an
operating point and made no row, the pfdcp bench at ss and -40 C and the
loop bench at ff, 110 C and 0.665 V, and both are on the pending list.
doc/corners.rst holds the table, with the commit of each run (schematic).

Every bench was run at every corner with each wire load doubled, which
stands in for layout since nothing analog is drawn on ASAP7 (`make
wire_loads`). Every row holds at every corner. The fastest band slows by
about 19% and still reaches 5.19 GHz at ss, and the static phase error
grows by 2.6 to 3.4 ps, to 12.9 ps at ss. doc/wire_loads.rst holds the
margin table, with the commit of each run (schematic, and model for the
model rows).

## Quadrature and duty cycle

The quad bench drives each of the four outputs into its 100 fF PHY load from
the transistor ring at 3.0 and 4.75 GHz, with the band that the search rule
picks and vctrl set by the bench's own runs, and every device offset from
fixed seeds 1 to 5. The table below gives the worst spacing error from
90 degrees, the systematic part of the nominal ring, and the duty cycle of
each output, the worst over the seeds and both frequencies (schematic). The
duty cycle is printed as a figure. A duty-cycle corrector is later work.

<!-- generated quadrature begin -->

<!-- generated quadrature end -->

## CPU

Each bench prints the CPU time of its simulations, and .ci/run lists them.
The whole sign-off run must stay within 160 CPU-minutes so that CI finishes
on a 2-core machine, and one bench at one corner within 15.

The table below gives each bench's CPU at each corner in the sign-off run,
in CPU-minutes. The planned shares are osc 6, divider 3, bandsel 8, pfdcp 5,
quad 4, model 8, loop 15, logic 2 and flow 10. The planted faults rerun
their rows after the benches and are in the sum.

<!-- generated cpu begin -->

<!-- generated cpu end -->

CPU time grows with the machine's load. The flow takes about 16
CPU-minutes, over its share and over the 15 a bench, and it is open on the
pending list (Design failures, note 9.2).

## Plots

The plots below are written by the benches at the typical corner and copied
by `make plots`.

| plot | what it shows | run |
|---|---|---|
| [doc/plots/tuning_tt.png](doc/plots/tuning_tt.png) | all 32 bands over the control window, and each N's band from 0 to vdd | osc bench, sign-off run (schematic) |
| [doc/plots/phase_noise_tt.png](doc/plots/phase_noise_tt.png) | output phase noise at 4.75 GHz by source, an estimate from sensitivities and device noise | model bench, sign-off run (model on schematic measurements) |
| [doc/plots/cycles_tt.png](doc/plots/cycles_tt.png) | skew of the ten transistor cycles after a 0.1 ns reference step, transistors and model | loop bench, sign-off run (schematic and model) |
| [doc/plots/lock_tt.png](doc/plots/lock_tt.png) | control voltage and reference-to-feedback skew of the whole transistor acquisition from the preset | `make loop` (schematic) |
| [doc/plots/spectrum_tt.png](doc/plots/spectrum_tt.png) | clk0 phase-error sidebands of that acquisition in lock | `make loop` (schematic) |
| [doc/plots/flow_routed.png](doc/plots/flow_routed.png) | the routed logic | `make flow_picture` on the flow bench's run |

## Tools

The project needs these tools on the PATH:

| tool | use |
|---|---|
| signoff | the project's sign-off: runs every bench at each corner and judges every row; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | transistor simulation, with the kit's BSIM-CMG model through OSDI |
| xschem | netlists the leaf schematics |
| Icarus Verilog 13 | the logic's bench, through cocotb |
| OpenROAD flow in $FLOW_HOME | the stock flow with its asap7 platform, OpenROAD and Yosys, for the logic |
| KLayout Python module | flow/picture.py, with $PYTHON_EXE |
| ASAP7 in $PDK_ROOT | device models (models/ngspice, models/osdi) |
| Python 3 | benches, the model, measurements and tests, with the packages in requirements.txt |

signoff prints SIGNOFF OPEN while the only failures are rows on the pending
list. That is not a sign-off.

## Running

Two commands do all the set-up on a fresh machine. The first runs the whole
transistor acquisition from the preset at tt, N = 12 and 19, with the band
and code from the calibration rules (about 80 CPU-minutes), and leaves
lock.png and spectrum.png in build/signoff/qpll.sim.loop/spec/loop/tt. The
second runs the tests.

```
make loop
make test
```

`make logic` runs the logic's bench, `make flow` the logic's flow and its
bench, `make datasheet` the tables of doc/datasheet.rst and this file from
the last whole run, `make signoff` the whole sign-off, and
`.ci/run` is what CI runs on every landing. `make crossings` and `make
wire_loads` (each with an optional `BENCHES="osc divider"`) run the benches
at the range crossings and with doubled wire loads, record each run in
doc/data and regenerate the tables of doc/corners.rst and doc/wire_loads.rst. `make plots` copies the plots of
the last runs into doc/plots. `python3 -m tb.make_tables tt ss ff` remakes
the logic bench's band tables from the ring.

## Layout

| folder | contents |
|---|---|
| xschem | leaf schematics and symbols, device symbols, netlisting script |
| spice | hand-written SPICE above the leaves (vco, vco_load, divider, bandsel, core) |
| rtl | the logic in SystemVerilog, with its README |
| flow | the logic's flow settings, constraints, run script, timing script and picture |
| tb | the logic's cocotb bench and its band tables |
| model | phase-domain model: calibration rules, loop, time domain, noise |
| benches | one bench a row group (osc, divider, bandsel, pfdcp, quad, model, loop, flow), block measurements, the ngspice runner, the sweeps and the datasheet tables |
| tests | tests of the measurement code and the model, inputs in tests/cases, planted faults in tests/faults |
| signoff | configuration, the copied limits, and the pending list |
| doc | datasheet, design review, design failures, crossings, doubled wire loads, run records (doc/data), plots |
