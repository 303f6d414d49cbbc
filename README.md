# cue-band

cue-band is a quadrature clock PLL for the PHY of a wide stacked-memory
interface. It multiplies a 250 MHz reference by N = 12 to 19 and delivers four
phases (0, 90, 180 and 270 degrees) at 3.0 to 4.75 GHz, each into a 100 fF PHY
load. It is pre-layout IP on the ASAP7 predictive FinFET kit, low-threshold
devices at 0.7 V. A four-stage pseudo-differential ring with a 32-band
capacitor bank keeps the oscillator gain low, and a time-based band selection
compares the periods of the reference and the feedback, each divided by two,
as charge on two capacitors, so the band is found in a few hundred
nanoseconds.

## Block diagram

```
            +-------------------- band[4:0] ---------------------------+
            |   +--------- icp_code[5:0], cp_en                        |
 ref --+--> PFD --up/dn--> CP ==> vctrl --+--> ring VCO + bank ==> clk_buf x8 ==> clk0/90/180/270
       |     ^             ^  LPF (R C1 C2)|        |                               (PHY load)
       |     |             |   preset --->+         v  (ph45 buffer)
       |     +---- fb <----|---------- divider: 4 TSPC 2/3 + extension <--+
       |           |       bias (0.5 vdd / Rb)                            |
       +--> /2 --> phase selector --> pumps and caps --> clocked comparator --> bs_dec
                   fb /2 ---^
   logic (not built yet): sequencer, band search, gain trim, lock detector, registers
```

## Results

The table below gives each row of the specification at the three corners.
Rows marked open are on the pending list, signoff/pending, with the reason and
the attempts made.

The figures come from one whole run, `signoff run signoff/qpll.toml`,
made by `.ci/run` on a clean clone (build/signoff/qpll/spec/BENCH/CORNER
holds each bench's log). All are from the schematic: transistors in ngspice
with estimated wire loads, no layout. The model rows have no figure yet.

| row | limit | tt | ss | ff | bench | status |
|---|---|---|---|---|---|---|
| coverage_low | at most 3.0 GHz | 1.66 | 1.08 | 2.56 | osc | met |
| coverage_high | at least 4.75 GHz | 7.83 | 5.67 | 10.75 | osc | met |
| band_overlap | at least 15% | 52.3 | 40.7 | 62.7 | osc | met |
| divider_range | 0 wrong counts | 0 | 0 | 0 | divider | met |
| band_detector | at most 1.0% | 1.92 | 2.86 | 2.86 | bandsel | open |
| static_phase_error | at most 20 ps | 18.5 | 27.7 | 14.6 | pfdcp | open |
| quadrature | at most 3 deg | | | | quad, not built | open |
| lock_typical | at most 20 ps, tt | 4.3 | | | loop | met |
| lock | at most 20 ps | 4.3 | 26.0 | 3.0 | loop | open |
| ref_spur | at most -32 dBc | -58.4 | -42.4 | -66.0 | loop | met |
| ref_spur_stretch | at most -35 dBc, stretch | -58.4 | -42.4 | -66.0 | loop | met |
| power | at most 16 mW at 4.75 GHz, tt | 2.81 | | | loop | met |
| calibration_time, bandwidth_low, bandwidth_high, phase_margin, jitter | | | | | model, not built | open |
| model_agreement | at most 20% | | | | agree, not built | open |
| logic and flow rows | | | | | logic, flow, not built | open |

The project adds rows of its own for cases of the design review.

| row | limit | tt | ss | ff | bench | status |
|---|---|---|---|---|---|---|
| ring_start | 0 failed starts | 0 | 0 | 0 | osc | met |
| preset_hold | at most 2 mV | 0.07 | 0.83 | 0.46 | pfdcp | met |
| band_detector_pump_mismatch | at most 1.0% | 1.45 | 2.86 | 2.11 | bandsel | open |
| slow_band | 0 wrong decisions | 0 | 0 | 0 | bandsel | met |
| lock_settled | at most 2 ps | 0.6 | 0.8 | 0.3 | loop | met |

Not run yet: the shortest bench of each block at the crossings of the
specification's ranges, every row with the wire loads doubled, and the loop
with mismatch.

In the closed loop every analog block is transistors: ring, band bank and
buffers, divider, PFD, pump, bias, filter, preset, and the band selection held
idle. Each N starts from a band and a control voltage found by short runs of
the same oscillator and core at that corner, with the reference 0.15 ns late.

## Plots

The plots below are written by the benches at the typical corner in the same
run (benches/osc.py and benches/loop.py) and copied by `make plots`.

| plot | what it shows |
|---|---|
| [doc/plots/lock_tt.png](doc/plots/lock_tt.png) | control voltage and reference-to-feedback skew from the start of each closed-loop run |
| [doc/plots/spectrum_tt.png](doc/plots/spectrum_tt.png) | clk0 phase-error sidebands over the last 16 reference cycles, the reference spur at 250 MHz |
| [doc/plots/tuning_tt.png](doc/plots/tuning_tt.png) | all 32 bands over the control window and the two bands swept from 0 to vdd |

## Tools

The project needs these tools on the PATH:

| tool | use |
|---|---|
| signoff | the project's sign-off: runs every bench at each corner and judges every row; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | transistor simulation, with the kit's BSIM-CMG model through OSDI |
| xschem | netlists the leaf schematics |
| ASAP7 in $PDK_ROOT | device models (models/ngspice, models/osdi) |
| Python 3 | benches, measurements and tests, with the packages in requirements.txt |

signoff prints SIGNOFF OPEN while the only failures are rows on the pending
list. That is not a sign-off.

## Running

Two commands do all the set-up on a fresh machine. The first runs the closed
loop on transistors at the typical corner and leaves its lock transient
(lock.png) and output spectrum (spectrum.png) in
build/signoff/qpll.sim.loop/spec/loop/tt. The second runs the tests.

```
make loop
make test
```

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs on every
landing. `make plots` copies the plots of the last whole sign-off run into
doc/plots.

## Layout

| folder | contents |
|---|---|
| xschem | leaf schematics and symbols, device symbols, netlisting script |
| spice | hand-written SPICE above the leaves (vco, vco_load, divider, bandsel, core) |
| benches | one bench a row group (osc, divider, bandsel, pfdcp, loop), the ngspice runner and edge measurements |
| tests | tests of the measurement code, with their inputs in tests/cases |
| signoff | configuration, the copied limits, and the pending list |
| doc | design review, design failures, plots |
