* ---------------------------------------------------------------------------
* vco.spice: four-stage ring with the 5-bit band bank
* ---------------------------------------------------------------------------
.subckt vco vctrl b0 b1 b2 b3 b4 start ph0 ph45 ph90 ph135 ph180 ph225 ph270 ph315 vdd vss

* ---------------------------------------------------------------- ring
* The crossover from stage 3 back to stage 0 closes the differential loop
* with one inversion. Stage k drives ph(45k) and ph(45k+180).
xstage0 ph315 ph135 ph0   ph180 vctrl vdd vss ring_stage
xstage1 ph0   ph180 ph45  ph225 vctrl vdd vss ring_stage
xstage2 ph45  ph225 ph90  ph270 vctrl vdd vss ring_stage
xstage3 ph90  ph270 ph135 ph315 vctrl vdd vss ring_stage

* ---------------------------------------------------------------- start
* The common-mode loop has four inversions, so the ring can rest with both
* nodes of each stage alike. The keepers let it escape within a few ns, but
* start (high during reset) forces stage 0 apart so that the ring runs as
* soon as it falls. The same cell sits idle on stage 2 so that the four
* quadrature phases see equal loads.
xstart0 start ph0  ph180 vdd vss ring_start
xstart2 vss   ph90 ph270 vdd vss ring_start

* ---------------------------------------------------------------- band bank
* b4 is the MSB. Every set bit adds its units to all eight nodes, so code 0
* is the fastest band and code 31 the slowest.
xband_ph0_0 ph0   b0 vss band_cell w=1
xband_ph0_1 ph0   b1 vss band_cell w=2
xband_ph0_2 ph0   b2 vss band_cell w=4
xband_ph0_3 ph0   b3 vss band_cell w=8
xband_ph0_4 ph0   b4 vss band_cell w=16

xband_ph45_0 ph45  b0 vss band_cell w=1
xband_ph45_1 ph45  b1 vss band_cell w=2
xband_ph45_2 ph45  b2 vss band_cell w=4
xband_ph45_3 ph45  b3 vss band_cell w=8
xband_ph45_4 ph45  b4 vss band_cell w=16

xband_ph90_0 ph90  b0 vss band_cell w=1
xband_ph90_1 ph90  b1 vss band_cell w=2
xband_ph90_2 ph90  b2 vss band_cell w=4
xband_ph90_3 ph90  b3 vss band_cell w=8
xband_ph90_4 ph90  b4 vss band_cell w=16

xband_ph135_0 ph135 b0 vss band_cell w=1
xband_ph135_1 ph135 b1 vss band_cell w=2
xband_ph135_2 ph135 b2 vss band_cell w=4
xband_ph135_3 ph135 b3 vss band_cell w=8
xband_ph135_4 ph135 b4 vss band_cell w=16

xband_ph180_0 ph180 b0 vss band_cell w=1
xband_ph180_1 ph180 b1 vss band_cell w=2
xband_ph180_2 ph180 b2 vss band_cell w=4
xband_ph180_3 ph180 b3 vss band_cell w=8
xband_ph180_4 ph180 b4 vss band_cell w=16

xband_ph225_0 ph225 b0 vss band_cell w=1
xband_ph225_1 ph225 b1 vss band_cell w=2
xband_ph225_2 ph225 b2 vss band_cell w=4
xband_ph225_3 ph225 b3 vss band_cell w=8
xband_ph225_4 ph225 b4 vss band_cell w=16

xband_ph270_0 ph270 b0 vss band_cell w=1
xband_ph270_1 ph270 b1 vss band_cell w=2
xband_ph270_2 ph270 b2 vss band_cell w=4
xband_ph270_3 ph270 b3 vss band_cell w=8
xband_ph270_4 ph270 b4 vss band_cell w=16

xband_ph315_0 ph315 b0 vss band_cell w=1
xband_ph315_1 ph315 b1 vss band_cell w=2
xband_ph315_2 ph315 b2 vss band_cell w=4
xband_ph315_3 ph315 b3 vss band_cell w=8
xband_ph315_4 ph315 b4 vss band_cell w=16

* ---------------------------------------------------------------- wire loads
cwire_ph0    ph0    vss {1f*wire_scale}
cwire_ph45   ph45   vss {1f*wire_scale}
cwire_ph90   ph90   vss {1f*wire_scale}
cwire_ph135  ph135  vss {1f*wire_scale}
cwire_ph180  ph180  vss {1f*wire_scale}
cwire_ph225  ph225  vss {1f*wire_scale}
cwire_ph270  ph270  vss {1f*wire_scale}
cwire_ph315  ph315  vss {1f*wire_scale}
cwire_vctrl  vctrl  vss {1f*wire_scale}
cwire_b0     b0     vss {1f*wire_scale}
cwire_b1     b1     vss {1f*wire_scale}
cwire_b2     b2     vss {1f*wire_scale}
cwire_b3     b3     vss {1f*wire_scale}
cwire_b4     b4     vss {1f*wire_scale}
cwire_start  start  vss {1f*wire_scale}
.ends vco
