# ---------------------------------------------------------------------------
# constraint.sdc: clocks, ports and crossings of the PLL logic
# ---------------------------------------------------------------------------
# Times in ps and loads in fF, the units of the asap7 libraries.
current_design qpll_logic

set ref_period 4000
set fb_period  1250

# ---------------------------------------------------------------- clocks
# fb is the divider output at the fastest band with N = 8, with margin.
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb      -period $fb_period  [get_ports fb]
# Jitter shifts one edge against the next, not an edge against itself.
set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold  0  [all_clocks]
set_clock_transition  20 [all_clocks]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- ports
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay  [expr 0.25 * $ref_period] -clock ref_clk $register_inputs
set_output_delay [expr 0.25 * $ref_period] -clock ref_clk [all_outputs]
set_input_transition 20 [all_inputs]
set_load 2 [all_outputs]

# rst_n only resets the reset synchroniser, and bs_dec comes from the
# band detector at any time into its own two-flop synchroniser.
set_false_path -from [get_ports {rst_n bs_dec}]

# ---------------------------------------------------------------- crossings
# From ref to fb only the window mark, into its synchroniser's first stage,
# and the reset release of the fb counter cross. The first window after a
# release is discarded, so neither is timed.
set_false_path -from [get_clocks ref_clk] -to [get_clocks fb]

# From fb to ref cross the ready flag, into its synchroniser's first stage,
# fb itself, into the sample flop of the release, and the held count. The
# count stands from the fb edge that toggles the flag until the flag is two
# ref edges through its synchroniser, so it must arrive within one ref
# period. The sample is used half a period after it is taken.
set_max_delay $ref_period -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold      -from [get_clocks fb] -to [get_clocks ref_clk]
