* ---------------------------------------------------------------------------
* divider.spice: feedback divider, N = 8 to 31 from n[4:0]
* ---------------------------------------------------------------------------
* N = 16 n4 + 8 n3 + 4 n2 + 2 n1 + n0. Cell k takes p = n(k) and is clocked
* by the fout of cell k-1. Only 8 and 12 to 19 are used, so N below 8
* (n4 and n3 both low) is not supported.

.subckt divider fin n0 n1 n2 n3 n4 fb vdd vss

* ---------------------------------------------------------------- cells
*      fin   fout  modin     modout p
xcell0 fin   clk1  mod1      mod0   n0 vdd vss tspc23
xcell1 clk1  clk2  mod2      mod1   n1 vdd vss tspc23
xcell2 clk2  clk3  mod3_ext  mod2   n2 vdd vss tspc23
xcell3 clk3  clk4  vdd       mod3   n3 vdd vss tspc23

* ---------------------------------------------------------------- extension and output
* fb is taken from the third cell's modout, which is one clk2 period wide,
* half the output period at N = 8. mod0 would be a single input cycle wide.
xext mod3 n4 mod3_ext mod2 fb vdd vss div_ext

* ---------------------------------------------------------------- wires between cells
cw_clk1     clk1     vss {1f*wire_scale}
cw_clk2     clk2     vss {1f*wire_scale}
cw_clk3     clk3     vss {1f*wire_scale}
cw_clk4     clk4     vss {1f*wire_scale}
cw_mod0     mod0     vss {1f*wire_scale}
cw_mod1     mod1     vss {1f*wire_scale}
cw_mod2     mod2     vss {1f*wire_scale}
cw_mod3     mod3     vss {1f*wire_scale}
cw_mod3_ext mod3_ext vss {1f*wire_scale}
.ends divider
