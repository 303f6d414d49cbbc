* ---------------------------------------------------------------------------
* vco_load.spice: output buffers on all eight ring phases
* ---------------------------------------------------------------------------
.subckt vco_load ph0 ph45 ph90 ph135 ph180 ph225 ph270 ph315 clk0 clk90 clk180 clk270 fdiv vdd vss

* ---------------------------------------------------------------- outputs
xbuf0   ph0   clk0   vdd vss clk_buf
xbuf90  ph90  clk90  vdd vss clk_buf
xbuf180 ph180 clk180 vdd vss clk_buf
xbuf270 ph270 clk270 vdd vss clk_buf

* ---------------------------------------------------------------- divider tap
* The divider's input is a few fF, so fdiv carries the dummy load as well.
* Every buffer then drives the same load, and fdiv gets PHY-like edges.
xbuf45  ph45  fdiv   vdd vss clk_buf
cdummy45  fdiv     vss {100f*cfac}

* ---------------------------------------------------------------- dummies
* Buffers on the unused phases keep all eight ring nodes loaded alike.
xbuf135 ph135 dummy135 vdd vss clk_buf
xbuf225 ph225 dummy225 vdd vss clk_buf
xbuf315 ph315 dummy315 vdd vss clk_buf
cdummy135 dummy135 vss {100f*cfac}
cdummy225 dummy225 vss {100f*cfac}
cdummy315 dummy315 vss {100f*cfac}

* ---------------------------------------------------------------- wire loads
cwire_clk0     clk0     vss {1f*wire_scale}
cwire_clk90    clk90    vss {1f*wire_scale}
cwire_clk180   clk180   vss {1f*wire_scale}
cwire_clk270   clk270   vss {1f*wire_scale}
cwire_fdiv     fdiv     vss {1f*wire_scale}
cwire_dummy135 dummy135 vss {1f*wire_scale}
cwire_dummy225 dummy225 vss {1f*wire_scale}
cwire_dummy315 dummy315 vss {1f*wire_scale}
.ends vco_load
