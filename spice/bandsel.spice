* ---------------------------------------------------------------------------
* bandsel.spice: time-based band detector, ref and fb periods compared
* ---------------------------------------------------------------------------
* Ports: ref and fb clocks, run and trim from the logic, dec back to it.
* dec is high when the fb period is the shorter one (ring fast); it is reset
* to slow as each run starts and changes only when the comparator fires, so a
* run whose fb window never ends reads slow.

.subckt bandsel ref fb run trim dec vdd vss

* dividers
Xref2   refm  runb  rdone ref2 ref2b vdd vss div2
Xfb2    fbm   fhold fdone fb2  fb2b  vdd vss div2

* window order, done flags, divider clocks (ref in place of fb for the offset trim)
Xsel    run ref trim ref2 ref2b fb fb2 fb2b runb rdone fhold fdone rstb refm fbm short rarm farm vdd vss
+       phase_sel

* pumps and capacitors
Xpump   ref2b fb2b run rarm farm short va vb vdd vss bs_pump

* comparator and decision latch
Xcomp   va vb fdone ref trim rstb dec vdd vss bs_comp

* wire loads between cells
Cw1     ref2  vss {1f*wire_scale}
Cw2     ref2b vss {1f*wire_scale}
Cw3     fb2   vss {1f*wire_scale}
Cw4     fb2b  vss {1f*wire_scale}
Cw5     runb  vss {1f*wire_scale}
Cw6     rdone vss {1f*wire_scale}
Cw7     fhold vss {1f*wire_scale}
Cw8     fdone vss {1f*wire_scale}
Cw9     rstb  vss {1f*wire_scale}
Cw10    va    vss {1f*wire_scale}
Cw11    vb    vss {1f*wire_scale}
Cw12    fbm   vss {1f*wire_scale}
Cw16    refm  vss {1f*wire_scale}
Cw13    short vss {1f*wire_scale}
Cw14    rarm  vss {1f*wire_scale}
Cw15    farm  vss {1f*wire_scale}

.ends bandsel
