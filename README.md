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

The table below gives each row of the specification with the figure of the
last whole sign-off run (`signoff run signoff/qpll.toml`, build/signoff/qpll)
at the typical corner, and the worst corner where it was run. Every figure is
from the schematic (transistors in ngspice, no layout). Rows marked open are on
the pending list, signoff/pending, with the reason.

RESULTS_TABLE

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
