* ---------------------------------------------------------------------------
* core.spice: analog core of the quadrature clock PLL
* ---------------------------------------------------------------------------
* The PHY load on clk0 to clk270 is outside the core.

.subckt qpll_core ref clk0 clk90 clk180 clk270 fb vctrl
+ b0 b1 b2 b3 b4 c0 c1 c2 c3 c4 c5 n0 n1 n2 n3 n4
+ cp_en vc_hold vc_sel0 vc_sel1 start bs_run bs_trim bs_dec
+ vdd vss

* ---------------------------------------------------------------- oscillator
xvco vctrl b0 b1 b2 b3 b4 start ph0 ph45 ph90 ph135 ph180 ph225 ph270 ph315 vdd vss vco
xload ph0 ph45 ph90 ph135 ph180 ph225 ph270 ph315 clk0 clk90 clk180 clk270 fin vdd vss vco_load

* ---------------------------------------------------------------- feedback
xdiv fin n0 n1 n2 n3 n4 fb vdd vss divider

* ---------------------------------------------------------------- pump and filter
xpfd ref fb cp_en up upb dn dnb vdd vss pfd
xcp up upb dn dnb c0 c1 c2 c3 c4 c5 ibias vctrl vdd vss cp
xbias ibias vdd vss cp_bias
xlpf vctrl cfilt vss lpf
xpre vctrl cfilt vc_sel0 vc_sel1 vc_hold vdd vss preset

* ---------------------------------------------------------------- band selection
xbs ref fb bs_run bs_trim bs_dec vdd vss bandsel

* ---------------------------------------------------------------- wires between blocks
* The ring phases, vctrl and the buffer outputs carry their wire in vco.spice
* and vco_load.spice, so the oscillator bench sees the same loads.
cw_fb    fb    vss {1f*wire_scale}
cw_ref   ref   vss {1f*wire_scale}
cw_up    up    vss {1f*wire_scale}
cw_upb   upb   vss {1f*wire_scale}
cw_dn    dn    vss {1f*wire_scale}
cw_dnb   dnb   vss {1f*wire_scale}
cw_ibias ibias vss {1f*wire_scale}
cw_cfilt cfilt vss {1f*wire_scale}
.ends qpll_core
